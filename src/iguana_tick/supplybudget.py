import json
import re
import time
from dataclasses import dataclass
from pathlib import Path

from . import ROOT, markdown_table, shown
from .analysis import read_columns
from .analysis.startup import crossings
from .circuits.netlist import NETLIST_DIR, split_netlist
from .crossings import CrossingError, load_study
from .design import load
from .sizing.simulate import Condition, Runner, SimulationError, deck

RUN_DIR = ROOT / "build" / "supply_budget"
REPORT_FILE = ROOT / "reports" / "supply_budget.md"
STUDIES = "signoff/studies.toml"
CLOCK_COLUMNS = ("time", "v(clk)", "v(vclk)")
SUPPLIES = ("vinv1", "vint", "vdac", "vchain", "vdrive", "vrange", "vclk")
PERIODS = 16
EDGE = 20e-9
FIRST_DWELL = 10e-6
PART_DWELL = 4e-6
# a part that moves INV1's LTV or VREF against VOSC makes the loop move VCONT, whose tail lasts several
# microseconds, so those parts dwell longer (0.08 % was still moving in the last 1 us of 4 us)
LOOP_DWELL = 12e-6
DETAIL_DWELL = 10e-6
# the parts whose changes add up to the whole; VOSC's swing and VREF both follow the supply as ratios,
# so the drivers, trim_dac and the integrator move as one part
PARTS = (
    ("inv1", "INV1 (ltv_inverter)", ("vinv1",), LOOP_DWELL),
    ("chain", "INV2 to INV4", ("vchain",), PART_DWELL),
    ("range", "range gates and their inverters", ("vrange",), PART_DWELL),
    ("clk", "CLK buffer", ("vclk",), PART_DWELL),
    ("swing", "R_OSC and C_OSC drivers, trim_dac and ltv_integrator", ("vdrive", "vdac", "vint"), LOOP_DWELL),
)
# the last part alone, each a ratio moved against the others
DETAILS = (
    ("drive", "INV5 and INV6, the R_OSC and C_OSC drivers, alone", ("vdrive",), DETAIL_DWELL),
    ("dac", "trim_dac alone", ("vdac",), DETAIL_DWELL),
    ("integrator", "ltv_integrator alone", ("vint",), DETAIL_DWELL),
)
SETTLED_DWELL = 14e-6
# readings of a settled run end at these times before its end, to show what is left of its tail
SETTLED_CHECKS = (4e-6, 2e-6, 0.0)
# two readings each within C2's 0.03 % could differ by 0.06 on one step, so the staircase is held to this
READING_ERROR_LIMIT = 0.02
PREVIOUS_READING = ("Before the staircase's first step was lengthened from 3 us to 8 us and its later steps from "
                    "2.5 us to 3 us, with its start taken from the trimmed run's state, the osc bench read B2 at "
                    "slow_rc as 0.562 %/0.1 V (reports/osc.md at commit 12850ea).")


class BudgetError(Exception):
    pass


@dataclass(frozen=True)
class Point:
    """A corner or crossing, its trim code and the supply from which each part steps up."""
    corner: str
    condition: Condition
    code: tuple
    base: float


def point(name, base, design=None):
    """A corner of the specification at the design's trim code, or a crossing of signoff/studies.toml at the
    fixed code that it gives the osc bench."""
    try:
        known = load_study(STUDIES).crossings
    except CrossingError as error:
        raise BudgetError(str(error)) from None
    if name not in known:
        raise BudgetError(f"no corner or crossing '{name}'")
    corner = known[name]
    if "fixed_range" in corner.params:
        code = (int(corner.params["fixed_range"]), int(corner.params["fixed_trim"]))
    else:
        trim = (design or load()).trim or {}
        if name not in trim:
            raise BudgetError(f"the design's [trim] table has no code for {name}")
        code = tuple(trim[name])
    return Point(name, Condition.of(corner), code, base)


def schedule(segments, code, edge=EDGE):
    """The schedule include of benches/supply_steps.sp: segments are (duration, {supply: volts}) with
    every supply in each; a supply moves in edge at the start of a segment."""
    if not segments:
        raise BudgetError("a schedule needs at least one segment")
    for duration, levels in segments:
        if set(levels) != set(SUPPLIES):
            raise BudgetError(f"a segment sets {sorted(levels)}, not the seven supplies")
        if duration <= edge:
            raise BudgetError(f"a segment of {duration:g} s is not longer than its {edge:g} s edge")
    stop = sum(duration for duration, _ in segments)
    lines = [f".param code_range={code[0]} code_trim={code[1]} start_supply={segments[0][1]['vinv1']:g} "
             f"stop_time={stop:.9g}"]
    for supply in SUPPLIES:
        points = [(0.0, segments[0][1][supply])]
        start = 0.0
        for duration, levels in segments:
            if levels[supply] != points[-1][1]:
                points += [(start, points[-1][1]), (start + edge, levels[supply])]
            start += duration
        text = " ".join(f"{when:.9g} {volts:g}" for when, volts in points)
        lines.append(f"{supply} {supply} 0 pwl({text})")
    return "\n".join(lines) + "\n"


def ends(segments):
    """The end time of every segment."""
    times, start = [], 0.0
    for duration, _ in segments:
        start += duration
        times.append(start)
    return times


def run_deck_text(point, segments, netlist_dir=NETLIST_DIR):
    params = (Path(netlist_dir) / "bench_params.spice").read_text()
    text = deck("supply_steps", point.condition, split_netlist(), {"bench_params.spice": params})
    line = ".include schedule.spice"
    if line not in text:
        raise BudgetError(f"benches/supply_steps.sp has no line '{line}'")
    return text.replace(line, schedule(segments, point.code))


def rising_edges(path):
    """The rising crossings of CLK through half of the clock buffer's supply, which moves in the budget,
    from the bench's clock.data."""
    when, clock, supply = read_columns(path, CLOCK_COLUMNS, BudgetError)
    return crossings(when, clock - supply / 2, 0.0)


def reading(edges, start, end, periods=PERIODS):
    """The frequency (MHz) of the last periods of CLK before end, and the drift between their two
    halves (%), as the osc bench reads them."""
    window = edges[(edges > start) & (edges < end)]
    if len(window) < periods + 1:
        raise BudgetError(f"{len(window)} rising edges between {start * 1e6:.3f} and {end * 1e6:.3f} us, "
                          f"fewer than {periods + 1}")
    window = window[-(periods + 1):]
    half = periods // 2
    first = half / (window[half] - window[0])
    second = half / (window[-1] - window[half])
    frequency = periods / (window[-1] - window[0])
    return frequency / 1e6, abs(second - first) / frequency * 100


def budget_segments(base, step):
    """The rest at base, then each part and each detail up by step and back, then every part up together."""
    rest = dict.fromkeys(SUPPLIES, base)
    segments = [(FIRST_DWELL, rest)]
    for _, _, supplies, dwell in PARTS + DETAILS:
        segments += [(dwell, {**rest, **dict.fromkeys(supplies, base + step)}), (dwell, rest)]
    segments.append((PART_DWELL, dict.fromkeys(SUPPLIES, base + step)))
    return segments


def budget_result(edges, segments, margin=EDGE):
    """Each part's and the whole's change of frequency (%) from the mean of the rest readings on either
    side, the parts' sum, and the spread of the rest readings (%)."""
    times = ends(segments)
    readings = [reading(edges, end - duration + margin, end - margin)
                for (duration, _), end in zip(segments, times)]
    entries = PARTS + DETAILS
    rests = [readings[0][0]] + [readings[2 * index + 2][0] for index in range(len(entries))]
    changes = {}
    for index, (key, *_) in enumerate(entries):
        moved = readings[2 * index + 1][0]
        rest = (rests[index] + rests[index + 1]) / 2
        changes[key] = (moved / rest - 1) * 100
    parts = {key: changes[key] for key, *_ in PARTS}
    whole = (readings[-1][0] / rests[-1] - 1) * 100
    spread = (max(rests) - min(rests)) / min(rests) * 100
    drift = max(drift for _, drift in readings)
    return {"parts": parts, "details": {key: changes[key] for key, *_ in DETAILS}, "sum": sum(parts.values()),
            "whole": whole, "rest_mhz": rests[0], "rest_spread_pct": spread, "drift_pct": drift}


def settled_segments(level):
    return [(SETTLED_DWELL, dict.fromkeys(SUPPLIES, level))]


def settled_result(edges, end=SETTLED_DWELL):
    """The readings that end at each of SETTLED_CHECKS before the end, the last one taken as settled."""
    readings = [reading(edges, 0.0, end - back - EDGE) for back in SETTLED_CHECKS]
    return {"f_mhz": readings[-1][0], "drift_pct": readings[-1][1],
            "tail_pct": (readings[-1][0] / readings[0][0] - 1) * 100}


def run_all(jobs, workers, out):
    """jobs: (tag, point, segments); each run's folder, figures and wall time."""
    runner = Runner(out, workers)
    texts = [(tag, run_deck_text(point, segments)) for tag, point, segments in jobs]
    clock = time.monotonic()
    figures = runner.map(texts, timeout=7200)
    seconds = time.monotonic() - clock
    results = []
    for (tag, point, segments), figure in zip(jobs, figures):
        folders = sorted(Path(out).glob(f"[0-9]*_{tag}"))
        if not folders:
            raise BudgetError(f"no run folder of {tag} in {shown(out)}")
        folder = folders[-1]
        if isinstance(figure, SimulationError):
            results.append((folder, figure))
            continue
        results.append((folder, rising_edges(folder / "clock.data")))
    return results, seconds


def staircase(log_text):
    """The per-step readings of the osc bench's staircase (MHz) from its log's printed stair_f."""
    block = re.search(r"^\s*Index\s+stair_f\b.*?\n(?:-+\n)?((?:\s*\d+\s+.*\n)+)", log_text, re.M)
    if not block:
        raise BudgetError("the osc bench's log prints no stair_f")
    rows = [line.split() for line in block[1].splitlines() if line.strip()]
    try:
        return [float(row[1]) for row in rows]
    except (IndexError, ValueError):
        raise BudgetError("the osc bench's stair_f table has a line that is not a number") from None


# tt, the corner and the crossing with the largest B2 on the osc bench (reports/osc.md and
# reports/crossings.md), and the slow-cold crossing
BUDGET_POINTS = (("tt", 2.7), ("tt", 3.5), ("slow_rc", 2.7), ("slow_rc", 3.5), ("ss_bcs_low", 2.7),
                 ("ss_bcs_low", 3.5), ("slow_cold_low", 2.7), ("slow_cold_low", 3.5))
SETTLED_CORNER = "slow_rc"
SPLIT_CORNERS = ("tt", "slow_rc", "ss_bcs_low", "slow_cold_low")
SPLIT_FIGURES = ("slope_low_pct", "bias_low_pct", "both_low_pct", "slope_high_pct", "bias_high_pct", "both_high_pct")


def parse_points(text):
    """The budget's points from CORNER:SUPPLY items with commas between them."""
    points = []
    for item in (item.strip() for item in text.split(",")):
        if not item:
            continue
        name, colon, supply = item.partition(":")
        try:
            points.append((name, float(supply)))
        except ValueError:
            raise BudgetError(f"the point '{item}' is not CORNER:SUPPLY") from None
        if not colon or not name:
            raise BudgetError(f"the point '{item}' is not CORNER:SUPPLY")
    return points


def failed_runs(budget, split, settled):
    """Every run of the three records that gave no figures."""
    lines = [f"budget at {entry['corner']} from {entry['base']:g} V: {entry['error']}"
             for entry in budget["points"] if "error" in entry]
    lines += [f"decision_split at {corner}: {figures['error']}" for corner, figures in split["corners"].items()
              if "error" in figures]
    lines += [f"settled run at {entry['supply']:g} V: {entry['error']}" for entry in settled["levels"] if "error" in entry]
    return lines


def levels(design=None):
    """The osc bench's supply staircase."""
    benches = (design or load()).benches
    count = round((benches.supply_high - benches.supply_low) / benches.supply_step)
    return [round(benches.supply_low + benches.supply_step * index, 6) for index in range(count + 1)]


def save(study, record):
    folder = RUN_DIR / study
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "results.json").write_text(json.dumps(record, indent=1) + "\n")


def saved(study):
    path = RUN_DIR / study / "results.json"
    if not path.exists():
        raise BudgetError(f"no finished {study} study in {shown(path.parent)}; run `iguana-tick supply-budget "
                          f"--studies {study}`")
    return json.loads(path.read_text())


def run_budget(workers, points=BUDGET_POINTS, step=0.1):
    """The budget at points, merged into the last runs' record, where a point run again replaces its entry."""
    design = load()
    jobs = [(f"{name}_{base:g}V", point(name, base, design), budget_segments(base, step)) for name, base in points]
    results, seconds = run_all(jobs, workers, RUN_DIR / "budget")
    entries = []
    for (tag, where, segments), (folder, edges) in zip(jobs, results):
        entry = {"corner": where.corner, "base": where.base, "code": list(where.code), "run": str(shown(folder)),
                 "seconds": seconds, "workers": workers}
        if isinstance(edges, Exception):
            entry["error"] = str(edges)
        else:
            entry.update(budget_result(edges, segments))
        entries.append(entry)
    try:
        earlier = saved("budget")
    except BudgetError:
        earlier = {"step": step, "points": []}
    if earlier["step"] != step:
        raise BudgetError(f"the last budget stepped {earlier['step']:g} V, not {step:g} V")
    done = {(entry["corner"], entry["base"]) for entry in entries}
    kept = [entry for entry in earlier["points"] if (entry["corner"], entry["base"]) not in done]
    order = {point_: index for index, point_ in enumerate(BUDGET_POINTS)}
    merged = sorted(kept + entries, key=lambda entry: order.get((entry["corner"], entry["base"]), len(order)))
    record = {"step": step, "points": merged}
    save("budget", record)
    return record


def run_settled(workers, corner=SETTLED_CORNER):
    design = load()
    jobs = [(f"{corner}_{level:g}V", point(corner, level, design), settled_segments(level))
            for level in levels(design)]
    results, seconds = run_all(jobs, workers, RUN_DIR / "settled")
    record = {"seconds": seconds, "workers": workers, "corner": corner, "code": list(jobs[0][1].code), "levels": []}
    for (tag, where, _), (folder, edges) in zip(jobs, results):
        entry = {"supply": where.base, "run": str(shown(folder))}
        if isinstance(edges, Exception):
            entry["error"] = str(edges)
        else:
            entry.update(settled_result(edges))
        record["levels"].append(entry)
    save("settled", record)
    return record


def run_split(workers, corners=SPLIT_CORNERS):
    from .sizing.loopbench import schematic_runs
    from .sizing.simulate import FIGURE

    out = RUN_DIR / "split"
    seconds, command = schematic_runs("decision_split", workers, out, corners, BudgetError, config=STUDIES)
    record = {"seconds": seconds, "command": command, "corners": {}}
    for corner in corners:
        log = out / "spec" / "decision_split" / corner / "run.log"
        if not log.exists():
            record["corners"][corner] = {"error": f"no log {shown(log)}"}
            continue
        found = {}
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE.match(line)
            if match and match[1] in SPLIT_FIGURES:
                found[match[1]] = float(match[2])
        missing = [name for name in SPLIT_FIGURES if name not in found]
        record["corners"][corner] = {"error": f"{shown(log)} has no {', '.join(missing)}"} if missing else found
    save("split", record)
    return record


def osc_staircase(corner, out=ROOT / "build" / "osc"):
    """The osc bench's staircase readings (MHz) at corner from the last `iguana-tick osc`."""
    log = Path(out) / "spec" / "osc" / corner / "run.log"
    if not log.exists():
        raise BudgetError(f"no osc bench log {shown(log)}")
    return staircase(log.read_text(errors="replace")), shown(log)


def steps_pct(readings, nominal):
    """Each neighbouring step's change over the nominal level's reading, in % per 0.1 V step."""
    return [(upper - lower) / readings[nominal] * 100 for lower, upper in zip(readings, readings[1:])]


def _pct(value):
    return f"{value:+.3f}"


def budget_section(record):
    points = [entry for entry in record["points"] if "error" not in entry]
    lines = ["## Budget by part", "",
             f"Each run of benches/supply_steps.sp holds every supply at the lower end of its step for "
             f"{FIRST_DWELL * 1e6:g} us, then moves one part's supply up by {record['step']:g} V and back for "
             f"each part in turn, {PART_DWELL * 1e6:g} us each way, or {LOOP_DWELL * 1e6:g} us for INV1 and the "
             "swing's part, which make the loop move VCONT. It then moves the drivers, trim_dac and the "
             f"integrator each alone, {DETAIL_DWELL * 1e6:g} us each way, and at last every supply together. "
             "Those three are ratios against each other (VOSC's swing "
             "against VREF), so only their sum as one part counts towards the whole. "
             "A part's change is read against the mean of the readings at rest before and after it. The code "
             "pins follow the supply of the part that reads them (TRIM that of trim_dac, RANGE that of the "
             "range gates).", ""]
    header = ["Part moved"] + [f"{entry['corner']} {entry['base']:g} to {entry['base'] + record['step']:g} V"
                               for entry in points]
    rows = [[label] + [_pct(entry["parts"][key]) for entry in points] for key, label, *_ in PARTS]
    rows.append(["sum of the parts"] + [_pct(entry["sum"]) for entry in points])
    rows.append(["all together"] + [_pct(entry["whole"]) for entry in points])
    rows.append(["sum less all together"] + [_pct(entry["sum"] - entry["whole"]) for entry in points])
    rows += [[label] + [_pct(entry["details"][key]) for entry in points] for key, label, *_ in DETAILS]
    rows.append(["rest readings, spread (%)"] + [f"{entry['rest_spread_pct']:.4f}" for entry in points])
    rows.append(["largest drift in a window (%)"] + [f"{entry['drift_pct']:.4f}" for entry in points])
    rows.append(["f at rest (MHz)"] + [f"{entry['rest_mhz']:.4f}" for entry in points])
    rows.append(["wall time of the batch (s), workers"] +
                [f"{entry['seconds']:.0f}, {entry['workers']}" for entry in points])
    rows.append(["code (range, trim)"] + [f"({entry['code'][0]}, {entry['code'][1]})" for entry in points])
    lines += ["Frequency change in %:", "", markdown_table(header, rows), ""]
    lines += ["Runs: " + ", ".join(f"{entry['corner']} {entry['base']:g} V in {entry['run']}"
                                    for entry in record["points"]) + ".", ""]
    for entry in record["points"]:
        if "error" in entry:
            lines += [f"The run at {entry['corner']} from {entry['base']:g} V gave no figures: {entry['error']}", ""]
    return lines


def split_section(record):
    lines = ["## INV1's decision by mechanism", "",
             "benches/decision_split.sp drives INV1 and INV2 to INV4 after it through the LTV with the ramps of "
             "the decision bench. The slope case moves only the ramps' slope by one step, as VOSC's swing would "
             "move it. The bias case moves the supply of INV1 and the chain and the LTV with it (VCONT found "
             "again for the same ratio), with the slope held. With both moved the case is the decision bench's "
             "own step (share_b2_pct). The change of the delays through the period model's closed-loop "
             "weights is given as the frequency's change in % per 0.1 V. The chain moves with INV1 because a "
             "chain held at the lower supply is overdriven by COMP's higher swing (a first try that held it read "
             "0.772 with both moved at tt, against the decision bench's 0.569), so the bias case holds the "
             "chain's own supply term, which the part budget gives alone. It ran by "
             f"`{record['command']}` in {record['seconds']:.0f} s.", ""]
    rows = []
    for corner, figures in record["corners"].items():
        if "error" in figures:
            lines += [f"The run at {corner} gave no figures: {figures['error']}", ""]
            continue
        for end in ("low", "high"):
            slope, bias, both = (figures[f"{kind}_{end}_pct"] for kind in ("slope", "bias", "both"))
            rows.append([corner, "2.7 to 2.8 V" if end == "low" else "3.5 to 3.6 V", _pct(slope), _pct(bias),
                         _pct(slope + bias), _pct(both)])
    lines += [markdown_table(["Corner", "Step", "Slope", "Bias", "Slope and bias summed", "Both moved"], rows), ""]
    return lines


def reading_section(settled, stair, stair_log, previous=None):
    values = [entry for entry in settled["levels"] if "error" not in entry]
    supplies = [entry["supply"] for entry in settled["levels"]]
    lines = ["## B2's reading", "",
             f"Each supply level at {settled['corner']} ran on its own for {SETTLED_DWELL * 1e6:g} us at the code "
             f"({settled['code'][0]}, {settled['code'][1]}), starting from tt's ratios of the loop's state. The "
             f"readings ending {SETTLED_CHECKS[0] * 1e6:g} us before the end and at the end give the tail that "
             f"is left. The runs took {settled['seconds']:.0f} s of wall time on {settled['workers']} workers.", ""]
    if len(values) != len(supplies):
        lines += [f"{len(supplies) - len(values)} settled runs gave no reading: " +
                  "; ".join(entry["error"] for entry in settled["levels"] if "error" in entry), ""]
        return lines, None
    if len(stair) != len(supplies):
        raise BudgetError(f"{stair_log} holds {len(stair)} staircase readings, not {len(supplies)}")
    nominal = supplies.index(3.3) if 3.3 in supplies else len(supplies) // 2
    settled_f = [entry["f_mhz"] for entry in values]
    settled_steps = steps_pct(settled_f, nominal)
    stair_steps = steps_pct(stair, nominal)
    rows = [[f"{supplies[index]:g}", f"{settled_f[index]:.5f}", f"{values[index]['tail_pct']:+.4f}",
             f"{stair[index]:.5f}",
             "" if index == 0 else _pct(settled_steps[index - 1]),
             "" if index == 0 else _pct(stair_steps[index - 1]),
             "" if index == 0 else _pct(stair_steps[index - 1] - settled_steps[index - 1]), values[index]["run"]]
            for index in range(len(supplies))]
    lines += [markdown_table(["Supply (V)", "Settled (MHz)", "Tail over the last 4 us (%)", "Staircase (MHz)",
                              "Settled step (%)", "Staircase step (%)", "Staircase less settled", "Run"], rows), ""]
    error = max(abs(a - b) for a, b in zip(stair_steps, settled_steps))
    worst_settled = max(abs(step) for step in settled_steps)
    worst_stair = max(abs(step) for step in stair_steps)
    lines += [f"The staircase ({stair_log}) reads B2 as {worst_stair:.3f} %/0.1 V against {worst_settled:.3f} from "
              f"the settled runs, and its largest error on one step is {error:.3f} %/0.1 V.", ""]
    if previous:
        lines += [previous, ""]
    return lines, error


def report(budget, split, settled, stair, stair_log, previous=None):
    lines = ["Generated by `iguana-tick supply-budget` (src/iguana_tick/supplybudget.py) from the runs in "
             "build/supply_budget and the osc bench's log.", "",
             "# Supply budget of B2", "",
             "The frequency's change for one supply step is split by the part whose supply moves and, for INV1, "
             "by the mechanism through which it moves the decision delay. Every part runs on "
             "iguana_tick_split, which the netlist generators write with a supply pin for each part "
             "(netlist/ holds the ordinary top), and all seven supplies tied give iguana_tick exactly.", ""]
    lines += budget_section(budget)
    lines += split_section(split)
    reading_lines, error = reading_section(settled, stair, stair_log, previous)
    lines += reading_lines
    return "\n".join(lines) + "\n", error
