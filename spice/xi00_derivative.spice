* ------------------------------------------------------------------------------
* xi00_derivative.spice
* Common-mode derivative stage and its dummy
* ------------------------------------------------------------------------------
.subckt xi00_derivative micp micn vref fs16k phi1 phi1b phi1e phi2 phi2b
+ dout ddum vbp vcp vcn vdd vss

* fs16k input buffer
xfi1   fsb   fs16k vss vss sg13_lv_nmos w=0.5u l=0.5u
xfi2   fsb   fs16k vdd vdd sg13_lv_pmos w=0.5u l=0.5u
xfi3   fsbuf fsb   vss vss sg13_lv_nmos w=0.5u l=0.5u
xfi4   fsbuf fsb   vdd vdd sg13_lv_pmos w=0.5u l=0.5u

* ------------------------------------------------------------------------------
* derivative side
* ------------------------------------------------------------------------------

* C1d: eight segments, each half on x+ and half on x-, so it sees xcm
* Gd = C1d/C2d = 6.72 sets one DAC step to 0.2277 us with cu = 2.168 fF.
* Both stages lag a moving input by about 0.8 us at 16 kHz, which shortens
* the span of the derivative that the DAC adds to e (dac_scale under a
* ramp). C1d is 3.1 % larger for it at 16 kHz and 1.3 % at 2 kHz, where
* segment 0 works alone.
* segment 0 always on the inputs; 1 to 7 on vref at 2 kHz, where T is eight times longer
xcd0p  sumd  micp  cap_cmim w=5.29u l=5.29u
xcd0n  sumd  micn  cap_cmim w=5.29u l=5.29u
xcdsp  sumd  segp  cap_cmim w=5.345u l=5.345u m=7
xcdsn  sumd  segn  cap_cmim w=5.345u l=5.345u m=7

* segment switches, static
xsgp1  micp  fsbuf  segp  vss sg13_lv_nmos w=1u l=0.13u
xsgp2  micp  fsb    segp  vdd sg13_lv_pmos w=2u l=0.13u
xsgp3  vref  fsb    segp  vss sg13_lv_nmos w=1u l=0.13u
xsgp4  vref  fsbuf  segp  vdd sg13_lv_pmos w=2u l=0.13u
xsgn1  micn  fsbuf  segn  vss sg13_lv_nmos w=1u l=0.13u
xsgn2  micn  fsb    segn  vdd sg13_lv_pmos w=2u l=0.13u
xsgn3  vref  fsb    segn  vss sg13_lv_nmos w=1u l=0.13u
xsgn4  vref  fsbuf  segn  vdd sg13_lv_pmos w=2u l=0.13u

* C2d = 46 DAC units, so cu Gd/C1 keeps the unit's perimeter share
xc2d   sumd  fbd   cap_cmim w=1.15u l=1.15u m=46

xfbd1n fbd   phi1   vref  vss sg13_lv_nmos w=0.5u l=0.13u
xfbd1p fbd   phi1b  vref  vdd sg13_lv_pmos w=1u   l=0.13u
xfbd2n fbd   phi2   dout  vss sg13_lv_nmos w=0.5u l=0.13u
xfbd2p fbd   phi2b  dout  vdd sg13_lv_pmos w=1u   l=0.13u

xrsd1  dout  phi1e  midd  vss sg13_lv_nmos w=0.15u l=0.13u
xrsd2  midd  phi1e  sumd  vss sg13_lv_nmos w=0.15u l=0.13u
xchd   midd  vss    cap_cmim w=25.7u l=25.7u

xampd  sumd  dout  vbp vcp vcn vdd vss derivative_amplifier

* ------------------------------------------------------------------------------
* dummy side: same capacitors and switches, inputs on a quiet node
* ------------------------------------------------------------------------------

* C1d plates on vss, not vref. At 16 kHz vref still settles from each phase's
* kick at the strobe (0.9 mV apart at the two sampling instants), and the
* dummy turned that into 6 mV of offset in D.
xcm0p  summ  vss   cap_cmim w=5.29u l=5.29u
xcm0n  summ  vss   cap_cmim w=5.29u l=5.29u
xcmsp  summ  vss   cap_cmim w=5.345u l=5.345u m=7
xcmsn  summ  vss   cap_cmim w=5.345u l=5.345u m=7

xc2m   summ  fbm   cap_cmim w=1.15u l=1.15u m=46

xfbm1n fbm   phi1   vref  vss sg13_lv_nmos w=0.5u l=0.13u
xfbm1p fbm   phi1b  vref  vdd sg13_lv_pmos w=1u   l=0.13u
xfbm2n fbm   phi2   ddum  vss sg13_lv_nmos w=0.5u l=0.13u
xfbm2p fbm   phi2b  ddum  vdd sg13_lv_pmos w=1u   l=0.13u

xrsm1  ddum  phi1e  midm  vss sg13_lv_nmos w=0.15u l=0.13u
xrsm2  midm  phi1e  summ  vss sg13_lv_nmos w=0.15u l=0.13u
xchm   midm  vss    cap_cmim w=25.7u l=25.7u

xampm  summ  ddum  vbp vcp vcn vdd vss derivative_amplifier

* C2d's wiring share. Drawn like the DAC, each unit carries about 0.22 fF of
* TopMetal1 over its own bottom plate (extracted xi10 DAC), and the step
* holds only if C2d carries the same share as the DAC unit. The kit scales
* cparasitic with the capacitor corner while the extracted wiring stays
* fixed, so the value is divided by that factor (cap_cpara) to stay fixed too.
xwc2d  sumd  fbd  cparasitic c={10f/cap_cpara}
xwc2m  summ  fbm  cparasitic c={10f/cap_cpara}

* wire loads, outputs run the length of both DAC arrays
xwsd   sumd  vss cparasitic c=4f
xwsm   summ  vss cparasitic c=4f
xwod   dout  vss cparasitic c=30f
xwom   ddum  vss cparasitic c=30f

.ends xi00_derivative

