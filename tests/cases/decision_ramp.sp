decision of INV1 at a fixed VCONT, driven by a plain piecewise-linear ramp

* the test substitutes the supply, VCONT, the LTV, the slopes and the ramp's times
.param supply=3.3 control=1.6 ltv=2.2 fall_slope=3.6e7 rise_slope=1.8e7 lead=18n
vdd vdd 0 {supply}
vcont vcont 0 {control}

xfall vdd 0 in_fall comp_fall vcont ltv_inverter
x2fall vdd 0 comp_fall b_fall chain_inverter
x3fall vdd 0 b_fall a_fall chain_inverter
x4fall vdd 0 a_fall c_fall chain_inverter
cfall comp_fall 0 {comp_load}

xrise vdd 0 in_rise comp_rise vcont ltv_inverter
x2rise vdd 0 comp_rise b_rise chain_inverter
x3rise vdd 0 b_rise a_rise chain_inverter
x4rise vdd 0 a_rise c_rise chain_inverter
crise comp_rise 0 {comp_load}

vin_fall in_fall 0 pwl(0 {ltv + fall_slope * lead} {2 * lead} {ltv - fall_slope * lead})
vin_rise in_rise 0 pwl(0 {ltv - rise_slope * lead} {2 * lead} {ltv + rise_slope * lead})

.nodeset v(xfall.body)=0 v(xrise.body)=0
.csparam half={supply / 2}
.csparam crossing={lead}
.csparam stop={2 * lead}
.control
tran 10p $&stop
meas tran edge_f when v(a_fall)=$&half rise=1
meas tran edge_r when v(a_rise)=$&half fall=1
let t_f_ns = (edge_f - crossing) * 1e9
let t_r_ns = (edge_r - crossing) * 1e9
print t_r_ns t_f_ns
.endc
.end
