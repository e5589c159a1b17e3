* ============================================================================
* lms_cosim.spice  LMS update RTL in Icarus through d_cosim
* ============================================================================

* $ROOT stands for the project root folder and must be replaced by the bench
* script before ngspice reads this file, which needs .param vdd. The compiled
* design comes from make cosim.
*
* The Verilog ports map onto the d_cosim vectors in declaration order, each
* vector most significant bit first. Only one instance can be used per deck,
* because the Icarus runtime library holds a single simulation.

.subckt lms_cosim clk rst_n err_pos ddt_pos
+ itd0 itd1 itd2 itd3 itd4 itd5 itd6 itd7 itd8 itd9 itd10 itd11
+ dac_neg dac_mag0 dac_mag1 dac_mag2 dac_mag3 dac_mag4 dac_mag5 dac_mag6
+ vdd vss

* ----------------------------------------------------------------------------
* Inputs
* ----------------------------------------------------------------------------

* Both thresholds sit at mid-supply of the corner. A gap between them would
* pass X to the Verilog, and 0 to X to 1 on clk counts as two rising edges.
ain [clk rst_n err_pos ddt_pos] [d_clk d_pin_rst_n d_err_pos d_ddt_pos] lms_in
.model lms_in adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p)

* Icarus applies the t = 0 inputs before its always blocks wait on an edge,
* so a reset held low from t = 0 is never seen and the counter stays X. The
* reset seen by the logic is therefore held high for the first 10 ns, and
* the pin's own low level then arrives as a falling edge.
vstart start  0 pwl(0 {vdd} 10n {vdd} 11n 0)
astart [start] [d_start] lms_in
aopen  [d_pin_rst_n d_start] d_rst_n lms_start
.model lms_start d_or (rise_delay=100p fall_delay=100p)

* ----------------------------------------------------------------------------
* Logic
* ----------------------------------------------------------------------------

alogic [d_clk d_rst_n d_err_pos d_ddt_pos]
+      [d_itd11 d_itd10 d_itd9 d_itd8 d_itd7 d_itd6 d_itd5 d_itd4 d_itd3 d_itd2
+       d_itd1 d_itd0 d_dac_neg d_dac_mag6 d_dac_mag5 d_dac_mag4 d_dac_mag3
+       d_dac_mag2 d_dac_mag1 d_dac_mag0] lms_logic
.model lms_logic d_cosim (simulation="ivlng" delay=1n
+                         sim_args=["$ROOT/build/logic/lms_update.vvp"])

* ----------------------------------------------------------------------------
* Outputs
* ----------------------------------------------------------------------------

aout [d_itd0 d_itd1 d_itd2 d_itd3 d_itd4 d_itd5 d_itd6 d_itd7 d_itd8 d_itd9
+     d_itd10 d_itd11 d_dac_neg d_dac_mag0 d_dac_mag1 d_dac_mag2 d_dac_mag3
+     d_dac_mag4 d_dac_mag5 d_dac_mag6]
+    [a_itd0 a_itd1 a_itd2 a_itd3 a_itd4 a_itd5 a_itd6 a_itd7 a_itd8 a_itd9
+     a_itd10 a_itd11 a_dac_neg a_dac_mag0 a_dac_mag1 a_dac_mag2 a_dac_mag3
+     a_dac_mag4 a_dac_mag5 a_dac_mag6] lms_out
* Outputs swing rail to rail at the corner's supply, with the 1 ns edges of
* real logic. A 1 ns edge lies between two breakpoints, so no step can carry a
* DAC switch's input across its threshold in one go, as a step along a 10 ns
* ramp could.
.model lms_out dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2}
+                          t_rise=1n t_fall=1n)

* Series resistance stands in for the output stage of real logic
ritd0     a_itd0     itd0     100
ritd1     a_itd1     itd1     100
ritd2     a_itd2     itd2     100
ritd3     a_itd3     itd3     100
ritd4     a_itd4     itd4     100
ritd5     a_itd5     itd5     100
ritd6     a_itd6     itd6     100
ritd7     a_itd7     itd7     100
ritd8     a_itd8     itd8     100
ritd9     a_itd9     itd9     100
ritd10    a_itd10    itd10    100
ritd11    a_itd11    itd11    100
rdac_neg  a_dac_neg  dac_neg  100
rdac_mag0 a_dac_mag0 dac_mag0 100
rdac_mag1 a_dac_mag1 dac_mag1 100
rdac_mag2 a_dac_mag2 dac_mag2 100
rdac_mag3 a_dac_mag3 dac_mag3 100
rdac_mag4 a_dac_mag4 dac_mag4 100
rdac_mag5 a_dac_mag5 dac_mag5 100
rdac_mag6 a_dac_mag6 dac_mag6 100

.ends lms_cosim
