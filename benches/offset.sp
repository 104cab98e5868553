julmon equivalent offset: decay asymptote less the comparator's trip point
.include ../cells/julmon_core.sp

vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
vvcm vcm 0 0.5
iref vdd ibias 10u
cref ibias 0 1p

* precharge levels of the two decay windows, 30 mV and 10 mV above vcm
vu0 u0 0 pwl(0 0.53 4.5u 0.53 4.502u 0.51)

* input below the decay through both windows, then stepped about vf for the trip search
vsig sig 0 0.499
rsrc sig vin 10k

* clock and control pins from the bench, with real edges; no logic acts here
vclk clk 0 pulse(0 {vddl} 0 2n 2n 248n 500n)
vpre pre 0 pwl(0 0 253n 0 255n {vddl} 503n {vddl} 505n 0 4753n 0 4755n {vddl} 5003n {vddl} 5005n 0)
vrun run 0 pwl(0 0 503n 0 505n {vddl} 4.3u {vddl} 4.302u 0 5003n 0 5005n {vddl} 8.8u {vddl} 8.802u 0)
vfast fast 0 0
cload_cmp cmp 0 5f

xcore vin vcm u0 ibias clk run pre fast cmp vdd vddl 0 julmon_core
* The run starts from the operating point with vc held there. A start from zero volts left
* the bias and the transducer settling through the first window (3.0 mV of shift at ss_cold).
.ic v(xcore.vc)=0.53

* decay steps of a few uV are measured; reltol 1e-4 reads within 20 uV of 1e-5 here, and
* trtol 12 within 6 uV of the default 7 at a sixth fewer time points
* a 1 Pohm shunt on every node took mismatch sample 11 at tt through a time-step stop in the
* latch's last, near-balanced decision. It moves the nominal figure by 0.5 uV, where 1 Tohm
* moved it by 15 uV.
.option reltol=1e-4 trtol=12 rshunt=1e15

.control
save v(xcore.vf) v(vcm) v(cmp)

* Comparator trip by bisection, one decision a period from 9.5 us with vc held: the run
* pauses 100 ns after each decision, reads cmp and sets the next input step from vf.
* Ten decisions from +-4 mV end within 4 uV of the trip.
let low = -4m
let high = 4m
let k = 0
stop when time > 9.1u
tran 10n 14.15u 0 10n
while k < 11
  let last = length(time) - 1
  if k > 0
    let decided = v(cmp)[last]
    if decided > 0.5
      let high = mid
    else
      let low = mid
    end
  end
  if k < 10
    let mid = 0.5*(low + high)
    let input = v(xcore.vf)[last] + mid
    alter vsig dc = $&input
    let t_next = 9.6u + k*500n
    delete all
    stop when time > $&t_next
    resume
  end
  let k = k + 1
end

* Four steps in each window, the first from 30 mV and the second from 10 mV, after four
* pulses that let the transducer's current settle from the precharge. The first steps of
* a window read up to 1 mV of shift at ss_cold.
let level = v(xcore.vf) - v(vcm)
let sum_high = 0
let sum_low = 0
let k = 4
while k <= 8
  let at_high = 500n + k*500n - 2n
  let at_low = 5u + k*500n - 2n
  meas tran level_high find level at=$&at_high
  meas tran level_low find level at=$&at_low
  if k = 4
    let first_high = level_high
    let first_low = level_low
  end
  if k < 8
    let sum_high = sum_high + level_high
    let sum_low = sum_low + level_low
  else
    let last_high = level_high
    let last_low = level_low
  end
  let k = k + 1
end
let drop_high = first_high - last_high
let drop_low = first_low - last_low
* each step is (1 - xi)(level + shift), so the decay tends to -shift
* an even number of steps, because a chopped transducer amplifier reverses its offset every
* period and a fit over an odd number books a third of it as charge
let shift = (drop_low*sum_high - drop_high*sum_low)/(4*(drop_high - drop_low))

* a search that ended at either bound found no trip and prints nothing
let threshold = 0.5*(low + high)
if abs(threshold) < 3.99m
  let vos_mv = 1000*(shift - threshold)
  let shift_mv = 1000*shift
  let threshold_mv = 1000*threshold
  print vos_mv shift_mv threshold_mv
end
* accepted time points and clock periods of the run
let points = length(time)
let periods = time[length(time) - 1]/500n
print points periods
.endc
.end
