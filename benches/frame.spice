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
vfs    fss   0 {fsel}
rfs    fss   fs16k 100
