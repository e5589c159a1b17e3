Palvane stability: loop gain of both stages in their amplify phase
* ------------------------------------------------------------------------------
* stability.sp
* Double-injection loop gain, xi10 and derivative amplifiers
* ------------------------------------------------------------------------------

* The summing node floats in phi2, so a slow servo through 1 Tohm sets the
* DC point with the output at vref; it is open above a millihertz.

.param fsel = {fs_khz > 8 ? vdd : 0}

vdd    vdd    0 {vdd}
vref   vref   0 {vdd/2}
ibias  vdd    ibias 100n
vfs    fs16k  0 {fsel}
xbias  ibias fs16k vbp vcp vcn vdd 0 bias_mirror
vstrb  strobe 0 0

* ------------------------------------------------------------------------------
* xi10 loop: C1 on the held input, C2 through the closed phi2 gate, DAC on vref
* ------------------------------------------------------------------------------
xc1g   sumg  vref  cap_cmim w=11.49u l=11.49u m=5
xc2g   sumg  fbg   cap_cmim w=11.49u l=11.49u
xtgng  outg  vdd   fbg   0   sg13_lv_nmos w=0.5u l=0.13u
xtgpg  outg  0     fbg   vdd sg13_lv_pmos w=1u   l=0.13u
xrsg1  outg  0     midg  0   sg13_lv_nmos w=0.3u  l=0.13u
xrsg2  midg  0     sumg  0   sg13_lv_nmos w=0.15u l=1u
xdacg  sumg  vref  cap_cmim w=1.15u l=1.15u m=127
xampg  gg    outg  vbp vcp vcn vdd 0 cascode_inverter
xcmpg  outg  vref  strobe qg vdd 0 comparator
xwsg   sumg  0 cparasitic c=4f
xwog   outg  0 cparasitic c=10f

vinjg  gg    xg    dc 0 ac 0
vretg  xg    sumg  dc 0
iinjg  0     xg    dc 0 ac 0
esrvg  srvg  0     outg vref 100
rsrvg  srvg  srvgf 1e6
csrvg  srvgf 0     1e6
rsetg  srvgf sumg  1e12

* ------------------------------------------------------------------------------
* derivative loop: C1d on the held inputs, C2d, DAC at full code as load
* ------------------------------------------------------------------------------
xc1d   sumd  vref  cap_cmim w=5.23u l=5.23u m=16
xc2d   sumd  fbd   cap_cmim w=1.15u l=1.15u m=46
xtgnd  outd  vdd   fbd   0   sg13_lv_nmos w=0.5u l=0.13u
xtgpd  outd  0     fbd   vdd sg13_lv_pmos w=1u   l=0.13u
xrsd1  outd  0     midd  0   sg13_lv_nmos w=0.3u  l=0.13u
xrsd2  midd  0     sumd  0   sg13_lv_nmos w=0.15u l=1u
xdacd  outd  sumg2 cap_cmim w=1.15u l=1.15u m=127
vsum2  sumg2 vref  0
xampd  gd    outd  vbp vcp vcn vdd 0 cascode_inverter
xcmpd  outd  vref  strobe qd vdd 0 comparator
xwsd   sumd  0 cparasitic c=4f
xwod   outd  0 cparasitic c=30f

vinjd  gd    xd    dc 0 ac 0
vretd  xd    sumd  dc 0
iinjd  0     xd    dc 0 ac 0
esrvd  srvd  0     outd vref 100
rsrvd  srvd  srvdf 1e6
csrvd  srvdf 0     1e6
rsetd  srvdf sumd  1e12

* ------------------------------------------------------------------------------
* open-loop amplifier for its DC gain over the output swing
* ------------------------------------------------------------------------------
vgin   gin   0     dc 0.3
xampo  gin   outo  vbp vcp vcn vdd 0 cascode_inverter

.control
set wr_singlescale
set wr_vecnames
op
echo "xi10_out_v = $&v(outg)"
echo "ddt_out_v = $&v(outd)"

* open-loop gain at vref and 0.22 V either side
dc vgin 0.05 0.6 0.0002
let gain = -deriv(v(outo))
let vr = v(vref)[0]
meas dc a_mid find gain when v(outo)=$&vr
let vlo = vr - 0.22
let vhi = vr + 0.22
meas dc a_lo find gain when v(outo)=$&vlo
meas dc a_hi find gain when v(outo)=$&vhi
let a0_db = db(a_mid)
let a0_min_db = db(min(a_lo, a_hi))
echo "a0_db = $&a0_db"
echo "a0_min_db = $&a0_min_db"

* voltage injection
alter vinjg ac=1
alter vinjd ac=1
ac dec 20 10 1e9
let tvg = -v(sumg)/v(gg)
let tvd = -v(sumd)/v(gd)
wrdata stability_tv.dat tvg tvd

* current injection
alter vinjg ac=0
alter vinjd ac=0
alter iinjg ac=1
alter iinjd ac=1
ac dec 20 10 1e9
let tig = i(vretg)/(1 - i(vretg))
let tid = i(vretd)/(1 - i(vretd))
wrdata stability_ti.dat tig tid
.endc
.end
