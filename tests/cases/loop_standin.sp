stand-in cells for the loop bench: ideal sources with a known period, duty cycle, delays and LTV

* OUT holds 0.62 of VDD, whatever IN and VCONT do
.subckt ltv_inverter VDD VSS IN OUT VCONT
bout out vss v = 0.62 * v(vdd, vss)
* body and the integrator's plus and minus are only here for the bench's .ic
rbody body vss 1meg
.ends

* VCONT held at 1.23 V
.subckt ltv_integrator VDD VSS VREF VOSC VCONT
vhold vcont vss 1.23
rplus plus vss 1meg
rminus minus vss 1meg
.ends

.subckt rc_osc VDD VSS RANGE0 RANGE1 RANGE2 RANGE3 VOSC COMP CLK period=80n duty=0.58 delay_rise=4.5n
+ delay_fall=1.5n

* V_A passes half of VDD rising at 0.5 ns into each period and falling duty * period later
vedge va_unit vss pulse(0 1 0 1n 1n {duty * period - 1e-9} {period})
bva va vss v = v(vdd, vss) * v(va_unit)

* CLK passes half of VDD rising at 10 ns into each period, with 1.5 ns and 1 ns edges
vclock clk_unit vss pulse(0 1 9.25n 1.5n 1n 38n {period})
bclk clk vss v = v(vdd, vss) * v(clk_unit)

* VOSC swings from 0.42 to 0.82 of VDD, so it crosses the LTV in the middle of its 20 ns rise and
* 2 ns fall. The rise is centred delay_rise before V_A falls, the fall delay_fall before V_A rises.
.param ramp_start={duty * period + 0.5e-9 - delay_rise - 10e-9}
.param ramp_top={period - duty * period - delay_fall + delay_rise - 11e-9}
vramp ramp_unit vss pulse(0.42 0.82 {ramp_start} 20n 2n {ramp_top} {period})
bosc vosc vss v = v(vdd, vss) * v(ramp_unit)

* 100 uA at 3 V
rload vdd vss 30k
.ends
