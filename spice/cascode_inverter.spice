* ------------------------------------------------------------------------------
* cascode_inverter.spice
* Cascoded pseudo-nMOS inverting amplifier, weak inversion
* ------------------------------------------------------------------------------
.subckt cascode_inverter in out vbp vcp vcn vdd vss

* input and nMOS cascode
* long input device lifts the reset level (Vgs) clear of the cascode's drop
xmin  ncas in  vss vss sg13_lv_nmos w=1u   l=4u
xmcn  out  vcn ncas vss sg13_lv_nmos w=2u   l=8u

* pMOS cascode and current source
* 2:1 against the bias_mirror diode unit gives 200 nA at 16 kHz
xmcp  out  vcp pcas vdd sg13_lv_pmos w=2u   l=1u
xmsrc pcas vbp vdd  vdd sg13_lv_pmos w=1u   l=4u

.ends cascode_inverter
