* ------------------------------------------------------------------------------
* bias_mirror.spice
* IBIAS mirror, cascode biases and mode ratio
* ------------------------------------------------------------------------------
.subckt bias_mirror ibias fs16k vbp vcp vcn vdd vss

* fs16k input buffer
xmfi1 fsb   fs16k vss   vss sg13_lv_nmos w=0.5u  l=0.5u
xmfi2 fsb   fs16k vdd   vdd sg13_lv_pmos w=0.5u  l=0.5u
xmfi3 fsbuf fsb   vss   vss sg13_lv_nmos w=0.5u  l=0.5u
xmfi4 fsbuf fsb   vdd   vdd sg13_lv_pmos w=0.5u  l=0.5u

* IBIAS diode
xmn0  ibias ibias vss   vss sg13_lv_nmos w=1u    l=4u

* amplifier source bias
* diode unit is half the amplifier source: 200 nA at 16 kHz, 50 nA at 2 kHz
xmn1  vbp   ibias vss   vss sg13_lv_nmos w=1u    l=4u
xmp0  vbp   vbp   vdd   vdd sg13_lv_pmos w=0.5u  l=4u
xmsw  src2k fsbuf vdd   vdd sg13_lv_pmos w=2u    l=0.13u
xmp0b vbp   vbp   src2k vdd sg13_lv_pmos w=0.5u  l=4u m=3

* fixed 50 nA reference, independent of mode
xmn4  pfix  ibias vss   vss sg13_lv_nmos w=0.5u  l=4u
xmp4  pfix  pfix  vdd   vdd sg13_lv_pmos w=0.5u  l=4u

* nMOS cascode bias
* cascode replica at the amplifier's 16 kHz current density on top of a
* resistor, so the input device keeps 0.14 V whatever the threshold corner
xmp5  vcn   pfix  vdd   vdd sg13_lv_pmos w=0.5u  l=4u
xmn2  vcn   vcn   vdrop vss sg13_lv_nmos w=0.5u  l=8u
xrcn  vdrop vss   vss   rhigh w=0.5u l=950u

* pMOS cascode bias
* long narrow diode leaves about 0.2 V across the amplifier source
xmn3  vcp   ibias vss   vss sg13_lv_nmos w=0.5u  l=4u
xmp3  vcp   vcp   vdd   vdd sg13_lv_pmos w=0.15u l=12u

* bias line decoupling
* The nMOS cascodes swing between triode in reset and saturation in phi2,
* and their gate charge kicks vcn at each phase edge, the derivative's two
* amplifiers eight times as hard as a unit one. With 5 pF the kick reaches
* 70 mV at ff_wcs and vcn recovers in about 20 us. 10 pF halved the kick,
* but in 2 kHz mode its slower tail still moved the derivative's outputs at
* the strobe (settle, 0.10 % at ss_cold). ibias, vbp and vcp take 2 pF.
* With 1 pF on vbp and vcp, dac_scale stopped at ff_hot with "timestep too
* small" on ibias, and with 1 pF on ibias so did one cmleak sample at
* ff_hot in 2 kHz mode, at a clock boundary where nothing switched.
xcdib ibias vss cap_cmim w=36.5u l=36.5u
xcdbp vbp   vdd cap_cmim w=36.5u l=36.5u
xcdcp vcp   vdd cap_cmim w=36.5u l=36.5u
xcdcn vcn   vss cap_cmim w=57.7u l=57.7u

.ends bias_mirror
