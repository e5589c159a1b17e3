* ------------------------------------------------------------------------------
* clock_phases.spice
* Non-overlapping two-phase clocks, strobe and logic clock
* ------------------------------------------------------------------------------
.subckt clock_phases clk phi1 phi1b phi1e phi1eb phi2 phi2b strobe lclk vdd vss

* ------------------------------------------------------------------------------
* Input and hold delay
* ------------------------------------------------------------------------------

* input buffer
xi1p ckb    clk   vdd vdd sg13_lv_pmos w=0.6u  l=0.13u
xi1n ckb    clk   vss vss sg13_lv_nmos w=0.3u  l=0.13u
xi2p ck     ckb   vdd vdd sg13_lv_pmos w=1u    l=0.13u
xi2n ck     ckb   vss vss sg13_lv_nmos w=0.5u  l=0.13u

* The clk edge is delayed by about 200 ns through a 10 um long inverter
* ramping a MIM capacitor. Its saturation current tracks vdd, so the delay
* spreads 1.5x from ss_cold to ff_hot, where an rhigh RC spreads 2.5x.
xd1p ramp   ck    vdd vdd sg13_lv_pmos w=0.6u  l=10u    ; same current as the nmos below, equal delay on both edges
xd1n ramp   ck    vss vss sg13_lv_nmos w=0.17u l=10u
xd1c ramp   vss   cap_cmim w=21u l=21u                  ; 0.66 pF, sets the phi2 hold after the strobe
xd2p ckd    ramp  vdd vdd sg13_lv_pmos w=0.6u  l=1u     ; long to limit crowbar current on the slow ramp
xd2n ckd    ramp  vss vss sg13_lv_nmos w=0.2u  l=1u
xd3p ckdb   ckd   vdd vdd sg13_lv_pmos w=0.6u  l=0.13u
xd3n ckdb   ckd   vss vss sg13_lv_nmos w=0.3u  l=0.13u

* ------------------------------------------------------------------------------
* Non-overlap core
* ------------------------------------------------------------------------------

* phi1 enable
xa1  a1     ckdb  vdd vdd sg13_lv_pmos w=0.6u  l=0.13u
xa2  p1     gap2  a1  vdd sg13_lv_pmos w=0.6u  l=0.13u
xa3  p1     ckdb  vss vss sg13_lv_nmos w=0.3u  l=0.13u
xa4  p1     gap2  vss vss sg13_lv_nmos w=0.3u  l=0.13u

* phi2 enable
xb1  b1     ckd   vdd vdd sg13_lv_pmos w=0.6u  l=0.13u
xb2  p2     gap1  b1  vdd sg13_lv_pmos w=0.6u  l=0.13u
xb3  p2     ckd   vss vss sg13_lv_nmos w=0.3u  l=0.13u
xb4  p2     gap1  vss vss sg13_lv_nmos w=0.3u  l=0.13u

* The gap nodes follow the driven phi1b and phi2b with a slow fall, so a
* phase starts about 25 ns after the other has ended.
xg1p gap1   phi1b vdd vdd sg13_lv_pmos w=0.3u  l=0.13u
xg1n gap1   phi1b vss vss sg13_lv_nmos w=0.15u l=10u    ; weak pull-down sets the non-overlap gap
xg1c gap1   vss   cap_cmim w=7u l=7u
xg2p gap2   phi2b vdd vdd sg13_lv_pmos w=0.3u  l=0.13u
xg2n gap2   phi2b vss vss sg13_lv_nmos w=0.15u l=10u
xg2c gap2   vss   cap_cmim w=7u l=7u

* ------------------------------------------------------------------------------
* Output drivers
* ------------------------------------------------------------------------------

* phi1, phi1b and lclk
xn1p n1     p1    vdd vdd sg13_lv_pmos w=0.6u  l=0.13u
xn1n n1     p1    vss vss sg13_lv_nmos w=0.3u  l=0.13u
xo1p phi1   n1    vdd vdd sg13_lv_pmos w=1u    l=0.13u  ; 0.3 pF in about 2 ns
xo1n phi1   n1    vss vss sg13_lv_nmos w=0.5u  l=0.13u
xo2p phi1b  p1    vdd vdd sg13_lv_pmos w=1u    l=0.13u
xo2n phi1b  p1    vss vss sg13_lv_nmos w=0.5u  l=0.13u
xo3p lclk   n1    vdd vdd sg13_lv_pmos w=1u    l=0.13u
xo3n lclk   n1    vss vss sg13_lv_nmos w=0.5u  l=0.13u

* phi2 and phi2b
xn2p n2     p2    vdd vdd sg13_lv_pmos w=0.6u  l=0.13u
xn2n n2     p2    vss vss sg13_lv_nmos w=0.3u  l=0.13u
xo4p phi2   n2    vdd vdd sg13_lv_pmos w=1u    l=0.13u
xo4n phi2   n2    vss vss sg13_lv_nmos w=0.5u  l=0.13u
xo5p phi2b  p2    vdd vdd sg13_lv_pmos w=1u    l=0.13u
xo5n phi2b  p2    vss vss sg13_lv_nmos w=0.5u  l=0.13u

* phi1e is high while clk is high and phi2 is low. It falls early with clk,
* and it rises as phi2 falls, with no gap, so the reset switch catches each
* amplifier output before the open loop throws it to a rail.
xe1  e1     phi2b vdd vdd sg13_lv_pmos w=0.6u  l=0.13u
xe2  e1     ck    vdd vdd sg13_lv_pmos w=0.6u  l=0.13u
xe3  e1     phi2b e2  vss sg13_lv_nmos w=0.6u  l=0.13u
xe4  e2     ck    vss vss sg13_lv_nmos w=0.6u  l=0.13u
xe5  e3     e1    vdd vdd sg13_lv_pmos w=0.6u  l=0.13u
xe6  e3     e1    vss vss sg13_lv_nmos w=0.3u  l=0.13u
xo6p phi1e  e1    vdd vdd sg13_lv_pmos w=1u    l=0.13u
xo6n phi1e  e1    vss vss sg13_lv_nmos w=0.5u  l=0.13u
xo7p phi1eb e3    vdd vdd sg13_lv_pmos w=1u    l=0.13u
xo7n phi1eb e3    vss vss sg13_lv_nmos w=0.5u  l=0.13u

* The strobe is the rising clk gated by phi2 itself, so it ends just after
* phi2 falls and every comparator decides once per period.
xs1  s1     ck    vdd vdd sg13_lv_pmos w=0.6u  l=0.13u
xs2  s1     phi2  vdd vdd sg13_lv_pmos w=0.6u  l=0.13u
xs3  s1     ck    s2  vss sg13_lv_nmos w=0.6u  l=0.13u
xs4  s2     phi2  vss vss sg13_lv_nmos w=0.6u  l=0.13u
xo8p strobe s1    vdd vdd sg13_lv_pmos w=1u    l=0.13u
xo8n strobe s1    vss vss sg13_lv_nmos w=0.5u  l=0.13u

.ends clock_phases
