integrator bench: the integrator's DC gain, input error and current into INV1's VCONT load

.include $ROOT/netlist/bench_params.spice

* the integrator drives the VCONT of a real INV1, whose body divider and gates are its load; INV1
* has its own supply so that the supply current is the integrator's alone, and its input sits at
* the reference as VOSC's mean does in the loop
xint vdd 0 vref vosc vcont ltv_integrator
xinv vdd_inv 0 vref comp vcont ltv_inverter
ccomp comp 0 {comp_load}

vdd vdd 0 {vdd}
vinv vdd_inv 0 {vdd}
vref vref 0 {duty_slow * vdd}

* a DC servo moves VOSC against VCONT's distance from the wanted level, with a loop gain of a few
* hundred, so each operating point puts VCONT near that level and VOSC less VREF is the input error
vwant want 0 1.5
bservo vosc 0 v = v(vref) - 0.1 * (v(vcont) - v(want))

* the isolbox model has a second DC solution with the p-well near -5 V
.nodeset v(xinv.body)=0
.option reltol=1e-6 abstol=1e-15 vntol=1e-9

.csparam supply={vdd}
.csparam duty_slow={duty_slow}
.csparam duty_fast={duty_fast}
.csparam control_slow={control_slow}
.csparam control_fast={control_fast}
.control
* at each end of the fine range: the reference at that end's duty cycle, and VCONT where the ltv
* bench puts the LTV at that end's ratio, then 0.1 V either side for the gain
let offset_mv = vector(2)
let gain = vector(2)
let current_ua = vector(2)
let index = 0
while index < 2
  if index eq 0
    let reference = duty_slow * supply
    let control = control_slow
  else
    let reference = duty_fast * supply
    let control = control_fast
  end
  set reference_v = "$&reference"
  alter vref dc = $reference_v
  let point = vector(3)
  let level = vector(3)
  let side = 0
  while side < 3
    let wanted = control + (side - 1) * 0.1
    set wanted_v = "$&wanted"
    alter vwant dc = $wanted_v
    op
    let point[side] = v(vosc) - v(vref)
    let level[side] = v(vcont)
    if side eq 1
      let current_ua[index] = abs(i(vdd)) * 1e6
    end
    setplot const
    let side = side + 1
  end
  let offset_mv[index] = point[1] * 1e3
  let gain[index] = (level[2] - level[0]) / (point[2] - point[0])
  let index = index + 1
end
let offset_slow_mv = offset_mv[0]
let offset_fast_mv = offset_mv[1]
let gain_slow = gain[0]
let gain_fast = gain[1]
let static_error_pct = vecmax(abs(offset_mv)) * 1e-3 / supply * 100
let gain_min = vecmin(gain)
let current_max_ua = vecmax(current_ua)
print offset_slow_mv offset_fast_mv gain_slow gain_fast static_error_pct gain_min current_max_ua
.endc
.end
