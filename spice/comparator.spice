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
xinp  xa   inp    tail vss sg13_lv_nmos w=16u   l=1u    ng=2  ; 16 um2 for about 1 mV threshold sigma, wide for speed at 0.3 V input
xinn  xb   inn    tail vss sg13_lv_nmos w=16u   l=1u    ng=2

* cross-coupled pairs
xnn   on   op     xa   vss sg13_lv_nmos w=4u    l=1u          ; long for matching, its offset counts at about a third
xnp   op   on     xb   vss sg13_lv_nmos w=4u    l=1u
xpn   on   op     vdd  vdd sg13_lv_pmos w=2u    l=1u
xpp   op   on     vdd  vdd sg13_lv_pmos w=2u    l=1u

* reset to vdd while strobe is low
xra   xa   strobe vdd  vdd sg13_lv_pmos w=0.15u l=0.5u        ; weak, so it hardly fights the pair on the strobe edge
xrb   xb   strobe vdd  vdd sg13_lv_pmos w=0.15u l=0.5u
xrn   on   strobe vdd  vdd sg13_lv_pmos w=0.15u l=0.5u
xrp   op   strobe vdd  vdd sg13_lv_pmos w=0.15u l=0.5u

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

.ends comparator
