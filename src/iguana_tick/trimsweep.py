import csv
import re
import time
from pathlib import Path

from . import ROOT, netlists
from .circuits.netlist import bench_parameters, loop_parameters
from .design import load
from .sizing.simulate import Condition, Runner, SimulationError, deck
from .spec import load_spec

NETLIST_DIR = ROOT / "netlist"
RUN_DIR = ROOT / "build" / "trim_sweep"
DATA_FILE = ROOT / "reports" / "trim_sweep.csv"
PLOT_FILE = ROOT / "reports" / "trim_sweep.png"
RANGE_FILE = ROOT / "reports" / "range_sweep.csv"
SUMMARY_FILE = ROOT / "reports" / "trim_sweep.md"
# each step between neighbouring codes within these shares of the mean step
STEP_LOW, STEP_HIGH = 0.5, 1.5
CELLS = ("ltv_inverter", "ltv_integrator", "rc_osc", "trim_dac", "iguana_tick")
FINE, RANGE = 0, 1
CHUNK = 8
# a chunk of eight codes takes about 20 us of the top cell; the guard is against a hung ngspice
TIMEOUT = 7200
READING = re.compile(r"^\s*f_code_(\d+)_mhz\s*=\s*(\S+)\s*$")
DRIFT = re.compile(r"^\s*drift_code_(\d+)_pct\s*=\s*(\S+)\s*$")
LIMIT_PCT = 0.03


class SweepError(Exception):
    pass


def cells_text(directory=NETLIST_DIR):
    return netlists(CELLS, SweepError, directory)


def chunks(kind, count, size=CHUNK):
    return [(kind, first, min(size, count - first)) for first in range(0, count, size)]


def readings(log, kind, first, count):
    """{code: (f_mhz, drift_pct)} of one chunk's log; every code of the chunk must be there once."""
    found, drifts = {}, {}
    for line in log.splitlines():
        for pattern, table in ((READING, found), (DRIFT, drifts)):
            match = pattern.match(line)
            if match:
                code = int(match[1])
                try:
                    value = float(match[2])
                except ValueError:
                    raise SweepError(f"unreadable value in '{line.strip()}'") from None
                if code in table:
                    raise SweepError(f"code {code} is read twice")
                table[code] = value
    wanted = set(range(first, first + count))
    if set(found) != wanted or set(drifts) != wanted:
        missing = sorted(wanted - set(found)) or sorted(wanted - set(drifts))
        raise SweepError(f"{'fine' if kind == FINE else 'range'} codes {missing or sorted(set(found) - wanted)} "
                         "have no reading")
    for code, drift in drifts.items():
        if not drift <= LIMIT_PCT:
            raise SweepError(f"code {code} drifted by {drift} % across its window, more than C2's {LIMIT_PCT} %")
        if not found[code] > 0:
            raise SweepError(f"code {code} reads {found[code]} MHz")
    return {code: (found[code], drifts[code]) for code in sorted(found)}


def steps(frequencies):
    """Largest and smallest step between neighbouring codes, in % of the lower code's frequency, and
    whether the frequency rises with the code throughout."""
    if len(frequencies) < 2:
        raise SweepError("a sweep needs two codes at least")
    ratios = [(b / a - 1) * 100 for a, b in zip(frequencies, frequencies[1:])]
    return max(ratios), min(ratios), all(ratio > 0 for ratio in ratios)


def evenness(frequencies):
    """Whether the frequency rises at every step, and the least and the greatest step over the mean
    step, the steps taken in % of the lower code's frequency."""
    if len(frequencies) < 3:
        raise SweepError("evenness needs three codes at least")
    ratios = [(b / a - 1) * 100 for a, b in zip(frequencies, frequencies[1:])]
    mean = sum(ratios) / len(ratios)
    if not mean > 0:
        raise SweepError(f"the mean step is {mean:.4f} %, the codes do not rise")
    return all(ratio > 0 for ratio in ratios), min(ratios) / mean, max(ratios) / mean


def run(workers, condition_name="tt", kinds=(FINE, RANGE), run_dir=RUN_DIR):
    spec = load_spec()
    corner = spec.corner(condition_name)
    design = load()
    params = bench_parameters(design.oscillator, design.benches) + loop_parameters(design)
    cells = cells_text()
    jobs, plan = [], []
    if FINE in kinds:
        plan += chunks(FINE, design.codes.fine_steps + 1)
    if RANGE in kinds:
        plan += chunks(RANGE, design.codes.range_steps + 1)
    for kind, first, count in plan:
        text = params + f".param sweep_kind={kind} sweep_first={first} sweep_count={count}\n"
        deck_text = deck("trim_sweep", Condition.of(corner), cells, {"bench_params.spice": text})
        # the bench's own defaults would override the chunk's, so they are dropped
        deck_text = deck_text.replace(".param sweep_kind=0 sweep_first=0 sweep_count=4\n", "")
        jobs.append((f"{'fine' if kind == FINE else 'range'}_{first}", deck_text))
    started = time.monotonic()
    results = Runner(run_dir, workers).map(jobs, timeout=TIMEOUT)
    seconds = time.monotonic() - started
    table = {FINE: {}, RANGE: {}}
    for (kind, first, count), (tag, _), result in zip(plan, jobs, results):
        if isinstance(result, SimulationError):
            raise SweepError(f"chunk {tag}: {result}")
        log = next(run_dir.glob(f"*_{tag}")).joinpath("run.out").read_text()
        table[kind].update(readings(log, kind, first, count))
    return table, seconds


def write(table, seconds, workers, data_path=DATA_FILE, plot_path=PLOT_FILE):
    with open(data_path, "w", newline="") as handle:
        handle.write(f"# generated by `iguana-tick trim-sweep --workers {workers}` (src/iguana_tick/trimsweep.py), "
                     f"benches/trim_sweep.sp at tt in build/trim_sweep, {seconds:.0f} s of wall time\n")
        writer = csv.writer(handle)
        writer.writerow(["kind", "code", "f_mhz", "drift_pct"])
        for kind, name in ((FINE, "fine"), (RANGE, "range")):
            for code, (frequency, drift) in table[kind].items():
                writer.writerow([name, code, f"{frequency:.6f}", f"{drift:.5f}"])

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (fine_axis, range_axis) = plt.subplots(1, 2, figsize=(9, 3.4))
    for axis, kind, label in ((fine_axis, FINE, "fine code at range code 8"), (range_axis, RANGE, "range code at fine code 32")):
        codes = list(table[kind])
        axis.plot(codes, [table[kind][code][0] for code in codes], marker=".")
        axis.axhline(16.0, color="grey", linewidth=0.8)
        axis.set_xlabel(label)
        axis.set_ylabel("f (MHz)")
        axis.grid(True, linewidth=0.3)
    figure.suptitle("iguana_tick schematic at tt, 3.3 V, 27 C")
    figure.tight_layout()
    figure.savefig(plot_path, dpi=90)
    plt.close(figure)


def write_ranges(tables, seconds, workers, path=RANGE_FILE):
    """tables: {corner: {code: (f_mhz, drift_pct)}} of the range codes at the fine code 32."""
    with open(path, "w", newline="") as handle:
        handle.write(f"# generated by `iguana-tick trim-sweep --workers {workers} --range-corners` "
                     f"(src/iguana_tick/trimsweep.py), benches/trim_sweep.sp in build/trim_sweep/CORNER, "
                     f"{seconds:.0f} s of run time over the corners\n")
        writer = csv.writer(handle)
        writer.writerow(["corner", "code", "f_mhz", "drift_pct"])
        for corner, table in tables.items():
            for code, (frequency, drift) in table.items():
                writer.writerow([corner, code, f"{frequency:.6f}", f"{drift:.5f}"])


def read_ranges(path=RANGE_FILE):
    tables = {}
    lines = [line for line in Path(path).read_text().splitlines() if not line.startswith("#")]
    for row in list(csv.DictReader(lines)):
        try:
            tables.setdefault(row["corner"], {})[int(row["code"])] = (float(row["f_mhz"]), float(row["drift_pct"]))
        except (KeyError, TypeError, ValueError):
            raise SweepError(f"{path}: unreadable row {row}") from None
    if not tables:
        raise SweepError(f"{path} holds no range codes")
    return tables


def summary(fine, ranges, source):
    """reports/trim_sweep.md: whether the fine and the range codes rise at every step, and how even
    their steps are. fine: {code: (f, drift)} at tt; ranges: {corner: {code: (f, drift)}}."""
    from . import markdown_table

    def row(name, table, even_steps):
        frequencies = [table[code][0] for code in sorted(table)]
        rising, least, greatest = evenness(frequencies)
        holds = rising and (not even_steps or (STEP_LOW <= least and greatest <= STEP_HIGH))
        return [name, f"{frequencies[0]:.4f}", f"{frequencies[-1]:.4f}", "yes" if rising else "no",
                f"{least:.3f}", f"{greatest:.3f}", "holds" if holds else "misses"]

    rows = [row("fine codes, tt, range code 8", fine, False)]
    rows += [row(f"range codes, {corner}, fine code 32", table, True) for corner, table in ranges.items()]
    return "\n".join([
        f"Generated by `iguana-tick trim-sweep` (src/iguana_tick/trimsweep.py) from {source}.", "",
        "# Trim sweep: monotonic codes and even steps", "",
        "A step is the frequency's change between neighbouring codes in % of the lower code's. The fine codes "
        "hold when they rise at every step. The range codes hold when they rise at every step and every step "
        f"lies within {STEP_LOW:g} to {STEP_HIGH:g} of their mean step, so that a successive-approximation trim at "
        "test never meets a range step of the wrong sign or far off the others. The fine steps' spread is given "
        "for reference and follows the DAC's linearity and the period's curve over x.", "",
        markdown_table(["Codes", "First (MHz)", "Last (MHz)", "Rising at every step", "Least step over mean",
                        "Greatest step over mean", "Verdict"], rows), ""])
