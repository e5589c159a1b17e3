Palvane comparator: input offset of one sample
* ------------------------------------------------------------------------------
* comparator.sp
* Decision threshold by binary search over strobes
* ------------------------------------------------------------------------------
* Both inputs sit at vdd/2, where the gradient stage's outputs are at the
* strobe. Every trial is one short transient with two strobes: the first
* sees 20 mV of either sign and sets the decision held from before, the
* second sees the trial input. alterparam and reset keep the sample's
* mismatch, so the search runs once after each prior decision, and the
* larger threshold is the offset.

.param vmid   = {vdd/2}
.param vprior = -20m
.param vtest  = 0

vdd    vdd   0 {vdd}

* prior input, then the trial input between the strobes
vdf    dfs   0 pwl(0 {vprior} 1.5u {vprior} 1.6u {vtest})
bip    ips   0 v = {vmid} + v(dfs)/2
bin    ins   0 v = {vmid} - v(dfs)/2
rip    ips   inp 1k
rin    ins   inn 1k
xwip   inp   0 cparasitic c=10f
xwin   inn   0 cparasitic c=10f

* strobes at 1 us and 3 us, held as long as in the channel
vstb   stbs  0 pulse(0 {vdd} 1u 10n 10n 188n 2u)
rstb   stbs  strobe 100

xdut   inp inn strobe q vdd 0 comparator
xwq    q     0 cparasitic c=5f

* ------------------------------------------------------------------------------
* Search
* ------------------------------------------------------------------------------
.control
setplot const
let span = 12.8e-3
let steps = 10
let threshold = vector(2)
let side = 0

foreach sign -1 1
  setplot const
  let prior = $sign * 20e-3
  alterparam vprior = $&prior

  * both ends of the range first, then halving
  let lo = -span
  let hi = span
  let trial = -2
  while trial lt steps
    setplot const
    if trial = -2
      let mid = lo
    else
      if trial = -1
        let mid = hi
      else
        let mid = (lo + hi) / 2
      end
    end
    * one trial
    alterparam vtest = $&mid
    reset
    tran 10n 3.5u 0 50n
    let vh = v(vdd)[0] / 2
    meas tran qprior find v(q) at=1.5u
    meas tran qtest find v(q) at=3.3u
    let firm = abs(qtest - vh) gt 0.6 * vh and abs(qprior - vh) gt 0.6 * vh
    let first = (qprior gt vh) eq ($sign gt 0)
    let decision = qtest gt vh
    set firm = $&firm
    set first = $&first
    set decision = $&decision
    * judge it in the const plot, where the search lives
    setplot const
    if $firm = 0
      echo "Error: undecided comparator output at $&mid V"
    end
    if $first = 0
      echo "Error: the prior strobe did not decide $sign"
    end
    if trial = -2
      if $decision = 1
        echo "Error: threshold below -$&span V"
      end
    else
      if trial = -1
        if $decision = 0
          echo "Error: threshold above $&span V"
        end
      else
        if $decision = 1
          let hi = mid
        else
          let lo = mid
        end
      end
    end
    let trial = trial + 1
  end

  let threshold[side] = (lo + hi) / 2
  let side = side + 1
end

* figures
let below_mv = threshold[0] * 1e3
let above_mv = threshold[1] * 1e3
let offset_mv = max(abs(below_mv), abs(above_mv))
let hysteresis_mv = abs(above_mv - below_mv)
let resolution_mv = (hi - lo) * 1e3
echo "threshold_after_low_mv = $&below_mv"
echo "threshold_after_high_mv = $&above_mv"
echo "hysteresis_mv = $&hysteresis_mv"
echo "offset_mv = $&offset_mv"
echo "resolution_mv = $&resolution_mv"
.endc

.end
