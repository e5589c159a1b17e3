Palvane dac_map: DAC plate routing for every bit and both signs
* ------------------------------------------------------------------------------
* dac_map.sp
* Which DAC plates follow dout, code by code
* ------------------------------------------------------------------------------
* The common mode of the microphones steps by 15 mV 1 us into every phi2 and
* returns in the next phi1, so dout moves about 100 mV off vref while ddum
* stays near it. One clock a code, changed in the middle of phi1:
*   0, 1      code zero
*   2..8      bit 0 to bit 6 alone, positive
*   9         full code, positive
*   10..16    bit 0 to bit 6 alone, negative
*   17        full code, negative

.param fs_khz = 16
.param slow   = 1
.include $ROOT/benches/phases.spice

.param acm    = 15m
.param shift  = {tclk/4}
.param tstop  = {18*tclk + 1u}

* ------------------------------------------------------------------------------
* Microphones
* ------------------------------------------------------------------------------
vstep  stp   0 pulse(0 {acm} {half+1u} 10n 10n {half-10n} {tclk})
bmp    mps   0 v = {vmid} + v(stp)
bmn    mns   0 v = {vmid} + v(stp)
rmp    mps   micp 1k
rmn    mns   micn 1k

* ------------------------------------------------------------------------------
* Code
* ------------------------------------------------------------------------------

* Each bit's pulse recurs after eight clocks, so it comes once for each sign.
* The full-code pulse sits under every bit's source.
vsgn   sgns  0     pulse(0 {vdd} {10*tclk+shift} 10n 10n {8*tclk-10n} {16*tclk})
vfull  fulls 0     pulse(0 {vdd} {9*tclk+shift}  10n 10n {tclk-10n}   {8*tclk})
vm0    m0s   fulls pulse(0 {vdd} {2*tclk+shift}  10n 10n {tclk-10n}   {8*tclk})
vm1    m1s   fulls pulse(0 {vdd} {3*tclk+shift}  10n 10n {tclk-10n}   {8*tclk})
vm2    m2s   fulls pulse(0 {vdd} {4*tclk+shift}  10n 10n {tclk-10n}   {8*tclk})
vm3    m3s   fulls pulse(0 {vdd} {5*tclk+shift}  10n 10n {tclk-10n}   {8*tclk})
vm4    m4s   fulls pulse(0 {vdd} {6*tclk+shift}  10n 10n {tclk-10n}   {8*tclk})
vm5    m5s   fulls pulse(0 {vdd} {7*tclk+shift}  10n 10n {tclk-10n}   {8*tclk})
vm6    m6s   fulls pulse(0 {vdd} {8*tclk+shift}  10n 10n {tclk-10n}   {8*tclk})
rsgn   sgns  sgn 100
rm0    m0s   m0  100
rm1    m1s   m1  100
rm2    m2s   m2  100
rm3    m3s   m3  100
rm4    m4s   m4  100
rm5    m5s   m5  100
rm6    m6s   m6  100

* ------------------------------------------------------------------------------
* Derivative, DAC and gradient stage
* ------------------------------------------------------------------------------
rseg   fss   fsseg 100
.include $ROOT/benches/dac_path.spice

.tran 1u {tstop}

.control
set wr_singlescale
set wr_vecnames
save v(dout) v(vref) v(strobe) v(sgn) v(m0) v(m1) v(m2) v(m3) v(m4) v(m5) v(m6) v(dacp0) v(dacp1) v(dacp2) v(dacp3) v(dacp4) v(dacp5) v(dacp6) v(dacn0) v(dacn1) v(dacn2) v(dacn3) v(dacn4) v(dacn5) v(dacn6)
run
wrdata dac_map.dat v(dout) v(vref) v(strobe) v(sgn) v(m0) v(m1) v(m2) v(m3) v(m4) v(m5) v(m6) v(dacp0) v(dacp1) v(dacp2) v(dacp3) v(dacp4) v(dacp5) v(dacp6) v(dacn0) v(dacn1) v(dacn2) v(dacn3) v(dacn4) v(dacn5) v(dacn6)
.endc
.end
