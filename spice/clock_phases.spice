* ------------------------------------------------------------------------------
* clock_phases.spice
* Non-overlapping two-phase clocks, strobe and logic clock
* ------------------------------------------------------------------------------
.subckt clock_phases clk phi1 phi1b phi1e phi2 phi2b strobe lclk vdd vss

* ------------------------------------------------------------------------------
* Input buffer
* ------------------------------------------------------------------------------
xi1p ckb    clk   vdd vdd sg13_lv_pmos w=0.6u  l=0.13u
xi1n ckb    clk   vss vss sg13_lv_nmos w=0.3u  l=0.13u
xi2p ck     ckb   vdd vdd sg13_lv_pmos w=1u    l=0.13u
xi2n ck     ckb   vss vss sg13_lv_nmos w=0.5u  l=0.13u

* ------------------------------------------------------------------------------
* Hold chain
* ------------------------------------------------------------------------------

* Eight long-channel inverters give about 20 ns. A long inverter loaded by
* the next one has its delay set by L squared and hardly by the corner, and
* every input still sees an edge of 2 ns to 6 ns. The comparators decide
* 10 uV in 6.6 ns at ss_cold, so phi2 is held over three times that after
* the strobe. A slow RC ramp here stopped whole-circuit runs.
xh1p h1     ck    vdd vdd sg13_lv_pmos w=0.3u  l=2.5u   ; about 2.6 ns a stage
xh1n h1     ck    vss vss sg13_lv_nmos w=0.15u l=2.5u
xh2p h2     h1    vdd vdd sg13_lv_pmos w=0.3u  l=2.5u
xh2n h2     h1    vss vss sg13_lv_nmos w=0.15u l=2.5u
xh3p h3     h2    vdd vdd sg13_lv_pmos w=0.3u  l=2.5u
xh3n h3     h2    vss vss sg13_lv_nmos w=0.15u l=2.5u
xh4p h4     h3    vdd vdd sg13_lv_pmos w=0.3u  l=2.5u
xh4n h4     h3    vss vss sg13_lv_nmos w=0.15u l=2.5u
xh5p h5     h4    vdd vdd sg13_lv_pmos w=0.3u  l=2.5u
xh5n h5     h4    vss vss sg13_lv_nmos w=0.15u l=2.5u
xh6p h6     h5    vdd vdd sg13_lv_pmos w=0.3u  l=2.5u
xh6n h6     h5    vss vss sg13_lv_nmos w=0.15u l=2.5u
xh7p h7     h6    vdd vdd sg13_lv_pmos w=0.3u  l=2.5u
xh7n h7     h6    vss vss sg13_lv_nmos w=0.15u l=2.5u
xh8p h8     h7    vdd vdd sg13_lv_pmos w=0.3u  l=2.5u
xh8n h8     h7    vss vss sg13_lv_nmos w=0.15u l=2.5u

* sharpen
xd1p ckdb   h8    vdd vdd sg13_lv_pmos w=0.6u  l=0.13u
xd1n ckdb   h8    vss vss sg13_lv_nmos w=0.3u  l=0.13u
xd2p ckd    ckdb  vdd vdd sg13_lv_pmos w=0.6u  l=0.13u
xd2n ckd    ckdb  vss vss sg13_lv_nmos w=0.3u  l=0.13u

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

* Each gap node follows its driven phase through two long inverters, so a
* phase starts about 5 ns after the other has ended at its own output.
xg1p g1     phi1  vdd vdd sg13_lv_pmos w=0.3u  l=2.5u
xg1n g1     phi1  vss vss sg13_lv_nmos w=0.15u l=2.5u
xg2p gap1   g1    vdd vdd sg13_lv_pmos w=0.3u  l=2.5u
xg2n gap1   g1    vss vss sg13_lv_nmos w=0.15u l=2.5u
xg3p g2     phi2  vdd vdd sg13_lv_pmos w=0.3u  l=2.5u
xg3n g2     phi2  vss vss sg13_lv_nmos w=0.15u l=2.5u
xg4p gap2   g2    vdd vdd sg13_lv_pmos w=0.3u  l=2.5u
xg4n gap2   g2    vss vss sg13_lv_nmos w=0.15u l=2.5u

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
xo6p phi1e  e1    vdd vdd sg13_lv_pmos w=1u    l=0.13u
xo6n phi1e  e1    vss vss sg13_lv_nmos w=0.5u  l=0.13u

* The strobe is the rising clk gated by phi2 itself, so it ends just after
* phi2 falls and every comparator decides once per period.
xs1  s1     ck    vdd vdd sg13_lv_pmos w=0.6u  l=0.13u
xs2  s1     phi2  vdd vdd sg13_lv_pmos w=0.6u  l=0.13u
xs3  s1     ck    s2  vss sg13_lv_nmos w=0.6u  l=0.13u
xs4  s2     phi2  vss vss sg13_lv_nmos w=0.6u  l=0.13u
xo8p strobe s1    vdd vdd sg13_lv_pmos w=1u    l=0.13u
xo8n strobe s1    vss vss sg13_lv_nmos w=0.5u  l=0.13u

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

* Metal1/Metal2 at 0.15 fF a micrometre, with the hold and gap chains laid as
* rows of long inverters beside the core. Series midpoints (a1, b1, e2, s2)
* are shared diffusion and carry no wire.

* input buffer and clock spine
xwckb  ckb    vss cparasitic c=0.8f   ; 5 um to the second inverter
xwck   ck     vss cparasitic c=4.5f   ; 30 um, hold chain, phi1e and strobe gates

* hold chain
xwh1   h1     vss cparasitic c=0.6f   ; 4 um to the next stage in the row
xwh2   h2     vss cparasitic c=0.6f
xwh3   h3     vss cparasitic c=0.6f
xwh4   h4     vss cparasitic c=0.6f
xwh5   h5     vss cparasitic c=0.6f
xwh6   h6     vss cparasitic c=0.6f
xwh7   h7     vss cparasitic c=0.6f
xwh8   h8     vss cparasitic c=0.6f
xwckdb ckdb   vss cparasitic c=1.5f   ; 10 um, second sharpener and phi1 enable
xwckd  ckd    vss cparasitic c=1.2f   ; 8 um to the phi2 enable

* non-overlap core
xwp1   p1     vss cparasitic c=1.2f   ; 8 um, n1 and phi1b drivers
xwp2   p2     vss cparasitic c=1.2f   ; 8 um, n2 and phi2b drivers
xwg1   g1     vss cparasitic c=0.6f   ; 4 um in the gap row
xwg2   g2     vss cparasitic c=0.6f
xwgap1 gap1   vss cparasitic c=2.2f   ; 15 um back from the gap row to the other enable
xwgap2 gap2   vss cparasitic c=2.2f

* output drivers
xwn1   n1     vss cparasitic c=1.5f   ; 10 um, phi1 and lclk drivers
xwn2   n2     vss cparasitic c=0.8f   ; 5 um to the phi2 driver
xwe1   e1     vss cparasitic c=0.6f   ; 4 um to the phi1e driver
xws1   s1     vss cparasitic c=0.6f   ; 4 um to the strobe driver

.ends clock_phases
