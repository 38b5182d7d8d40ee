period of the ideal relaxation core: R_OSC and C_OSC with an ideal comparator and ideal switches

.param supply=3.3 ratio=0.65 kick=0.3 rosc=100k ctotal=1p
.param ltv={ratio*supply} cosc={kick*ctotal} catt={(1-kick)*ctotal}
.csparam threshold={ltv}

vdd vdd 0 {supply}
vltv ltv 0 {ltv}

* V_A is high while VOSC is below the LTV, V_B is its complement
sa_high va vdd ltv vosc ideal
sa_low va 0 vosc ltv ideal
sb_high vb vdd vosc ltv ideal
sb_low vb 0 ltv vosc ideal
.model ideal sw vt=0 vh=0 ron=1m roff=1e15

rosc va vosc {rosc}
cosc vb vosc {cosc}
catt vosc 0 {catt}

* start just after an upward kick
.ic v(vosc)={(ratio+kick)*supply}

.control
tran 20p 1.2u uic
meas tran period trig v(vosc) val=$&threshold fall=3 targ v(vosc) val=$&threshold fall=8
let period_ns = period * 1e9 / 5
meas tran low_time trig v(vosc) val=$&threshold fall=4 targ v(vosc) val=$&threshold rise=4
let duty = low_time * 5 / period
print period_ns duty
.endc
.end
