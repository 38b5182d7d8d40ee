loop step bench: the oscillator locked at the middle code, then VREF stepped by a few fine codes

.include $ROOT/netlist/bench_params.spice

xinv vdd 0 vosc comp vcont ltv_inverter
xint vdd 0 vref vosc vcont ltv_integrator
xosc vdd 0 range0 range1 range2 range3 vosc comp clk rc_osc
cclk clk 0 {clk_load}
* loop.sp's LTV replica is left out, because it sits on a buffered copy of VCONT and loads nothing

vdd vdd 0 {vdd}
vrange0 range0 0 0
vrange1 range1 0 0
vrange2 range2 0 0
vrange3 range3 0 0

* VREF is the code's fraction of VDD, and moves to the stepped code in 1 ns at step_at
.param step_codes=4 step_periods=128
.param duty_before=0.65 duty_after=0.65 step_at=5u
vduty duty 0 pwl(0 {duty_before} {step_at} {duty_before} {step_at + 1n} {duty_after})
bref vref 0 v = v(duty) * v(vdd)

* initial values as in loop.sp, because a DC solution of the whole loop does not converge
.param control_start=1.5 filter_start=2.1
.ic v(vcont)={control_start} v(xint.plus)={filter_start} v(xint.minus)={filter_start}
+ v(xinv.body)=0

.option trtol=1
.csparam nominal_vdd={vdd}
.csparam frequency={frequency}
.csparam duty_slow={duty_slow}
.csparam duty_fast={duty_fast}
.csparam fine_steps={fine_steps}
.csparam range_mid={range_mid}
.csparam trim_mid={trim_mid}
.csparam control_ratio={control_ratio}
.csparam step_codes={step_codes}
.csparam step_periods={step_periods}

.control
set drift_limit_v = "0.03"

* middle code, and the code step_codes away on the side that has room for it
let code_duty = duty_slow - trim_mid / fine_steps * (duty_slow - duty_fast)
let step_trim = trim_mid + step_codes
if step_trim > fine_steps
  let step_trim = trim_mid - step_codes
end
let step_duty = duty_slow - step_trim / fine_steps * (duty_slow - duty_fast)
let control_guess = control_ratio * nominal_vdd
let start_filter = code_duty * nominal_vdd
let half = nominal_vdd / 2
let after = step_periods / frequency
set duty_v = "$&code_duty"
set step_duty_v = "$&step_duty"
set start_v = "$&control_guess"
set filter_v = "$&start_filter"
set half_v = "$&half"
set after_v = "$&after"

* range code
let code = range_mid
let level0 = nominal_vdd * (code - 2 * floor(code / 2))
let level1 = nominal_vdd * (floor(code / 2) - 2 * floor(code / 4))
let level2 = nominal_vdd * (floor(code / 4) - 2 * floor(code / 8))
let level3 = nominal_vdd * (floor(code / 8) - 2 * floor(code / 16))
set level0_v = "$&level0"
set level1_v = "$&level1"
set level2_v = "$&level2"
set level3_v = "$&level3"

* settle, read 24 periods, and settle longer while the halves differ by more than C2 allows. The
* step comes where loop.sp ends its run, after the window, and every retry repeats the whole run.
set settle_v = "2e-6"
set tries_v = "0"
set drift_v = "100"
while $drift_v > $drift_limit_v & $tries_v < 3
  let step_time = $settle_v + 28 / (0.6 * frequency)
  let stop = step_time + $after_v
  set step_v = "$&step_time"
  set stop_v = "$&stop"
  alterparam control_start = $start_v
  alterparam filter_start = $filter_v
  alterparam duty_before = $duty_v
  alterparam duty_after = $step_duty_v
  alterparam step_at = $step_v
  reset
  alter vrange0 dc = $level0_v
  alter vrange1 dc = $level1_v
  alter vrange2 dc = $level2_v
  alter vrange3 dc = $level3_v
  tran 0.5n $stop_v 0 0.5n uic
  echo "simulated_stop_s = $stop_v"
  meas tran edge_a when v(clk)=$half_v rise=1 td=$settle_v
  meas tran edge_b when v(clk)=$half_v rise=13 td=$settle_v
  meas tran edge_c when v(clk)=$half_v rise=25 td=$settle_v
  let drift = abs(12 / (edge_c - edge_b) - 12 / (edge_b - edge_a)) / (24 / (edge_c - edge_a)) * 100
  let tries = $tries_v + 1
  let longer = $settle_v * 2
  set drift_v = "$&drift"
  set tries_v = "$&tries"
  set window_v = "$&edge_c"
  set last_settle_v = "$settle_v"
  set settle_v = "$&longer"
end

set wr_singlescale
set wr_vecnames
wrdata loop_step.data v(vcont) v(clk)

let step_at_s = $step_v
let stop_s = $stop_v
let settle_s = $last_settle_v
let window_end_s = $window_v
let drift_pct = $drift_v
let settle_tries = $tries_v
let duty_before = $duty_v
let duty_after = $step_duty_v
print step_at_s stop_s settle_s window_end_s drift_pct settle_tries duty_before duty_after
.endc
.end
