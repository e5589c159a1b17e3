* ------------------------------------------------------------------------------
* comparator.spice
* Dynamic latched comparator with held output
* ------------------------------------------------------------------------------
.subckt comparator inp inn strobe q vdd vss

* ------------------------------------------------------------------------------
* Regenerative latch
* ------------------------------------------------------------------------------

* tail and input pair
xtail tail strobe vss  vss sg13_lv_nmos w=4u    l=0.13u       ; pulls the tail down within the strobe edge
xinp  xa   inp    tail vss sg13_lv_nmos w=28u   l=1.4u  ng=2  ; 39 um2 for 0.9 mV sigma of the pair, wide for speed at 0.3 V input
xinn  xb   inn    tail vss sg13_lv_nmos w=28u   l=1.4u  ng=2

* cross-coupled pairs
xnn   on   op     xa   vss sg13_lv_nmos w=8u    l=1u          ; its offset counts at 0.2; l=2u took 11 ns to decide at ss_cold
xnp   op   on     xb   vss sg13_lv_nmos w=8u    l=1u
xpn   on   op     vdd  vdd sg13_lv_pmos w=2u    l=1u
xpp   op   on     vdd  vdd sg13_lv_pmos w=2u    l=1u

* reset to vdd while strobe is low
* The resets still conduct on the strobe edge, so their mismatch enters the
* offset (about 0.8 mV sigma at ff_hot with l=0.5u). Longer is weaker.
xra   xa   strobe vdd  vdd sg13_lv_pmos w=0.15u l=0.75u
xrb   xb   strobe vdd  vdd sg13_lv_pmos w=0.15u l=0.75u
xrn   on   strobe vdd  vdd sg13_lv_pmos w=0.15u l=0.75u
xrp   op   strobe vdd  vdd sg13_lv_pmos w=0.15u l=0.75u

* ------------------------------------------------------------------------------
* Output latch
* ------------------------------------------------------------------------------

* The latch outputs drive only these inverters. Loading them with the SR gates
* directly makes the load depend on the held state, which shows up as a
* hysteresis above 0.1 mV.
xsp   set  on     vdd  vdd sg13_lv_pmos w=0.15u l=2u          ; low threshold, below the dip of the winning side
xsn   set  on     vss  vss sg13_lv_nmos w=2u    l=0.13u
xcp   clr  op     vdd  vdd sg13_lv_pmos w=0.15u l=2u
xcn   clr  op     vss  vss sg13_lv_nmos w=2u    l=0.13u

* NOR set-reset latch
xq1   q1   clr    vdd  vdd sg13_lv_pmos w=0.6u  l=0.13u
xq2   qt   qb     q1   vdd sg13_lv_pmos w=0.6u  l=0.13u
xq3   qt   clr    vss  vss sg13_lv_nmos w=0.3u  l=0.13u
xq4   qt   qb     vss  vss sg13_lv_nmos w=0.3u  l=0.13u
xb1   b1   set    vdd  vdd sg13_lv_pmos w=0.6u  l=0.13u
xb2   qb   qt     b1   vdd sg13_lv_pmos w=0.6u  l=0.13u
xb3   qb   set    vss  vss sg13_lv_nmos w=0.3u  l=0.13u
xb4   qb   qt     vss  vss sg13_lv_nmos w=0.3u  l=0.13u

* output buffer
xop   q    qb     vdd  vdd sg13_lv_pmos w=1u    l=0.13u
xon   q    qb     vss  vss sg13_lv_nmos w=0.5u  l=0.13u

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

* Metal1/Metal2 at 0.15 fF a micrometre. Both sides of the latch are drawn
* alike and carry the same load. The SR midpoints (q1, b1) are shared
* diffusion and carry no wire.

* regenerative latch
xwtail tail   vss  cparasitic c=2.2f   ; 15 um along both 14 um fingers of the pair
xwxa   xa     vss  cparasitic c=1.8f   ; 12 um, pair drain to latch source and reset
xwxb   xb     vss  cparasitic c=1.8f
xwon   on     vss  cparasitic c=2.2f   ; 15 um, crossed gates, reset and output inverter
xwop   op     vss  cparasitic c=2.2f

* output latch
xwset  set    vss  cparasitic c=0.9f   ; 6 um to the NOR gate
xwclr  clr    vss  cparasitic c=0.9f
xwqt   qt     vss  cparasitic c=0.9f   ; 6 um to the other NOR gate
xwqb   qb     vss  cparasitic c=1.2f   ; 8 um, other NOR gate and output buffer

* The NOR latch holds either state with the strobe low, and from a flat
* start the operating point at ss_cold, with these loads, failed every gmin
* and source step and fell back to a transient one. The guess picks a state.
.nodeset v(qt)=0 v(qb)=1

.ends comparator
