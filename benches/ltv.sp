ltv bench: logic transition voltage of ltv_inverter against VCONT

.include $ROOT/netlist/bench_params.spice

* OUT tied to IN settles the inverter at its LTV. A second copy with IN at VDD holds OUT and the
* source of NM2 low, where its junctions see the most forward bias, and carries the body current.
xself vdd_self 0 self self vcont ltv_inverter
xlow vdd 0 vdd low vcopy ltv_inverter

vdd vdd 0 {vdd}
vself vdd vdd_self 0
vcont vcont 0 0
ecopy vcopy_in 0 vcont 0 1
vprobe vcopy_in vcopy 0

* the isolbox model has a second DC solution with the p-well near -5 V
.nodeset v(xself.body)=0 v(xlow.body)=0

* the body current is a small difference of divider currents, so the solution is converged tightly
.option reltol=1e-6 abstol=1e-15 vntol=1e-9

.csparam supply={vdd}
.csparam margin={headroom}
.csparam sweep_step={ltv_step}
.csparam low_ratio={ratio_low}
.csparam top_ratio={ratio_top}
.control
let low_end = margin
let high_end = supply - margin
let middle = supply / 2
let below = middle - 0.1
let above = middle + 0.1
dc vcont 0 $&supply $&sweep_step

meas dc ltv_low find v(self) at=$&low_end
meas dc ltv_high find v(self) at=$&high_end
meas dc ltv_mid_v find v(self) at=$&middle
meas dc ltv_below find v(self) at=$&below
meas dc ltv_above find v(self) at=$&above
let ltv_span_v = ltv_low - ltv_high
let k_a = abs(ltv_above - ltv_below) / 0.2

* p-well current of the OUT-low copy: the VCONT current less the divider shunt's,
* with the shunt taken at the low end where the junctions carry no current
meas dc shunt_current find i(vprobe) at=$&low_end
meas dc shunt_voltage find v(xlow.body) at=$&low_end
let shunt = shunt_voltage / shunt_current
let well_current = abs(i(vprobe) - v(xlow.body) / shunt)
let body_current_ua = vecmax(well_current) * 1e6
print ltv_span_v ltv_mid_v k_a body_current_ua

* INV1's static current where the LTV sits at the top fine ratio, its crossbar peak at the highest
* fine code, wherever VCONT's range reaches that ratio
let top_ltv = top_ratio * supply
if ltv_low >= top_ltv & ltv_high <= top_ltv
  meas dc top_control when v(self)=$&top_ltv
  meas dc top_current find i(vself) at=$&top_control
  let i_top_ua = abs(top_current) * 1e6
  print i_top_ua
end

* k_a at the two ends of the fine range, where the loop's gain is set, from VCONT 0.1 V either side
let low_ltv = low_ratio * supply
if ltv_low >= top_ltv & ltv_high <= low_ltv
  meas dc slow_control when v(self)=$&top_ltv
  meas dc fast_control when v(self)=$&low_ltv
  let slow_before = slow_control - 0.1
  let slow_after = slow_control + 0.1
  let fast_before = fast_control - 0.1
  let fast_after = fast_control + 0.1
  meas dc slow_a find v(self) at=$&slow_before
  meas dc slow_b find v(self) at=$&slow_after
  meas dc fast_a find v(self) at=$&fast_before
  meas dc fast_b find v(self) at=$&fast_after
  let k_a_slow = abs(slow_a - slow_b) / 0.2
  let k_a_fast = abs(fast_a - fast_b) / 0.2
  print k_a_slow k_a_fast
  let control_slow_v = slow_control
  let control_fast_v = fast_control
  print control_slow_v control_fast_v
end
.endc
.end
