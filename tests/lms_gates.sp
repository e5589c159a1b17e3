LMS update logic, gate level on sg13g2 cells
* ============================================================================
* lms_gates.sp  Transistor-level check of the flow's LMS netlist
* ============================================================================

* The flow writes its CDL netlist into build/flow; the include path is taken
* relative to this file. The CDL orders the ports by name.

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27

.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../build/flow/results/ihp-sg13g2/lms_update/base/6_final.cdl

* The kit flip-flops capture the wrong value when ngspice crosses a 10 ns
* clock edge in steps of 0.3 ns or more, and the truncation error check does
* not shorten them. The step is therefore capped at 0.2 ns for the whole run,
* and the clock runs at 20 MHz to keep the run short.
.options method=gear reltol=1e-4

* ----------------------------------------------------------------------------
* Supply and stimulus
* ----------------------------------------------------------------------------

* 20 MHz clock. Edge k rises from 25 ns + k * 50 ns, crossing mid-supply 5 ns
* later. Inputs change 10 ns after the start of each period, in the low phase.
*
*   edges   err_pos  ddt_pos  step
*   0-1     0        0        reset
*   2-5     1        1        up
*   6-9     0        0        up
*   10-13   1        1        up
*   14-24   1        0        down
*   25-34   0        1        down
*   35      1        1        reset (1760 ns to 1820 ns)
*   36-40   1        1        up

vdd     vdd     0  1.2
vss     vss     0  0

vclk    clk     0  pulse(0 1.2 25n 10n 10n 15n 50n)
vrst    rst_n   0  pwl(0 0  110n 0  120n 1.2  1760n 1.2  1770n 0  1810n 0  1820n 1.2)
verr    err_pos 0  pwl(0 0  110n 0  120n 1.2  310n 1.2  320n 0  510n 0  520n 1.2
+                      1260n 1.2  1270n 0  1760n 0  1770n 1.2)
vddt    ddt_pos 0  pwl(0 0  110n 0  120n 1.2  310n 1.2  320n 0  510n 0  520n 1.2
+                      710n 1.2  720n 0  1260n 0  1270n 1.2)

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------

xdut clk dac_mag0 dac_mag1 dac_mag2 dac_mag3 dac_mag4 dac_mag5 dac_mag6
+    dac_neg ddt_pos err_pos
+    itd0 itd10 itd11 itd1 itd2 itd3 itd4 itd5 itd6 itd7 itd8 itd9
+    rst_n vdd vss lms_update

* ----------------------------------------------------------------------------
* Run and checks
* ----------------------------------------------------------------------------

.control
set num_threads=1
save clk itd0 itd1 itd2 itd3 itd4 itd5 itd6 itd7 itd8 itd9 itd10 itd11
+    dac_neg dac_mag0 dac_mag1 dac_mag2 dac_mag3 dac_mag4 dac_mag5 dac_mag6
+    vdd#branch
tran 0.2n 2.06u 0 0.2n

* Logic thresholds at 10 % and 90 % of the supply
let low  = 0.12
let high = 1.08

let code = (itd0 gt 0.6) + 2*(itd1 gt 0.6) + 4*(itd2 gt 0.6) + 8*(itd3 gt 0.6)
let code = code + 16*(itd4 gt 0.6) + 32*(itd5 gt 0.6) + 64*(itd6 gt 0.6)
let code = code + 128*(itd7 gt 0.6) + 256*(itd8 gt 0.6) + 512*(itd9 gt 0.6)
let code = code + 1024*(itd10 gt 0.6) - 2048*(itd11 gt 0.6)
let neg  = dac_neg gt 0.6
let mag  = (dac_mag0 gt 0.6) + 2*(dac_mag1 gt 0.6) + 4*(dac_mag2 gt 0.6)
let mag  = mag + 8*(dac_mag3 gt 0.6) + 16*(dac_mag4 gt 0.6)
let mag  = mag + 32*(dac_mag5 gt 0.6) + 64*(dac_mag6 gt 0.6)

* Bits that sit between the thresholds count as undefined
let undefined = (itd0 gt low) and (itd0 lt high)
let undefined = undefined + ((itd1 gt low) and (itd1 lt high))
let undefined = undefined + ((itd2 gt low) and (itd2 lt high))
let undefined = undefined + ((itd3 gt low) and (itd3 lt high))
let undefined = undefined + ((itd4 gt low) and (itd4 lt high))
let undefined = undefined + ((itd5 gt low) and (itd5 lt high))
let undefined = undefined + ((itd6 gt low) and (itd6 lt high))
let undefined = undefined + ((itd7 gt low) and (itd7 lt high))
let undefined = undefined + ((itd8 gt low) and (itd8 lt high))
let undefined = undefined + ((itd9 gt low) and (itd9 lt high))
let undefined = undefined + ((itd10 gt low) and (itd10 lt high))
let undefined = undefined + ((itd11 gt low) and (itd11 lt high))
let undefined = undefined + ((dac_neg gt low) and (dac_neg lt high))
let undefined = undefined + ((dac_mag0 gt low) and (dac_mag0 lt high))
let undefined = undefined + ((dac_mag1 gt low) and (dac_mag1 lt high))
let undefined = undefined + ((dac_mag2 gt low) and (dac_mag2 lt high))
let undefined = undefined + ((dac_mag3 gt low) and (dac_mag3 lt high))
let undefined = undefined + ((dac_mag4 gt low) and (dac_mag4 lt high))
let undefined = undefined + ((dac_mag5 gt low) and (dac_mag5 lt high))
let undefined = undefined + ((dac_mag6 gt low) and (dac_mag6 lt high))

* Check table, sampled late in the high phase after edges 1, 5, 8, 9, 13,
* 24, 33, 34, 35 and 40: sample time, itd, dac_neg, dac_mag
compose check_time values 95n 295n 445n 495n 695n 1245n 1695n 1745n 1795n 2045n
compose want_code  values 0   4    7    8    12   1     (-8)  (-9)  0     5
compose want_neg   values 0   0    0    0    0    0     0     1     0     0
compose want_mag   values 0   0    0    1    1    0     0     1     0     0

let passed = 0
let failed = 0
let index  = 0
while index < length(check_time)
  let at = check_time[index]
  let expected_code = want_code[index]
  let expected_neg  = want_neg[index]
  let expected_mag  = want_mag[index]

  * A failed meas keeps the previous value, so every result is reset to an
  * impossible one first.
  let got_code = -9999
  let got_neg  = -9999
  let got_mag  = -9999
  let got_undefined = -9999
  meas tran got_code      find code      at=$&at
  meas tran got_neg       find neg       at=$&at
  meas tran got_mag       find mag       at=$&at
  meas tran got_undefined find undefined at=$&at

  if (got_code = expected_code) and (got_neg = expected_neg) and (got_mag = expected_mag) and (got_undefined = 0)
    let passed = passed + 1
    echo "pass t=$&at itd=$&got_code dac_neg=$&got_neg dac_mag=$&got_mag"
  else
    let failed = failed + 1
    echo "FAIL t=$&at itd=$&got_code dac_neg=$&got_neg dac_mag=$&got_mag undefined=$&got_undefined want itd=$&expected_code dac_neg=$&expected_neg dac_mag=$&expected_mag"
  end
  let index = index + 1
end

* Supply current over the counting part of the run
let supply = -vdd#branch
meas tran supply_avg avg supply from=125n to=2050n
echo "supply current average $&supply_avg A at 20 MHz"

echo "lms_gates: $&passed passed, $&failed failed"
if failed > 0
  quit 1
end
if passed < length(check_time)
  quit 1
end
quit 0
.endc

.end
