Palvane stability: loop gain of both stages in their amplify phase
* ------------------------------------------------------------------------------
* stability.sp
* Double-injection loop gain, xi10 and derivative amplifiers
* ------------------------------------------------------------------------------

* The summing node and the T-switch midpoint float in phi2. For the
* operating point a servo injects current into each summing node until its
* output sits at vref, and a second one pulls each midpoint to its summing
* node, where phi1 left it. Both sense through a 1e12 s filter and drive as
* current sources, so no analysed frequency sees them. Inductors in their
* place turned the AC phase into noise.

.param fsel = {fs_khz > 8 ? vdd : 0}
.param trip = {fs_khz > 8 ? 0.26 : 0.2}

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
* reset T-switch open, its midpoint held
xrsg1  outg  0     midg  0   sg13_lv_nmos w=0.15u l=0.13u
xrsg2  midg  0     sumg  0   sg13_lv_nmos w=0.15u l=0.13u
xchg   midg  0     cap_cmim w=25.7u l=25.7u
xdacg  sumg  vref  cap_cmim w=1.15u l=1.15u m=127
xampg  gg    outg  vbp vcp vcn vdd 0 cascode_inverter
xcmpg  outg  vref  strobe qg vdd 0 comparator
xwsg   sumg  0 cparasitic c=4f
xwog   outg  0 cparasitic c=10f

* injection points and DC servos
vinjg  gg    xg    dc 0 ac 0
vretg  xg    sumg  dc 0
iinjg  0     xg    dc 0 ac 0
bsrvg  srvg  0     v = tanh(100 * (v(outg) - v(vref)))
rsrvg  srvg  srvgf 1e6
csrvg  srvgf 0     1e6
gsrvg  0     sumg  srvgf 0 1u
ehldg  hldg  0     sumg midg 1
rhldg  hldg  hldgf 1e6
chldg  hldgf 0     1e6
ghldg  0     midg  hldgf 0 10u

* ------------------------------------------------------------------------------
* derivative loop: C1d on the held inputs, C2d, DAC at full code as load
* ------------------------------------------------------------------------------
xc1d   sumd  vref  cap_cmim w=5.23u l=5.23u m=16
xc2d   sumd  fbd   cap_cmim w=1.15u l=1.15u m=46
xtgnd  outd  vdd   fbd   0   sg13_lv_nmos w=0.5u l=0.13u
xtgpd  outd  0     fbd   vdd sg13_lv_pmos w=1u   l=0.13u
* reset T-switch open, its midpoint held
xrsd1  outd  0     midd  0   sg13_lv_nmos w=0.15u l=0.13u
xrsd2  midd  0     sumd  0   sg13_lv_nmos w=0.15u l=0.13u
xchd   midd  0     cap_cmim w=25.7u l=25.7u
xdacd  outd  sumg2 cap_cmim w=1.15u l=1.15u m=127
vsum2  sumg2 vref  0
xampd  gd    outd  vbp vcp vcn vdd 0 derivative_amplifier
xcmpd  outd  vref  strobe qd vdd 0 comparator
xwsd   sumd  0 cparasitic c=4f
xwod   outd  0 cparasitic c=30f

vinjd  gd    xd    dc 0 ac 0
vretd  xd    sumd  dc 0
iinjd  0     xd    dc 0 ac 0
bsrvd  srvd  0     v = tanh(100 * (v(outd) - v(vref)))
rsrvd  srvd  srvdf 1e6
csrvd  srvdf 0     1e6
gsrvd  0     sumd  srvdf 0 1u
ehldd  hldd  0     sumd midd 1
rhldd  hldd  hlddf 1e6
chldd  hlddf 0     1e6
ghldd  0     midd  hlddf 0 10u

* ------------------------------------------------------------------------------
* open-loop amplifier for its DC gain over the output swing
* ------------------------------------------------------------------------------
* Its input is the filtered DC level of sumg plus vgin, so the sweep is
* centred on the trip point at every corner and in both modes.
ecpy   cpy   0     sumg 0 1
rcpy   cpy   cpyf  1e6
ccpy   cpyf  0     1e6
egin   gin   gofs  cpyf 0 1
vgin   gofs  0     dc -0.01
xampo  gin   outo  vbp vcp vcn vdd 0 cascode_inverter

* Starting points for op and for the sweep's first point. Without them op
* went through gmin stepping, and a sweep that started away from them
* latched a loop with its summing node below ground, where the T-switch
* conducts. outo starts at the top rail because vgin starts below the trip
* point.
.nodeset v(ibias)=0.22 v(vbp)={vdd-0.42} v(vcp)={vdd-0.64} v(vcn)=0.47
.nodeset v(sumg)={trip} v(midg)={trip} v(outg)={vdd/2}
.nodeset v(sumd)={trip} v(midd)={trip} v(outd)={vdd/2}
.nodeset v(outo)={vdd}

.control
set wr_singlescale
set wr_vecnames

* operating point of the amplify phase
op
echo "xi10_sum_op_v = $&v(sumg)"
echo "xi10_out_op_v = $&v(outg)"
echo "ddt_sum_op_v = $&v(sumd)"
echo "ddt_out_op_v = $&v(outd)"
wrdata stability_op.dat v(vref) v(sumg) v(outg) v(sumd) v(outd)

* open-loop gain at vref and 0.22 V either side
* The whole swing lies within about 1 mV of input, so the step is 5 uV. At
* 0.2 mV a_mid read 26 % low at tt in 16 kHz mode.
dc vgin -0.01 0.01 5u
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
