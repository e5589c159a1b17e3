* ------------------------------------------------------------------------------
* phases.spice
* Bench clock phases for block benches
* ------------------------------------------------------------------------------
* Needs .param vdd, fs_khz and slow (1, or more to stretch every phase). Edges follow clock_phases at tt, taking the
* clk rise at every multiple of tclk: strobe +2 ns, phi2 and strobe fall and
* phi1e rises at +200 ns, phi1 rises at +225 ns. After the clk fall at tclk/2:
* phi1e falls at +2 ns, phi1 at +200 ns, phi2 rises at +230 ns. Every phase
* goes through 100 ohm with 10 ns edges, and phi1 is high from t = 0.

.param tclk = {slow * (fs_khz > 8 ? 62.5u : 500u)}
.param fsel = {fs_khz > 8 ? vdd : 0}
.param vmid = {vdd/2}
.param half = {tclk/2}

vdd    vdd    0 {vdd}
ibias  vdd    ibias 100n
vfs    fss    0 {fsel}
rfs    fss    fs16k 100

vp1    p1s    0 pulse({vdd} 0 {half+200n} 10n 10n {half+15n} {tclk})
vp1b   p1bs   0 pulse(0 {vdd} {half+200n} 10n 10n {half+15n} {tclk})
vp1e   p1es   0 pulse({vdd} 0 {half+2n} 10n 10n {half+188n} {tclk})
vp2    p2s    0 pulse(0 {vdd} {half+230n} 10n 10n {half-40n} {tclk})
vp2b   p2bs   0 pulse({vdd} 0 {half+230n} 10n 10n {half-40n} {tclk})
vstb   stbs   0 pulse(0 {vdd} {tclk+2n} 10n 10n {188n} {tclk})
rp1    p1s    phi1   100
rp1b   p1bs   phi1b  100
rp1e   p1es   phi1e  100
rp2    p2s    phi2   100
rp2b   p2bs   phi2b  100
rstb   stbs   strobe 100

* This unloaded source has corners 1 us, 100 ns and 10 ns ahead of every
* strobe rise and phi1e fall, so ngspice shortens its step before them. A
* comparator deciding right after a 1 us step stopped the gain bench at ff
* devices with wcs passives with "timestep too small". One pulse carries
* all three corners, because each corner of a 1 ns pulse cut the step to
* 0.1 ns and the three such pulses took a quarter of the time points.
vahead ahead  0 pulse(0 0 {half+2n-1u} 900n 10n 90n {half})
