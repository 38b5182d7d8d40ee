# iguana-tick

iguana-tick is a crystal-free 16 MHz clock for a microcontroller, built on IHP SG13G2 with the 3.3 V
devices. It is an inverter-based RC relaxation oscillator whose first inverter (INV1) has a logic
transition voltage (LTV) that an integrating loop moves through VCONT, so that the duty cycle of the
timing node follows a ratiometric reference. A 6-bit resistor-string DAC trims the frequency and a
4-bit range select takes up the spread of the resistors and MIM capacitors. The Python package of the
same name sizes the block, writes its netlists with Hdl21, draws its layouts with klayout.db and the
kit's SG13_dev PCells, and runs the ngspice benches that `signoff` holds to the specification.

The circuit follows "A 1.8 V 18.13 MHz Inverter-Based On-Chip RC Oscillator with Flicker Noise
Suppression Using Logic Transition Voltage Feedback" (Ko and Lee, 2019), sections 3.1 to 3.3.

## Commands

| Command | Result |
|---|---|
| `make` | sets up `.venv`, sizes the block from the specification (`iguana-tick size`), writes the netlists, draws and extracts the layouts, and prints the ltv and decision benches on the extracted ltv_inverter at tt |
| `make test` | sets up `.venv`, builds the netlists and layouts from the committed design, then runs pytest and the whole `signoff run signoff/iguana_tick.toml`, and fails when signoff fails |
| `make sizing-check` | a short INV1 search that starts from the committed design (`iguana-tick size --inv1-only`, which keeps steps 3 to 7 and the loop's sections while INV1 comes out unchanged), then the sizing report test on what it wrote |
| `make loop` | the loop bench on the schematic at tt, ss_cold, ff_hot, slow_rc and fast_rc by `signoff sim`, written into reports/sizing.md |
| `make loop-checks` | the VREF step and the time-step study of the loop at tt, written into reports/loop_checks.md |
| `make osc` | the osc bench on the iguana_tick schematic at the seven corners by `signoff sim`, into reports/osc.md and the [trim] table of design/iguana_tick.toml |
| `make trim-sweep` | the frequency at every fine code and every range code at tt, into reports/trim_sweep.csv and reports/trim_sweep.png, and whether both kinds of code rise at every step into reports/trim_sweep.md; `iguana-tick trim-sweep --range-corners` adds the range codes at the other six corners (reports/range_sweep.csv) |
| `make trim-range` | the untrimmed bench at the middle code at the seven corners and in 40 samples at tt, against the trim sweep's reach, into reports/trim_range.md |
| `make phase-noise` | the pn bench and the long noise runs, loop open and closed (PN_LENGTH, default 4m), into reports/phase_noise.md |
| `make ring-baseline` | the loop-open RC oscillator against a 5-stage ring through the supply and temperature steps, into reports/ring_baseline.md |
| `make supply-budget` | one part's supply stepped at a time on iguana_tick_split, INV1's share split by slope and bias, and the osc bench's staircase against settled runs of each supply level, into reports/supply_budget.md (outside CI, after `make osc`) |
| `make crossings` | the ltv, decision, dac, startup and osc benches at crossings of the specification's ranges that the corners leave out, by `signoff sim signoff/studies.toml`, into reports/crossings.md (outside CI) |
| `make nm2-shrink` | NM2 of INV1 shrunk on the ltv and loop benches, into reports/nm2_shrink.md (outside CI) |
| `make attempts` | the three attempts at INV1's decision term on the osc bench at slow_rc and the two worst crossings, into reports/supply_budget.md (outside CI) |

`make` takes WORKERS (default 2), the number of ngspice runs at a time, each on one thread.

`.ci/run` checks that the machine's tools are present, calls `make test` and prints the open items of
signoff/pending. Both need `PDK_ROOT` to point at the folder that holds ihp-sg13g2.

## Sign-off

The project needs the machine's `signoff` command, which is its sign-off tool. A run is signed off
only when its last line is SIGNOFF PASS. SIGNOFF OPEN means that every item that failed stands in
signoff/pending with its reason. The specification is the locked file signoff/iguana_tick.limits.toml,
which signoff/iguana_tick.toml includes. The project writes no check that signoff makes. The kit's LU.b
rule and its wide-line spacing rules (M1.e, M1.f, Mn.e and the TopMetal2 rule) are judged by the kit's
DRC deck, which signoff runs.

## Stack

| Part | Version | Source |
|---|---|---|
| Python | 3.11 | machine |
| hdl21, ihp-hdl21 | 7.0.0 | PyPI, in `.venv` |
| numpy, scipy, optuna, klayout, matplotlib, psutil, pytest | latest | PyPI, in `.venv` |
| ngspice | 45 | machine |
| KLayout, Magic, netgen | as installed | machine |
| IHP SG13G2 PDK | 0.3.0 | machine, `$PDK_ROOT/ihp-sg13g2` |
| signoff | as installed | machine |

Every Python package that the specification names installs from PyPI into `.venv`. The Hdl21 netlists
use ihp-hdl21's device modules, and the isolbox, which ihp-hdl21 lacks, is declared in
src/iguana_tick/circuits/devices.py as the kit's subcircuit.

## Cells

| Cell | Ports | State |
|---|---|---|
| ltv_inverter | VDD VSS IN OUT VCONT | sized, schematic, layout, ltv and decision benches |
| ltv_integrator | VDD VSS VREF VOSC VCONT | sized, schematic, integrator and loop benches |
| rc_osc | VDD VSS RANGE0 RANGE1 RANGE2 RANGE3 VOSC COMP CLK | sized, schematic, loop bench |
| trim_dac | VDD VSS TRIM0 to TRIM5 VREF | sized (step 8), schematic, layout (DRC, LVS and extraction by signoff), dac bench |
| iguana_tick | VDD VSS TRIM0 to TRIM5 RANGE0 to RANGE3 CLK | schematic, osc, startup, trim sweep, pn and jitter benches |

COMP is INV1's output (OUT of ltv_inverter), which drives INV2 in rc_osc. INV2 is sized with INV1 and
also written as its own subcircuit, netlist/chain_inverter.spice (VDD VSS A Y), for the decision bench.

rc_osc holds the chain (INV2 to INV4, the R_OSC driver INV5 that gives V_A, and INV6 that drives C_OSC
with V_B), the two-stage CLK buffer from V_B, and R_OSC. R_OSC starts at V_A with four range segments
of 1, 2, 4 and 8 rppd units, each bypassed by a transmission gate while its RANGE bit is high, then a
series rhigh section and the fixed rppd units up to VOSC. The range units are 0.5 um wide and the fixed
units 2 um, and the gates are sized by the evenness of the range steps (step 7). C_OSC (VOSC to V_B) and C_ATT (VOSC to VSS)
are MIM capacitors. Range code 0 gives the largest tau and code 15 the smallest. ltv_integrator filters
VOSC through R_INTG into the plus input of a two-stage amplifier and takes VREF through R_REF into the
minus input, with C_INTG from the minus input to VCONT, so VCONT integrates mean VOSC less VREF and
rises while mean VOSC is high, which lowers INV1's LTV. Its second stage carries the current of NM2's
body divider.

trim_dac is a two-step rppd string from VDD to VSS: a top resistor, eight segments of two rppd units
(0.5 um by 3.54 um, 3.9 kOhm a segment) and a bottom resistor, with a fine string of eight resistors
of 16 segments each switched across the segment that TRIM5 to TRIM3 select. Two trees of 14
transmission gates connect the fine string's ends to the segment's taps, and a third tree of 14
gates, driven by TRIM2 to TRIM0, picks VREF from the fine string. Six bit inverters give the
complements. Trim code 0 gives the highest VREF (duty_slow of VDD, the slowest frequency) and code 63
the lowest (duty_fast). The end resistors and the fine resistors are cut into equal pieces of at most
160 um (each fine resistor into at least two, for the common-centroid order), with lengths from the
kit model's sheet and end resistance, so that the string spans duty_slow to duty_fast exactly, and
every rppd instance is kept because each costs about as much simulation time as a transistor. The
coarse trees carry the fine string's current (about 50 nA), so their PMOS devices are 8 um wide to
keep the compression of the fine steps small, and the fine tree carries no DC current. Step 8 of the
sizing sizes the unit (below), and `iguana-tick netlist` builds the string from it and the rules of
design/targets.toml [dac] (src/iguana_tick/sizing/dac.py). The string is 404.9 kOhm at the typical
sheet and draws 8.2 uA at 3.3 V. The fine string's Thevenin resistance (up to about 130 kOhm at the
middle fine tap) adds to R_REF of the integrator, so the integrator's two time constants no longer
match, and the loop settles with a slow tail of about 0.6 us that costs settling time in every bench.
That cause is inferred from the loop bench, whose ideal VREF settles faster, and was not isolated.

iguana_tick instances ltv_inverter (xinv), ltv_integrator (xint), rc_osc (xosc) and trim_dac (xdac),
with the nets vosc, comp, vcont and vref named for probing. It holds 142 MOS devices (6 in INV1, 9 in
the integrator, 30 in rc_osc and 97 in trim_dac with its tilt PMOS), within the 160 of the device budget.
netlist/iguana_tick.spice holds its own subcircuit only, because each cell below has its own netlist.

R_OSC holds a series rhigh section, the one exception to the device list that the architecture
allows. Its negative TC1 cancels part of the positive drift of rppd and of INV1's delays (step 3
below). The device kinds are sg13_hv_nmos, sg13_hv_pmos, rppd, rhigh, cap_cmim and the kit's isolbox
and ptap1. The n-well ties of ltv_inverter are drawn (Activ, contacts and Metal1).

## Sizing

`iguana-tick size` reads the locked specification (frequency, supply and temperature ranges, R1, B2, B4
and C3) and the sizing rules of design/targets.toml, which hold what the specification leaves open
(the fine range's span and step ratio, VCONT's headroom, the LTV margin, the split of B2 and B4, the
COMP wiring estimate and the search's seed and trial counts). It writes design/iguana_tick.toml and
reports/sizing.md, both generated, with its ngspice runs in build/sizing. `iguana-tick size
--dac-only` runs step 8 alone on the design file and replaces its section of the report, keeping the
tilt PMOS of step 9. Step 9 sizes the DAC's tilt PMOS (below), and because the PMOS's resistance moves
with temperature, steps 3 to 9 run a second time with its drift in the rhigh section's choice.

Step 1 places the fine range at the lowest top ratio whose largest and smallest frequency steps per
code keep a ratio of 2.25 or less, with a 10 % span, and takes the largest kick that R1 allows at the
top of the range with VOSC's overshoot during the longest t_r at the highest supply. The first pass
takes zero delay. After step 5 the pass is repeated with the chosen INV1's delays, which also give
tau from the period at the middle code and the edge weights with the duty cycle held. Step 2 asks INV1
to reach the range with a margin of 0.02 of VDD at every corner with VCONT 0.3 V from either rail.
Step 5 searches INV1 and INV2 (an Optuna TPE search of 100 trials, then 40 more in a box of 1.4 times
each way around the best) for the least B2 share of the delays, with the reach and C3 as constraints
and INV1's share of B4 as a penalty. Each trial runs the ltv bench at every corner and the decision
bench at the lowest supply step of the two ss corners, on the schematic with an estimate of OUT's
wiring. The chosen cells are then run through both benches at every corner.

| Quantity | Value | Bound |
|---|---|---|
| LTV ratio of the fine range | 0.6172 to 0.7140 | step ratio 2.24 (at most 2.25), span 10 % |
| kick k | 0.2631 | R1 (3.7 V at 3.6 V) with t_r = 11.43 ns at the top ratio |
| tau | 58.57 ns | 62.5 ns at the middle ratio 0.6657 with t_r = 5.64 ns, t_f = 0.69 ns |
| closed-loop weights of t_r and t_f | 1.174, 2.338 | period model |
| LTV reach needed at every corner | 0.5972 to 0.7340 of VDD | reached: 0.123 to 0.160 and 0.825 to 0.855 |
| delays' worst share of B2 | 0.76 %/0.1 V (slow_rc) | 0.25 %/0.1 V: not met |
| INV1's mean current at ff_hot | 57.6 uA | allowance 63.1 uA: met |

The figures are from reports/sizing.md, written by `iguana-tick size --workers 8` on the schematic
cells. INV1's allowance is what B4 (200 uA) leaves after the R_OSC path and the kick (which grow with
the capacitance on VOSC, at R_OSC = 100 kOhm until step 3), the 0.5 pF CLK load, shares of B4 for the
blocks not sized yet and a 20 % margin. The search's candidates give the curve of the least share
against INV1's static current in the report. It falls from 0.94 %/0.1 V at 54 uA to 0.71 at 74 uA
and flattens beyond, and none of the 140 candidates came near the 0.25 % of the budget, so B2 stays
open. The delays move the period by 1.8 % to 3.2 % from -40 C to 125 C at the seven corners, which
the rhigh section of step 3 takes up with R_OSC's own drift.

### Steps 3, 4, 6 and 7

R_INTG ties VOSC to the integrator's input, which sits at the mean of VOSC, so the oscillator sees
R_OSC in parallel with R_INTG towards a source that swings (1 - r) VDD with r = R_OSC / (R_OSC +
R_INTG), and the kick is k / (1 - r) of that swing. Step 3 solves tau in that loaded model for the
period at the middle duty cycle with the delays at tt, takes R_OSC = 100 kOhm from the rules after
checking the current of its path and of the kick against their 20 uA at ff_hot, and chooses the rhigh
share of R_OSC that makes the worst drift of R_OSC and INV1's delays over temperature least at the
seven corners, with the resistors read from the kit's models at -40 C, 27 C and 125 C. C_OSC is k
times the whole capacitance on VOSC and C_ATT the rest after INV1's gates, the wiring and an estimate
for R_OSC's body.

Step 4 sizes the R_OSC driver for 0.3 % of R_OSC and the C_OSC driver for 0.5 % of tau, both from the
on-resistance of 1 um devices at ss, 2.7 V and 125 C, tapers INV3 and INV4 geometrically from INV2, and
sizes the CLK buffer's output stage for half of C4's 2 ns into 0.5 pF from the edge of a 1 um device
at the same corner. Step 6 takes the loop's gain dD/dx K_A at both ends of the fine range at every
corner (dD/dx from the loaded model, K_A from the ltv bench there), sets R_INTG C_FILTER = R_REF C_INTG
for a 500 ns time constant at the lowest gain, checks the pole at the highest gain against f/20, and
runs the integrator bench (benches/integrator.sp, a DC servo that holds VCONT of a real INV1 at each
end of the range) at every corner for the static error, the DC gain and the current. The amplifier's
devices are set in design/targets.toml and not searched. Step 7 sizes the range gates for 0.2 of B2 and 0.2 of
B3 with every gate on at the fastest code, unless their capacitance's bound is the smaller (below), and picks the reset code: RANGE at the largest tau and
TRIM at the slowest code from which a load to any code, before the loop moves x, keeps the shortest
phase at 0.92 of the settled one in the model (C1's 0.9 and a margin).

The period model leaves out R_OSC's body capacitance (5.8 fF per unit of 2 um by 24 um in the kit's
model), which is spread along R_OSC and slows the relaxation without joining the kick, and the
junction capacitance of the range gates. The sizing therefore calibrates on the loop bench at tt. Both plates are scaled
together by the secant method on the period until the middle code runs within 0.3 % of 16 MHz, and
the reset range code is read in the same pass. A range step moves the period by less than its share
of tau, so R_OSC's step is divided by the measured efficiency and the plates calibrated again until the
period's step lies within 5 % of 1/32. The whole loop bench at tt then runs on the result.

| Quantity | Value | Bound |
|---|---|---|
| R_OSC at the middle code | 101.5 kOhm, 14 fixed units of 4.33 kOhm (2 um by 33.24 um), range units 0.5 um by 8.155 um, rhigh 2 um by 14 um (0.100 of R_OSC) | R_OSC path and kick 15.7 uA at ff_hot (at most 20) |
| drift of R_OSC, INV1's delays and the tilt PMOS, model | at most 0.50 % over the seven corners | 2.0 % |
| C_OSC, C_ATT after the calibration | 137.2 fF (9.51 um square), 313.3 fF (14.4 um square), scale 0.873 | middle code at 16.022 MHz (within 0.3 %) |
| R_OSC driver (INV5) | NMOS 8.5 um, PMOS 25.4 um, 300 Ohm at ss, 2.7 V, 125 C | 0.3 % of R_OSC |
| C_OSC driver (INV6), CLK output stage | 1.5/4.4 um; 5/12.8 um | 0.5 % of tau; 1 ns edge into 0.5 pF |
| loop gain over corners and ends | 0.821 to 1.238 | |
| R_INTG, R_REF, C_FILTER, C_INTG | 16 and 4 units of 61.1 kOhm, 420 fF, 1680 fF (410.5 ns) | 500 ns at the lowest gain |
| loop pole at the highest gain | 480 kHz | f/20 = 800 kHz |
| static error of the integrator | at most 0.0172 % of VDD (ff_hot), DC gain 2460 to 2973 | 0.05 % |
| integrator current at ff_hot | 6.6 uA | 15 uA |
| range step | 0.0433 of tau, which moves the period by 0.710 of it (0.0307) | 1/32 of the period within 5 % |
| fine codes of overlap between range steps | 27.4 | at least 2 |
| range gates | NMOS 1.8 um, PMOS 2.9 um, 535 Ohm at tt | their capacitance's bound (0.18), below 0.2 of B2 and of B3 at code 15 |
| reset code | RANGE 0, TRIM 31, shortest phase 0.920 of the settled one | C1 0.9 and a 0.02 margin |

The loop bench at tt after the calibration read the following (reports/sizing.md, run in
build/sizing during `iguana-tick size --workers 8`).

| Run | Code | f (MHz) | Duty | VCONT (V) | Mean VOSC less VREF (% of VDD) | Current (uA) | t_r (ns) | t_f (ns) |
|---|---|---|---|---|---|---|---|---|
| middle | (8, 32) | 16.0218 | 0.6479 | 1.383 | -0.0142 | 119.8 | 5.34 | 0.82 |
| reset | (0, 31) | 12.8427 | 0.6470 | 1.385 | 0.0173 | 107.5 | 6.49 | 0.12 |
| 2.7 V | (8, 31) | 15.5285 | 0.6495 | 1.094 | -0.0078 | 79.6 | 5.60 | 1.44 |
| 3.6 V | (8, 31) | 16.1975 | 0.6490 | 1.528 | -0.0165 | 143.6 | 5.32 | 0.54 |
| -40 C | (8, 31) | 16.2428 | 0.6493 | 1.306 | -0.0167 | 132.5 | 4.97 | 0.49 |
| 125 C | (8, 31) | 15.6021 | 0.6488 | 1.470 | -0.0119 | 109.4 | 6.05 | 1.12 |

The loop bench's VREF is an ideal ratio of VDD, so it holds neither the DAC nor its tilt PMOS. As a
first look at B2 and B3 at tt without the tilt, the frequency moves by 0.46 %/0.1 V on average from
2.7 V to 3.6 V (B2 allows 0.5 % per step), and by +1.5 % at -40 C and -2.5 % at 125 C, which the
tilt's -1.1 % and +1.8 % largely cancel in the whole block (the rhigh section was sized with the tilt
in place). The chain's t_r and t_f alone, with the closed-loop weights, take 0.44 %/0.1 V against
the 0.25 % budgeted for them. The largest change of t_f with the supply (1.44 ns at 2.7 V, 0.54 ns at
3.6 V) is the main term, and the osc bench measures B2 step by step.

### Step 8: the trim DAC's unit

The string's current must stay within the DAC's share of B4 (10 uA) at 3.6 V, -40 C and the lowest
rppd sheet of the corners (bcs, 234 Ohm/sq), which puts a segment at 3908 Ohm or more at the typical
sheet. Each candidate width (0.5, 1 and 2 um) takes the unit length of half that segment. One
operating point of the kit's rppd mismatch model (res_typ_mismatch, `.option seed=8`) then gives 40
strings of each candidate, and the DNL and INL of each string follow with ideal switches and the fine
string's loading, by the same arithmetic that the dac bench uses. The first width whose DNL stays
within 0.25 LSB at 4.5 sigma wins, because the coarse trees' compression at the segment boundaries
takes most of the rest of B5's 0.5 LSB.

| Width (um) | Unit length (um) | Unit sigma (%) | DNL at 4.5 sigma (LSB) | Largest DNL (LSB) | Largest INL (LSB) | rppd area (um2) |
|---|---|---|---|---|---|---|
| 0.5 | 3.54 | 1.424 | 0.098 | 0.086 | 0.279 | 877 |
| 1 | 7.29 | 0.654 | 0.090 | 0.069 | 0.194 | 3487 |
| 2 | 14.81 | 0.296 | 0.088 | 0.063 | 0.105 | 13919 |

Every width holds, so the kit's least rppd width (Rppd.a, 0.5 um) was chosen, with 11.5 sigma of
margin. The DNL sigma is the rms over every step of every string, so it holds the fine string's
loading (about 0.06 LSB at each segment boundary) besides the mismatch, which explains why it
hardly falls with the width. The figures are from reports/sizing.md, written by `iguana-tick size
--dac-only` (build/sizing/dac_only/dac_spread, one ngspice run of about 1 s).

### Step 9: the DAC's tilt PMOS

INV1's delays shorten as VDD rises, mostly through the bias that the loop gives INV1, and the loop
does not remove that (Supply budget, below). The tilt PMOS (0.3 um wide, gate on VSS, source and body
on VDD) sits between VDD and the top resistor of the DAC string. Its on-resistance falls as VDD
rises, so VREF/VDD, the duty cycle that the loop holds and x rise with VDD and lengthen the period,
which is a supply term of the opposite sign to INV1's. Its length is bisected on DC runs of trim_dac at
tt at the middle fine code until its term at the lowest supply step, VREF/VDD's change times the fine
range's d ln f / d duty (-0.970), takes the decision bench's share at tt (0.677 %/0.1 V) down to 0.9 of
B2's limit. The top resistor gives up the PMOS's resistance at tt and 3.3 V, so every code keeps its
duty cycle there and the string's current is unchanged.

| Quantity | Value |
|---|---|
| tilt PMOS | 0.3 um by 1.015 um, 33.7 kOhm at tt, 3.3 V |
| term at tt, 2.7 to 2.8 V and 3.5 to 3.6 V | -0.228 and -0.118 %/0.1 V |
| term over the corners, 2.7 to 2.8 V | -0.172 (ss_cold) to -0.283 (ff_hot) %/0.1 V |
| its drift of the frequency at -40 C and 125 C | -0.96 % to -1.50 % and +1.58 % to +2.38 % over the corners |
| rhigh share of R_OSC, second pass | 0.100 (0.197 before the tilt) |

The figures are from reports/sizing.md (step 9 and step 3), written by `iguana-tick size --workers 8`
(build/sizing, 27 minutes of wall time). The term is larger where the PMOS is weaker (ss, hot) and
smaller at the cold corners, where INV1's share is also smaller, but it is sized at tt only and falls
toward the fast end of the fine range, where the slope of frequency against duty is smaller (design
review, DR29). The tilt raises x at 3.6 V at a code trimmed at a lower supply, which step 1's R1 bound
on the kick does not yet take (DR27).

### Loop bench

benches/loop.sp holds ltv_inverter, ltv_integrator and rc_osc wired as in iguana_tick, with VREF from a
ratiometric source of the bench (the code's duty cycle times VDD) and 0.5 pF on CLK. A replica INV1 on
a buffered copy of VCONT, with its own supply, gives the LTV. The loop starts from initial values
(`uic`), because a DC solution of the whole loop does not converge. The kit's MIM cell puts its
capacitor behind a 55 mOhm resistor on an inner node that `.ic` cannot name, so with `uic` the
integrator's capacitors start empty whatever the initial values of their plates say, which was
found while building the benches on iguana_tick and may explain part of the loop bench's long settling.
Those benches start from an operating point with the loop's state held instead. Each run settles for 2 us, reads
24 periods of CLK and is taken again with a doubled settling time while the two halves of the window
differ by more than 0.03 % (C2), or while CLK has not started, up to three tries. A run whose clock
never starts prints no figures and fails the bench at the end. The runs are the middle code (8, 32),
the code that the period model predicts for 16 MHz from the middle code's reading and delays, the
reset code, and the predicted code at 2.7 V, 3.6 V, -40 C and 125 C. `make loop` runs it by `signoff
sim` on the schematic at tt, ss_cold, ff_hot, slow_rc and fast_rc and writes the section "Loop on the
schematic" of reports/sizing.md, which `iguana-tick size` keeps while the design file is unchanged.

| Corner | Middle code (MHz) | Predicted code | f there (MHz) | Reset code (MHz) | Mean VOSC less VREF, worst (% of VDD) | VOSC peak (V) | CLK edge (ns) | Current, largest (uA) |
|---|---|---|---|---|---|---|---|---|
| tt | 16.0031 | (8, 32) | 16.0030 | 12.8855 | 0.0155 | 3.497 | 0.77 | 147.1 |
| ss_cold | 15.4145 | (9, 38) | 16.2941 | 12.3928 | 0.0160 | 3.460 | 1.08 | 150.8 |
| ff_hot | 16.1952 | (8, 22) | 15.9751 | 12.9585 | 0.0176 | 3.558 | 0.79 | 149.0 |
| slow_rc | 13.3475 | (13, 48) | 17.4796 | 10.7418 | 0.0166 | 3.435 | 0.94 | 144.8 |
| fast_rc | 19.5069 | (1, 25) | 16.1550 | 15.6988 | 0.0205 | 3.505 | 0.69 | 165.1 |

The figures are from `make loop WORKERS=5` (build/loop, 562 s of wall time on five cores for the five
corners, 9 min 26 s with the netlists). The loop locks at every corner at the middle, predicted and
reset codes, every reading met C2 (the largest drift was 0.029 % at fast_rc), the reset code stays
below C1's 16.08 MHz with 2.4 % to spare at fast_rc, VOSC's peak stays below R1's 3.7 V and the CLK
edge below C4's 2 ns. Two results are misses. At ff_hot the run of the predicted code at -40 C, which
follows five runs at 125 C in the same ngspice session, gave no clock after three settling times (2,
4 and 8 us), while the same code at ff, 3.6 V and -40 C locked at 16.159 MHz when started on its own,
so the bench's sequence of temperature changes and resets is suspect and its cause is not found. The
model's one-shot prediction misses by 9.2 % at slow_rc and 1.8 % at ss_cold, because the range steps
are not uniform in the period: the range gates' junction capacitance hangs on R_OSC at the segment
ends, and bypassing segments moves the period more per unit than adding them. The model's step is
the one measured between range codes 8 and 0 at tt. The range still reaches 16 MHz at every corner
with codes to spare, and the osc bench of the next issue trims by search rather than by the model.

### Cross-checks of the loop

The period model, calibrated at the middle code's reading with its measured t_r and t_f, is carried to
the reset code (eight range steps) and compared with the transient there. At tt it gives 12.284 MHz
against 12.886 MHz, 4.7 % low. The same comparison with a doubled range step in the model misses by
22.9 % and with the range's sense swapped by 80.5 %, so either would be caught. A swapped t_r and t_f
(-4.0 %) or doubled delays (-1.1 %) move it less than the model's own error, so this comparison does
not catch them. The period-model transients of tests/test_model.py do (section Transient
cross-checks). With the plates alone the loaded model gives 20.50 MHz at the middle code against the
transient's 16.00 MHz. With R_OSC's body capacitance (5.8 fF per unit of 2 um by 24 um in the kit's
model, 154 fF at the middle code) added to tau it gives 15.61 MHz, 2.5 % low, so that capacitance
explains most of the gap that the calibration absorbs.

`make loop-checks` (reports/loop_checks.md) steps VREF by four fine codes after the loop has settled
at tt and reads VCONT period by period. VCONT moves the right way (it must rise for a lower VREF, and
rose by 12.0 mV). It covered 63.2 % of its change in 266.9 ns against the 391.6 ns that step 6
predicts, 0.68 of it, which is outside the factor of 1.3 that the check allows, so the check fails and
is listed as a miss. The step's own static gain, 16.0 mV of VREF over 12.0 mV of VCONT (1.33), is 27 %
above the mean of the model's gains at the two ends of the fine range at tt (1.05), which accounts for
most of the difference. The response also overshoots by 3.7 %, which a single exponential does not
fit (206 ns). Step 6 therefore sizes the loop slower than it is, and the pole at the highest gain
still stays below f/20.

The loop bench sets `trtol=1` with a 0.5 ns step. At tt the middle code read 16.00310 MHz, and
16.00079 MHz with a four times finer step (0.125 ns), 0.014 % apart against the 0.03 % allowed. The
0.5 ns run cost 6.8 s per simulated microsecond and the 0.125 ns run 12.4 s, while the five corners
of `make loop` ran beside them on the eight cores. An earlier run of the same check on the first-cut
sizes, with fewer runs beside it, cost 4.9 s per microsecond at 0.5 ns. The loop bench holds 51 MOS
devices (45 in INV1, the integrator and rc_osc, and the replica INV1). Its seven runs at one corner
take 7 to 9.5 minutes on one core, most of it the retries of corners whose initial VCONT lies far
from the typical one.

`make` runs the sizing with two workers. With three workers on a machine shared with the loop bench
runs, the search took 338 s, the verification 64 s and steps 3, 4, 6 and 7 with the calibration and the
loop bench at tt 998 s (reports/sizing.md). Two full runs (five and three workers) wrote the same
design file. The sizing is deterministic for a given specification, rules and ngspice, and does not
depend on the number of workers.
`iguana-tick check-sizing` (and tests/test_sizing_report.py) checks every bound that the report names
against the specification, the rules and the design file, and fails a report that is missing, garbled
or past any of them.

## Benches on iguana_tick

Every bench of the top cell holds 0.5 pF on CLK and drives TRIM and RANGE at CMOS levels of the
supply as it moves. A run starts from an operating point with the loop's state (VCONT, the
integrator's inner nodes and NM2's p-well) held at values taken from a settled run of the same corner,
or from tt's ratios to VDD for the first run, and with VOSC held at its peak, from which the
relaxation starts at once. A start with `uic` would leave the string DAC's nodes and every MIM
capacitor (whose plate sits behind a 55 mOhm resistor on a node that `.ic` cannot name) empty, and
the loop then needs several microseconds to recover. Every run sets `trtol=1` with a 0.5 ns step.

A frequency is read from 16 periods of CLK's rising crossings at VDD/2, and the drift of a reading is
the difference between the frequencies of its two halves. A reading whose drift exceeds C2's 0.03 % is
taken again from the mean state of its window with twice the settling time, up to three tries. A
restart disturbs the loop in the same way each time, most likely because R_OSC's distributed
capacitance starts from the operating point's straight voltage profile, so only the longer settling
time helps. The loop then settles with a tail of about 0.6 us, longer than on the loop bench (see
trim_dac above).

### osc bench

benches/osc.sp trims at the corner's supply and temperature, starting from the middle code (8, 32).
It corrects the fine code by the measured miss over the fine step, which it takes from the fine
range's span until two runs of one range code measure it, and moves the range code when the fine
code would leave two codes to spare at either end, until the best reading lies within half a step
or the next code was already run. It then holds that code through five temperatures (-40, 0, 27,
85 and 125 C, the corner's own being the trimmed reading), the lowest and highest fine codes at
3.6 V, the reset code, and the supply staircase from 2.7 V to 3.6 V in one transient (8 us on the
first step, then 3 us a step, each read over the last 17 periods of its step). The staircase starts
from the state of the trimmed run. A step whose reading misses C2 is read again in a run of its own.
A restart leaves a tail of about 2 us at slow_rc, and the first step's 8 us and the later steps' 3 us
keep B2's reading within 0.02 %/0.1 V of separate settled runs (reports/supply_budget.md, B2's
reading). With fixed_range and fixed_trim set (both -1 by default), the bench holds that code, skips
the trim search, the code ends and the reset code, and prints f_fixed_mhz in place of f_trimmed_mhz,
for the crossing study.

| Figure | Meaning | Row |
|---|---|---|
| f_trimmed_mhz, code, range_code, trim_err_pct | the trimmed reading and its code | B1, T1 |
| sens_pct_per_100mv | the largest change between neighbouring supply steps over the nominal supply's reading | B2 |
| drift_pct | the largest deviation from the 27 C reading | B3 |
| idd_max_ua | mean supply current over 10 periods, largest of every reading | B4 |
| vox_max_v | the largest of VOSC and VDD less VOSC over every reading and the staircase | R1 |
| f_reset_mhz | the reset code at the corner's supply and temperature | C1 |
| settle_pct | the largest drift of any accepted reading | C2 |
| clk_edge_ns | the slower 10 % to 90 % CLK edge, largest of every reading | C4 |

`make osc` (`iguana-tick osc`) runs it by `signoff sim` on the schematic at the seven corners into
build/osc, writes reports/osc.md, and writes each corner's code into the [trim] table of
design/iguana_tick.toml, which the startup bench reads. The sizing's digest of the design file leaves
that table out. tests/test_osc_bench.py runs the bench on ideal stand-in cells
(tests/cases/osc_standin.sp) whose frequency is a known function of the codes, the supply, the
temperature and VCONT, and checks every figure against hand values, with the worst case placed first
and last, a reading just past and just inside C2, a clock that never starts and each missing
parameter.

| Corner | f trimmed (MHz) | Code (range, trim) | B2 (%/0.1 V) | B3 (%) | B4 current (uA) | R1 oxide (V) | f reset (MHz) | C2 drift (%) | C4 edge (ns) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 16.0116 | (8, 32) | 0.385 | 0.839 | 159.6 | 3.667 | 12.8368 | 0.0293 | 0.759 |
| ss_cold | 15.9888 | (9, 31) | 0.397 | 1.634 | 162.2 | 3.673 | 12.5071 | 0.0177 | 1.088 |
| ff_hot | 15.9989 | (8, 26) | 0.402 | 0.663 | 194.5 | 3.624 | 12.8531 | 0.0265 | 0.654 |
| sf | 16.0094 | (8, 39) | 0.428 | 1.084 | 155.6 | 3.686 | 12.7286 | 0.0201 | 0.787 |
| fs | 15.9990 | (8, 25) | 0.346 | 0.618 | 163.3 | 3.645 | 12.9452 | 0.0297 | 0.830 |
| slow_rc | 16.0002 | (13, 34) | 0.500 | 0.569 | 146.1 | 3.671 | 10.7507 | 0.0119 | 0.947 |
| fast_rc | 16.0045 | (1, 34) | 0.379 | 1.650 | 176.9 | 3.642 | 15.6058 | 0.0232 | 0.688 |

The figures are from `make osc WORKERS=7` on the design with the DAC's tilt PMOS and the narrow range
units (reports/osc.md, build/osc, 1804 s of wall time for the seven corners on seven workers, beside a
trim sweep and range sweeps), with fast_rc run again after the fix below (1311 s, build/osc_fast, its
folder copied into build/osc). Every corner trims within 0.08 % of 16 MHz (B1, T1), and B2, B3, R1, C1,
C2 and C4 hold at the seven corners on the schematic, and B2 fails at ss, 125 C with typical passives,
a crossing that these corners leave out, and at ff, 125 C with the drawn ltv_inverter. B2 lies at
0.346 %/0.1 V (fs) to 0.500 (slow_rc, 0.49956 before rounding), against 0.469 to 0.588 before the
change. slow_rc holds the row by 0.0004 %/0.1 V and misses the 0.45 % aim, because it trims to range
code 13, where three of the narrowed range gates are on and their on-resistance falls as VDD rises
(design review, DR36). B3 lies at 0.569 % to 1.650 % (fast_rc),
against 2.269 % before. B4 reads 194.5 uA at ff_hot, the largest of every reading there, at -40 C; at
B4's own condition (ff, 3.6 V, 125 C) the trimmed code draws 151.4 uA and the slowest fine code 156.2 uA. R1 reads 3.686 V at sf, 14 mV
from its limit (DR27).

Two changes to the bench came with this run. The trim search takes the range code that brings the fine
code nearest the middle (within half a range step of code 32), as the trim at test and the trim range
study do: the tilt PMOS is sized at the middle fine code, and a first run of the seven corners with the
earlier search (build/osc_first) trimmed ss_cold to (8, 59) and read B3 of 2.529 % there, because the
tilt's term of B3 shrinks toward the fast end of the fine range. A run in the search is also never
sized for a frequency above the target: fast_rc's first reading at (8, 32) is 19.5 MHz, and the next
run, one range move away at about 16.6 MHz, held fewer than the 17 rising edges that a reading needs in
every retry. The deck also sets `.option rshunt=1e12`, because the operating point at sf, -40 C met a
singular matrix in R_OSC once its range units were narrowed. The first run's sf and the trim sweep's
fs and ss_cold range codes stopped on it; the five corners of the first run that finished read within
0.002 %/0.1 V of B2 of this run at the same codes (tt, ff_hot, fs and slow_rc, whose 0.5007 there
missed the row), and the tilt design's tt trim sweep
and its ff_hot, sf, slow_rc and fast_rc range sweeps ran without it.

### Supply budget

`make supply-budget` (`iguana-tick supply-budget`, outside CI) finds where B2 goes, with three
studies written into reports/supply_budget.md.

The budget by part runs benches/supply_steps.sp on iguana_tick_split, a top written by the same
generators as iguana_tick (`split=True` in circuits/iguana_tick.py and circuits/rc_osc.py) with a
supply pin for each part. Its schedule holds every supply at the lower end of a step for 10 us, moves
one part up by 0.1 V and back, and reads each part's change against the mean of the readings at rest
on either side. INV1 and the swing's part make the loop move VCONT, whose tail lasts several
microseconds, so they dwell 12 us each way and the others 4 us. With the seven pins tied the split top
is iguana_tick device for device (tests/test_supply_budget.py).

| Part moved (frequency change in %) | tt, 2.7 to 2.8 V | tt, 3.5 to 3.6 V | slow_rc, 2.7 to 2.8 V | slow_rc, 3.5 to 3.6 V |
|---|---|---|---|---|
| INV1 (ltv_inverter) | -0.093 | -0.062 | -0.103 | -0.088 |
| INV2 to INV4 | -0.051 | -0.066 | -0.031 | -0.054 |
| range gates and their inverters | +0.004 | -0.001 | +0.006 | +0.002 |
| CLK buffer | -0.001 | +0.000 | -0.003 | -0.001 |
| R_OSC and C_OSC drivers, trim_dac and ltv_integrator | +0.649 | +0.481 | +0.753 | +0.486 |
| sum of the parts | +0.507 | +0.352 | +0.621 | +0.346 |
| all together | +0.507 | +0.349 | +0.617 | +0.337 |

At ss_bcs_low, the crossing with the largest B2 in the crossing study, the parts from 2.7 V are
-0.105, -0.037, +0.010, +0.006 and +0.731 %, which sum to +0.605 against +0.585 for all together, and
reports/supply_budget.md holds the high end and slow_cold_low as well. The parts' sum lies within
0.020 %/0.1 V of the whole at every point. The whole checks the bench against the osc bench: +0.585 at
ss_bcs_low against the crossing study's 0.585 %/0.1 V, and +0.617 at slow_rc against 0.614 % from
the settled runs below (their 2.7 V to 2.8 V step over the 2.7 V reading).

The drivers alone move the frequency by about +2.1 % to +2.8 % and trim_dac alone by about -1.5 % to
-2.8 %, because VOSC's swing and VREF are ratios of their own supplies and cancel when both move. Their
sum, the swing's part, carries the whole of B2: INV1's own supply and the chain's pull the other way.
The swing's part acts through INV1's decision, because a larger swing gives VOSC a steeper slope at
the crossing and the loop gives INV1 a new bias point as it moves VCONT to hold the LTV at its ratio
of VDD.

benches/decision_split.sp splits that decision by mechanism. It drives INV1 and the chain through the
LTV with the decision bench's ramps and moves either the ramps' slope alone, or the supply and the LTV
with the slope held. At tt from 2.7 V the slope gives +0.141 %/0.1 V and the bias +0.437 of the
decision's +0.569 (the decision bench's own share_b2_pct), and at slow_rc +0.167 and +0.484 of
+0.643. The bias is about three quarters of the decision's share at every corner and at both ends.
At ss_bcs_low the decision bench reads 0.6430 %/0.1 V in the crossing study and the split's both-moved
case 0.6430, which checks the split against a second simulation.

B2's reading was checked at slow_rc against a settled run of each supply level on its own (14 us,
with less than 0.004 % left over the last 4 us). The osc bench's staircase reads 0.588 %/0.1 V
against the settled runs' 0.596, and no step differs by more than 0.009 %/0.1 V. The earlier
staircase (3 us first step, 2.5 us later steps, starting from the reset code's state) read 0.562.

| Study | Runs | Wall time | Folder |
|---|---|---|---|
| budget | 6 schedules of 146 us on 6 workers, then ss_bcs_low's 2 on 2 workers, beside other runs | 2005 s and 1820 s | build/supply_budget/budget |
| decision_split | 4 corners by `signoff sim signoff/studies.toml` | 15 s | build/supply_budget/split |
| settled | 10 runs of 14 us on 2 workers | 1429 s | build/supply_budget/settled |

### Attempts at INV1's decision term

Three changes were tried on the design before the change (design/attempts_base.toml), each written by
the generators into its own netlist folder and run on the osc bench at slow_rc and at the two worst
crossings of the crossing study, each point trimmed by the bench's own search there (`make attempts`,
build/attempts, reports/supply_budget.md). The twelve runs took 36043 s of run time in all and 3601 s
of wall time on eight cores beside other runs. Each lever was first weighed on the decision_split
bench at slow_rc from 2.7 V to 2.8 V, where the decision reads 0.643 %/0.1 V before any change, in
probes that were not kept.

| Attempt | Lever | decision_split probe | B2 at slow_rc, ss_bcs_low, fast_hot_low (%/0.1 V) | Worst B3 (%) | Most current (uA) |
|---|---|---|---|---|---|
| before the change | | 0.643 | 0.588, 0.620, 0.593 | 2.259 | 165.0 |
| INV1's stack twice as wide | more gain-bandwidth | 0.493 | 0.515, 0.530, 0.487 | 1.914 | 276.5 (ff_hot) |
| INV2 at about half its widths | less load on COMP | 0.599 | 0.532, 0.573, 0.549 | 2.092 | 157.5 |
| the DAC's tilt PMOS | a supply term of the opposite sign | unchanged | 0.484, 0.617, 0.488 | 2.265 | 160.2 |

The slow_rc reading before the change is the osc bench's of the seven corners (0.588 %/0.1 V). INV1's
wider stack cuts B2 by 0.07 to 0.11 %/0.1 V but draws 276.5 uA at ff_hot against B4's 200 uA, so it
is out. A lighter INV2 cuts it by 0.05, too little alone. The tilt PMOS cuts it by 0.10 at slow_rc and
at fast_hot_low at no current, and was chosen. At ss_bcs_low it cut nothing, because that point
trimmed to fine code 63 of range code 1, the fast end of the fine range, where the duty's effect on the
frequency is about 0.6 of the middle's (design review, DR29). The osc bench's trim search therefore
now takes the range code that brings the fine code nearest the middle, as the trim range study
already assumed. Source degeneration of INV1's stack by rppd, which would set its delay by a
resistor-biased current, read 0.639 to 0.686 on the probe and was not built, and a replica of INV1 in
the loop's sense path was not built because its current alone breaks B4 (DR26).

The chosen change and its effect on the seven corners are given under Sizing (step 9) and the osc bench
above, and its two reviews in doc/design_review.rst (DR27 to DR41). The budget by part and the
decision split above were run on the design before the change.

### startup bench

benches/startup.sp ramps VDD from 0 to the corner's supply in 0.5 us with TRIM and RANGE at the reset
code, starting every node at 0 V as at power-up. Sample n (the run's seed modulo 40) loads the trim
code of B6's corner, which the [trim] table of design/iguana_tick.toml holds, with 1 ns edges, n/40 of
a period after the first CLK rise past 2 us, so that the 40 samples cover the whole cycle. The run
goes on to 8 us. A checking run then starts from an operating point with the run's end state held and
reads the settled frequency at the loaded code under the C2 rule. When it misses 16 MHz by more than
0.5 %, one more checking run at the code that the fine step gives shows whether one more code brings
it within the limit. A post script (src/iguana_tick/analysis/startup.py) reads the CLK crossings
that the deck writes and prints:

| Figure | Meaning | Row |
|---|---|---|
| t_start_us | from the start of the ramp to the first CLK rise after which every period stays within 1 % of the settled period | S1 |
| f_trimmed_mhz, trim_err_pct | the settled frequency at the loaded code and its error | |
| min_phase_ratio | the shortest CLK phase after the load over the shorter phase of the settled clock | C1 |
| ok | 1 when t_start_us is at most 5 and the frequency lies within 0.5 % of 16 MHz at the loaded code or one more code | B6 |
| body_forward_mv | the largest forward bias of NM2's p-well during the ramp and the load | C3 at start-up |

A sample whose clock never starts or settles prints ok = 0 and min_phase_ratio = 0, and still counts,
so a die that never starts fails B6 and C1. tests/test_startup_bench.py holds the post script to
hand-made clocks with a case just past each limit and the worst phase first and last, and runs the
deck on a stand-in (tests/cases/startup_standin.sp), including one that never starts (DR8).

The kit models NM2's junctions as diodes, and the ltv bench bounds their current over the whole VCONT
range, where the p-well's forward bias reaches 0.083 of VDD (0.22 V at 2.7 V). The start-up
run's largest forward bias is compared with that, because the bench cannot place a current probe
inside the cell.

The deck sets `.option rshunt=1e12` (1 TOhm from every node to ground). Without it, the checking
run's operating point met a singular matrix inside a bypassed R_OSC segment in samples 19 and 35 of
40 at ss_cold, in a run on the string of step 8, and those two samples failed as runs. With it,
sample 19 converged, and its start-up figures moved by about 1e-5 of their values.

On the design with the tilt PMOS and the narrow range units, `signoff sim signoff/iguana_tick.toml
startup --corner ss_cold --samples 40 --schematic -j 5` (build/startup, 42 min 1 s of wall time beside
the crossing study and the trim range study, 103 CPU-minutes) loaded the code (9, 31) that the osc
bench found at ss_cold. B6 holds with 40 of 40 samples ok. The settled frequency at the loaded code lies
from -0.86 % to +0.31 % of 16 MHz, and the 12 samples outside 0.5 % (8 before the change) come within
it at one more code, because the tilt PMOS and the narrow range units add mismatch (design review,
DR31 and DR39). The shortest CLK phase after the load is 0.99931 of the settled shorter phase at the
least (C1), t_start_us lies from 2.04 us to 2.28 us (S1), and NM2's p-well's forward bias peaks at
125.6 mV to 130.8 mV. The tilt PMOS's slow VREF during the ramp (DR30) did not delay the start.

The run before the change, described next, was made on the string of step 8.
`signoff sim signoff/iguana_tick.toml startup --corner ss_cold --samples 40 --schematic -j 7`
(build/startup of that run, 15 min 53 s of wall time, 92.8 CPU-minutes, on the string of step 8) loaded the code
(9, 25) that the osc bench found at ss_cold. B6 holds on the schematic with 40 of 40 samples ok (1,
at least 0.95). The settled frequency at the loaded code lies from -0.90 % to +0.37 % of 16 MHz over
the mismatch samples. The eight samples outside 0.5 % (11, 19, 25, 32 to 35 and 40) come within
0.10 % at one more code. The shortest CLK phase after the load is 0.99968 of the settled shorter
phase at the least (C1, at least 0.9), because the load moves the slope of VOSC and never its
voltage. t_start_us lies from 2.51 us to 2.71 us in 39 samples, measured from the start of the ramp
and so including the load at 2 us. In sample 4 it reads 4.68 us (S1's 5 us still holds), because of
one period of 63.45 ns against the settled 62.63 ns at 4.68 us. At that instant NM2's p-well falls
from +0.08 V to -0.89 V within 10 ps in the middle of a VOSC ramp, with nothing switching. The same
deck without rshunt, and the same deck with a 0.25 ns step, show no such jump and a period of
62.54 ns to 62.55 ns there (runs of sample 4's start-up transient outside the project's folders, 75 s
and 97 s). The jump is therefore the solver's, and sample 4 would otherwise settle within 1 % at about
2.69 us. The bench keeps the 0.5 ns step and the figure as measured. A jump of this kind can move
t_start_us of any sample, and the folder of the first run, whose sample 17 stayed outside the band
until 5.34 us although it trimmed to -0.05 %, is gone, so whether that was the same jump is not known.
The p-well's forward bias peaks at 126.1 mV to 131.1 mV at the end of the ramp, below the 0.22 V that
the ltv bench reaches at ss_cold, where the current into the p-well stays at 0.00013 uA (C3's
0.01 uA), so the start-up part of C3 holds on the schematic by that comparison.

On the first-cut string (build/startup of that run, 30 min 19 s beside other runs, 128 CPU-minutes,
without rshunt), 39 of 40 samples were ok, the settled frequency lay from -1.01 % to +0.37 %, the
shortest phase ratio was 0.99941 and sample 17 failed S1 at 5.34 us.

### Trim sweep

`make trim-sweep` (`iguana-tick trim-sweep`, benches/trim_sweep.sp) reads the frequency at every fine
code at range code 8 and at every range code at fine code 32, at tt, on the schematic, outside CI.
Each code starts from the previous code's settled state and obeys C2. It writes
reports/trim_sweep.csv and the plot reports/trim_sweep.png for the datasheet.

`iguana-tick trim-sweep --range-corners` reads the range codes at fine code 32 at the other six corners
into reports/range_sweep.csv, and both commands write reports/trim_sweep.md, which says whether the
fine codes and the range codes rise at every step and how the steps compare with their mean.

On the design with the tilt PMOS and the narrow range units (build/trim_sweep, 2171 s of wall time on
three workers beside the osc bench), the fine codes run from 15.241 MHz at code 0 to 16.514 MHz at
code 63, rising at every code, with steps from 0.020 % to 0.233 %. The steps are uneven because a
reading is held only to C2's 0.03 % against steps of about 0.13 %, and because the string's coarse
trees compress the fine steps of each segment. The range codes rise at every step at every corner,
with every step within 0.61 to 1.50 of the mean step:

| Corner | Range code 0 (MHz) | Range code 15 (MHz) | Least step over mean | Greatest step over mean |
|---|---|---|---|---|
| tt | 12.850 | 21.124 | 0.625 | 1.478 |
| ss_cold | 12.525 | 20.232 | 0.613 | 1.482 |
| ff_hot | 12.869 | 21.529 | 0.615 | 1.487 |
| sf | 12.745 | 21.005 | 0.624 | 1.476 |
| fs | 12.960 | 21.221 | 0.609 | 1.478 |
| slow_rc | 10.763 | 17.403 | 0.617 | 1.485 |
| fast_rc | 15.626 | 26.073 | 0.623 | 1.496 |

The six other corners ran with two workers each (build/trim_sweep/CORNER, 3881 s of run time over
the corners). The greatest step lies at the fast end because a unit is a larger share of R_OSC there,
so the greatest step over the mean holds within 0.004 to 0.024 of its 1.5. Before the change the range
codes fell from 16.89 MHz at code 7 to 15.97 MHz at code 8 (-5.4 %) at tt, and the steps from 3 to 4
and from 11 to 12 were small (+1.0 % and +2.5 %). A bypassed segment's body capacitance and its gate's
terminals stay on R_OSC behind the segments before it that are still in, which for code 8 lies seven
units from the driver. Trial sweeps at tt (scratch runs, not kept) gave: gates at a quarter of their
width with 2 um units, -0.38 % at 7 to 8; the largest segment next to the driver, +22.8 % at 7 to 8
and -1.07 % at 0 to 1; dummy devices that hold each gate's capacitance constant, -8.84 % at 7 to 8;
0.5 um units with full gates, -1.49 %; 0.5 um units with quarter gates, +3.40 %, the least step 0.63
and the greatest 1.48 of the mean, which the sizing now gives (step 7, design review DR36 to DR41).
The tt sweep and the ff_hot, sf, slow_rc and fast_rc range sweeps ran before the deck gained
`.option rshunt=1e12`, and the fs and ss_cold range sweeps after, because their first runs stopped on
a singular operating point.

### Phase noise and jitter

`iguana-tick noise-fit` runs `.noise` on INV1 biased at its own LTV, on the R_OSC path, on the
integrator and on the VREF string (benches/noise_sources.sp), and writes each density's white and
1/f fit into benches/noise_fit.sp. The pn bench (benches/pn.sp) applies a static offset at each of
those sources with the loop closed, and again with VCONT held at the closed loop's mean, so that both
cases share one operating point. It combines the frequency sensitivities with the fitted densities
into L(f) = S_f / (2 f^2) with single-sided densities, and prints l_open_1k_dbc, l_closed_1k_dbc and
suppression_1k_db. `make phase-noise` runs the same sources as fixed-seed `trrandom` sources in long
transients, loop open and closed, and reads the phase noise from the CLK period sequence
(reports/phase_noise.md). benches/jitter.sp reads period_jitter_ps from a 16 us transient with the
same sources at tt. The noise benches wire the four cells themselves, because a series source at
INV1's input cannot be placed inside iguana_tick, so signoff does not judge P1 and J1, whose rows
name iguana_tick. ngspice's `trnoise` did not repeat with a fixed seed, and `trrandom` did, so every
source is a `trrandom` source and the 1/f parts are sums of filtered sections.

### Ring oscillator baseline

`make ring-baseline` (`iguana-tick ring-baseline`, benches/ring.sp) runs a 5-stage ring of HV
inverters (sg13_hv_pmos 2.5 um and sg13_hv_nmos 1 um wide, both 3 um long, each stage loaded by a
9.52 um square cap_cmim) beside the loop-open RC oscillator (range code 8, VCONT held at the closed
loop's 1.376 V at tt, the integrator in place with its output free so that R_INTG still loads VOSC)
through the supply steps from 2.7 V to 3.6 V and the temperatures -40, 0, 27, 85 and 125 C, in one
ngspice run for each of tt, ss_cold and ff_hot (reports/ring_baseline.md, build/ring, 991 s, 929 s
and 994 s on three workers). The ring runs at 16.006 MHz and the loop-open RC oscillator at
16.108 MHz at tt, 3.3 V and 27 C. The ring's frequency agrees with f = 1/(2 n t_d) of the ring paper,
from one stage's own delay (6.17 ns at tt), within +1.1 % to +1.4 % at every point, and the check
fails a factor of 2. The loop-open RC oscillator changes by 3.24 %/0.1 V and drifts by 5.3 % over
temperature at tt, against 3.98 %/0.1 V and 25.9 % for the ring, so its supply sensitivity is 0.81 of
the ring's and its drift 0.20 (0.77 to 0.84 and 0.20 at the other corners). With the loop closed the
osc bench reads 0.50 %/0.1 V and 0.82 % at tt. The supply ratio is close to 1 with the loop open
because VCONT is held in volts while the LTV tracks the supply only through the loop.

At tt and the middle code the pn bench reads L = -42.44 dBc/Hz with the loop open and -50.67 dBc/Hz
closed at 1 kHz, a suppression of 8.23 dB against the 4 dB (simulated) and 5.45 dB (measured) of the
reference paper (section 4). INV1's flicker noise carries 99.7 % of the open-loop noise, and the loop
leaves 31 % of INV1's sensitivity, because the change of VCONT also moves INV1's decision delay.
Closed, the VREF string and the integrator carry a third. The 4 ms runs of `make phase-noise` take
about 18 h each at the 16.5 s per simulated microsecond that the noise sources cost, and were not
run. Runs of 150 us (reports/phase_noise.md, build/phase_noise, 2470 s and 2517 s) agree with the
quasi-static figure within 1.2 dB with the loop open at 15 to 45 kHz, but read the closed loop 12.4 dB
above it, so the suppression is not confirmed and the 8.23 dB is taken as optimistic. The jitter bench
read 29.48 ps rms over 222 periods (build/dev/jitter1, 10.4 CPU-minutes for 16 us), against J1's
46.61 ps.

### Simulation cost

The iguana_tick schematic costs 12.7 s per simulated microsecond of transient at tt on one ngspice
thread, against 4.3 s for the same loop without trim_dac (two runs of 2 us with `uic`, with fewer runs than
cores beside them, outside the project's folders). trim_dac's 96 transistors and 35 rppd instances therefore cost about 8.4 s per
microsecond, about 0.09 s a transistor against the 0.05 s that the architecture's estimate took. A
run that starts from an operating point costs 14.6 s per microsecond on the osc bench, because each
run solves its operating point first. The startup bench costs about 12 s per microsecond (92.8
CPU-minutes for at least 450 us, retries not counted).

| Bench | Runs | Simulated time | CPU-minutes | Source |
|---|---|---|---|---|
| osc | 7 corners | 89.5 us (ff_hot) to 115.1 us (ss_cold) a corner with the longer staircase | 21.9 at tt on the first-cut string, 156 for the seven corners on the string of step 8, about 168 with the longer staircase | build/osc_tt and build/osc (`make osc WORKERS=3`, 3950 s of wall time beside other runs, each corner's time read from its log's start and end) |
| startup | 40 samples | 8 us and a 2.9 us checking run a sample, with one more checking run where a code is corrected | 92.8 | build/startup, timed |
| pn | 1 | not recorded | 2.9 | build/dev/pn6 |
| jitter | 1 | 16 us | 10.4 | build/dev/jitter1 |
| ltv, decision | 7 corners each | DC sweeps and short ramps | not measured again | |
| dac | 40 samples | 64 operating points a sample, on trim_dac alone | 6.4 | build/signoff/iguana_tick.sim.dac, timed |

The set needs about 270 CPU-minutes (the sum of the table) against the 100 of the budget, about
2.7 times as much, and would take about 135 minutes of wall time for the benches alone on two cores,
far past the CI limit of 60 minutes. The budget's table assumed 630 us at 8 s per microsecond. The
benches run about 1100 us at 12 s to 15 s per microsecond (the osc bench's 156 CPU-minutes at 14.6 s
per microsecond are about 640 us): the osc bench reads about 90 us a corner against 40 us, because the
loop's slow tail (most likely the DAC's Thevenin resistance in series with R_REF) needs 2 us of settling a run
and a restart disturbs it again, and the startup bench adds a checking run to the 8 us of each sample.
Nothing was shortened to fit. What could be cut without touching settling, accuracy, rows or corners:
runs (the trim search started from the stored code of the corner saves one to four runs a corner, the
code ends taken in the staircase's transient save two restarts, and initial values for R_OSC's
inner nodes would remove most retries), and devices (the top cell without trim_dac costs a third).
Together these might halve the cost, which still leaves the set above 100 CPU-minutes, so the budget
is missed.

CI does not pay this cost yet. `signoff run` judges the rows on extracted netlists only, and the top
cell has no layout, so none of the iguana_tick benches runs in CI today. A clean clone's `.ci/run`
took 8.8 minutes on 8 cores (527 s at commit a90b77e, beside a trim sweep on five of them), of which
the five planted faults took 271 s. Once the top
cell is drawn, the set above must fit the CI limit, which it does not on two cores.

## Period model

src/iguana_tick/model.py holds the model that the sizing and the reports use. R_OSC is driven by an
odd stage of the chain (V_A) and C_OSC by the following even stage (V_B, the complement), so each
toggle kicks VOSC by k VDD, where k is C_OSC over the total capacitance on VOSC. With x = LTV/VDD and
tau = R_OSC times that total, VOSC relaxes towards VDD while V_A is high and towards 0 while it is low.
V_A does not switch at the crossing itself. It falls t_r after VOSC rises through the LTV and rises t_f
after VOSC falls through it, and VOSC keeps relaxing past the LTV during each delay. The high time, the
low time and the extremes of VOSC are therefore

    t_high = t_r + tau ln((1 + k - x exp(-t_f / tau)) / (1 - x))
    t_low  = t_f + tau ln((1 + k - (1 - x) exp(-t_r / tau)) / x)
    V_peak   = VDD (1 + k - (1 - x) exp(-t_r / tau))
    V_trough = VDD (x exp(-t_f / tau) - k)

and the period is T = t_high + t_low. The duty cycle is D = t_high / T, and the mean of VOSC is D VDD,
which is what the loop holds. At zero delay the two log terms reduce to tau ln((1 - x + k) / (1 - x))
and tau ln((x + k) / x), and the extremes to LTV plus or minus k VDD. At k = 1 the period is then
equation 5 of the reference paper. Its equations 3 and 4 print the exponent of the discharge without t,
and it is read as exp(-t / (R_OSC C_OSC)). A delay may be negative, which is a chain that toggles
before VOSC reaches the LTV (a low-gain INV1 whose output crosses INV2's threshold early). The model
refuses delays so negative that the kick no longer carries VOSC past the LTV.

Each delay lengthens its own half by itself and the other half through the overshoot. The edge weights
are the resulting slopes of the period, dT/dt_r and dT/dt_f. At fixed x they are

    dT/dt_r = 1 + (1 - x) exp(-t_r / tau) / (1 + k - (1 - x) exp(-t_r / tau))
    dT/dt_f = 1 + x exp(-t_f / tau) / (1 + k - x exp(-t_f / tau))

so beyond the delay itself a weight is the slope of VOSC just before the kick over its slope just
after it. At zero delay the first of these is the slope at the crossing, which is x / tau (falling)
and (1 - x) / tau (rising) per volt of VDD. A delay also moves D, and the loop answers by moving x
until D is back at its old value. The weights with D held are dT/dt - dT/dx (dD/dt) / (dD/dx). At
zero delay and above x = 0.5 the fall delay weighs more than the rise delay, and holding D widens the
gap.

| x | k | tau (ns) | t_r (ns) | t_f (ns) | dT/dt_r | dT/dt_f | dT/dt_r, D held | dT/dt_f, D held |
|---|---|---|---|---|---|---|---|---|
| 0.67 | 0.28 | 64 | 1 | 1.5 | 1.340 | 2.046 | 1.158 | 2.351 |

The module also gives the inverses x(D) and tau(T), both at given delays. No tau reaches a period
that the two delays already fill. It further gives FOM1 and FOM2 (equations 10 and 11, f in Hz and P in W),
the zero and pole of equations 8 and 9, the noise transfer of equation 7, and the duty-cycle loop gain
d(mean VOSC)/dVCONT = dD/dx K_A with its pole at that gain over 2 pi R_INTG C_INTG. The loop functions
take the delays as shares of tau. Equation 9 is kept only as the paper's formula. With the paper's
values it gives 426 kHz (the paper reports a simulated 652.864 kHz), while the duty-cycle relation
gives 16.5 kHz.

| Command | Prints |
|---|---|
| `iguana-tick model --vdd 1.8 -r 17k -c 1.4p --ltv 0.9 --k 1 [--rise-delay 0] [--fall-delay 0]` | f_mhz, period_ns, duty_cycle, vosc_low_v, vosc_high_v |
| `iguana-tick fom --phase-noise=-60.09 --offset 1k --frequency 18.13meg --power 245.7u` | fom1, fom2 |

Values take SI suffixes (f, p, n, u, m, k, meg, g). `--rise-delay` is t_r and `--fall-delay` is t_f,
and vosc_low_v and vosc_high_v include the overshoot. A value out of range ends the command with a
message and exit status 2.

### Transient cross-checks

tests/cases/period_ideal.sp simulates R_OSC and C_OSC with an ideal comparator and ideal switches at
x = 0.65 and k = 0.3 (tau = 100 ns). ngspice gives a period of 99.846 ns and a duty cycle of 0.61996,
against 99.853 ns and 0.61995 from the model.

tests/cases/period_delay.sp adds the delays. The comparator output passes through two lossless delay
lines, one per edge, and V_A is their OR when t_f is not the longer delay and their AND otherwise. The
core is set to x = 0.67 and k = 0.28 with R_OSC = 100 kOhm and a total of 0.64 pF (tau = 64 ns), and a delay of
3 ns is placed on one edge at a time. For the rows with D held, x is moved to the value that the model
gives for the original D at that delay. The secant is (T - T0) / 3 ns, where T0 is the period without
delay, and the model's secant is taken from its own periods in the same way.

| Case | x | T, ngspice (ns) | T, model (ns) | D, ngspice | D, model | Secant, ngspice | Secant, model |
|---|---|---|---|---|---|---|---|
| no delay | 0.67000 | 61.6654 | 61.6672 | 0.63761 | 0.63761 | | |
| t_r = 3 ns | 0.67000 | 65.6756 | 65.6773 | 0.64436 | 0.64435 | 1.3367 | 1.3367 |
| t_f = 3 ns | 0.67000 | 67.8055 | 67.8079 | 0.62618 | 0.62618 | 2.0467 | 2.0469 |
| t_r = 3 ns, D held | 0.66154 | 65.2101 | 65.2147 | 0.63762 | 0.63761 | 1.1816 | 1.1825 |
| t_f = 3 ns, D held | 0.68420 | 68.8632 | 68.8620 | 0.63761 | 0.63761 | 2.3992 | 2.3983 |

tests/test_model.py holds every simulated period and duty cycle to 0.1 % of the model, and each
secant to 2 % of both the model's secant and its weight at half the delay. An exchange of the two
edges or a doubled delay term moves an affected secant by a third or more, well outside that band.

## ltv_inverter

INV1 stacks PM1 and PM2 above OUT and NM2 and NM1 below it, all gated by IN. NM2 sits in the kit's
isolbox, whose n-ring is tied to VDD. Section 3.3 of the reference paper describes the auxiliary path in
words only. It is read here as a second inverter of VCONT (PM3 and NM3) with an rppd source resistor
on each device and its drains on OUT, so that a rising VCONT removes pull-up current, adds pull-down
current and lowers the LTV, as in the paper's Figure 7b. NM2's p-well is fed from VCONT through a
divider of rppd units (33 in series, 3 to VSS), which keeps its forward bias at 0.083 of VCONT.
Step 5 of the sizing chose the sizes below (reports/sizing.md). The first cut, chosen for span alone
(reports/ltv_first_cut.md), had long channels and took 10 ns to 17 ns to decide on the extracted
layout (section Decision bench).

| Device | W (um) | L (um) | Nets (d g s b) |
|---|---|---|---|
| PM1 | 0.31 | 0.93 | p IN VDD VDD |
| PM2 | 0.31 | 0.93 | OUT IN p VDD |
| NM2 | 0.42 | 0.58 | OUT IN n body |
| NM1 | 0.42 | 0.58 | n IN VSS VSS |
| PM3 | 2.02 | 0.84 | OUT VCONT sp VDD |
| NM3 | 0.44 | 2.69 | OUT VCONT sn VSS |
| RP | rppd, 1 unit of 0.5 by 0.62 | | VDD to sp |
| RN | rppd, 1 unit of 0.5 by 26.33 | | sn to VSS |
| divider | rppd units of 0.5 by 30 | | 33 from VCONT to body, 3 from body to VSS |
| isolbox | 5.6 (w) | 5.78 (l) | body VDD VSS |

INV2, the first stage of the chain in rc_osc, is sized with INV1 because its threshold and input
capacitance set much of the decision. It is netlist/chain_inverter.spice, a PMOS of 1.25 um by 0.4 um
and an NMOS of 0.52 um by 0.45 um.

The layout (27.61 um by 40.03 um, 1105 um2) places the divider's resistor units side by side above a
channel of Metal1 tracks, RN and RP as arrays of their own units beside them, and the devices in one
row below. NM1 and NM3 sit side by side in a ring of ptap1 bars on VSS, PM3 to PM1 in one n-well with
a drawn n+ ring on VDD, and NM2 with a ptap1 body tap inside the isolbox, whose size `isolbox_size`
gives from NM2's. OUT takes no track in the channel. Its drains are joined by a minimum-width Metal3
run below the devices, which leaves 1.9 fF of wiring on OUT in the extraction. With OUT in the channel,
the sizes of an earlier search carried 12 fF on OUT, most of it to IN and VCONT, and moving OUT to
Metal3 cut their t_r at tt from 5.44 ns to 4.33 ns and their delay share from 0.69 to 0.52 %/0.1 V. Every device is a single
finger, and every port is labelled on Metal1 in the top cell.

### Extraction and LVS

Magic does not extract the kit's isolbox, and signoff's LVS stops at the isolbox of the schematic
(see the 'tool:' row of signoff/pending). `iguana-tick extract` therefore runs Magic's flat extraction
itself and adds the isolbox, sized from the drawn n-well ring and connected to the nets that Magic
finds at a contact of the ring, of the p-well tap and of the substrate tap. The capacitance that Magic
leaves on each resistor body is moved half to each end of the resistor. signoff simulates this netlist
(`extracted` in signoff/iguana_tick.toml). `iguana-tick lvs` matches its capacitance-free twin against
netlist/ltv_inverter.spice with netgen and the kit's setup, and stands in for signoff's LVS of this cell.

### ltv bench

benches/ltv.sp ties OUT to IN in one copy, so that the inverter settles at its LTV, and holds IN at VDD
in a second copy, where NM2's junctions see the most forward bias. It sweeps VCONT from 0 to VDD and
prints ltv_span_v (the LTV at VCONT = 0.3 V less the LTV at VCONT = VDD - 0.3 V), ltv_mid_v (the LTV
at VDD/2), k_a (the magnitude of dLTV/dVCONT at VDD/2) and body_current_ua (the largest current into
the p-well other than through its divider). The body current includes the isolbox's own leakage and has
a floor of about 0.3 nA from the divider's nonlinearity.

| Corner | ltv_span_v (L1) | body_current_ua (C3, at most 0.01) |
|---|---|---|
| tt | 2.282 | 0.00020 |
| ss_cold | 1.922 | 0.00013 |
| ff_hot | 2.484 | 0.00034 |
| sf | 2.294 | 0.00020 |
| fs | 2.265 | 0.00020 |
| slow_rc | 2.296 | 0.00020 |
| fast_rc | 2.268 | 0.00020 |

The figures come from `signoff run signoff/iguana_tick.toml` on the extracted layout
(build/signoff/iguana_tick/spec/values.csv), at the commit that sized the cell. The locked row
C3_body_current bounds the current into NM2's p-well, because the kit models its junctions as diodes
only and leaves out the parasitic npn to the n-ring. The ltv bench also prints i_top_ua, INV1's static
current where its LTV sits at the top fine ratio, and takes VCONT's headroom and the ratios from
netlist/bench_params.spice, which `iguana-tick netlist` writes from the design.

### Decision bench

benches/decision.sp drives INV1 through its LTV at the slopes that VOSC has there in the period model
(x VDD / tau falling, (1 - x) VDD / tau rising), into INV2, INV3 and INV4 of netlist/chain_inverter.spice
with 2 fF on OUT for the route to INV2 in the top cell. A self-biased copy finds the VCONT that puts
the LTV at x VDD. t_f runs from VOSC's falling crossing to the rising edge of V_A (INV3's output) and
t_r from the rising crossing to its falling edge. The bench takes each point of a supply staircase
(2.7 V to 3.6 V in 0.1 V steps) at the middle ratio, the five temperatures at the corner's supply, and
the top ratio at the corner's and the highest supply. It resets the circuit between points, because
the isolbox's second DC solution can follow from the last one. It prints:

| Figure | Meaning |
|---|---|
| t_r_ns, t_f_ns, vcont_v | the delays and VCONT at the corner's supply and temperature |
| i_static_ua | INV1's self-biased supply current there |
| share_b2_pct | the largest change of w_r t_r + w_f t_f between neighbouring supply steps, over the period, with the closed-loop weights |
| drift_b3_pct | the largest change of the same sum from 27 C over the temperatures, over the period |
| t_r_top_ns | t_r at the top ratio and the highest supply, which bounds the kick under R1 |
| i_mean_ua | INV1's mean current over the second of two cycles of the model's VOSC waveform at the top ratio |

The stretch row own_delay_share of signoff/iguana_tick.toml holds share_b2_pct to the 0.25 %/0.1 V
that the sizing budgets for the delays, and is missed. The extracted cells at every corner, from
`signoff sim signoff/iguana_tick.toml decision` (runs in build/signoff/iguana_tick.sim.decision), with
the sized oscillator's ratios, tau and weights for both INV1s:

| Corner | t_r (ns) | t_f (ns) | Mean current (uA) | Share of B2 (%/0.1 V) | Drift (%) | First cut t_r (ns) | First cut t_f (ns) | First cut current (uA) | First cut share (%/0.1 V) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 5.22 | 0.71 | 53.3 | 0.65 | 2.16 | 11.50 | 6.79 | 5.79 | 2.92 |
| ss_cold | 5.02 | 1.53 | 32.9 | 0.58 | 3.03 | 16.41 | 8.46 | 3.33 | 3.98 |
| ff_hot | 5.73 | 0.34 | 57.7 | 0.68 | 1.77 | 10.82 | 6.83 | 7.14 | 2.08 |
| sf | 4.91 | 1.12 | 50.2 | 0.66 | 2.22 | 11.09 | 6.90 | 5.90 | 2.75 |
| fs | 5.61 | 0.26 | 56.9 | 0.62 | 2.08 | 11.89 | 6.66 | 5.85 | 3.10 |
| slow_rc | 5.26 | 1.10 | 46.3 | 0.73 | 2.27 | 12.56 | 7.28 | 4.98 | 3.61 |
| fast_rc | 5.24 | 0.34 | 61.3 | 0.56 | 2.01 | 10.57 | 6.32 | 6.67 | 2.39 |

The first cut ran with a standard INV2 (PMOS 1.0 um by 0.4 um, NMOS 0.5 um by 0.45 um) and the same
layout generator. The sized INV1 has t_r two to three times and t_f four to twenty-five times shorter,
for eight to ten times the current, and its delays still take 0.56 % to 0.73 % of the period per
0.1 V. On the schematic (`--schematic`) the shares are 0.50 % to 0.64 %.

The kit's isolbox model has a second DC solution with the p-well several volts below VSS, which ngspice finds from
a resistive drive. A bench that holds this cell must set the p-well's node (`.nodeset`) near 0 V or
start from a transient.

### NM2 shrink

A weaker NM2 raises INV1's LTV at every VCONT, because the auxiliary inverter sets the span and NM2's
body sees only 0.083 of VCONT. The span therefore widens, and no shrink tried (down to 0.3 um by 100
um, W/L 0.0041 of the committed device) leaves the fine range outside VCONT's window at any corner.
What a shrink changes is INV1's gain and delays. The fine range is crossed by less VCONT, so the
loop's gain rises, and the pull-down through NM2 slows INV1's decision, whose supply dependence then
breaks B2. B1 breaks only once the loop can no longer lock.

| NM2 W by L (um) | Least span (V) | f at the middle code, tt (MHz) | t_r, t_f at tt (ns) | B2 at tt (%/0.1 V) | Rows missed at tt |
|---|---|---|---|---|---|
| 0.42 by 0.58 (committed) | 1.922 | 16.0031 | 5.16, 0.83 | 0.484 | none |
| 0.30 by 0.58 | 1.987 | 15.9079 | 5.40, 0.89 | 0.495 | none |
| 0.30 by 10 | 2.322 | 13.2732 | 10.24, 4.44 | 1.757 | B2, B3 (4.21 %), R1 (4.267 V) |
| 0.30 by 100 | 2.363 | 44.4470, not locked | negative | no figure | B1 (no trimmed frequency), with R1 and C2 missed on the loop bench |

The least span is taken over the seven corners on the ltv bench, the middle code's frequency and
delays are the loop bench's, and B2 and the rows missed are the osc bench's at tt. Every figure comes
from `iguana-tick nm2-shrink --workers 2` (build/nm2_shrink), on the schematic cells. The planned fault
nm2_shrunk is therefore caught by B2, not by B1, and only once signoff judges the iguana_tick benches.

`iguana-tick nm2-shrink` (`make nm2-shrink`, outside CI) replaces NM2 in a copy of the design, writes
each variant's netlists with the project's generators into build/nm2_shrink/<variant>/netlist, and
runs the ltv bench at the seven corners, the loop bench at tt (and at ss_cold, where the fine range
lies closest to an end of VCONT's window, for two variants) and the osc bench at tt on three variants,
into reports/nm2_shrink.md. A finished run of an unchanged deck is kept, so the command can be
repeated after a variant is added.

## trim_dac

### dac bench

benches/dac.sp holds trim_dac with the integrator as its load, on VREF as in the oscillator, and its
plus input held at 0.646 of VDD. It drives the code pins to the rails, so that the cell's own bit
inverters drive the gates, and solves one operating point for each of the 64 codes. The post script
(`python -m iguana_tick.analysis.dac`) reads the 64 levels and prints the figures below. Code 0 is
the highest level, so a step is the fall from one code to the next.

| Figure | Meaning |
|---|---|
| dnl_max_lsb | largest absolute DNL of the 63 steps, in LSB of the end points' span over 63 |
| inl_max_lsb | largest absolute INL of the 64 codes against the line through both end codes |
| monotonic | 1 when every step falls, 0 when one is flat or rises |
| lsb_mv | the LSB in mV |

On the schematic at tt, with the 40 mismatch samples of B5 (`signoff sim signoff/iguana_tick.toml
dac --schematic`, build/signoff/iguana_tick.sim.dac, 54 s of wall time and 6.4 CPU-minutes on eight
cores), the DNL reached at most 0.188 LSB, the INL at most 0.360 LSB, every sample was monotonic and the
LSB was 3.96 to 4.04 mV. Most of the DNL is the coarse trees' drop at the segment boundaries, which
every sample shares, so that the smallest sample's DNL is still 0.151 LSB.

On the extracted layout, in the same 40 samples (`signoff sim signoff/iguana_tick.toml dac`, 17 s of
wall time and 1.2 CPU-minutes), the DNL reached at most 0.170 LSB, the INL at most 0.343 LSB, every
sample was monotonic and the LSB was 3.97 to 4.03 mV, so B5 holds in every sample and D1 with it.
B5 names tt alone. The same 40 samples on the extracted cell at the other corners
(`signoff sim signoff/iguana_tick.toml dac --corner C --out build/dac_corners/C`, about 17 s each)
hold as well, with the coarse trees' compression largest at ss_cold:

| Corner | Largest DNL (LSB) | Largest INL (LSB) | Monotonic |
|---|---|---|---|
| tt | 0.170 | 0.343 | 40 of 40 |
| ss_cold | 0.231 | 0.394 | 40 of 40 |
| ff_hot | 0.159 | 0.338 | 40 of 40 |
| sf | 0.165 | 0.341 | 40 of 40 |
| fs | 0.175 | 0.346 | 40 of 40 |
| slow_rc | 0.180 | 0.349 | 40 of 40 |
| fast_rc | 0.164 | 0.337 | 40 of 40 |

The load is the integrator's input drawn from kit devices in the deck (R_REF as one rppd piece of
its whole length into the minus input, C_INTG to a held VCONT and the gate of the input device),
because ltv_integrator has no layout yet and signoff would otherwise need its extraction. At DC the
load draws no current, so it leaves the levels as they are.

### Layout

src/iguana_tick/layout/trim_dac.py draws the cell from the same sizes as the schematic (165.01 um by
27.99 um, 4618 um2, over the DAC's 4000 um2 of the area budget since the tilt PMOS came in; it was
163.97 um by 22.75 um before). The coarse string stands on the left, the transistors in the middle and
the fine string on the right, with the top and bottom resistors in a band above and the tilt PMOS in
an n-tap ring of its own above them, its gate and ring taken to VSS and VDD by two Metal2 wires at the
left edge and the top resistor hanging from its drain. The tilt could sit beside the top resistor,
which leaves about 70 um of the cell's width free, and bring the cell back to its old height; that
was not done. Both strings are rppd pieces on their sides, stacked in the order
ABCDEFGH HGFEDCBA, so that the two units of each segment and the two pieces of each fine resistor
sit symmetrically about the string's middle. Each string has a dummy piece at either end, shorted by
Metal1 over its body and tied to VSS, which LVS drops. The top and bottom resistors are neither
interleaved nor given dummies. The PMOS row sits in an n-tap ring above the NMOS row in a ptap ring.
The two devices of each transmission gate share their middle diffusion, the gates run to Metal1
buses, and every net crosses the block on a Metal3 track. VDD and VSS are labelled on the Metal1
rails, TRIM0 to TRIM5 on the inverters' Metal2 gate wires and VREF on its Metal2 output wire.

| Check | Result |
|---|---|
| DRC (kit's KLayout deck) | no violation |
| LVS (Magic and netgen) | 133 devices and 9 ports match |
| Extraction | 633.8 fF of wiring capacitance |

The generator refuses an odd number of pieces in a segment or a fine resistor, because no common
centroid exists then, and gates of more than one finger. The upper and lower nets run on Metal3 for
about 50 um. The kit's PCell library writes its code to fixed names in the temporary folder while it
loads, so two layout builds at once (as in signoff's faults) could remove each other's files, and
src/iguana_tick/layout/kit.py loads it from a folder of its own.

### Faults

| Fault | Patch | Caught by |
|---|---|---|
| shorted_string_segment | a Metal2 strap from tap3 to tap4 in the layout | B5_dac_dnl on the extracted netlist (1.36 LSB at worst, every sample above 1 LSB) |
| poly_spacing_cut | the poly between each gate and its bus contact widened by 0.11 um a side, 0.16 um between the two gates of a pair | the kit's DRC on trim_dac (42 of Gat.b), in signoff's drc check run inside the faulted copy |

signoff's faults check does not count poly_spacing_cut as a failure of drc:trim_dac while the
undrawn cells leave errors in the drc check, because the faulted run names the failing item
trim_dac/Gat.b, so its entry runs signoff's drc check in the faulted copy and looks for that item.

## Trim range against the untrimmed spread

reports/trim_range.md holds the untrimmed frequency at the middle code (range 8, fine 32) on the
iguana_tick schematic at the seven corners and in 40 mismatch samples at tt (`make trim-range
WORKERS=3`, benches/untrimmed.sp, build/trim_range, 279 s and 1802 s of wall time beside the startup
bench and the crossing study, 41 CPU-minutes). Each reading obeys C2 and is taken again from its
window's mean state with twice the settling where it does not. The reach of the codes is the trim
sweep's at tt, scaled by each point's frequency at the middle code. That scaling is an assumption and
was not simulated.

| Point | Untrimmed (MHz) | Codes reaching 16 MHz (range, fine) | Fine codes to spare |
|---|---|---|---|
| tt | 16.0118 | 8, 31 | 31.5 |
| ss_cold | 15.5849 | 9, 30 | 29.9 |
| ff_hot | 16.1080 | 8, 27 | 27.1 |
| sf | 15.8726 | 8, 39 | 24.3 |
| fs | 16.1498 | 8, 25 | 24.9 |
| slow_rc | 13.3856 | 13, 28 | 27.7 |
| fast_rc | 19.5090 | 1, 32 | 30.7 |
| 40 samples at tt | 15.8963 to 16.0583 (sigma 0.259 %) | 8, 29 to 38 | 25.5 at least |

The figures are those of the design with the DAC's tilt PMOS and the narrow range units. Every corner
and sample reaches 16 MHz with at least 24 fine codes to spare at each end, against the two that are
needed. With the range steps now monotonic, a die is reachable with two codes to spare whenever its
middle code runs at 11.772 MHz to 20.867 MHz, in one span; before the change the reach had a gap from
10.776 MHz to 11.048 MHz where neighbouring range codes lay further apart than the fine span.

## Crossings of the specification's ranges

The seven corners tie the process, the RC corner, the supply and the temperature together, so some
combinations inside the specification's ranges are never simulated. `make crossings` (`iguana-tick
crossings`) runs the shortest bench of each block once on the schematic at such crossings, outside CI,
by `signoff sim` on signoff/studies.toml, which adds them to the project's corners. It writes
reports/crossings.md with one table a bench, each figure judged against the limits of the row that
reads it, and the misses as rows for signoff/pending (brief:crossing:NAME).

| Crossing | Process | R and C | Supply (V) | Temperature (C) |
|---|---|---|---|---|
| slow_cold_low, slow_cold_high | ss | wcs | 2.7, 3.6 | -40 |
| fast_hot_low, fast_hot_high | ff | bcs | 2.7, 3.6 | 125 |
| ss_bcs_low, ss_bcs_high | ss | bcs | 2.7, 3.6 | 27 |
| ff_wcs_low, ff_wcs_high | ff | wcs | 2.7, 3.6 | 27 |
| ff_cold_high | ff | bcs | 3.6 | -40 |

The ltv, decision and dac benches run at the first eight crossings, the startup bench in five mismatch
samples at ff_cold_high, and the osc bench at all nine at the code that each crossing's fixed_range
and fixed_trim give, without a trim search, the code ends or the reset code. The fixed code is the
trimmed code of the corner with the same devices (slow_rc for ss with wcs, fast_rc for ff with bcs),
tt's where the transistors and the RC err in opposite directions, and the reset code (0, 31) at
ff_cold_high, where that reading is C1's. The dac bench runs the
nominal string (`--samples 0`). B5 and D1 are judged in 40 samples at tt, and one nominal run is the
shortest bench at a crossing, so a DNL that holds there does not stand for the samples. A row that
names fewer corners is still judged at a crossing and marked as outside its corners. `--benches` picks
the benches to run, and the others are read from their last runs in build/crossings. `--reread` runs
nothing. Every bench runs with at most three ngspice runs at a time.

On the design with the tilt PMOS and the narrow range units, with the fixed codes taken again from
the osc bench's new [trim] table (slow_rc's (13, 34), fast_rc's (1, 34), tt's (8, 32) and the reset
code (0, 31)), the benches ran by the study's own run function, the ltv, decision, dac and startup
benches one after another on three workers and the osc bench on nine (build/crossings, 3.4 s for the
ltv bench, 1828 s for the startup bench and 2165 s for the osc bench, beside the startup bench of B6
and the trim range study), and `iguana-tick crossings --reread` wrote the report.

| Bench | Result at the crossings |
|---|---|
| ltv | C3 holds, and the fine range is reached at every crossing. |
| decision | own_delay_share misses at every crossing, from 0.502 %/0.1 V (ff_wcs) to 0.643 %/0.1 V (ss_bcs), as before: the tilt PMOS sits in the DAC, which the decision bench does not hold. |
| startup | S1 and C1_shortest_phase hold (at most 2.11 us, at least 0.9998). B6 reads 0 of 5, because the bench loads ss_cold's code (9, 31), which runs about 27 % fast there. The reset code runs at 15.87 MHz to 15.91 MHz before the load, under C1's 16.08 MHz (16.15 MHz before the change). |
| osc | B2 holds at seven crossings, from 0.322 %/0.1 V (ff_wcs_high) to 0.463 (fast_hot_low), against up to 0.585 before, and misses at ss_bcs_low (0.537) and ss_bcs_high (0.519), where tt's code runs the block at 18.7 MHz to 19.4 MHz. B3 is at most 2.40 % (ss_bcs_low), and 1.69 % at the reset code at ff_cold_high (2.501 % before). The reset code reads 15.82 MHz at ff_cold_high (C1's 16.08). ff_wcs_low's run stopped with a time step too small in INV1's PMOS stack (xdut.xinv.p) at 17.0 us, in the staircase, after its temperature readings. |

Every miss is a row `brief:crossing:NAME` of signoff/pending, copied from reports/crossings.md. The
fixed codes at ss_bcs and ff_wcs are tt's and run the block at 18.7 MHz to 19.4 MHz and at 13.7 MHz
(ff_wcs_high), so those crossings' B2 and B3 are not those of a block trimmed there.
