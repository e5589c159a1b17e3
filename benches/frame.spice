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

* Each clk edge is a raised cosine over 10 ns with a corner every 1 ns.
* Every corner is a breakpoint, so no step can carry the input buffer of
* clock_phases across its threshold in one go. Along a linear 10 ns ramp the
* step doubled to about 4 ns, and the step that crossed the threshold stopped
* the channel at ss_cold. The corners also take the place of the lead sources
* that used to shorten the step ahead of each edge.
.param k1 = 0.02447  k2 = 0.09549  k3 = 0.20611  k4 = 0.34549
vclk   clks  0 pwl(0 {vdd} 10n {vdd}
+      {tclk/2}    {vdd}          {tclk/2+1n} {(1-k1)*vdd}   {tclk/2+2n}  {(1-k2)*vdd}
+      {tclk/2+3n} {(1-k3)*vdd}   {tclk/2+4n} {(1-k4)*vdd}   {tclk/2+5n}  {0.5*vdd}
+      {tclk/2+6n} {k4*vdd}       {tclk/2+7n} {k3*vdd}       {tclk/2+8n}  {k2*vdd}
+      {tclk/2+9n} {k1*vdd}       {tclk/2+10n} 0
+      {tclk}      0              {tclk+1n}   {k1*vdd}       {tclk+2n}    {k2*vdd}
+      {tclk+3n}   {k3*vdd}       {tclk+4n}   {k4*vdd}       {tclk+5n}    {0.5*vdd}
+      {tclk+6n}   {(1-k4)*vdd}   {tclk+7n}   {(1-k3)*vdd}   {tclk+8n}    {(1-k2)*vdd}
+      {tclk+9n}   {(1-k1)*vdd}   {tclk+10n}  {vdd}) r=10n
rclk   clks  clk 100

vfs    fss   0 {fsel}
rfs    fss   fs16k 100
