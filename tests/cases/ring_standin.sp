stand-in cells for the ring bench: ideal elements with a known clock and a ring stage of known shape

* replaces the bench's own ring stage: an inverter of gain 5 at VDD/2 into a 5 ns RC
.subckt ring_stage in out vdd vss
bdrive drive vss v = v(vdd, vss) / 2 * (1 - tanh(5 * (v(in, vss) / v(vdd, vss) - 0.5)))
rdrive drive out 10k
cout out vss 0.5p
.ends

* body is only here for the bench's .ic
.subckt ltv_inverter VDD VSS IN OUT VCONT
bout out vss v = 0.62 * v(vdd, vss)
rbody body vss 1meg
.ends

.subckt ltv_integrator VDD VSS VREF VOSC VCONT
rout vcont vss 1meg
.ends

* CLK passes VDD/2 rising at the start of each period; chirp moves the frequency by that fraction per us
.subckt rc_osc VDD VSS RANGE0 RANGE1 RANGE2 RANGE3 VOSC COMP CLK period=80n chirp=0
bclk clk vss v = v(vdd, vss) / 2 * (1 + tanh(20 * sin(2 * pi * time / period * (1 + chirp * time / 2e-6))))
rosc vosc vss 1meg
.ends
