decision split bench: the decision's share of a supply step, by VOSC's slope and by INV1's bias

.include $ROOT/netlist/bench_params.spice
.include $ROOT/netlist/chain_inverter.spice

* INV1 and the chain after it take vinv, and INV1's input ramp the slope of a swing on vslope
xself vinv 0 self self vcont ltv_inverter

xfall vinv 0 in_fall comp_fall vcont ltv_inverter
x2fall vinv 0 comp_fall b_fall chain_inverter
x3fall vinv 0 b_fall a_fall chain_inverter
x4fall vinv 0 a_fall c_fall chain_inverter

xrise vinv 0 in_rise comp_rise vcont ltv_inverter
x2rise vinv 0 comp_rise b_rise chain_inverter
x3rise vinv 0 b_rise a_rise chain_inverter
x4rise vinv 0 a_rise c_rise chain_inverter

cfall comp_fall 0 {comp_load}
crise comp_rise 0 {comp_load}

vinv vinv 0 {vdd}
vslope vslope 0 {vdd}
vcont vcont 0 0
vratio ratio 0 0.5

* the ramps cross the LTV, x VINV, at the time 'crossing' with the slopes of a relaxation on VSLOPE
bfall in_fall 0 v = max(0, min(v(vinv), v(ratio) * v(vinv) + v(ratio) * v(vslope) * ({crossing} - time) / {tau}))
brise in_rise 0 v = max(0, min(v(vinv), v(ratio) * v(vinv) - (1 - v(ratio)) * v(vslope) * ({crossing} - time) / {tau}))

.nodeset v(xself.body)=0 v(xfall.body)=0 v(xrise.body)=0

.csparam period_s={period}
.csparam weight_r={weight_rise}
.csparam weight_f={weight_fall}
.csparam ratio_mid={ratio_mid}
.csparam supply_low={supply_low}
.csparam supply_high={supply_high}
.csparam supply_step={supply_step}
.csparam stop_time={crossing + window}
.csparam crossing_time={crossing}
.control
setplot new
set results = $curplot

* cases at each end of the supply: 0 all at the lower supply, 1 the slope moved, 2 the supply and the
* LTV moved, 3 both, which is the decision bench's step
let ends = vector(2)
let ends[0] = supply_low
let ends[1] = supply_high - supply_step
let t_r = vector(8) * 0
let t_f = vector(8) * 0
let control_v = vector(8) * 0

let point = 0
while point < 8
  set slot = "$&point"
  let base = ends[floor(point / 4)]
  let case = point - 4 * floor(point / 4)
  let supply = base
  let slope = base
  if case = 1 | case = 3
    let slope = base + supply_step
  end
  if case = 2 | case = 3
    let supply = base + supply_step
  end
  let target = ratio_mid * supply
  let half = supply / 2
  set supply_v = "$&supply"
  set slope_v = "$&slope"
  set target_v = "$&target"
  set half_v = "$&half"
  set ratio_v = "$&ratio_mid"

  reset
  alter vinv dc = $supply_v
  alter vslope dc = $slope_v
  alter vratio dc = $ratio_v
  dc vcont 0 $supply_v 0.02
  meas dc found when v(self)=$target_v
  set found_v = "$&found"
  alter vcont dc = $found_v
  tran 100p $&stop_time
  meas tran edge_f when v(a_fall)=$half_v rise=1
  meas tran edge_r when v(a_rise)=$half_v fall=1
  let {$results}.t_f[$slot] = edge_f - crossing_time
  let {$results}.t_r[$slot] = edge_r - crossing_time
  let {$results}.control_v[$slot] = $found_v
  setplot $results
  let point = point + 1
end

* the frequency's change from the lower supply's case in % for one supply step, through the
* closed-loop weights of the period model
let share = vector(8) * 0
let point = 0
while point < 8
  let first = 4 * floor(point / 4)
  let share[point] = -(weight_r * (t_r[point] - t_r[first]) + weight_f * (t_f[point] - t_f[first])) / period_s * 100 * 0.1 / supply_step
  let point = point + 1
end
let slope_low_pct = share[1]
let bias_low_pct = share[2]
let both_low_pct = share[3]
let slope_high_pct = share[5]
let bias_high_pct = share[6]
let both_high_pct = share[7]
let t_r_ns = t_r * 1e9
let t_f_ns = t_f * 1e9
print t_r_ns t_f_ns control_v
print slope_low_pct bias_low_pct both_low_pct slope_high_pct bias_high_pct both_high_pct
.endc
.end
