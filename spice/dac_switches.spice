* ------------------------------------------------------------------------------
* dac_switches.spice
* Bottom-plate switches of the multiplying DAC
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* One bit, both sides
* ------------------------------------------------------------------------------

* A bit's plates follow its code bit only, onto the side's bus or onto vref.
* The code changes in phi1, while both buses rest on vref, so these switches
* move no charge; they toggle only when the DAC level changes.
.subckt dac_switches_bit m busp busn vref botp botn vdd vss

* input buffer, m enters here only
xi1    mb    m     vdd  vdd sg13_lv_pmos w=0.3u l=0.13u
xi2    mb    m     vss  vss sg13_lv_nmos w=0.3u l=0.13u
xi3    mt    mb    vdd  vdd sg13_lv_pmos w=0.6u l=0.13u
xi4    mt    mb    vss  vss sg13_lv_nmos w=0.3u l=0.13u

* p plate, same sizes and gates as the n plate so their injection matches
xpvn   botp  mb    vref vss sg13_lv_nmos w=0.5u l=0.13u  ; about 130 kohm at vdd/2 at ss_cold, bit 6 settles in 0.2 us
xpvp   botp  mt    vref vdd sg13_lv_pmos w=1u   l=0.13u
xpbn   botp  mt    busp vss sg13_lv_nmos w=0.5u l=0.13u
xpbp   botp  mb    busp vdd sg13_lv_pmos w=1u   l=0.13u

* n plate
xnvn   botn  mb    vref vss sg13_lv_nmos w=0.5u l=0.13u
xnvp   botn  mt    vref vdd sg13_lv_pmos w=1u   l=0.13u
xnbn   botn  mt    busn vss sg13_lv_nmos w=0.5u l=0.13u
xnbp   botn  mb    busn vdd sg13_lv_pmos w=1u   l=0.13u

* wire loads, Metal1 at 0.15 fF a micrometre inside the bit cell
xwmb   mb    vss  cparasitic c=0.9f  ; 6 um, inverter and four switch gates
xwmt   mt    vss  cparasitic c=0.9f  ; 6 um, four switch gates

.ends dac_switches_bit

* ------------------------------------------------------------------------------
* DAC switches
* ------------------------------------------------------------------------------

.subckt dac_switches sgn m0 m1 m2 m3 m4 m5 m6 phi2 phi2b dout ddum vref
+ botp0 botp1 botp2 botp3 botp4 botp5 botp6
+ botn0 botn1 botn2 botn3 botn4 botn5 botn6 vdd vss

* sign buffer
xg1    sgnb  sgn   vdd  vdd sg13_lv_pmos w=0.3u l=0.13u
xg2    sgnb  sgn   vss  vss sg13_lv_nmos w=0.3u l=0.13u
xg3    sgnt  sgnb  vdd  vdd sg13_lv_pmos w=0.6u l=0.13u
xg4    sgnt  sgnb  vss  vss sg13_lv_nmos w=0.3u l=0.13u

* phase-gated sign: pos = phi2 and positive code, neg = phi2 and negative code
xpa1   posb  phi2  vdd  vdd sg13_lv_pmos w=0.6u l=0.13u
xpa2   posb  sgnb  vdd  vdd sg13_lv_pmos w=0.6u l=0.13u
xpa3   posb  phi2  pa   vss sg13_lv_nmos w=0.6u l=0.13u
xpa4   pa    sgnb  vss  vss sg13_lv_nmos w=0.6u l=0.13u
xpa5   pos   posb  vdd  vdd sg13_lv_pmos w=1u   l=0.13u
xpa6   pos   posb  vss  vss sg13_lv_nmos w=0.5u l=0.13u
xna1   negb  phi2  vdd  vdd sg13_lv_pmos w=0.6u l=0.13u
xna2   negb  sgnt  vdd  vdd sg13_lv_pmos w=0.6u l=0.13u
xna3   negb  phi2  na   vss sg13_lv_nmos w=0.6u l=0.13u
xna4   na    sgnt  vss  vss sg13_lv_nmos w=0.6u l=0.13u
xna5   neg   negb  vdd  vdd sg13_lv_pmos w=1u   l=0.13u
xna6   neg   negb  vss  vss sg13_lv_nmos w=0.5u l=0.13u

* Buses rest on vref in phi1. In phi2 a positive code puts busn on dout and
* busp on ddum, a negative code the reverse. Each bus carries the charge of
* up to 127 units, so these gates are wide.
xbpv1  busp  phi2b vref vss sg13_lv_nmos w=1.5u l=0.13u
xbpv2  busp  phi2  vref vdd sg13_lv_pmos w=3u   l=0.13u
xbnv1  busn  phi2b vref vss sg13_lv_nmos w=1.5u l=0.13u
xbnv2  busn  phi2  vref vdd sg13_lv_pmos w=3u   l=0.13u
xbpd1  busp  neg   dout vss sg13_lv_nmos w=1.5u l=0.13u
xbpd2  busp  negb  dout vdd sg13_lv_pmos w=3u   l=0.13u
xbpm1  busp  pos   ddum vss sg13_lv_nmos w=1.5u l=0.13u
xbpm2  busp  posb  ddum vdd sg13_lv_pmos w=3u   l=0.13u
xbnd1  busn  pos   dout vss sg13_lv_nmos w=1.5u l=0.13u
xbnd2  busn  posb  dout vdd sg13_lv_pmos w=3u   l=0.13u
xbnm1  busn  neg   ddum vss sg13_lv_nmos w=1.5u l=0.13u
xbnm2  busn  negb  ddum vdd sg13_lv_pmos w=3u   l=0.13u

* bits
xbit0  m0 busp busn vref botp0 botn0 vdd vss dac_switches_bit
xbit1  m1 busp busn vref botp1 botn1 vdd vss dac_switches_bit
xbit2  m2 busp busn vref botp2 botn2 vdd vss dac_switches_bit
xbit3  m3 busp busn vref botp3 botn3 vdd vss dac_switches_bit
xbit4  m4 busp busn vref botp4 botn4 vdd vss dac_switches_bit
xbit5  m5 busp busn vref botp5 botn5 vdd vss dac_switches_bit
xbit6  m6 busp busn vref botp6 botn6 vdd vss dac_switches_bit

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

* Metal1/Metal2 at 0.15 fF a micrometre, the bus gates at one end of the row
* of seven bit cells. Series midpoints (pa, na) are shared diffusion.

* sign and phase gating
xwsgnb sgnb  vss  cparasitic c=1.2f  ; 8 um, sgnt inverter and pos gate
xwsgnt sgnt  vss  cparasitic c=0.9f  ; 6 um to the neg gate
xwposb posb  vss  cparasitic c=1.8f  ; 12 um, pos inverter and two p bus gates
xwpos  pos   vss  cparasitic c=1.8f  ; 12 um, two n bus gates
xwnegb negb  vss  cparasitic c=1.8f
xwneg  neg   vss  cparasitic c=1.8f

* Each bus runs the length of the bit row, seven cells of about 6 um.
xwbusp busp  vss  cparasitic c=7f    ; 45 um
xwbusn busn  vss  cparasitic c=7f

.ends dac_switches
