* ------------------------------------------------------------------------------
* frame.spice
* Supply, bias current, clock and mode pin for benches
* ------------------------------------------------------------------------------
* Needs .param vdd and fs_khz. CLK is high (phi1) from t = 0, so the summing
* nodes start in reset, and rises at every multiple of tclk.

.param tclk = {fs_khz > 8 ? 62.5u : 500u}
.param fsel = {fs_khz > 8 ? vdd : 0}
.param vmid = {vdd/2}

vdd    vdd   0 {vdd}
ibias  vdd   ibias 100n

vclk   clks  0 pulse({vdd} 0 {tclk/2} 10n 10n {tclk/2-10n} {tclk})
rclk   clks  clk 100

* These unloaded sources have corners 1 us, 100 ns and 10 ns ahead of every
* clk edge, so ngspice shortens its step before the edge. Landing on an edge
* straight from a 1 us step stopped the whole circuit at ss_cold with
* "timestep too small".
vlead1 lead1 0 pulse(0 0 {tclk/2-1u}   1n 1n 1n {tclk/2})
vlead2 lead2 0 pulse(0 0 {tclk/2-100n} 1n 1n 1n {tclk/2})
vlead3 lead3 0 pulse(0 0 {tclk/2-10n}  1n 1n 1n {tclk/2})

vfs    fss   0 {fsel}
rfs    fss   fs16k 100
