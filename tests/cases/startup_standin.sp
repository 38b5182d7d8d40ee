stand-in cells for the startup bench: an ideal clock whose frequency follows the code pins with a lag

* the p-well sits at 5 % of VDD
.subckt ltv_inverter VDD VSS IN OUT VCONT
bwell well vss v = 0.05 * v(vdd, vss)
rwell well body 1k
.ends

* the integrator's nodes are only here for the bench's .ic and end state
.subckt ltv_integrator VDD VSS VREF VOSC VCONT
rplus plus vss 1meg
rminus minus vss 1meg
rfirst first vss 1meg
rmirror mirror vss 1meg
rtail tail vss 1meg
rbias bias vss 1meg
.ends

* CLK runs at base * exp(fine * trim + coarse * range) MHz. VCONT holds that frequency in volts and
* follows the code through an RC lag, and the phase in cycles is its integral. CLK is high while
* sin(2 pi phase) is above offset, so with offset = 0 it rises at every whole cycle.
.subckt iguana_tick VDD VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 RANGE0 RANGE1 RANGE2 RANGE3 CLK
+ base=11.611 fine=1.51287e-3 coarse=0.034 lag=0.3u offset=0 alive=1
xinv vdd vss vosc comp vcont ltv_inverter
xint vdd vss vref vosc vcont ltv_integrator

btrim trim vss v = (v(trim0, vss) > 0.5 * v(vdd, vss)) + 2 * (v(trim1, vss) > 0.5 * v(vdd, vss))
+ + 4 * (v(trim2, vss) > 0.5 * v(vdd, vss)) + 8 * (v(trim3, vss) > 0.5 * v(vdd, vss))
+ + 16 * (v(trim4, vss) > 0.5 * v(vdd, vss)) + 32 * (v(trim5, vss) > 0.5 * v(vdd, vss))
brange range vss v = (v(range0, vss) > 0.5 * v(vdd, vss)) + 2 * (v(range1, vss) > 0.5 * v(vdd, vss))
+ + 4 * (v(range2, vss) > 0.5 * v(vdd, vss)) + 8 * (v(range3, vss) > 0.5 * v(vdd, vss))
btarget target vss v = {base} * exp({fine} * v(trim, vss) + {coarse} * v(range, vss))
rlag target vcont 1meg
clag vcont vss {lag * 1e-6}

* the phase stands still in an operating point, which has its own time of 0
bphase vss phase i = 1e6 * v(vcont, vss) * (time > 0)
cphase phase vss 1
rphase phase vss 1e15
rvosc vosc vss 1meg
bclk clk vss v = {alive} * v(vdd, vss) / 2 * (1 + tanh(4 * (sin(2 * pi * v(phase, vss)) - {offset})))
.ends
