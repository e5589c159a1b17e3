* ------------------------------------------------------------------------------
* xi10_stage.spice
* Spatial gradient stage with both DAC arrays
* ------------------------------------------------------------------------------
.subckt xi10_stage micp micn vref phi1 phi1b phi1e phi2 phi2b
+ dacp0 dacp1 dacp2 dacp3 dacp4 dacp5 dacp6
+ dacn0 dacn1 dacn2 dacn3 dacn4 dacn5 dacn6
+ outp outn vbp vcp vcn vdd vss

* ------------------------------------------------------------------------------
* p side: samples x+ in phi1, x- in phi2
* ------------------------------------------------------------------------------

* input switches
xswp1n micp  phi1   botp  vss sg13_lv_nmos w=0.5u l=0.13u
xswp1p micp  phi1b  botp  vdd sg13_lv_pmos w=1u   l=0.13u
xswp2n micn  phi2   botp  vss sg13_lv_nmos w=0.5u l=0.13u
xswp2p micn  phi2b  botp  vdd sg13_lv_pmos w=1u   l=0.13u

* C1 = 5 units, C2 = 1 unit of 0.2 pF, so the ratio holds at every cap corner
xc1p1  sump botp cap_cmim w=11.49u l=11.49u
xc1p2  sump botp cap_cmim w=11.49u l=11.49u
xc1p3  sump botp cap_cmim w=11.49u l=11.49u
xc1p4  sump botp cap_cmim w=11.49u l=11.49u
xc1p5  sump botp cap_cmim w=11.49u l=11.49u
xc2p   sump fbp  cap_cmim w=11.49u l=11.49u

* C2 precharge to vref in phi1, feedback in phi2
xfbp1n fbp   phi1   vref  vss sg13_lv_nmos w=0.5u l=0.13u
xfbp1p fbp   phi1b  vref  vdd sg13_lv_pmos w=1u   l=0.13u
xfbp2n fbp   phi2   outp  vss sg13_lv_nmos w=0.5u l=0.13u
xfbp2p fbp   phi2b  outp  vdd sg13_lv_pmos w=1u   l=0.13u

* reset T-switch
* The midpoint holds this amplifier's own trip point on xchp through phi2, so
* the inner device has almost no voltage across it. Short devices leak least
* at ff_hot (halo), and the outer one's 4 pA moves the hold about 1 mV in a
* 2 kHz phase. Through the outer device the hold sits on the output, its pole
* far above the reset loop's crossover.
xrsp1  outp  phi1e  midp  vss sg13_lv_nmos w=0.15u l=0.13u
xrsp2  midp  phi1e  sump  vss sg13_lv_nmos w=0.15u l=0.13u
xchp   midp  vss    cap_cmim w=25.7u l=25.7u

* DAC array, bit k = 2^k units of 1.15 um square
* m keeps each unit's perimeter, so the binary ratios are exact
xdp0   sump dacp0 cap_cmim w=1.15u l=1.15u m=1
xdp1   sump dacp1 cap_cmim w=1.15u l=1.15u m=2
xdp2   sump dacp2 cap_cmim w=1.15u l=1.15u m=4
xdp3   sump dacp3 cap_cmim w=1.15u l=1.15u m=8
xdp4   sump dacp4 cap_cmim w=1.15u l=1.15u m=16
xdp5   sump dacp5 cap_cmim w=1.15u l=1.15u m=32
xdp6   sump dacp6 cap_cmim w=1.15u l=1.15u m=64
xddp   sump vss   cap_cmim w=1.15u l=1.15u m=17  ; dummy ring and centre unit under the p strips

xampp  sump outp vbp vcp vcn vdd vss cascode_inverter

* ------------------------------------------------------------------------------
* n side: samples x- in phi1, x+ in phi2
* ------------------------------------------------------------------------------

xswn1n micn  phi1   botn  vss sg13_lv_nmos w=0.5u l=0.13u
xswn1p micn  phi1b  botn  vdd sg13_lv_pmos w=1u   l=0.13u
xswn2n micp  phi2   botn  vss sg13_lv_nmos w=0.5u l=0.13u
xswn2p micp  phi2b  botn  vdd sg13_lv_pmos w=1u   l=0.13u

xc1n1  sumn botn cap_cmim w=11.49u l=11.49u
xc1n2  sumn botn cap_cmim w=11.49u l=11.49u
xc1n3  sumn botn cap_cmim w=11.49u l=11.49u
xc1n4  sumn botn cap_cmim w=11.49u l=11.49u
xc1n5  sumn botn cap_cmim w=11.49u l=11.49u
xc2n   sumn fbn  cap_cmim w=11.49u l=11.49u

xfbn1n fbn   phi1   vref  vss sg13_lv_nmos w=0.5u l=0.13u
xfbn1p fbn   phi1b  vref  vdd sg13_lv_pmos w=1u   l=0.13u
xfbn2n fbn   phi2   outn  vss sg13_lv_nmos w=0.5u l=0.13u
xfbn2p fbn   phi2b  outn  vdd sg13_lv_pmos w=1u   l=0.13u

xrsn1  outn  phi1e  midn  vss sg13_lv_nmos w=0.15u l=0.13u
xrsn2  midn  phi1e  sumn  vss sg13_lv_nmos w=0.15u l=0.13u
xchn   midn  vss    cap_cmim w=25.7u l=25.7u

xdn0   sumn dacn0 cap_cmim w=1.15u l=1.15u m=1
xdn1   sumn dacn1 cap_cmim w=1.15u l=1.15u m=2
xdn2   sumn dacn2 cap_cmim w=1.15u l=1.15u m=4
xdn3   sumn dacn3 cap_cmim w=1.15u l=1.15u m=8
xdn4   sumn dacn4 cap_cmim w=1.15u l=1.15u m=16
xdn5   sumn dacn5 cap_cmim w=1.15u l=1.15u m=32
xdn6   sumn dacn6 cap_cmim w=1.15u l=1.15u m=64
xddn   sumn vss   cap_cmim w=1.15u l=1.15u m=17

xampn  sumn outn vbp vcp vcn vdd vss cascode_inverter

.ends xi10_stage
