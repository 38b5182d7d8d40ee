import argparse
import re
import sys
from pathlib import Path

from . import ROOT
from .design import DesignError
from .checks.lvs import LvsError
from .layout.extract import ExtractionError
from . import model
from .model import ModelError
from .layout import KitError
from .spec import SpecError


def netlist(arguments):
    from .circuits.netlist import write_all

    for path in write_all():
        print(f"wrote {path}")


def layout(arguments):
    from .layout.build import build_all

    for path in build_all():
        print(f"wrote {path}")


def extract(arguments):
    from .circuits import ltv_inverter
    from .layout.extract import extract as extract_cell

    # Magic cannot extract the isolbox, so cells that hold one are signed off on this netlist
    print(f"wrote {extract_cell('ltv_inverter', ltv_inverter.PORTS)}")


def lvs(arguments):
    from .checks.lvs import compare
    from .circuits.netlist import NETLIST_DIR
    from .layout.extract import EXTRACT_DIR

    matched, reason = compare("ltv_inverter", EXTRACT_DIR / "ltv_inverter.lvs.spice", NETLIST_DIR / "ltv_inverter.spice")
    print(f"ltv_inverter: {reason}")
    return 0 if matched else 1


def size(arguments):
    from .design import DESIGN_FILE, load
    from .sizing import RUN_DIR, size as run_sizing
    from .sizing.report import REPORT_FILE, design_text, report_text

    if arguments.dac_only:
        return dac_only(arguments)

    start = None
    if arguments.start_from:
        design = load(arguments.start_from)
        start = (design.ltv_inverter, design.chain_inverter)
    outcome = run_sizing(arguments.spec, arguments.targets, arguments.trials, arguments.workers, start,
                         refinements=arguments.refinements, inv1_only=arguments.inv1_only)
    command = " ".join(["iguana-tick", *sys.argv[1:]]) if sys.argv[1:2] == ["size"] else "iguana-tick size"
    design_out = Path(arguments.design_out or DESIGN_FILE)
    report_out = Path(arguments.report_out or REPORT_FILE)
    design = outcome.design
    text = report_text(outcome, command, RUN_DIR.relative_to(ROOT))
    if arguments.inv1_only:
        design, text = kept_rest(design, text, design_out, report_out)
    written = design_text(design)
    if design.trim:
        from .oscbench import table_of, with_trim
        written = with_trim(written, table_of(design.trim))
    elif design_out.exists():
        from .oscbench import kept_trim
        written = kept_trim(written, design_out.read_text())
    design_out.write_text(written)
    # the loop section stays while it was run on exactly the design being written
    if outcome.loop is not None:
        from .sizing.loopbench import kept_section, merge
        text = merge(text, kept_section(report_out, design_out))
    report_out.write_text(text)
    print(f"wrote {design_out}")
    print(f"wrote {report_out}")


def dac_only(arguments):
    """Step 8 alone on the design file, which keeps every other table, and its section of the report."""
    from dataclasses import replace

    from .design import DESIGN_FILE, load
    from .sizing import RUN_DIR, dac_step
    from .sizing.report import REPORT_FILE, dac_section, design_text, with_dac_section
    from .sizing.targets import load_targets
    from .spec import load_spec

    design_path = Path(arguments.design_out or DESIGN_FILE)
    report_path = Path(arguments.report_out or REPORT_FILE)
    design = load(design_path)
    if design.codes is None:
        print(f"{design_path} has no [codes] table, so step 8 cannot run", file=sys.stderr)
        return 1
    spec = load_spec(arguments.spec) if arguments.spec else load_spec()
    targets = load_targets(arguments.targets) if arguments.targets else load_targets()
    run_dir = RUN_DIR / "dac_only"
    dac, rules = dac_step(spec, targets, design, run_dir, print)
    # the tilt PMOS of step 9 stays, and its resistance still comes off the new string's top
    design = replace(design, trim_dac=replace(dac.unit, tilt=design.trim_dac.tilt if design.trim_dac else None,
                                              tilt_ohm=design.trim_dac.tilt_ohm if design.trim_dac else None))
    written = design_text(design)
    if design.trim:
        from .oscbench import table_of, with_trim
        written = with_trim(written, table_of(design.trim))
    design_path.write_text(written)
    report = report_path.read_text() if report_path.exists() else ""
    report_path.write_text(with_dac_section(report, dac_section(dac, rules, (run_dir / "dac_spread").relative_to(ROOT),
                                                                  "iguana-tick size --dac-only")))
    print(f"wrote {design_path}")
    print(f"wrote {report_path}")
    return 0


def kept_rest(design, text, design_path, report_path):
    """Steps 3 to 7 and the loop sections as they stand, when steps 1, 2 and 5 gave exactly the cells
    and oscillator of the design file; otherwise the rest is dropped and the report says so."""
    from dataclasses import replace

    from .design import load
    from .sizing.report import STEP3_HEADING, design_text

    # the file as written holds rounded values, so the comparison is of the written text
    written = Path(design_path).read_text() if Path(design_path).exists() else ""
    report = Path(report_path).read_text() if Path(report_path).exists() else ""
    same = "\n[rc_osc]\n" in written and written.startswith(design_text(design).rstrip("\n") + "\n\n[rc_osc]\n")
    if same and STEP3_HEADING in report:
        old = load(design_path)
        kept = report[report.index(STEP3_HEADING):]
        # the trim codes belong to the rest of the oscillator, so they stay with it
        design = replace(design, rc_osc=old.rc_osc, ltv_integrator=old.ltv_integrator, codes=old.codes, trim=old.trim,
                         trim_dac=old.trim_dac)
        note = ("Steps 3, 4, 6 and 7 and the loop's sections below were not run again (--inv1-only), and stand as "
                "the report held them, because steps 1, 2 and 5 gave the design file's cells and oscillator.")
        return design, text.rstrip("\n") + "\n\n" + note + "\n\n" + kept
    return design, text.rstrip("\n") + ("\n\nSteps 3, 4, 6 and 7 were not run (--inv1-only), and the cells of "
                                         "steps 1, 2 and 5 differ from the design file's, so the rest of the "
                                         "oscillator is left out.\n")


def loop(arguments):
    from .sizing.loopbench import LoopError, digest, failed, merge, reread, run, section
    from .sizing.report import REPORT_FILE
    from .spec import load_spec

    out = ROOT / "build" / "loop"
    try:
        results, seconds, command = reread(out) if arguments.reread else run(arguments.workers, out)
    except LoopError as error:
        print(f"iguana-tick: {error}", file=sys.stderr)
        return 1
    text = section(load_spec(), results, seconds, command, out.relative_to(ROOT), digest())
    REPORT_FILE.write_text(merge(REPORT_FILE.read_text(), text))
    print(text)
    print(f"wrote {REPORT_FILE}")
    return 1 if failed(results) else 0


def check_sizing(arguments):
    from .design import DESIGN_FILE
    from .sizing.check import check_files
    from .sizing.report import REPORT_FILE
    from .sizing.targets import load_targets
    from .spec import load_spec

    spec = load_spec(arguments.spec) if arguments.spec else load_spec()
    targets = load_targets(arguments.targets) if arguments.targets else load_targets()
    problems = check_files(arguments.report or REPORT_FILE, arguments.design or DESIGN_FILE, spec, targets)
    for problem in problems:
        print(f"sizing report: {problem}")
    print("sizing report: every bound holds" if not problems else f"sizing report: {len(problems)} problems")
    return 1 if problems else 0


SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def quantity(text):
    match = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*(meg|[fpnumkg])?\s*", text, re.I)
    if match is None:
        raise argparse.ArgumentTypeError(f"'{text}' is not a number (an SI suffix such as k or p may follow)")
    return float(match[1]) * SUFFIX.get((match[2] or "").lower(), 1.0)


def period_model(arguments):
    delays = (arguments.rise_delay, arguments.fall_delay)
    f_osc = model.frequency(arguments.vdd, arguments.resistance, arguments.capacitance, arguments.ltv,
                            arguments.k, *delays)
    x = arguments.ltv / arguments.vdd
    tau = arguments.resistance * arguments.capacitance
    low, high = model.swing(arguments.vdd, arguments.ltv, arguments.k, tau, *delays)
    print(f"f_mhz = {f_osc / 1e6:.6f}")
    print(f"period_ns = {1e9 / f_osc:.6f}")
    print(f"duty_cycle = {model.duty_cycle(x, arguments.k, tau, *delays):.6f}")
    print(f"vosc_low_v = {low:.6f}")
    print(f"vosc_high_v = {high:.6f}")


def figures_of_merit(arguments):
    print(f"fom1 = {model.fom1(arguments.phase_noise, arguments.offset, arguments.frequency, arguments.power):.4f}")
    print(f"fom2 = {model.fom2(arguments.frequency, arguments.power):.4f}")


def loop_checks(arguments):
    from .loopcheck import REPORT_FILE, loop_checks as run_checks

    failures = run_checks(arguments.workers)
    for failure in failures:
        print(f"loop checks: {failure}")
    print(f"wrote {REPORT_FILE}")
    return 1 if failures else 0


def ring_baseline(arguments):
    from .ring import REPORT_FILE, RingError, ring_baseline as run_baseline

    try:
        problems = run_baseline(arguments.workers)
    except RingError as error:
        print(f"iguana-tick: {error}", file=sys.stderr)
        return 1
    for problem in problems:
        print(f"ring baseline: {problem}")
    print(f"wrote {REPORT_FILE}")
    return 1 if problems else 0


def osc(arguments):
    from .oscbench import REPORT_FILE, RUN_DIR, OscError, misses, report, reread, run, write_trim
    from .spec import load_spec

    spec = load_spec()
    corners = [corner.name for corner in spec.corners]
    try:
        results, seconds, command = reread(RUN_DIR, corners) if arguments.reread else run(arguments.workers, corners)
        REPORT_FILE.write_text(report(spec, results, seconds, command))
        write_trim(results)
    except OscError as error:
        print(f"iguana-tick: {error}", file=sys.stderr)
        return 1
    print(REPORT_FILE.read_text())
    print(f"wrote {REPORT_FILE} and the [trim] table of design/iguana_tick.toml")
    failed = [name for name, value in results.items() if isinstance(value, Exception)]
    return 1 if failed or misses(spec, results) else 0


def supply_budget(arguments):
    from . import supplybudget as budget

    studies = [] if arguments.reread else [name.strip() for name in arguments.studies.split(",") if name.strip()]
    unknown = [name for name in studies if name not in ("budget", "split", "settled")]
    if unknown:
        print(f"iguana-tick: no study {', '.join(unknown)}", file=sys.stderr)
        return 2
    try:
        if "split" in studies:
            budget.run_split(arguments.workers)
        if "settled" in studies:
            budget.run_settled(arguments.workers)
        if "budget" in studies:
            budget.run_budget(arguments.workers, budget.parse_points(arguments.points) or budget.BUDGET_POINTS)
        stair, stair_log = budget.osc_staircase(budget.SETTLED_CORNER)
        records = budget.saved("budget"), budget.saved("split"), budget.saved("settled")
        text, reading_error = budget.report(*records, stair, stair_log, budget.PREVIOUS_READING)
    except budget.BudgetError as error:
        print(f"iguana-tick: {error}", file=sys.stderr)
        return 1
    # the attempts' section is written by `iguana-tick attempts` and kept here
    from .attempts import HEADING, with_section
    if budget.REPORT_FILE.exists() and HEADING in budget.REPORT_FILE.read_text():
        kept = budget.REPORT_FILE.read_text()
        start = kept.index(HEADING)
        end = kept.find("\n## ", start + len(HEADING))
        text = with_section(text, kept[start:end + 1 if end >= 0 else len(kept)])
    budget.REPORT_FILE.write_text(text)
    print(text)
    print(f"wrote {budget.REPORT_FILE}")
    failed = budget.failed_runs(*records)
    for line in failed:
        print(f"iguana-tick: {line}", file=sys.stderr)
    return 0 if not failed and reading_error is not None and reading_error <= budget.READING_ERROR_LIMIT else 1


def attempts(arguments):
    from . import attempts as study
    from .supplybudget import REPORT_FILE

    command = "iguana-tick attempts" + (" --reread" if arguments.reread else f" --workers {arguments.workers}")
    if arguments.reread:
        outcomes = study.reread()
        stamp = study.RUN_DIR / "wall_seconds"
        seconds = float(stamp.read_text().split()[0]) if stamp.exists() else 0.0
    else:
        outcomes, seconds = study.run(arguments.workers)
        (study.RUN_DIR / "wall_seconds").write_text(f"{seconds:.0f}\n")
    report = REPORT_FILE.read_text() if REPORT_FILE.exists() else ""
    REPORT_FILE.write_text(study.with_section(report, study.section(outcomes, seconds, command)))
    print(study.table(outcomes))
    print(f"wrote {REPORT_FILE}")
    failed = [outcome for outcome in outcomes if outcome.figures is None]
    for outcome in failed:
        print(f"iguana-tick: {outcome.attempt} at {outcome.point}: {outcome.error}", file=sys.stderr)
    return 1 if failed else 0


def trim_sweep(arguments):
    from .spec import load_spec
    from .trimsweep import (DATA_FILE, PLOT_FILE, RANGE_FILE, RUN_DIR, SUMMARY_FILE, SweepError, read_ranges, run,
                            steps, summary, write, write_ranges, FINE, RANGE)

    try:
        if arguments.range_corners:
            # the range codes at every corner but the typical one, whose sweep is the main run's
            spec = load_spec()
            tables, seconds = {}, 0.0
            for corner in spec.corners:
                if corner.name == spec.typical.name:
                    continue
                table, taken = run(arguments.workers, corner.name, (RANGE,), RUN_DIR / corner.name)
                tables[corner.name] = table[RANGE]
                seconds += taken
                print(f"{corner.name}: range codes read ({taken:.0f} s)")
            write_ranges(tables, seconds, arguments.workers)
            print(f"wrote {RANGE_FILE}")
        else:
            table, seconds = run(arguments.workers)
            write(table, seconds, arguments.workers)
            for kind, name in ((FINE, "fine"), (RANGE, "range")):
                frequencies = [value[0] for value in table[kind].values()]
                largest, smallest, rising = steps(frequencies)
                print(f"{name}: {frequencies[0]:.4f} to {frequencies[-1]:.4f} MHz, steps {smallest:.3f} % to "
                      f"{largest:.3f} %, {'rising' if rising else 'not monotonic'}")
            print(f"wrote {DATA_FILE} and {PLOT_FILE} ({seconds:.0f} s)")
        fine, ranges = read_sweep(DATA_FILE)
        if RANGE_FILE.exists():
            ranges.update(read_ranges(RANGE_FILE))
        SUMMARY_FILE.write_text(summary(fine, ranges, "reports/trim_sweep.csv and reports/range_sweep.csv"
                                        if RANGE_FILE.exists() else "reports/trim_sweep.csv"))
    except SweepError as error:
        print(f"iguana-tick: {error}", file=sys.stderr)
        return 1
    print(f"wrote {SUMMARY_FILE}")
    return 0


def read_sweep(path):
    """The fine codes and the typical corner's range codes of reports/trim_sweep.csv."""
    from .spec import load_spec
    from .trimsweep import SweepError
    from .trimrange import TrimRangeError, read_sweep as read_csv

    try:
        sweep = read_csv(path)
    except TrimRangeError as error:
        raise SweepError(str(error)) from None
    fine = {code: (value, 0.0) for code, value in enumerate(sweep.fine)}
    return fine, {load_spec().typical.name: {code: (value, 0.0) for code, value in enumerate(sweep.range)}}


def trim_range(arguments):
    from .spec import load_spec
    from .trimrange import REPORT_FILE, TrimRangeError, cell_sets, failed, report, run

    command = "iguana-tick trim-range" + (" --reread" if arguments.reread else f" --workers {arguments.workers}")
    corners = [corner.name for corner in load_spec().corners]
    try:
        sweep, points, records = run(arguments.workers, arguments.reread)
    except TrimRangeError as error:
        print(f"iguana-tick: {error}", file=sys.stderr)
        return 1
    cells = cell_sets(points)
    REPORT_FILE.write_text(report(sweep, points, records, corners, command, cells=cells))
    print(REPORT_FILE.read_text())
    print(f"wrote {REPORT_FILE}")
    return 1 if failed(points, records, cells) else 0


def noise_fit(arguments):
    from .analysis.noise import FIT_FILE, NoiseError, generate

    try:
        generate()
    except NoiseError as error:
        print(f"iguana-tick: {error}", file=sys.stderr)
        return 1
    print(f"wrote {FIT_FILE}")
    return 0


def phase_noise(arguments):
    from .analysis.phase_noise import PhaseNoiseError, write_report

    command = f"iguana-tick phase-noise --length {arguments.length:g}" + (" --reuse" if arguments.reuse else "")
    try:
        path, quasi, runs = write_report(arguments.length, arguments.workers, command, arguments.reuse)
    except PhaseNoiseError as error:
        print(f"iguana-tick: {error}", file=sys.stderr)
        return 1
    print(f"suppression_1k_db = {quasi.suppression:.4f}")
    print(f"wrote {path}")
    return 0


def crossings(arguments):
    from .crossings import BENCH_NAMES, REPORT_FILE, CrossingError, crossings as run_crossings

    chosen = tuple(name.strip() for name in arguments.benches.split(",") if name.strip())
    if unknown := [name for name in chosen if name not in BENCH_NAMES]:
        print(f"iguana-tick: no bench {', '.join(unknown)} in the study; there are {', '.join(BENCH_NAMES)}",
              file=sys.stderr)
        return 2
    try:
        text, pending, failures = run_crossings(arguments.workers, chosen, arguments.reread)
    except CrossingError as error:
        print(f"iguana-tick: {error}", file=sys.stderr)
        return 1
    print(text)
    print(f"wrote {REPORT_FILE}")
    binding = [line for line in pending if "(stretch)" not in line]
    return 1 if failures or binding else 0


def nm2_shrink(arguments):
    from .nm2shrink import REPORT_FILE, RUN_DIR, ShrinkError, report, study

    command = "iguana-tick nm2-shrink" + (" --reread" if arguments.reread else f" --workers {arguments.workers}")
    try:
        outcome = study(arguments.workers, RUN_DIR, arguments.reread, command)
    except ShrinkError as error:
        print(f"iguana-tick: {error}", file=sys.stderr)
        return 1
    REPORT_FILE.write_text(report(outcome))
    print(REPORT_FILE.read_text())
    print(f"wrote {REPORT_FILE}")
    return 0


def sizing_errors():
    from .sizing.check import ReportError
    from .sizing.oscillator import SizingError
    from .sizing.simulate import SimulationError
    from .sizing.targets import TargetsError

    return ReportError, SizingError, SimulationError, TargetsError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="iguana-tick")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("netlist", help="write netlist/ from design/iguana_tick.toml").set_defaults(run=netlist)
    commands.add_parser("layout", help="draw build/gds/ from design/iguana_tick.toml").set_defaults(run=layout)
    commands.add_parser("extract", help="extract build/extracted_own/ from build/gds/").set_defaults(run=extract)
    commands.add_parser("lvs", help="compare build/extracted_own/ with netlist/ by netgen").set_defaults(run=lvs)

    size_parser = commands.add_parser("size", help="size the block from the specification into design/ and reports/")
    size_parser.add_argument("--spec", help="limits file (default signoff/iguana_tick.limits.toml)")
    size_parser.add_argument("--targets", help="sizing rules (default design/targets.toml)")
    size_parser.add_argument("--trials", type=int, help="TPE trials of the INV1 search (default: the targets')")
    size_parser.add_argument("--refinements", type=int, help="trials of the second search around the best (default: the targets')")
    size_parser.add_argument("--workers", type=int, default=2, help="ngspice runs at a time, one thread each")
    size_parser.add_argument("--start-from", help="a design file whose INV1 and INV2 the search tries first")
    size_parser.add_argument("--design-out", help="design file to write (default design/iguana_tick.toml)")
    size_parser.add_argument("--report-out", help="report to write (default reports/sizing.md)")
    size_parser.add_argument("--dac-only", action="store_true",
                             help="step 8 alone on the design file, into its [trim_dac] table and the report")
    size_parser.add_argument("--inv1-only", action="store_true",
                             help="steps 1, 2 and 5 alone, keeping the rest of the design and report when INV1 and "
                                  "INV2 come out as they stand")
    size_parser.set_defaults(run=size)

    bench_parser = commands.add_parser("loop", help="the loop bench on the schematic at five corners, into reports/sizing.md")
    bench_parser.add_argument("--workers", type=int, default=2, help="corners at a time, one ngspice thread each")
    bench_parser.add_argument("--reread", action="store_true",
                              help="write the section again from the runs already in build/loop")
    bench_parser.set_defaults(run=loop)

    check_parser = commands.add_parser("check-sizing", help="check every bound that reports/sizing.md names")
    check_parser.add_argument("--spec", help="limits file (default signoff/iguana_tick.limits.toml)")
    check_parser.add_argument("--targets", help="sizing rules (default design/targets.toml)")
    check_parser.add_argument("--report", help="report (default reports/sizing.md)")
    check_parser.add_argument("--design", help="design file (default design/iguana_tick.toml)")
    check_parser.set_defaults(run=check_sizing)

    period_parser = commands.add_parser("model", help="frequency, duty cycle and swing of the period model")
    period_parser.add_argument("--vdd", type=quantity, required=True, help="supply in V")
    period_parser.add_argument("--resistance", "-r", type=quantity, required=True, help="R_OSC in ohm")
    period_parser.add_argument("--capacitance", "-c", type=quantity, required=True, help="total capacitance on VOSC in F")
    period_parser.add_argument("--ltv", type=quantity, required=True, help="LTV of INV1 in V")
    period_parser.add_argument("--k", type=quantity, default=1.0, help="kick, C_OSC over the total capacitance")
    period_parser.add_argument("--rise-delay", type=quantity, default=0.0,
                               help="delay in s from VOSC rising through the LTV to V_A falling")
    period_parser.add_argument("--fall-delay", type=quantity, default=0.0,
                               help="delay in s from VOSC falling through the LTV to V_A rising")
    period_parser.set_defaults(run=period_model)

    fom_parser = commands.add_parser("fom", help="FOM1 and FOM2 of the reference paper")
    fom_parser.add_argument("--phase-noise", type=quantity, required=True, help="L(df) in dBc/Hz")
    fom_parser.add_argument("--offset", type=quantity, required=True, help="offset frequency in Hz")
    fom_parser.add_argument("--frequency", type=quantity, required=True, help="oscillation frequency in Hz")
    fom_parser.add_argument("--power", type=quantity, required=True, help="dissipated power in W")
    fom_parser.set_defaults(run=figures_of_merit)

    loop_parser = commands.add_parser("loop-checks", help="VREF step and time step checks of the loop at tt")
    loop_parser.add_argument("--workers", type=int, default=3, choices=(1, 2, 3),
                             help="ngspice runs at a time, one thread each")
    loop_parser.set_defaults(run=loop_checks)

    ring_parser = commands.add_parser("ring-baseline",
                                      help="the loop-open RC oscillator against a 5-stage ring at tt, ss_cold and ff_hot")
    ring_parser.add_argument("--workers", type=int, default=3, choices=(1, 2, 3),
                             help="corners at a time, one ngspice thread each")
    ring_parser.set_defaults(run=ring_baseline)

    osc_parser = commands.add_parser("osc", help="the osc bench on the schematic at every corner, and the trim codes")
    osc_parser.add_argument("--workers", type=int, default=4, help="corners at a time, one ngspice thread each")
    osc_parser.add_argument("--reread", action="store_true", help="read the last run in build/osc again")
    osc_parser.set_defaults(run=osc)

    attempts_parser = commands.add_parser("attempts", help="the attempts at INV1's decision term on the osc bench")
    attempts_parser.add_argument("--workers", type=int, default=4, help="ngspice runs at a time, one thread each")
    attempts_parser.add_argument("--reread", action="store_true", help="read the runs in build/attempts again")
    attempts_parser.set_defaults(run=attempts)

    sweep_parser = commands.add_parser("trim-sweep", help="the frequency at every fine and range code at tt")
    sweep_parser.add_argument("--workers", type=int, default=4, help="ngspice runs at a time, one thread each")
    sweep_parser.add_argument("--range-corners", action="store_true",
                              help="the range codes at every other corner, into reports/range_sweep.csv")
    sweep_parser.set_defaults(run=trim_sweep)
    range_parser = commands.add_parser("trim-range",
                                       help="the untrimmed frequency at every corner and 40 samples against the trim's reach")
    range_parser.add_argument("--workers", type=int, default=3, choices=(1, 2, 3),
                              help="ngspice runs at a time, one thread each")
    range_parser.add_argument("--reread", action="store_true", help="write the report again from the runs in build/trim_range")
    range_parser.set_defaults(run=trim_range)
    noise_parser = commands.add_parser("noise-fit", help="fit the noise sources of benches/noise_sources.sp at tt")
    noise_parser.set_defaults(run=noise_fit)

    pn_parser = commands.add_parser("phase-noise", help="pn bench and long noise runs at tt, into reports/phase_noise.md")
    pn_parser.add_argument("--length", type=quantity, default=4e-3, help="simulated time of each long run in s")
    pn_parser.add_argument("--workers", type=int, default=3, choices=(1, 2, 3),
                           help="ngspice runs at a time, one thread each")
    pn_parser.add_argument("--reuse", action="store_true",
                           help="read the latest runs of this length in build/phase_noise instead of running them")
    pn_parser.set_defaults(run=phase_noise)

    crossing_parser = commands.add_parser("crossings",
                                          help="the shortest benches at crossings of the specification's ranges, "
                                               "into reports/crossings.md")
    crossing_parser.add_argument("--workers", type=int, default=3, choices=(1, 2, 3),
                                 help="ngspice runs at a time, one thread each")
    crossing_parser.add_argument("--benches", default="ltv,decision,dac,startup,osc",
                                 help="benches to run, with commas between them (default all); the others are read "
                                      "from their last runs in build/crossings")
    crossing_parser.add_argument("--reread", action="store_true",
                                 help="run nothing and write the report from the runs in build/crossings")
    crossing_parser.set_defaults(run=crossings)
    shrink_parser = commands.add_parser("nm2-shrink",
                                        help="NM2 shrunk on the ltv, loop and osc benches, into reports/nm2_shrink.md")
    shrink_parser.add_argument("--workers", type=int, default=2, choices=(1, 2),
                               help="ngspice runs at a time, one thread each")
    shrink_parser.add_argument("--reread", action="store_true",
                               help="write the report again from the runs in build/nm2_shrink")
    shrink_parser.set_defaults(run=nm2_shrink)
    budget_parser = commands.add_parser("supply-budget",
                                        help="B2 by part, INV1's share by mechanism and B2's reading, into "
                                             "reports/supply_budget.md")
    budget_parser.add_argument("--workers", type=int, default=3, choices=(1, 2, 3, 4, 5, 6),
                               help="ngspice runs at a time, one thread each")
    budget_parser.add_argument("--studies", default="budget,split,settled",
                               help="studies to run, with commas between them; the others are read from their "
                                    "last runs in build/supply_budget")
    budget_parser.add_argument("--points", default="",
                               help="the budget's points as CORNER:SUPPLY with commas between them (default "
                                    "every point); their entries replace those of the last runs")
    budget_parser.add_argument("--reread", action="store_true",
                               help="run nothing and write the report from the runs in build/supply_budget")
    budget_parser.set_defaults(run=supply_budget)
    arguments = parser.parse_args(argv)
    try:
        return arguments.run(arguments) or 0
    except (DesignError, ExtractionError, KitError, LvsError, ModelError, SpecError, *sizing_errors()) as error:
        print(f"iguana-tick: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
