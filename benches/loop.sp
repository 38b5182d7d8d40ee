loop bench: the oscillator locked by its integrator at the middle, predicted and reset codes

.include $ROOT/netlist/bench_params.spice

xinv vdd 0 vosc comp vcont ltv_inverter
xint vdd 0 vref vosc vcont ltv_integrator
xosc vdd 0 range0 range1 range2 range3 vosc comp clk rc_osc
cclk clk 0 {clk_load}

vdd vdd 0 {vdd}
vrange0 range0 0 0
vrange1 range1 0 0
vrange2 range2 0 0
vrange3 range3 0 0

* VREF is the code's fraction of VDD, as the string DAC gives it
vduty duty 0 0.65
bref vref 0 v = v(duty) * v(vdd)

* LTV replica on a buffered copy of VCONT, with its own supply so that the supply current is the
* block's alone
brep vdd_rep 0 v = v(vdd)
bcopy vcopy 0 v = v(vcont)
xreplica vdd_rep 0 ltv ltv vcopy ltv_inverter

* the loop starts from initial values, because a DC solution of the whole loop does not converge,
* and the isolbox model has a second DC solution with the p-well near -5 V
.param control_start=1.5 filter_start=2.1
.ic v(vcont)={control_start} v(xint.plus)={filter_start} v(xint.minus)={filter_start}
+ v(xinv.body)=0 v(xreplica.body)=0

* a 0.5 ns step with trtol=1 reads within 0.03 % of a four times finer step (README)
.option trtol=1
.csparam nominal_vdd={vdd}
.csparam frequency={frequency}
.csparam kick_load={kick_load}
.csparam load_ratio={load_ratio}
.csparam duty_slow={duty_slow}
.csparam duty_fast={duty_fast}
.csparam fine_steps={fine_steps}
.csparam range_steps={range_steps}
.csparam range_mid={range_mid}
.csparam trim_mid={trim_mid}
.csparam reset_range={reset_range}
.csparam reset_trim={reset_trim}
.csparam range_share={range_share}
.csparam supply_low={supply_low}
.csparam supply_high={supply_high}
.csparam temp_low={temp_1}
.csparam temp_high={temp_5}
.csparam control_ratio={control_ratio}
.csparam ltv_slope={ltv_slope}
.csparam loop_runs={loop_runs}

.control
setplot new
set results = $curplot
set drift_limit_v = "0.03"

* runs: middle code, the model's code for the target, reset code, then the model's code at the
* supply and temperature ends; -999 keeps the corner's own supply or temperature. loop_runs = 1
* runs the middle code alone, as the sizing's calibration does.
let runs = loop_runs
* every vector holds all seven runs and a spare, whatever runs asks for
let slots = 8
let mid_duty = duty_slow - trim_mid / fine_steps * (duty_slow - duty_fast)
let run_range = vector(slots)
let run_trim = vector(slots)
let run_supply = vector(slots) * 0 - 999
let run_temp = vector(slots) * 0 - 999
let run_range[0] = range_mid
let run_trim[0] = trim_mid
let run_range[2] = reset_range
let run_trim[2] = reset_trim
let run_supply[3] = supply_low
let run_supply[4] = supply_high
let run_temp[5] = temp_low
let run_temp[6] = temp_high

let dead_runs = 0
let f_mhz = vector(slots) * 0
let duty_read = vector(slots) * 0
let control_v = vector(slots) * 0
let offset_pct = vector(slots) * 0
let idd_ua = vector(slots) * 0
let t_r_ns = vector(slots) * 0
let t_f_ns = vector(slots) * 0
let ratio_read = vector(slots) * 0
let peak_v = vector(slots) * 0
let edge_ns = vector(slots) * 0
let drift_pct = vector(slots) * 0

let index = 0
while index < runs
  set slot = "$&index"
  let supply = nominal_vdd
  if run_supply[index] > -998
    let supply = run_supply[index]
  end
  let code_duty = duty_slow - run_trim[index] / fine_steps * (duty_slow - duty_fast)
  * VCONT starts at the typical corner's value for the middle code, and later runs from the middle
  * code's reading moved by the change of LTV that the code asks for
  let control_guess = control_ratio * supply
  if index > 0
    let control_guess = control_v[0] * supply / nominal_vdd - (code_duty - mid_duty) * supply / ltv_slope
  end
  let half = supply / 2
  let low10 = supply / 10
  let high90 = supply * 0.9
  let start_filter = code_duty * supply
  let temp_now = run_temp[index]
  set supply_v = "$&supply"
  set duty_v = "$&code_duty"
  set half_v = "$&half"
  set low10_v = "$&low10"
  set high90_v = "$&high90"
  set start_v = "$&control_guess"
  set filter_v = "$&start_filter"
  set temp_v = "$&temp_now"
  let code = run_range[index]
  let level0 = supply * (code - 2 * floor(code / 2))
  let level1 = supply * (floor(code / 2) - 2 * floor(code / 4))
  let level2 = supply * (floor(code / 4) - 2 * floor(code / 8))
  let level3 = supply * (floor(code / 8) - 2 * floor(code / 16))
  set level0_v = "$&level0"
  set level1_v = "$&level1"
  set level2_v = "$&level2"
  set level3_v = "$&level3"

  * reset drops the previous solution, from which the isolbox can fall into its second state, and
  * takes the new initial values; it also undoes every alter, so the alters come after it
  alterparam control_start = $start_v
  alterparam filter_start = $filter_v
  reset
  if $temp_v > -998
    option temp = $temp_v
  end
  alter vdd dc = $supply_v
  alter vduty dc = $duty_v
  alter vrange0 dc = $level0_v
  alter vrange1 dc = $level1_v
  alter vrange2 dc = $level2_v
  alter vrange3 dc = $level3_v

  * settle, read 24 periods, and settle longer while the two halves differ by more than C2 allows
  set settle_v = "2e-6"
  set tries_v = "0"
  set dead_v = "0"
  set drift_v = "100"
  while $drift_v > $drift_limit_v & $tries_v < 3
    let stop = $settle_v + 28 / (0.6 * frequency)
    set stop_v = "$&stop"
    tran 0.5n $stop_v 0 0.5n uic
    * a failed measure keeps the value it had, so a dead clock is caught by the -1 left here
    let edge_a = -1
    let edge_b = -1
    let edge_c = -1
    meas tran edge_a when v(clk)=$half_v rise=1 td=$settle_v
    meas tran edge_b when v(clk)=$half_v rise=13 td=$settle_v
    meas tran edge_c when v(clk)=$half_v rise=25 td=$settle_v
    * a clock that has not started yet is retried like an unsettled one, and after the last try the
    * run is marked dead, its figures are left out and the bench fails at the end
    if edge_a < 0 | edge_b < 0 | edge_c < 0
      let drift = 100
      if $tries_v >= 2
        echo "error: CLK gave fewer than 25 rising edges after the settling time in run $slot"
        set dead_v = "1"
        let drift = 0
      end
    else
      let drift = abs(12 / (edge_c - edge_b) - 12 / (edge_b - edge_a)) / (24 / (edge_c - edge_a)) * 100
    end
    let tries = $tries_v + 1
    let longer = $settle_v * 2
    set drift_v = "$&drift"
    set tries_v = "$&tries"
    set settle_v = "$&longer"
  end
  if $dead_v eq 0
    let period = (edge_c - edge_a) / 24
    set from_v = "$&edge_a"
    set to_v = "$&edge_c"
    meas tran vosc_mean avg v(vosc) from=$from_v to=$to_v
    meas tran va_mean avg v(xosc.va) from=$from_v to=$to_v
    meas tran control_mean avg v(vcont) from=$from_v to=$to_v
    meas tran ltv_mean avg v(ltv) from=$from_v to=$to_v
    meas tran current avg i(vdd) from=$from_v to=$to_v
    meas tran vosc_peak max v(vosc) from=$from_v to=$to_v
    set ltv_v = "$&ltv_mean"

    * t_r runs from VOSC's rising crossing of the LTV to V_A's fall, t_f from its falling crossing to
    * V_A's rise. Each crossing is looked for from the middle of its slow ramp, because INV1's output
    * couples back into VOSC when it switches, and a chain that toggles first gives a negative delay.
    meas tran edge_r when v(xosc.va)=$half_v fall=1 td=$from_v
    set edge_r_v = "$&edge_r"
    meas tran edge_f when v(xosc.va)=$half_v rise=1 td=$edge_r_v
    let ramp_r = edge_r - va_mean / $supply_v * period / 2
    let ramp_f = edge_f - (1 - va_mean / $supply_v) * period / 2
    set ramp_r_v = "$&ramp_r"
    set ramp_f_v = "$&ramp_f"
    meas tran cross_r when v(vosc)=$ltv_v rise=1 td=$ramp_r_v
    meas tran cross_f when v(vosc)=$ltv_v fall=1 td=$ramp_f_v

    * CLK's 10 % to 90 % edges, each looked for from the middle of the phase before it
    meas tran clk_down when v(clk)=$half_v fall=1 td=$from_v
    let high_middle = (edge_a + clk_down) / 2
    let low_middle = (clk_down + edge_a + period) / 2
    set high_middle_v = "$&high_middle"
    set low_middle_v = "$&low_middle"
    meas tran clk_rise trig v(clk) val=$low10_v rise=1 td=$low_middle_v targ v(clk) val=$high90_v rise=1 td=$low_middle_v
    meas tran clk_fall trig v(clk) val=$high90_v fall=1 td=$high_middle_v targ v(clk) val=$low10_v fall=1 td=$high_middle_v

    let {$results}.f_mhz[$slot] = 1e-6 / period
    let {$results}.duty_read[$slot] = va_mean / $supply_v
    let {$results}.control_v[$slot] = control_mean
    let {$results}.offset_pct[$slot] = (vosc_mean - $duty_v * $supply_v) / $supply_v * 100
    let {$results}.idd_ua[$slot] = -current * 1e6
    let {$results}.t_r_ns[$slot] = (edge_r - cross_r) * 1e9
    let {$results}.t_f_ns[$slot] = (edge_f - cross_f) * 1e9
    let {$results}.ratio_read[$slot] = ltv_mean / $supply_v
    let {$results}.peak_v[$slot] = vosc_peak
    let {$results}.drift_pct[$slot] = $drift_v
    if clk_fall > clk_rise
      let {$results}.edge_ns[$slot] = clk_fall * 1e9
    else
      let {$results}.edge_ns[$slot] = clk_rise * 1e9
    end
  end
  setplot $results
  if $dead_v eq 1
    let dead_runs = dead_runs + 1
  end

  * each run's figures as soon as it ends, so that a later run that fails leaves them in the log
  set run_name = "mid"
  if index eq 1
    set run_name = "pred"
  end
  if index eq 2
    set run_name = "reset"
  end
  if index eq 3
    set run_name = "low_supply"
  end
  if index eq 4
    set run_name = "high_supply"
  end
  if index eq 5
    set run_name = "cold"
  end
  if index eq 6
    set run_name = "hot"
  end
  if $dead_v eq 0
    let f_{$run_name}_mhz = f_mhz[index]
    let duty_{$run_name} = duty_read[index]
    let vcont_{$run_name}_v = control_v[index]
    let offset_{$run_name}_pct = offset_pct[index]
    let idd_{$run_name}_ua = idd_ua[index]
    let t_r_{$run_name}_ns = t_r_ns[index]
    let t_f_{$run_name}_ns = t_f_ns[index]
    let ratio_{$run_name} = ratio_read[index]
    let drift_{$run_name}_pct = drift_pct[index]
    print f_{$run_name}_mhz duty_{$run_name} vcont_{$run_name}_v offset_{$run_name}_pct idd_{$run_name}_ua t_r_{$run_name}_ns t_f_{$run_name}_ns ratio_{$run_name} drift_{$run_name}_pct
  end

  * after the middle code, the period model with its measured delays gives the code for the target
  if index eq 0 & dead_runs > 0
    echo "error: the middle code did not oscillate, so no code can be predicted"
    quit 1
  end
  if index eq 0 & runs > 1
    let tr = t_r_ns[0] * 1e-9
    let tf = t_f_ns[0] * 1e-9
    let k = kick_load
    let measured = 1 / (f_mhz[0] * 1e6)
    let wanted = 1 / frequency

    * tau of the middle code: bisection on the model's period at the measured duty cycle
    let tau_low = 0.2 * measured
    let tau_high = 2 * measured
    let pass = 0
    while pass < 40
      let tau = (tau_low + tau_high) / 2
      let x_low = 0.5
      let x_high = 0.98
      let inner = 0
      while inner < 40
        let x = (x_low + x_high) / 2
        let high = tr + tau * ln((1 - x + k - x * (exp(-tf / tau) - 1)) / (1 - x))
        let low = tf + tau * ln((x + k - (1 - x) * (exp(-tr / tau) - 1)) / x)
        let below = high / (high + low) lt mid_duty
        let x_low = x_low + below * (x - x_low)
        let x_high = x_high - (1 - below) * (x_high - x)
        let inner = inner + 1
      end
      let short = high + low lt measured
      let tau_low = tau_low + short * (tau - tau_low)
      let tau_high = tau_high - (1 - short) * (tau_high - tau)
      let pass = pass + 1
    end
    let tau_mid = tau

    * every range code: the fine code nearest the target, and the range code that leaves it nearest
    * the middle of the fine range
    let codes = vector(fine_steps + 1)
    let duties = duty_slow - codes / fine_steps * (duty_slow - duty_fast)
    let best_range = -1
    let best_trim = -1
    let best_distance = 1e9
    let outside_miss = 1e12
    let outside_range = -1
    let outside_trim = -1
    let range = 0
    while range <= range_steps
      let tau = tau_mid * (1 + (range_mid - range) * range_share)
      let x_low = 0.5 + 0 * codes
      let x_high = 0.98 + 0 * codes
      let inner = 0
      while inner < 40
        let x = (x_low + x_high) / 2
        let high = tr + tau * ln((1 - x + k - x * (exp(-tf / tau) - 1)) / (1 - x))
        let low = tf + tau * ln((x + k - (1 - x) * (exp(-tr / tau) - 1)) / x)
        let below = high / (high + low) lt duties
        let x_low = x_low + below * (x - x_low)
        let x_high = x_high - (1 - below) * (x_high - x)
        let inner = inner + 1
      end
      let miss = abs(high + low - wanted)
      * a range that cannot reach the target still counts by its nearest code, far from the middle
      if wanted > vecmax(high + low) | wanted < vecmin(high + low)
        let trim = 0
        let nearest = 0
        while trim <= fine_steps
          if miss[trim] < miss[nearest]
            let nearest = trim
          end
          let trim = trim + 1
        end
        if vecmin(miss) * 1e9 + 1000 < outside_miss
          let outside_miss = vecmin(miss) * 1e9 + 1000
          let outside_range = range
          let outside_trim = nearest
        end
      end
      if wanted <= vecmax(high + low) & wanted >= vecmin(high + low)
        let trim = 0
        let nearest = 0
        while trim <= fine_steps
          if miss[trim] < miss[nearest]
            let nearest = trim
          end
          let trim = trim + 1
        end
        if abs(nearest - trim_mid) < best_distance
          let best_distance = abs(nearest - trim_mid)
          let best_range = range
          let best_trim = nearest
        end
      end
      let range = range + 1
    end
    * no code reaches the target: the code nearest to it runs, and reach_ok says so
    let reach_ok = 1
    if best_range < 0
      echo "no code of the model reaches the target; the nearest code runs"
      let reach_ok = 0
      let best_range = outside_range
      let best_trim = outside_trim
    end
    let run_range[1] = best_range
    let run_trim[1] = best_trim
    let run_range[3] = best_range
    let run_trim[3] = best_trim
    let run_range[4] = best_range
    let run_trim[4] = best_trim
    let run_range[5] = best_range
    let run_trim[5] = best_trim
    let run_range[6] = best_range
    let run_trim[6] = best_trim
    let tau_mid_ns = tau_mid * 1e9
    let range_pred = best_range
    let trim_pred = best_trim
    print tau_mid_ns range_pred trim_pred reach_ok
  end
  let index = index + 1
end

print f_mhz duty_read control_v offset_pct idd_ua t_r_ns t_f_ns ratio_read peak_v edge_ns drift_pct
if runs > 1
  let trim_err_pct = (f_mhz[1] * 1e6 - frequency) / frequency * 100
  print trim_err_pct
end
let offset_max_pct = vecmax(abs(offset_pct[0,runs - 1]))
let settle_pct = vecmax(drift_pct[0,runs - 1])
let clk_edge_ns = vecmax(edge_ns[0,runs - 1])
let vosc_peak_v = vecmax(peak_v[0,runs - 1])
let idd_max_ua = vecmax(idd_ua[0,runs - 1])
print offset_max_pct settle_pct clk_edge_ns vosc_peak_v idd_max_ua
if dead_runs > 0
  echo "error: $&dead_runs runs did not oscillate"
  quit 1
end
.endc
.end
