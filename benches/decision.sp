decision bench: delay of INV1 and the chain after VOSC crosses the LTV, and INV1's current

.include $ROOT/netlist/bench_params.spice
.include $ROOT/netlist/chain_inverter.spice

* the self-biased copy finds the VCONT that puts the LTV at the point's ratio of VDD
xself vdd_self 0 self self vcont ltv_inverter

* VOSC falls through the LTV, so V_A (a_fall) rises
xfall vdd_fall 0 in_fall comp_fall vcont ltv_inverter
x2fall vdd 0 comp_fall b_fall chain_inverter
x3fall vdd 0 b_fall a_fall chain_inverter
x4fall vdd 0 a_fall c_fall chain_inverter

* VOSC rises through the LTV, so V_A (a_rise) falls
xrise vdd_rise 0 in_rise comp_rise vcont ltv_inverter
x2rise vdd 0 comp_rise b_rise chain_inverter
x3rise vdd 0 b_rise a_rise chain_inverter
x4rise vdd 0 a_rise c_rise chain_inverter

* VOSC as the period model draws it, for INV1's mean current
xwave vdd_wave 0 in_wave comp_wave vcont ltv_inverter
x2wave vdd 0 comp_wave b_wave chain_inverter
x3wave vdd 0 b_wave a_wave chain_inverter
x4wave vdd 0 a_wave c_wave chain_inverter

* the wiring of COMP to INV2, which the cell's own extraction leaves out
cfall comp_fall 0 {comp_load}
crise comp_rise 0 {comp_load}
cwave comp_wave 0 {comp_load}

vdd vdd 0 {vdd}
vself vdd vdd_self 0
vfall vdd vdd_fall 0
vrise vdd vdd_rise 0
vwave vdd vdd_wave 0
vcont vcont 0 0

* the point's LTV ratio, and the model's cycle in seconds written as volts
vratio ratio 0 0.5
vcycle cycle 0 1
vlow low 0 0
vpeak peak 0 0
vtrough trough 0 0
vwaveon wave_on 0 0

* ramps through the LTV at the time 'crossing', at the slopes of the relaxation towards 0 and VDD
bfall in_fall 0 v = max(0, min(v(vdd), v(ratio) * v(vdd) * (1 + ({crossing} - time) / {tau})))
brise in_rise 0 v = max(0, min(v(vdd), v(ratio) * v(vdd) - (1 - v(ratio)) * v(vdd) * ({crossing} - time) / {tau}))

* one model cycle starts at the peak: discharge for the low time, then charge from the trough
bwave in_wave 0 v = v(wave_on) < 0.5 ? 0 :
+ (time - v(cycle) * floor(time / v(cycle)) < v(low) ?
+ v(peak) * exp(-(time - v(cycle) * floor(time / v(cycle))) / {tau}) :
+ v(vdd) - (v(vdd) - v(trough)) * exp(-(time - v(cycle) * floor(time / v(cycle)) - v(low)) / {tau}))

* the isolbox model has a second DC solution with the p-well near -5 V
.nodeset v(xself.body)=0 v(xfall.body)=0 v(xrise.body)=0 v(xwave.body)=0

.csparam nominal_vdd={vdd}
.csparam tau_s={tau}
.csparam kick={kick}
.csparam period_s={period}
.csparam weight_r={weight_rise}
.csparam weight_f={weight_fall}
.csparam ratio_mid={ratio_mid}
.csparam ratio_top={ratio_top}
.csparam supply_low={supply_low}
.csparam supply_high={supply_high}
.csparam supply_step={supply_step}
.csparam temp_ref={temp_ref}
.csparam temp_1={temp_1}
.csparam temp_2={temp_2}
.csparam temp_3={temp_3}
.csparam temp_4={temp_4}
.csparam temp_5={temp_5}
.csparam temp_count={temp_count}
.csparam top_count={top_count}
.csparam stop_time={crossing + window}
.csparam crossing_time={crossing}
.control
setplot new
set results = $curplot

* points: the supply staircase, the temperatures at the corner's supply, and the top ratio at the
* corner's and the highest supply; a temperature of -999 keeps the corner's own
let steps = floor((supply_high - supply_low) / supply_step + 0.5) + 1
let temps = vector(5)
let temps[0] = temp_1
let temps[1] = temp_2
let temps[2] = temp_3
let temps[3] = temp_4
let temps[4] = temp_5
* one spare entry, because ngspice cannot index a vector of length one
let count = steps + temp_count + top_count
let point_supply = vector(count + 1)
let point_ratio = vector(count + 1)
let point_temp = vector(count + 1)
let index = 0
while index < count
  let point_supply[index] = supply_low + supply_step * index
  let point_ratio[index] = ratio_mid
  let point_temp[index] = -999
  if index >= steps
    let point_supply[index] = nominal_vdd
  end
  if index >= steps & index < steps + temp_count
    let point_temp[index] = temps[index - steps]
  end
  if index >= steps + temp_count
    let point_ratio[index] = ratio_top
  end
  let index = index + 1
end
if top_count > 1
  let point_supply[count - 1] = supply_high
end

let t_r = 0 * point_supply
let t_f = 0 * point_supply
let static_current = 0 * point_supply
let control_v = 0 * point_supply

let index = 0
while index < count
  set slot = "$&index"
  let supply = point_supply[index]
  let target = point_ratio[index] * supply
  let half = supply / 2
  let ratio_now = point_ratio[index]
  let temp_now = point_temp[index]
  set supply_v = "$&supply"
  set target_v = "$&target"
  set half_v = "$&half"
  set ratio_v = "$&ratio_now"
  set temp_v = "$&temp_now"

  * reset drops the previous solution, from which the isolbox can fall into its second state
  reset
  if temp_now > -998
    option temp = $temp_v
  end
  alter vdd dc = $supply_v
  alter vratio dc = $ratio_v
  dc vcont 0 $supply_v 0.02
  meas dc found when v(self)=$target_v
  set found_v = "$&found"
  alter vcont dc = $found_v
  op
  let {$results}.static_current[$slot] = i(vself) * 1e6
  let {$results}.control_v[$slot] = $found_v
  tran 100p $&stop_time
  meas tran edge_f when v(a_fall)=$half_v rise=1
  meas tran edge_r when v(a_rise)=$half_v fall=1
  let {$results}.t_f[$slot] = edge_f - crossing_time
  let {$results}.t_r[$slot] = edge_r - crossing_time
  setplot $results
  let index = index + 1
end

* the point at the corner's supply, where the staircase holds it
let nominal = floor((nominal_vdd - supply_low) / supply_step + 0.5)
if nominal >= 0 & nominal < steps
  let t_r_ns = t_r[nominal] * 1e9
  let t_f_ns = t_f[nominal] * 1e9
  let vcont_v = control_v[nominal]
  let i_static_ua = static_current[nominal]
  print t_r_ns t_f_ns vcont_v i_static_ua
end

* closed-loop weights turn the edge delays into a share of the period
if steps > 1
  let share = 0
  let index = 1
  while index < steps
    let change = abs(weight_r * (t_r[index] - t_r[index - 1]) + weight_f * (t_f[index] - t_f[index - 1])) / period_s * 100
    if change > share
      let share = change
    end
    let index = index + 1
  end
  let share_b2_pct = share
  print share_b2_pct
end

if temp_count > 0
  let reference = -1
  let index = 0
  while index < temp_count
    if abs(temps[index] - temp_ref) < 0.01
      let reference = steps + index
    end
    let index = index + 1
  end
  let drift = 0
  let index = 0
  while index < temp_count
    let change = abs(weight_r * (t_r[steps + index] - t_r[reference]) + weight_f * (t_f[steps + index] - t_f[reference])) / period_s * 100
    if change > drift
      let drift = change
    end
    let index = index + 1
  end
  let drift_b3_pct = drift
  print drift_b3_pct

  * signed change of the period at the coldest and the hottest temperature, for the rhigh section
  let drift_cold_pct = (weight_r * (t_r[steps] - t_r[reference]) + weight_f * (t_f[steps] - t_f[reference])) / period_s * 100
  let last = steps + temp_count - 1
  let drift_hot_pct = (weight_r * (t_r[last] - t_r[reference]) + weight_f * (t_f[last] - t_f[reference])) / period_s * 100
  print drift_cold_pct drift_hot_pct
end

if top_count > 1
  let t_r_top_ns = t_r[count - 1] * 1e9
  print t_r_top_ns
end

* INV1's mean current over one model cycle at the top ratio and the corner's supply, after one
* cycle to settle; the cycle uses the delays just measured at that point
if top_count > 0
  let x = ratio_top
  let top = steps + temp_count
  let rise_delay = t_r[top]
  let fall_delay = t_f[top]
  let high_time = rise_delay + tau_s * ln((1 + kick - x * exp(-fall_delay / tau_s)) / (1 - x))
  let low_time = fall_delay + tau_s * ln((1 + kick - (1 - x) * exp(-rise_delay / tau_s)) / x)
  let cycle_time = high_time + low_time
  let peak_v = nominal_vdd * (1 + kick - (1 - x) * exp(-rise_delay / tau_s))
  let trough_v = nominal_vdd * (x * exp(-fall_delay / tau_s) - kick)
  let target = x * nominal_vdd
  let stop = 2 * cycle_time
  set target_v = "$&target"
  set cycle_v = "$&cycle_time"
  set low_v = "$&low_time"
  set peak_v = "$&peak_v"
  set trough_v = "$&trough_v"
  set stop_v = "$&stop"
  reset
  alter vdd dc = $&nominal_vdd
  alter vratio dc = $&ratio_top
  dc vcont 0 $&nominal_vdd 0.02
  meas dc found when v(self)=$target_v
  set found_v = "$&found"
  alter vcont dc = $found_v
  alter vcycle dc = $cycle_v
  alter vlow dc = $low_v
  alter vpeak dc = $peak_v
  alter vtrough dc = $trough_v
  alter vwaveon dc = 1
  tran 100p $stop_v
  meas tran wave_current avg i(vwave) from=$cycle_v to=$stop_v
  let wave_ua = wave_current * 1e6
  set wave_v = "$&wave_ua"
  setplot $results
  let i_mean_ua = $wave_v
  print i_mean_ua
end
.endc
.end
