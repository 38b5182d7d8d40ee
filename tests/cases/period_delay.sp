period of the ideal relaxation core with a delay on each edge of V_A

.param supply=3.3 ratio=0.67 kick=0.28 rosc=100k ctotal=0.64p t_rise=0 t_fall=0
.param ltv={ratio*supply} cosc={kick*ctotal} catt={(1-kick)*ctotal}
.csparam half={supply/2}

vdd vdd 0 {supply}
vltv ltv 0 {ltv}

* comparator, high while VOSC is below the LTV
bcross cross 0 v = v(vosc) < v(ltv) ? 1 : 0

* delay lines
* a zero delay bypasses its line, because with td=0 on both lines the transient stops
* at "timestep too small" on node cross
tline_rise cross 0 late_rise 0 z0=1k td={t_rise > 0 ? t_rise : 1n}
rline_rise late_rise 0 1k
tline_fall cross 0 late_fall 0 z0=1k td={t_fall > 0 ? t_fall : 1n}
rline_fall late_fall 0 1k
.param use_rise={t_rise > 0 ? 1 : 0} use_fall={t_fall > 0 ? 1 : 0}
bedge_rise edge_rise 0 v = use_rise ? v(late_rise) : v(cross)
bedge_fall edge_fall 0 v = use_fall ? v(late_fall) : v(cross)

* V_A rises t_fall after the falling crossing and falls t_rise after the rising one, so the
* gate is an OR of the two copies when t_fall is the shorter delay and an AND otherwise
.param fall_first={t_fall <= t_rise ? 1 : 0}
bgate gate 0 v = fall_first ? (v(edge_fall) > 0.5 || v(edge_rise) > 0.5 ? 1 : 0) : (v(edge_fall) > 0.5 && v(edge_rise) > 0.5 ? 1 : 0)
bgate_bar gate_bar 0 v = 1 - v(gate)

* ideal switches, V_A on R_OSC and V_B on C_OSC
sa_high va vdd gate 0 ideal
sa_low va 0 gate_bar 0 ideal
sb_high vb vdd gate_bar 0 ideal
sb_low vb 0 gate 0 ideal
.model ideal sw vt=0.5 vh=0 ron=1m roff=1e15

rosc va vosc {rosc}
cosc vb vosc {cosc}
catt vosc 0 {catt}

* start just after an upward kick
.ic v(vosc)={(ratio+kick)*supply}

* ten periods after three settle, with the duty cycle taken as the mean of V_A
.control
tran 5p 1.2u uic
meas tran first when v(va)=$&half rise=4
meas tran last when v(va)=$&half rise=14
let period_ns = (last - first) * 1e9 / 10
meas tran va_mean avg v(va) from=$&first to=$&last
let duty = va_mean / (2 * $&half)
print period_ns duty
.endc
.end
