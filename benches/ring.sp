ring bench: a 5-stage ring and the loop-open RC oscillator through the same supply and temperature steps

.include $ROOT/netlist/bench_params.spice

* ring stage: inverter of HV devices with a MIM load, sized for 16 MHz in a ring of five at tt, 3.3 V, 27 C
.subckt ring_stage in out vdd vss
xp out in vdd vdd sg13_hv_pmos w=2.5u l=3u ng=1 m=1
xn out in vss vss sg13_hv_nmos w=1u l=3u ng=1 m=1
xload out vss cap_cmim w=9.52u l=9.52u m=1
.ends

* ring
xring0 ring0 ring1 vdd 0 ring_stage
xring1 ring1 ring2 vdd 0 ring_stage
xring2 ring2 ring3 vdd 0 ring_stage
xring3 ring3 ring4 vdd 0 ring_stage
xring4 ring4 ring0 vdd 0 ring_stage

* one stage for t_d, driven by an identical stage and loaded by another, so that its input edge and
* its load are those of a stage in the ring
vedge edge 0 pulse(0 1 100n 2n 2n 298n 600n)
bstep step 0 v = v(edge) * v(vdd)
xshape step stage_in vdd 0 ring_stage
xstage stage_in stage_out vdd 0 ring_stage
xnext stage_out stage_tail vdd 0 ring_stage

* RC oscillator with the loop open: VCONT is held in volts and the integrator's output is left free,
* so that R_INTG still loads VOSC
xinv vdd 0 vosc comp vcont ltv_inverter
xint vdd 0 vref vosc vfree ltv_integrator
xosc vdd 0 range0 range1 range2 range3 vosc comp clk rc_osc
cclk clk 0 {clk_load}

.param control_hold=1.376 vref_ratio=0.6464
vdd vdd 0 {vdd}
vcont vcont 0 {control_hold}
bref vref 0 v = vref_ratio * v(vdd)

* range code 8
vrange0 range0 0 0
vrange1 range1 0 0
vrange2 range2 0 0
brange3 range3 0 v = v(vdd)

* the isolbox model has a second DC solution with the p-well near -5 V, and the ring needs one node
* away from the others to start
.ic v(xinv.body)=0 v(ring0)=2.5

* a 0.5 ns step with trtol=1, as loop.sp uses; at tt and 3.3 V a four times finer step moves the
* ring's frequency by 0.04 % and t_d by 0.02 %
.option trtol=1
.csparam frequency={frequency}

.control
setplot new
set results = $curplot
set settle_limit_v = "0.03"

* points: ten supplies at 27 C, then four temperatures at 3.3 V; the 3.3 V point is the 27 C one
let points = 14
let nominal = 6
let point_supply = vector(points) * 0 + 3.3
let point_temp = vector(points) * 0 + 27
let index = 0
while index < 10
  let point_supply[index] = 2.7 + 0.1 * index
  let index = index + 1
end
let point_temp[10] = -40
let point_temp[11] = 0
let point_temp[12] = 85
let point_temp[13] = 125

let ring_f = vector(points) * 0
let rc_f = vector(points) * 0
let stage_delay = vector(points) * 0
let ring_settle = vector(points) * 0
let rc_settle = vector(points) * 0
let failures = 0

let index = 0
foreach point 2v7 2v8 2v9 3v0 3v1 3v2 3v3 3v4 3v5 3v6 m40c 0c 85c 125c
  set slot = "$&index"
  let supply = point_supply[index]
  let temp_now = point_temp[index]
  let half = supply / 2
  set supply_v = "$&supply"
  set temp_v = "$&temp_now"
  set half_v = "$&half"

  * reset drops the previous solution and undoes every alter, so the alters come after it
  reset
  option temp = $temp_v
  alter vdd dc = $supply_v

  * settle, read 24 periods of each oscillator, and settle longer while either reading's two halves
  * differ by more than the limit; the window never gets shorter
  set settle_v = "2e-6"
  set tries_v = "0"
  set ring_drift_v = "100"
  set rc_drift_v = "100"
  set done_v = "0"
  while $done_v eq 0 & $tries_v < 3
    let stop = $settle_v + 28 / (0.5 * frequency)
    set stop_v = "$&stop"
    tran 0.5n $stop_v 0 0.5n uic

    * a failed measure keeps the value it had, so a missing edge is caught by the -1 left here
    let ring_a = -1
    let ring_b = -1
    let ring_c = -1
    let rc_a = -1
    let rc_b = -1
    let rc_c = -1
    meas tran ring_a when v(ring0)=$half_v rise=1 td=$settle_v
    meas tran ring_b when v(ring0)=$half_v rise=13 td=$settle_v
    meas tran ring_c when v(ring0)=$half_v rise=25 td=$settle_v
    meas tran rc_a when v(clk)=$half_v rise=1 td=$settle_v
    meas tran rc_b when v(clk)=$half_v rise=13 td=$settle_v
    meas tran rc_c when v(clk)=$half_v rise=25 td=$settle_v
    let ring_drift = 100
    let rc_drift = 100
    if ring_a > 0 & ring_b > 0 & ring_c > 0
      let ring_drift = abs(12 / (ring_c - ring_b) - 12 / (ring_b - ring_a)) / (24 / (ring_c - ring_a)) * 100
    end
    if rc_a > 0 & rc_b > 0 & rc_c > 0
      let rc_drift = abs(12 / (rc_c - rc_b) - 12 / (rc_b - rc_a)) / (24 / (rc_c - rc_a)) * 100
    end
    set ring_drift_v = "$&ring_drift"
    set rc_drift_v = "$&rc_drift"
    if $ring_drift_v > $settle_limit_v | $rc_drift_v > $settle_limit_v
      set done_v = "0"
    else
      set done_v = "1"
    end
    let tries = $tries_v + 1
    let longer = $settle_v * 2
    set tries_v = "$&tries"
    if $done_v eq 0
      set settle_v = "$&longer"
    end
  end

  * t_d: the 50 % delays of the middle stage on the first edges after the settling time
  let in_rise = -1
  let in_fall = -1
  let out_fall = -1
  let out_rise = -1
  meas tran in_rise when v(stage_in)=$half_v rise=1 td=$settle_v
  set in_rise_v = "$&in_rise"
  meas tran out_fall when v(stage_out)=$half_v fall=1 td=$in_rise_v
  meas tran in_fall when v(stage_in)=$half_v fall=1 td=$settle_v
  set in_fall_v = "$&in_fall"
  meas tran out_rise when v(stage_out)=$half_v rise=1 td=$in_fall_v
  let delay_ok = (in_rise gt 0) & (in_fall gt 0) & (out_fall gt in_rise) & (out_rise gt in_fall)

  let ok = ($done_v eq 1) & delay_ok
  set ok_v = "$&ok"
  if $ok_v > 0.5
    let {$results}.ring_f[$slot] = 24 / (ring_c - ring_a) * 1e-6
    let {$results}.rc_f[$slot] = 24 / (rc_c - rc_a) * 1e-6
    let {$results}.stage_delay[$slot] = (out_fall - in_rise + out_rise - in_fall) / 2 * 1e9
    let {$results}.ring_settle[$slot] = $ring_drift_v
    let {$results}.rc_settle[$slot] = $rc_drift_v
  end
  setplot $results
  if $ok_v > 0.5
    let ring_f_{$point}_mhz = ring_f[$slot]
    let rc_f_{$point}_mhz = rc_f[$slot]
    let ring_t_d_{$point}_ns = stage_delay[$slot]
    let ring_settle_{$point}_pct = ring_settle[$slot]
    let rc_settle_{$point}_pct = rc_settle[$slot]
    let tries_{$point} = $tries_v
    print ring_f_{$point}_mhz rc_f_{$point}_mhz ring_t_d_{$point}_ns ring_settle_{$point}_pct rc_settle_{$point}_pct tries_{$point}
  else
    echo "error: point $point did not settle or gave no t_d (ring $ring_drift_v %, rc $rc_drift_v % after $tries_v tries)"
    let failures = failures + 1
  end
  let index = index + 1
end

if failures > 0
  echo "error: $&failures points gave no reading"
  quit 1
end

* figures at 3.3 V and 27 C
let ring_f_mhz = ring_f[nominal]
let rc_f_mhz = rc_f[nominal]
let ring_t_d_ns = stage_delay[nominal]
let ring_f_formula_mhz = 1e3 / (2 * 5 * ring_t_d_ns)
print ring_f_mhz rc_f_mhz ring_t_d_ns ring_f_formula_mhz

* supply: the largest change between neighbouring steps over the 3.3 V frequency
let ring_sens_pct_per_100mv = 0
let rc_sens_pct_per_100mv = 0
let index = 0
while index < 9
  let ring_step = abs(ring_f[index + 1] - ring_f[index]) / ring_f[nominal] * 100
  let rc_step = abs(rc_f[index + 1] - rc_f[index]) / rc_f[nominal] * 100
  if ring_step > ring_sens_pct_per_100mv
    let ring_sens_pct_per_100mv = ring_step
  end
  if rc_step > rc_sens_pct_per_100mv
    let rc_sens_pct_per_100mv = rc_step
  end
  let index = index + 1
end

* temperature: the largest deviation from the 27 C frequency
let ring_drift_pct = 0
let rc_drift_pct = 0
let index = 10
while index < points
  let ring_off = abs(ring_f[index] - ring_f[nominal]) / ring_f[nominal] * 100
  let rc_off = abs(rc_f[index] - rc_f[nominal]) / rc_f[nominal] * 100
  if ring_off > ring_drift_pct
    let ring_drift_pct = ring_off
  end
  if rc_off > rc_drift_pct
    let rc_drift_pct = rc_off
  end
  let index = index + 1
end
print ring_sens_pct_per_100mv rc_sens_pct_per_100mv ring_drift_pct rc_drift_pct
.endc
.end
