stand-in cells for the osc bench: an ideal clock whose frequency follows the codes, the supply, the temperature and VCONT

* VREF is the trim code over 64 of VDD
.subckt trim_dac VDD VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VREF
bref vref vss v = v(vdd, vss) / 64 * ((v(trim0, vss) > 0.5 * v(vdd, vss)) + 2 * (v(trim1, vss) > 0.5 * v(vdd, vss))
+ + 4 * (v(trim2, vss) > 0.5 * v(vdd, vss)) + 8 * (v(trim3, vss) > 0.5 * v(vdd, vss))
+ + 16 * (v(trim4, vss) > 0.5 * v(vdd, vss)) + 32 * (v(trim5, vss) > 0.5 * v(vdd, vss)))
.ends

* VCONT settles toward goal of VDD with the time constant lag. The capacitor sits on the goal rather
* than on VSS, so that a supply step carries VCONT along and only the distance from the goal decays.
.subckt ltv_integrator VDD VSS VREF VOSC VCONT goal=0.4169 lag=1u
bgoal goal vss v = {goal} * v(vdd, vss)
rlag vcont goal 1k
clag vcont goal {lag * 1e-3}

* the remaining nodes are only here for the bench's .ic and end state
rplus plus vss 1meg
rminus minus vss 1meg
rfirst first vss 1meg
rmirror mirror vss 1meg
rtail tail vss 1meg
rbias bias vss 1meg
.ends

* COMP is driven in iguana_tick, so OUT is only a load here
.subckt ltv_inverter VDD VSS IN OUT VCONT
rout out vss 1meg
rbody body vss 1meg
.ends

* COMP carries the frequency in MHz before the range factor. The phase in cycles is the integral of
* the frequency, and CLK rises through half of VDD at every whole cycle and falls at every half
* cycle, on linear edges of rise and fall seconds from rail to rail. VOSC is driven in iguana_tick.
.subckt rc_osc VDD VSS RANGE0 RANGE1 RANGE2 RANGE3 VOSC COMP CLK coarse=0.034456 rise=6n fall=6n alive=1
brange range vss v = (v(range0, vss) > 0.5 * v(vdd, vss)) + 2 * (v(range1, vss) > 0.5 * v(vdd, vss))
+ + 4 * (v(range2, vss) > 0.5 * v(vdd, vss)) + 8 * (v(range3, vss) > 0.5 * v(vdd, vss))
bfreq freq vss v = v(comp, vss) * exp({coarse} * (v(range, vss) - 8))

* the phase starts at 0 from the operating point, where time is 0
bphase vss phase i = 1e6 * v(freq, vss) * (time > 0)
cphase phase vss 1
rphase phase vss 1e12

bcycle cycle vss v = v(phase, vss) - floor(v(phase, vss) + 0.25)
bclk clk vss v = {alive} * v(vdd, vss) * max(0, min(1, min(0.5 + v(cycle, vss) / (1e6 * v(freq, vss) * {rise}),
+ 0.5 - (v(cycle, vss) - 0.5) / (1e6 * v(freq, vss) * {fall}))))
.ends

* f = base * exp(fine * (trim - 32) + coarse * (range - 8)) MHz at 3.3 V and 27 C, times a supply
* factor that is 1 at 3.3 V and drops by sag below 2.75 V, a temperature factor that is 1 at 27 C
* and a VCONT factor that is 1 at the goal
.subckt iguana_tick VDD VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 RANGE0 RANGE1 RANGE2 RANGE3 CLK
+ base=16 fine=1.8155e-3 coarse=0.034456 slope=0.02 bend=0 sag=0 warm=0 curve=0 pull=0 goal=0.4169 lag=1u
+ rise=6n fall=6n high=0.8 low=0.2 tilt=0 bow=0 centre=32 load=36k alive=1
xdac vdd vss trim0 trim1 trim2 trim3 trim4 trim5 vref trim_dac
xint vdd vss vref vosc vcont ltv_integrator goal={goal} lag={lag}
xinv vdd vss vosc comp vcont ltv_inverter
xosc vdd vss range0 range1 range2 range3 vosc comp clk rc_osc coarse={coarse} rise={rise} fall={fall}
+ alive={alive}

* trim code, and the frequency before the range factor
btrim trim vss v = 64 * v(vref, vss) / v(vdd, vss)
bcomp comp vss v = {base} * exp({fine} * (v(trim, vss) - 32))
+ * (1 + {slope} * (v(vdd, vss) - 3.3) + {bend} * ((v(vdd, vss) - 2.7) * (v(vdd, vss) - 2.7) - 0.36))
+ * (1 - {sag} * (v(vdd, vss) < 2.75))
+ * (1 + {warm} * (temper - 27) + {curve} * (temper - 27) * (temper - 27))
+ * (1 + {pull} * (v(vcont, vss) / v(vdd, vss) - {goal}))

* VOSC is CLK scaled between low and high of VDD, so its flat tops are read exactly, and the whole
* swing is shifted with the trim code, by tilt at the ends and by bow 32 codes from centre
bosc vosc vss v = v(vdd, vss) * ({low} + {tilt} * (v(trim, vss) - 32) / 32
+ + {bow} * (v(trim, vss) - {centre}) * (v(trim, vss) - {centre}) / 1024) + ({high} - {low}) * v(clk, vss)

* supply current
rload vdd vss {load}
.ends
