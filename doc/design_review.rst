Design review
=============

The table lists the findings of the design review of the architecture (DR1 to DR10), the cases of
the second review of the plan (C1 to C4), the findings of that second review (DR11 to DR21) and those
of the third reading of the changed plan (DR22 to DR26), and those of the reviews of the two changes
made against B2 and the range steps, the DAC's tilt PMOS (DR27 to DR35) and the narrow range units
with their narrower gates (DR36 to DR41), and a fault found after them (DR42). Each
row gives the failing case, its severity, the fix and the test or run that covers it. A row whose part
is not built yet says "not covered yet" and names the open item in signoff/pending that carries it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - A 25 % rise of the chain delay at 125 C moves the period by 1.7 % with the loop open and
       closed alike, because the loop holds the duty cycle and not the period.
     - high
     - The driver on-resistance is bounded to 0.3 % of R_OSC and the chain delay to 2 % of the
       period at ss, 2.7 V, 125 C, and B3 is budgeted term by term.
     - tests/test_model.py::test_loop_holds_the_duty_cycle_not_the_period checks that the duty
       cycle, and so the mean of VOSC, does not move with tau while the period does. Step 4 of the
       sizing bounds the driver (chain.driver_share_pct in reports/sizing.md), step 3 sizes the rhigh
       section against the drift of R_OSC and INV1's delays at every corner (timing.drift_max_pct),
       and the loop bench measures t_r, t_f and the frequency at the supply and temperature ends at
       tt after the calibration (typical.chain_share_b2_pct, typical.b3_first_look_pct). The osc bench
       (benches/osc.sp, `make osc`, reports/osc.md) holds the trimmed code at every corner through
       -40, 0, 27, 85 and 125 C on the iguana_tick schematic (drift_pct, B3).
   * - DR2
     - A fine range of x around 0.5 folds the trim curve, so codes c and 63 - c give the same
       frequency and the loop gain is zero at the middle code.
     - high
     - The fine range of x lies above 0.58 (0.62 to 0.72). INV1 reaches x from below 0.60 to above
       0.74 at every corner (ltv bench).
     - tests/test_model.py::test_g_is_symmetric_about_half_with_its_minimum_there. On the circuit,
       `make trim-sweep` (benches/trim_sweep.sp, reports/trim_sweep.csv) reads every fine code at tt
       and shows whether the frequency rises with the code throughout, and the osc bench trims every
       corner (T1).
   * - DR3
     - Two range bits cannot cover the 1.494 ratio of tau between slow_rc and fast_rc.
     - high
     - Four range bits scale the whole capacitance on VOSC with k unchanged. INV1's span includes
       its own corner spread and is read from the ltv bench.
     - The ltv bench gives the span (L1). Step 7 of the sizing sizes the range steps on the loop bench
       so that the period spans about 0.79 to 1.24 of nominal (R_OSC's tau 0.69 to 1.35, because a step
       moves the period by 0.68 of its share of tau), with neighbouring steps overlapping by 26.9 fine
       codes (range.overlap_codes), and the loop bench at slow_rc and fast_rc reaches 16 MHz with a
       predicted code (the section "Loop on the schematic" of reports/sizing.md, `make loop`). The
       osc bench trims every corner on the schematic (reports/osc.md), and the trim-range study
       (reports/trim_range.md, `make trim-range`) finds every corner and 40 mismatch samples at tt
       within reach with at least 20 fine codes to spare, with the reach scaled from the tt trim
       sweep. T1 stays open until the top cell is drawn.
   * - DR4
     - The first bench table needed more than 1000 CPU-minutes.
     - high
     - One osc bench per corner shares a single trim, the DAC is a two-step string and the top
       cell holds at most 160 MOS devices.
     - The README's section "Simulation cost" gives the measured cost of the iguana_tick schematic
       per simulated microsecond and each bench's CPU-minutes, and recomputes the bench table. The
       set does not fit the 100 CPU-minutes, and the section says by how much.
   * - DR5
     - The loop pole was sized from equation 9 of the reference paper instead of the duty-cycle
       gain, and an empty integrator cannot settle within 5 us.
     - high
     - The pole is sized from d(mean VOSC)/dVCONT at the lowest gain, and the start-up aid
       precharges VCONT. The ltv bench gives K_A (k_a).
     - tests/test_model.py::test_duty_cycle_loop_pole_with_the_paper_values gives 16.5 kHz for
       the paper's values, against 426 kHz from equation 9
       (test_equation_9_with_the_paper_values). Step 6 sizes the integrator from the duty-cycle
       gain with the ltv bench's K_A at both ends of the fine range and every corner
       (loop.gain_min, loop.pole_max_khz). `make loop-checks` compares VCONT's settling after a VREF
       step with the predicted time constant (reports/loop_checks.md). VCONT moves the right way and
       covers 63.2 % of its change in 0.68 of the predicted time, outside the factor of 1.3 that the
       check allows, so the check is a listed miss. The start-up aid is not built. B6 and S1 hold
       without it on the schematic (the startup bench, 40 samples at ss_cold) and stay open until
       the top cell is drawn.
   * - DR6
     - Noise injected at INV1 alone is suppressed by 40 dB at 1 kHz, far from the 4 dB of the
       reference paper.
     - medium
     - The pn bench injects INV1, R_OSC, OTA and VREF string noise.
     - benches/pn.sp with the sources' densities from `.noise` runs, and `make phase-noise`
       (reports/phase_noise.md), which compares the quasi-static figure with trnoise runs.
   * - DR7
     - NM2's body junction is forward-biased by design and draws 27.5 uA at ff, 125 C with a
       0.8 V body bias, into a parasitic npn that the kit does not model.
     - high
     - The p-well is fed from VCONT through a 33-unit rppd divider with a 3-unit shunt, so it stays
       at 0.083 of VCONT. PM3 and NM3 carry the span.
     - ltv bench, body_current_ua at every corner, bounded at 10 nA by the locked row
       C3_body_current on the extracted cell. At start-up the startup bench reads the p-well's
       largest forward bias during the ramp and the load (body_forward_mv, at most 131.1 mV in 40
       samples at ss_cold on the schematic), below the 0.22 V at which the ltv bench bounds the
       current at ss_cold.
   * - DR8
     - A sample that never starts voids the whole B6 run.
     - medium
     - The startup bench lists its measures in may_fail and prints ok = 0.
     - benches/startup.sp and tests/test_startup_bench.py, whose stand-in that never starts prints
       ok = 0 and min_phase_ratio = 0 with no line that voids the run.
   * - DR9
     - Two planned faults aimed at rows that could never catch them.
     - medium
     - The fault table holds the five named faults, the two equation faults and the layout check's
       cases.
     - The faults check of signoff: swapped_log_terms and wrong_sign (model tests),
       optimiser_bound_swapped (sizing report test), shorted_string_segment (B5_dac_dnl on the
       extracted trim_dac) and poly_spacing_cut (DRC of trim_dac). nm2_shrunk and opened_rosc_strap
       are not planted yet, because rc_osc and the top cell have no layout.
   * - DR10
     - R1 was read only at the trimmed code, which misses the top of the fine range at 3.6 V.
     - medium
     - vox_max_v includes the lowest and highest fine codes at 3.6 V.
     - The osc bench at every corner: vox_max_v is the largest of VOSC and VDD less VOSC over every
       reading, the supply staircase and the fine code ends at 3.6 V (reports/osc.md).
   * - C1
     - The block has no enable, and the trim and range inputs hold a reset value until the
       microcontroller loads them while CLK runs. A die at 0.80 of nominal RC started at the
       0.80 range scale runs at 25 MHz, and a range change mid-cycle can give a short CLK pulse.
     - high
     - The startup bench must start at a reset code that keeps every corner at or below 16.08 MHz,
       load the final code while CLK runs, and report the shortest CLK pulse.
     - The osc bench reads f_reset_mhz at every corner (C1_reset_frequency), and the startup bench
       loads the corner's code at n/40 of a period in each of 40 samples at ss_cold and reads
       min_phase_ratio (C1_shortest_phase).
   * - C2
     - An osc run of 1.44 us leaves 0.44 us for the loop to settle, so a reading can pass on the
       .ic guess.
     - high
     - A frequency reading is accepted only when the drift of VCONT across the window is worth
       less than 0.03 % of frequency, otherwise the run is repeated from a corrected .ic.
     - The loop bench (benches/loop.sp) repeats a reading with a doubled settling time while the
       frequency of the two halves of its 24-period window differs by more than 0.03 %, and prints
       that drift (drift_*_pct, settle_pct). The osc bench does the same for every reading of every
       corner and for each step of its supply staircase, and prints the largest drift as settle_pct
       (C2_settled_reading). The startup bench's checking runs follow the same rule.
   * - C3
     - Nothing bounds NM2's body current, and a search for span is drawn to forward bias, which the
       model shows at no cost.
     - high
     - Fixed. The divider above bounds the p-well, and body_current_ua is bounded at 10 nA by the
       locked row C3_body_current. The INV1 search of ``iguana-tick size`` holds it as a constraint
       at every corner, not as a term of its cost.
     - ltv bench under C3_body_current in ``signoff run``, tests/test_ltv_bench.py, which checks the
       reading against direct probes, and the sizing report test, which fails a body current past
       10 nA in reports/sizing.md
       (tests/test_sizing_report.py::test_body_current_just_past_c3_is_caught).
   * - C4
     - CLK has no stated load, so the buffer and B4 can be signed off with an open output.
     - medium
     - A maximum CLK load is stated in the port table and the datasheet, connected in every
       iguana_tick bench and counted in the B4 budget.
     - The loop bench holds 0.5 pF on CLK and reads its slower 10 % to 90 % edge at five corners
       (clk_edge_ns), step 4 sizes the CLK buffer for it at ss, 2.7 V, 125 C, and the CLK load is a
       term of B4's split. The osc bench and the startup bench hold 0.5 pF on CLK, and the osc bench
       reads the slower edge at every corner (clk_edge_ns, C4) and the supply current (B4).
   * - DR11
     - The bench table asked for about 111 CPU-minutes against the 100 given to the benches.
     - high
     - The benches set the truncation tolerance and show once that a reading lies within 0.03 % of
       a run with a four times finer step. The decision and ltv benches run ngspice on one model
       thread (``set num_threads=1``), which was faster than the default on this machine.
     - The one-thread setting is in signoff/iguana_tick.toml and in the sizing's own runs. The README's
       section "Simulation cost" measures the oscillator benches, which do not fit the budget.
   * - DR12
     - A 6 us start-up run reads the settled frequency while it still moves.
     - high
     - A checking run per sample starts from the end of the start-up run.
     - benches/startup.sp: each sample's checking run starts from the end state of its start-up run
       and reads the settled frequency under the C2 rule.
   * - DR13
     - The R_OSC path took 40 uA, and the kick and the driver's gates broke B4.
     - high
     - The R_OSC path and the kick are current terms that grow with the total capacitance on VOSC,
       and R_OSC sits near 100 kOhm.
     - src/iguana_tick/sizing/budget.py counts both terms in B4's split in reports/sizing.md
       (tests/test_sizing.py::test_current_terms_by_hand), and step 3 checks R_OSC against their
       20 uA share at ff_hot (timing.osc_current_ua, checked by
       tests/test_sizing_report.py::test_osc_current_past_its_share_is_caught).
   * - DR14
     - The slowest fine code as the reset value gives a first short phase of 0.88 of the settled one.
     - medium
     - The sizing chooses the reset code near x = 0.69.
     - Step 7 picks the slowest fine code from which a load to any code keeps the shortest phase at
       0.92 of the settled one in the period model (range.reset_trim, range.reset_ratio). The
       startup bench reads the circuit's figure (min_phase_ratio) in 40 samples at ss_cold.
   * - DR15
     - A glitch-free range change by registers broke the device budget.
     - medium
     - RANGE0 to RANGE3 bypass segments of R_OSC with transmission gates.
     - rc_osc (netlist/rc_osc.spice, tests/test_netlist.py::test_range_segments_are_binary_and_in_series)
       and step 7 of the sizing, which bounds the gates' share of B2 and B3.
   * - DR16
     - INV1's decision took about 30 % of the period and moved by 5.8 ns over temperature and 3.4 ns
       over supply.
     - high
     - The decision bench measures t_r and t_f with INV1 driven at VOSC's crossing slopes into INV2,
       and step 5 of the sizing sizes INV1 and INV2 for the delays' share of B2 at the least current.
     - benches/decision.sp at every corner (t_r_ns, t_f_ns, share_b2_pct, drift_b3_pct), the INV1
       search and its verification in reports/sizing.md. The share reached is above its 0.25 %
       budget. The osc bench measures B2 itself, step by step on the supply staircase at every corner.
   * - DR17
     - NM2's body divider loads VCONT, and a 2 uS integrator left mean VOSC 0.5 V from VREF.
     - high
     - The integrator needs a DC gain of about 2000 into the real load on VCONT.
     - ltv_integrator has a second stage whose PMOS carries the divider's current. Step 6 runs the
       integrator bench (benches/integrator.sp) into a real INV1 at every corner and both ends of the
       fine range (loop.static_error_max_pct and the corner table of reports/sizing.md), and the loop
       bench reads mean VOSC less VREF at five corners. The osc bench locks the whole schematic with
       the string DAC at every corner.
   * - DR18
     - The edge weights of the period model left out VOSC's overshoot during each delay.
     - high
     - The period model carries t_r and t_f apart with the overshoot.
     - tests/test_model.py: the weights at x = 0.67 and k = 0.28 (1.34, 2.05 open, 1.16, 2.35 with D
       held) and the transient of tests/cases/period_delay.sp with a delay on one edge at a time.
   * - DR19
     - VOSC's overshoot lifts its peak past R1 at the top fine code.
     - high
     - Step 1 bounds the kick with the longest t_r that the decision bench measures at the highest
       supply and the top ratio.
     - reports/sizing.md (final.kick_bound), tests/test_sizing.py::test_kick_meets_r1_at_the_top_of_the_range,
       and tests/test_sizing_report.py, which fails a kick past that bound. The osc bench reads the
       peak on the schematic at every corner, with the fine code ends at 3.6 V (vox_max_v, R1).
   * - DR20
     - A gain of 1000 neither fits one stage in 15 uA nor gives a static error of 0.1 %.
     - medium
     - Step 6 asks for a static error of at most 0.05 % of VDD, with a second stage or a divider of
       10 MOhm or more.
     - The same integrator bench and loop bench as DR17, with the integrator's current at ff_hot
       (loop.integrator_current_ua).
   * - DR21
     - The delay target did not fit INV1's current budget.
     - medium
     - The delay is measured against INV1's current before the budgets are split.
     - reports/sizing.md: the least delay share of the search's candidates against INV1's current,
       and the B4 terms that give INV1's allowance.
   * - DR22
     - The CI row did not add up. 200 CPU-minutes of benches on 8 cores, a faulted bench's rerun and
       about 9 minutes of the rest come to about 59 minutes against the 45 of the row, and the osc
       bench at ss_cold ran about 27 minutes as one run.
     - high
     - The CI time is a sum of wall times on the machine that runs CI: a measured fixed part, the
       bench CPU-minutes over its cores and the longest faulted-bench rerun, with no bench run over
       10 minutes, and it must hold on two cores as well. The top's benches are split and made cheaper
       in runs, never in readings, before the top is drawn into CI.
     - Not covered yet. No bench of iguana_tick runs in CI while the top has no layout, which the rows
       iguana_tick:drc:iguana_tick*, iguana_tick:lvs:iguana_tick* and iguana_tick:pex:iguana_tick* of
       signoff/pending carry. README (Simulation cost) keeps the measured CPU-minutes of each bench,
       including the longer staircase that B2's reading now needs.
   * - DR23
     - Shrinking NM2 does not collapse the LTV range of this INV1. At tt, NM2 narrowed from 0.42 um
       to 0.30 um widened the span from 2.28 V to 2.35 V, and a 10 um channel widened it to 2.75 V,
       with the fine range still reached at ss_cold, ff_hot, sf and fs, so B1 would hold.
     - medium
     - The shrink is tried on the ltv and loop benches while INV1 can still change, to find a shrink
       that collapses the range and the row it breaks. If none does, the fault stays on the list with
       that analysis. INV1 is never weakened so that the fault is caught.
     - `make nm2-shrink` (reports/nm2_shrink.md, build/nm2_shrink): ten shrinks down to 0.3 um by
       100 um on the ltv bench at the seven corners, four on the loop bench and three on the osc bench
       at tt. None collapses the range. NM2 at 0.3 um by 10 um keeps B1 (15.9955 MHz) and misses B2
       (1.757 %/0.1 V), B3 (4.21 %) and R1 (4.267 V), and B1 breaks only when the loop loses its
       lock (0.3 um by 100 um). The fault is not planted yet and stays open as brief:fault:nm2_shrunk,
       to be caught by B2 once iguana_tick is drawn.
   * - DR24
     - The top's flat extraction loses the nets that the benches start from. benches/osc.sp,
       benches/startup.sp and benches/supply_steps.sp set .ic on xdut.xint.plus, minus, first, mirror,
       tail, bias and xdut.xinv.body, which do not exist in a flat extraction. ngspice ignores .ic on a
       missing node, and NM2's p-well can then settle near -5 V.
     - high
     - The nets that the benches hold or read are labelled in the layout so that the extraction keeps
       their names, and a run on the extracted top reads every initial value back before a row is
       judged there.
     - Not covered yet. The top is not drawn, which the rows iguana_tick:lvs:iguana_tick* and
       iguana_tick:pex:iguana_tick* of signoff/pending carry.
   * - DR25
     - The split of the supply step attributed INV1's bias shift to the swing's part, and a steeper
       crossing has no room under R1. R1 reads 3.674 V against 3.7 V, so k can rise from 0.263 to
       0.270 only, about 2 % more slope.
     - high
     - The residue sits in INV1's decision through VOSC's slope and through the bias that the loop
       gives INV1. The supply budget splits INV1's share by mechanism on the decision bench, the slope
       moved with the supply held and the supply and LTV moved with the slope held.
     - `make supply-budget` (reports/supply_budget.md, build/supply_budget). benches/decision_split.sp
       splits the decision's share at tt, slow_rc, ss_bcs_low and slow_cold_low at both supply ends
       (at tt from 2.7 V, slope +0.141 and bias +0.437 of +0.569 %/0.1 V), and its both-moved case
       equals the decision bench's share_b2_pct at ss_bcs_low (0.6430 in the crossing study). The
       budget by part on iguana_tick_split gives each part's supply step with the parts' sum within
       0.02 %/0.1 V of the whole, and puts B2 in the swing's part (drivers, trim_dac and integrator),
       whose effect acts through INV1's decision. The steeper-crossing lever and its 2 % limit are
       weighed with the attempts on INV1's decision term, which the row
       iguana_tick:spec:B2_supply_sensitivity* carries.
   * - DR26
     - The levers against B2 were judged on B2 and B3 alone. B4 reads 191.8 uA at ff_hot, and a
       replica of INV1 in the loop's sense path adds about 57.6 uA at full size and still reaches about
       206 uA at a quarter size. Extraction adds about 0.058 uA per fF of switched wiring.
     - medium
     - Each lever is held to B4, R1 and C1 to C4 as well, and its current is costed in the period
       model and the budget before a circuit is drawn.
     - Not covered yet. The attempts at INV1's decision term come next, with their B4 in
       reports/supply_budget.md, and the row iguana_tick:spec:B2_supply_sensitivity* of signoff/pending
       carries B2 until then.
   * - DR27
     - The DAC's tilt PMOS raises x with VDD, so VOSC's peak at 3.6 V rises at a code trimmed at a lower
       supply. At the highest fine code the rise is about 31 mV at sf and 27 mV at ss_cold (DC runs of
       the string times the period model), against R1's 26 mV left at 3.674 V, and 85 mV to 101 mV at
       the crossing ff, 3.6 V, -40 C. Step 1 bounds the kick under R1 before step 9 sizes the tilt.
     - high
     - Step 1 takes the tilt's rise of x from the nominal supply to the highest into the kick's R1 bound,
       which needs a pass of steps 1 to 9. Not built: the kick is still bounded without the tilt.
     - The osc bench reads R1 at each corner's trimmed code over the staircase to 3.6 V (reports/osc.md,
       build/osc) and the crossing study at its fixed codes (reports/crossings.md). Neither reads the
       highest fine code at 3.6 V, so the case as stated is not covered yet; the row
       iguana_tick:spec:R1_gate_oxide_voltage* carries R1.
   * - DR28
     - The tilt's temperature coefficient moves the frequency by about -1.1 % at -40 C and +1.8 % at
       125 C at tt, and by -1.5 % and +2.4 % at ss_cold, at a fixed code (DC runs of the sized string),
       and the rhigh section was sized before the tilt existed.
     - medium
     - `iguana-tick size` runs steps 3 to 9 a second time with the tilt's drift at every corner in the
       rhigh section's choice (the rhigh share fell from 0.197 to 0.100). The tilt's drift table stands
       in step 3 of reports/sizing.md.
     - The osc bench's drift_pct at the seven corners, at most 1.650 % (fast_rc) against 2.269 % before
       (reports/osc.md, build/osc), and the crossing study's at its nine crossings (reports/crossings.md).
   * - DR29
     - Step 9 sizes the tilt at tt's middle fine code with one slope of frequency against duty, while the
       local slope falls toward the fast end of the fine range (about -0.65 at x = 0.62 against -0.97),
       so a die trimmed to the fast fine codes gets about 0.6 of the term. At slow_rc's bottom fine code
       the arithmetic gives B2 of 0.463 %/0.1 V.
     - medium
     - The trim takes the range code that brings the fine code nearest the middle, within half a range
       step of code 32: the osc bench's search does so now, and the trim range study already assumed
       it. Sizing the term over the whole fine range with the local slope is not built.
     - The attempt at ss_bcs_low trimmed to fine code 63 (range code 1) and read 0.617 %/0.1 V against
       0.620 before the tilt (reports/supply_budget.md, attempts), which shows the case, and a first run
       of the seven corners with the earlier search trimmed ss_cold to (8, 59) and read B3 of 2.529 %
       (build/osc_first). With the new search the seven corners trim within 7 codes of the middle and
       read B2 of 0.346 to 0.49956 %/0.1 V and B3 of at most 1.650 % (reports/osc.md, build/osc).
       tests/test_osc_bench.py::test_trim_search_takes_the_range_code_nearest_the_middle_fine_code.
   * - DR30
     - While VDD ramps the tilt PMOS is off or weak, so VREF/VDD is 0.125 at 1.0 V and 0.56 at 1.5 V at
       ss, -40 C against 0.642 at 2.7 V, which can drive VCONT away during start-up.
     - medium
     - None in the circuit. The startup bench decides whether the loop recovers within S1's 5 us.
     - The startup bench, 40 samples at ss_cold (build/startup, README): 40 of 40 ok, t_start_us at most
       2.28 us, the shortest phase at least 0.99931 of the settled one.
   * - DR31
     - The stored corner codes and the period model do not carry the tilt, so a code taken from them
       leaves ss_cold about 0.47 % high against B6's 0.5 % window.
     - medium
     - The osc bench trims every corner again on the changed design and writes the [trim] table that
       the startup bench loads.
     - The [trim] table of design/iguana_tick.toml written by `make osc` on the changed design (ss_cold at
       (9, 31)), and the startup bench's 40 samples at ss_cold, all ok, 12 of them within 0.5 % only at
       one more code (build/startup, README).
   * - DR32
     - At the crossing ff, 3.6 V, -40 C the tilt raises the top codes' x by about 0.027, close to the top
       of INV1's LTV span there.
     - medium
     - The ltv bench's reach at the crossings is checked on the changed design.
     - The crossing study's ltv bench at ff_cold_high (reports/crossings.md).
   * - DR33
     - The review's brief gave the DAC current as 8.25 uA falling to 8.0 uA with the tilt, which cannot hold
       with the top resistor shortened by the PMOS's resistance. The string's current is unchanged at tt
       (8.24 uA in step 9 of reports/sizing.md).
     - low
     - The figure was taken from a probe whose top resistor was not shortened; the sizing report gives the
       current of the sized string at every corner.
     - Step 9 of reports/sizing.md and tests/test_tilt.py::test_tilt_resistance_comes_off_the_top_resistor.
   * - DR34
     - The change showed no closed-loop run.
     - low
     - The osc bench runs the attempt and the changed design.
     - reports/supply_budget.md (attempts), reports/osc.md and reports/crossings.md.
   * - DR35
     - At the hot, low-supply bcs crossings the tilt moves the frequency at a fixed code by +3.4 % to
       +5.4 %, which the trim's reach must take.
     - low
     - The trim range study and the crossing study run on the changed design.
     - Not covered yet at 125 C with bcs and ss: the crossing study holds ss_bcs at 27 C only, and the row
       iguana_tick:spec:T1_trim_reaches_target* carries T1.
   * - DR36
     - The range gates narrowed by the evenness bound (about a quarter of their width) break the bound of
       their own on-resistance's shares of B2 and B3 (0.2 of each) by 2.5 to 3.6 times. With every gate on
       they move the frequency by about 1.8 % over temperature and 0.12 %/0.1 V over supply, and at
       slow_rc's range code 11 the drift that rhigh cannot cancel grows by about 0.27 % at 125 C.
     - medium
     - Keep the on-resistance bound binding and cancel the carry error by lengthening the segment of the
       top bit by the measured deficit. Not built: the gates stay narrowed and their shares are read on
       the osc bench.
     - The osc bench's B2 and B3 at the seven corners (reports/osc.md): slow_rc, at range code 13, reads
       B2 of 0.49956 %/0.1 V against 0.45 aimed, the largest of the corners. A B3 run at range code 15
       was not made.
   * - DR37
     - The evenness bound takes the gates' Elmore delay as a change of tau, while a capacitance near the
       driver delays both relaxations, so the period error is about 2/g (2.1) times the bound's figure,
       and the quarter gates' even steps rest partly on their on-resistance.
     - medium
     - Derive the bound with the 2/g factor from the kit's terminal capacitance at ff and C_tot at bcs, or
       choose the size from the trim sweep at every corner. Not built: the 0.18 share is calibrated on a
       trial sweep and judged by the range sweep at every corner.
     - `make trim-sweep` and `iguana-tick trim-sweep --range-corners` (reports/trim_sweep.md,
       reports/range_sweep.csv): the range codes rise at every step at the seven corners, with every
       step within 0.609 to 1.496 of the mean step. The crossings of the range were not swept.
   * - DR38
     - The range units at 0.5 um carry the kit's line-width spread of about 30 nm, which no corner
       simulates: about 5.9 % of their resistance against 1.5 % at 2 um, so the range ends and C1's reset
       frequency at fast_rc carry about 2 % more spread than the corners show.
     - medium
     - Runs with the rppd width moved by 30 nm at fast_rc and slow_rc, or 2 um units with the carry
       correction of DR36. Not built.
     - Not covered yet. The row iguana_tick:spec:C1_reset_frequency* carries C1 and
       iguana_tick:spec:T1_trim_reaches_target* T1.
   * - DR39
     - The narrow units' mismatch (0.93 % a unit against 0.19 %) adds about 0.09 % of frequency a sample at
       the loaded code.
     - low
     - Counted in B6's mismatch room.
     - The startup bench's 40 samples at ss_cold (build/startup, README): the loaded code's error spans
       -0.86 % to +0.31 % against -0.90 % to +0.37 % before the change, and every sample is ok.
   * - DR40
     - The narrow units have about a ninth of a wide unit's body capacitance, not a sixteenth, and a
       different temperature coefficient (+1.69 % against +1.96 % at 125 C), and cannot share the fixed
       units' common-centroid array.
     - low
     - The range units get their own array with end dummies when rc_osc is drawn. rhigh is not yet sized
       with their own coefficient.
     - Not covered yet; the layout of rc_osc comes next (rows iguana_tick:drc:rc_osc* and
       brief:layout:common_centroid).
   * - DR41
     - The gates' on-resistance costs were quoted with the source at 0 V. Gates away from the driver sit at
       0.5 V to 0.8 V, where the quarter gate's resistance and its supply slope are up to about twice the
       quoted values.
     - low
     - Read the gates' share in the circuit (the budget by part at the trimmed code).
     - Not covered yet: the budget by part ran before the change (reports/supply_budget.md).
   * - DR42
     - B2 misses its limit, worst at the lowest supply step, at ss, 125 C with typical passives, and at
       ff, 125 C with the drawn ltv_inverter; no bench runs them.
     - high
     - Not built.
     - Not covered yet; row iguana_tick:spec:B2_supply_sensitivity* carries it.
