Design review
=============

The table lists the findings of the design review of the architecture (DR1 to DR10) and the cases
of the second review of the plan (C1 to C4). Each row gives the failing case, its severity, the fix
and the test or run that covers it. A row whose part is not built yet says "not covered yet" and
names the open item in signoff/pending that carries it.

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
       cycle, and so the mean of VOSC, does not move with tau while the period does. Not covered
       yet on the circuit (osc bench, B3 at every corner, and the loop-open against loop-closed
       study).
   * - DR2
     - A fine range of x around 0.5 folds the trim curve, so codes c and 63 - c give the same
       frequency and the loop gain is zero at the middle code.
     - high
     - The fine range of x lies above 0.58 (0.62 to 0.72). INV1 reaches x from below 0.60 to above
       0.74 at every corner (ltv bench).
     - tests/test_model.py::test_g_is_symmetric_about_half_with_its_minimum_there. Not covered
       yet on the circuit (trim_sweep bench and T1).
   * - DR3
     - Two range bits cannot cover the 1.494 ratio of tau between slow_rc and fast_rc.
     - high
     - Four range bits scale the whole capacitance on VOSC with k unchanged. INV1's span includes
       its own corner spread and is read from the ltv bench.
     - The ltv bench gives the span (L1). Not covered yet for the range select (T1 at slow_rc and
       fast_rc, trim-range study).
   * - DR4
     - The first bench table needed more than 1000 CPU-minutes.
     - high
     - One osc bench per corner shares a single trim, the DAC is a two-step string and the top
       cell holds at most 160 MOS devices.
     - Not covered yet (bench timings in the notes of the issues that add the benches).
   * - DR5
     - The loop pole was sized from equation 9 of the reference paper instead of the duty-cycle
       gain, and an empty integrator cannot settle within 5 us.
     - high
     - The pole is sized from d(mean VOSC)/dVCONT at the lowest gain, and the start-up aid
       precharges VCONT. The ltv bench gives K_A (k_a).
     - tests/test_model.py::test_duty_cycle_loop_pole_with_the_paper_values gives 16.5 kHz for
       the paper's values, against 426 kHz from equation 9
       (test_equation_9_with_the_paper_values). Not covered yet on the circuit (VREF step
       transient, B6 and S1).
   * - DR6
     - Noise injected at INV1 alone is suppressed by 40 dB at 1 kHz, far from the 4 dB of the
       reference paper.
     - medium
     - The pn bench injects INV1, R_OSC, OTA and VREF string noise.
     - Not covered yet (pn bench and the long trnoise run).
   * - DR7
     - NM2's body junction is forward-biased by design and draws 27.5 uA at ff, 125 C with a
       0.8 V body bias, into a parasitic npn that the kit does not model.
     - high
     - The p-well is fed from VCONT through a 33-unit rppd divider with a 3-unit shunt, so it stays
       at 0.083 of VCONT. PM3 and NM3 carry the span.
     - ltv bench, body_current_ua at every corner, bounded at 10 nA by a goal of the signoff
       configuration. Start-up is not covered yet (startup bench).
   * - DR8
     - A sample that never starts voids the whole B6 run.
     - medium
     - The startup bench lists its measures in may_fail and prints ok = 0.
     - Not covered yet (startup bench and its planted non-starting case).
   * - DR9
     - Two planned faults aimed at rows that could never catch them.
     - medium
     - The fault table holds the five named faults, the two equation faults and the layout check's
       cases.
     - Not covered yet (faults check of signoff, as each fault is planted).
   * - DR10
     - R1 was read only at the trimmed code, which misses the top of the fine range at 3.6 V.
     - medium
     - vox_max_v includes the lowest and highest fine codes at 3.6 V.
     - Not covered yet (R1 at every corner).
   * - C1
     - The block has no enable, and the trim and range inputs hold a reset value until the
       microcontroller loads them while CLK runs. A die at 0.80 of nominal RC started at the
       0.80 range scale runs at 25 MHz, and a range change mid-cycle can give a short CLK pulse.
     - high
     - The startup bench must start at a reset code that keeps every corner at or below 16.08 MHz,
       load the final code while CLK runs, and report the shortest CLK pulse.
     - Not covered yet (startup bench, open row B6).
   * - C2
     - An osc run of 1.44 us leaves 0.44 us for the loop to settle, so a reading can pass on the
       .ic guess.
     - high
     - A frequency reading is accepted only when the drift of VCONT across the window is worth
       less than 0.03 % of frequency, otherwise the run is repeated from a corrected .ic.
     - Not covered yet (osc bench, open rows B1 to B4, T1 and R1).
   * - C3
     - Nothing bounds NM2's body current, and a search for span is drawn to forward bias, which the
       model shows at no cost.
     - high
     - Fixed. The divider above bounds the p-well, and body_current_ua is bounded at 10 nA by a
       goal. Its worst simulated value is below 1 nA at every corner.
     - ltv bench with the goal in signoff/iguana_tick.toml, and tests/test_ltv_bench.py, which
       checks the reading against direct probes.
   * - C4
     - CLK has no stated load, so the buffer and B4 can be signed off with an open output.
     - medium
     - A maximum CLK load is stated in the port table and the datasheet, connected in every
       iguana_tick bench and counted in the B4 budget.
     - Not covered yet (osc bench, open row B4).
