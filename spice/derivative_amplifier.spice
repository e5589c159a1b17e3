* ------------------------------------------------------------------------------
* derivative_amplifier.spice
* Gain element of the derivative stage
* ------------------------------------------------------------------------------
* cascode_inverter at eight times the width, so eight times the current at
* the same operating point. dout drives up to 127 DAC units into the xi10
* summing node. At one width its lag behind a moving xcm grew with the code
* and read the DAC scale 3 % to 8 % short under a ramp (dac_scale), and at
* four times 2.6 % to 4.1 %.
.subckt derivative_amplifier in out vbp vcp vcn vdd vss
xmin  ncas in  vss vss sg13_lv_nmos w=8u  l=4u
xmcn  out  vcn ncas vss sg13_lv_nmos w=16u l=8u
xmcp  out  vcp pcas vdd sg13_lv_pmos w=16u l=1u
xmsrc pcas vbp vdd  vdd sg13_lv_pmos w=8u  l=4u
.ends derivative_amplifier
