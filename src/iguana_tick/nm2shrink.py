import re
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

from . import ROOT, markdown_table, netlists, oscbench, shown
from .circuits.netlist import write_all
from .design import MIN_LENGTH, MIN_WIDTH, Size, load
from .sizing.loopbench import SUMMARY as LOOP_SUMMARY, run_figures
from .sizing.report import RUN_NAMES
from .sizing.simulate import FIGURE, Condition, SimulationError, deck, named_figures, run_deck
from .sizing.targets import load_targets
from .spec import BODY_CURRENT_ROW, DRIFT_ROW, FREQUENCY_ROW, OXIDE_ROW, SENSITIVITY_ROW, load_spec

SETTLE_ROW = "C2_settled_reading"

RUN_DIR = ROOT / "build" / "nm2_shrink"
REPORT_FILE = ROOT / "reports" / "nm2_shrink.md"
LTV_CELLS = ("ltv_inverter",)
LOOP_CELLS = ("ltv_inverter", "ltv_integrator", "rc_osc")
OSC_CELLS = ("ltv_inverter", "ltv_integrator", "rc_osc", "trim_dac", "iguana_tick")
LTV_FIGURES = ("ltv_low", "ltv_high", "ltv_span_v", "ltv_mid_v", "k_a", "body_current_ua")
LTV_PREFIXES = re.compile(r"^\s*(ltv_|k_a|body_current|i_top|control_)\w*\s*=")
LOOP_PREFIXES = re.compile(r"^\s*(f_|duty_|vcont_|offset_|t_r_|t_f_|idd_|drift_|ratio_|tau_mid|range_pred|trim_pred|"
                           r"reach_ok|trim_err|settle_pct|clk_edge|vosc_peak_v\b)\w*\s*=")
# time-outs guard against a hung ngspice only, and a run that passes one fails
LTV_TIMEOUT = 600
LOOP_TIMEOUT = 3600
OSC_TIMEOUT = 7200
# a loop run whose mean VOSC sits this far from VREF has lost its lock, at least ten times the largest
# offset of the committed design's runs (0.0205 % of VDD at fast_rc)
LOCK_OFFSET_PCT = 0.2
WORKERS = 2


class ShrinkError(Exception):
    pass


@dataclass(frozen=True)
class Variant:
    name: str
    w: float
    l: float
    fingers: int = 1
    drawable: bool = True
    # "tt" runs the loop bench at tt, "least" also at the corner of least spare on the ltv bench
    loop: str = ""
    osc: bool = False

    @property
    def ratio(self):
        return self.w / self.l


def variants(design):
    """NM2 as committed and shrunk. Widths below the kit's least are the model's only, which scales
    down to 0.15 um, and are marked as not drawable."""
    committed = design.ltv_inverter.nm2
    narrow, short = MIN_WIDTH["nmos"], MIN_LENGTH["nmos"]
    model_least = 0.15
    return (
        Variant("committed", committed.w, committed.l, committed.fingers, loop="tt", osc=True),
        Variant("least_size", narrow, short),
        Variant("narrow", narrow, committed.l, loop="tt", osc=True),
        Variant("narrow_model", model_least, committed.l, drawable=False),
        Variant("long_2", committed.w, 2.0, loop="tt"),
        Variant("narrow_long_3", narrow, 3.0, loop="tt"),
        Variant("long_10", committed.w, 10.0),
        Variant("narrow_long_10", narrow, 10.0, loop="least", osc=True),
        Variant("narrow_long_30", narrow, 30.0),
        Variant("narrow_long_100", narrow, 100.0, loop="least", osc=True),
        Variant("model_long_300", model_least, 300.0, drawable=False),
    )


def shrunk(design, variant):
    """The design with NM2 replaced by the variant's device and every other size kept."""
    if variant.w < 0.15 or variant.l < MIN_LENGTH["nmos"] or variant.fingers < 1:
        raise ShrinkError(f"variant {variant.name}: NM2 of {variant.w:g} um by {variant.l:g} um in "
                          f"{variant.fingers} fingers lies outside the model")
    size = Size(w=variant.w, l=variant.l, fingers=variant.fingers)
    return replace(design, ltv_inverter=replace(design.ltv_inverter, nm2=size))


def write_netlists(design, variant, out):
    """The variant's netlists, written by the project's generators into its own folder."""
    folder = Path(out) / variant.name / "netlist"
    folder.mkdir(parents=True, exist_ok=True)
    write_all(shrunk(design, variant), folder)
    return folder


# bench output

def read_ltv(path):
    path = Path(path)
    if not path.exists():
        raise ShrinkError(f"no log {shown(path)}")
    return named_figures(path.read_text(errors="replace"), shown(path), LTV_FIGURES, LTV_PREFIXES, ShrinkError)


def read_loop(path):
    """The loop bench's figures; a run without a clock prints none and is listed under 'dead'."""
    path = Path(path)
    if not path.exists():
        raise ShrinkError(f"no log {shown(path)}")
    text = path.read_text(errors="replace")
    found = named_figures(text, shown(path), (), LOOP_PREFIXES, ShrinkError)
    dead = [run for run in RUN_NAMES if f"f_{run}_mhz" not in found]
    if "mid" in dead:
        raise ShrinkError(f"{shown(path)} gives no figures for the middle code")
    missing = [name for name in LOOP_SUMMARY if name not in found]
    missing += [name for run in RUN_NAMES if run not in dead for name in run_figures(run) + [f"ratio_{run}"]
                if name not in found]
    if missing:
        raise ShrinkError(f"{shown(path)} has no {', '.join(missing[:4])}{' and more' if len(missing) > 4 else ''}")
    return {**found, "dead": dead}


def read_osc(path):
    try:
        return oscbench.read_log(path)
    except oscbench.OscError as error:
        raise ShrinkError(str(error).replace(f"{ROOT}/", "")) from None


def osc_trace(path):
    """What an osc run that stopped left behind: its readings as (range, trim, MHz, drift %) and the
    bench's own error lines."""
    path = Path(path)
    if not path.exists():
        return [], []
    readings, current, errors = [], {}, []
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match and match[1] in ("this_range", "this_trim", "f_now", "drift_now"):
            current[match[1]] = float(match[2])
            if match[1] == "drift_now" and len(current) == 4:
                readings.append((current["this_range"], current["this_trim"], current["f_now"], current["drift_now"]))
                current = {}
        elif line.startswith("error: "):
            errors.append(line[len("error: "):].strip())
    return readings, errors


# judging

@dataclass(frozen=True)
class Reach:
    """The fine range's LTV ratios, bare and with the sizing's margin."""

    low: float
    top: float
    margin: float


def reach_of(design, targets):
    oscillator = design.oscillator
    return Reach(low=oscillator.ratio_low, top=oscillator.ratio_top, margin=targets.reach_margin)


def ltv_judgement(figures, vdd, headroom, reach):
    """The LTV at VCONT's ends over VDD, whether they take in the fine range bare and with the sizing's
    margin, and the VCONT that the fine range needs: its width and its spare to VCONT's window."""
    top = figures["ltv_low"] / vdd
    bottom = figures["ltv_high"] / vdd
    reached = top >= reach.top and bottom <= reach.low
    judged = {
        "top": top,
        "bottom": bottom,
        "reached": reached,
        "with_margin": top >= reach.top + reach.margin and bottom <= reach.low - reach.margin,
        "width": None,
        "spare": None,
        "gain": None,
    }
    if reached:
        if "control_slow_v" not in figures or "control_fast_v" not in figures:
            raise ShrinkError("the ltv bench reached the fine range and printed no control_slow_v or control_fast_v")
        slow, fast = figures["control_slow_v"], figures["control_fast_v"]
        judged["width"] = fast - slow
        judged["spare"] = min(slow - headroom, vdd - headroom - fast)
        if judged["width"] <= 0:
            raise ShrinkError(f"the fine range's VCONT runs from {slow:g} V down to {fast:g} V, the wrong way")
        judged["gain"] = (reach.top - reach.low) * vdd / judged["width"]
    return judged


def least_spare(judged, skip=()):
    """The corner whose fine range lies closest to an end of VCONT's window, a corner that misses the
    range first, and the first by name on a tie."""
    names = sorted(name for name in judged if name not in skip)
    if not names:
        raise ShrinkError("no corner to choose from")
    return min(names, key=lambda name: (judged[name]["reached"], judged[name]["spare"] or 0.0))


def supply_slope(figures, supply_low, supply_high):
    """The predicted code's frequency change from the lowest to the highest supply, per 0.1 V, over its
    frequency at the corner. B2's figure is the largest single step, so it is at least this mean."""
    if "low_supply" in figures["dead"] or "high_supply" in figures["dead"]:
        return None
    change = figures["f_high_supply_mhz"] - figures["f_low_supply_mhz"]
    return abs(change) / figures["f_pred_mhz"] * 100 * 0.1 / (supply_high - supply_low)


def temperature_drift(figures):
    """The predicted code's larger deviation at the temperature ends from its frequency at the corner,
    in %. B3's figure is the largest deviation from the reference temperature, so where the corner
    sits at that temperature it is at least this."""
    if {"pred", "cold", "hot"} & set(figures["dead"]):
        return None
    return max(abs(figures[f"f_{run}_mhz"] / figures["f_pred_mhz"] - 1) for run in ("cold", "hot")) * 100


def loop_judgement(figures, spec, supply_low, supply_high, at_reference):
    """The loop bench's reading against the rows it can speak for: lock, the predicted code's
    frequency against B1's window, the mean supply slope against B2, the temperature ends against B3
    where the corner is at the reference temperature, and VOSC's peak against R1."""
    low, high = spec.limit(FREQUENCY_ROW, "minimum"), spec.limit(FREQUENCY_ROW, "maximum")
    offsets = [abs(figures[f"offset_{run}_pct"]) for run in RUN_NAMES if run not in figures["dead"]]
    # the model finds no code when the middle code's delays leave it without a solution, and the runs
    # that take the predicted code then run at none
    coded = figures["range_pred"] >= 0 and figures["trim_pred"] >= 0
    slope = supply_slope(figures, supply_low, supply_high) if coded else None
    drift = temperature_drift(figures) if at_reference and coded else None
    predicted = figures.get("f_pred_mhz") if coded else None
    return {
        "coded": coded,
        "locked": not figures["dead"] and max(offsets) <= LOCK_OFFSET_PCT,
        "offset": max(offsets),
        "settled": figures["settle_pct"] <= spec.limit(SETTLE_ROW, "maximum"),
        "in_window": predicted is not None and low <= predicted <= high,
        "slope": slope,
        "slope_over": slope is not None and slope > spec.limit(SENSITIVITY_ROW, "maximum"),
        "drift": drift,
        "drift_over": drift is not None and drift > spec.limit(DRIFT_ROW, "maximum"),
        "peak_over": figures["vosc_peak_v"] > spec.limit(OXIDE_ROW, "maximum"),
    }


# runs

@dataclass
class Record:
    variant: str
    bench: str
    corner: str
    folder: Path
    seconds: float
    figures: dict = None
    error: str = ""
    ran: bool = True


def finished(text, folder):
    """True when folder holds a finished run of exactly this deck."""
    folder = Path(folder)
    return ((folder / "wall_seconds").exists() and (folder / "run.out").exists() and (folder / "run.sp").exists()
            and (folder / "run.sp").read_text() == text)


def timed_run(text, folder, timeout):
    """One deck in its own folder, with its wall time kept beside the log. A finished run of the same
    deck is kept, because the loop and osc benches cost minutes a run."""
    if finished(text, folder):
        return
    clock = time.monotonic()
    failure = ""
    try:
        run_deck(text, folder, timeout)
    except SimulationError as error:
        failure = str(error)
    seconds = time.monotonic() - clock
    Path(folder).mkdir(parents=True, exist_ok=True)
    (Path(folder) / "wall_seconds").write_text(f"{seconds:.1f}\n{failure}\n")


def recorded(variant, bench, corner, folder):
    """A finished run read back from its folder; a log that cannot be read is kept as its error."""
    stamp = Path(folder) / "wall_seconds"
    if not stamp.exists():
        return Record(variant, bench, corner, Path(folder), 0.0, error=f"no finished run in {shown(folder)}", ran=False)
    seconds, _, failure = stamp.read_text().partition("\n")
    record = Record(variant, bench, corner, Path(folder), float(seconds), error=failure.strip().replace(f"{ROOT}/", ""))
    try:
        reader = {"ltv": read_ltv, "loop": read_loop, "osc": read_osc}[bench]
        record.figures = reader(Path(folder) / "run.out")
    except ShrinkError as error:
        record.error = str(error)
    return record


def run_jobs(jobs, workers, timeout):
    """jobs: (folder, deck text); at most workers ngspice runs at a time."""
    with ThreadPoolExecutor(max(1, min(workers, WORKERS))) as pool:
        list(pool.map(lambda job: timed_run(job[1], job[0], timeout), jobs))


@dataclass
class Study:
    design: object
    spec: object
    reach: Reach
    variants: tuple
    ltv: dict
    judged: dict
    loop: dict
    osc: dict
    seconds: float
    command: str


def study(workers=WORKERS, out=RUN_DIR, reread=False, command="iguana-tick nm2-shrink", log=print):
    design = load()
    spec = load_spec()
    reach = reach_of(design, load_targets())
    headroom = design.benches.headroom
    chosen = variants(design)
    out = Path(out)
    clock = time.monotonic()

    # ltv bench on every variant at every corner
    folders = {}
    jobs = []
    for variant in chosen:
        folder = out / variant.name / "netlist"
        if not reread:
            folder = write_netlists(design, variant, out)
        cells = netlists(LTV_CELLS, ShrinkError, folder) if not reread else None
        parameters = (folder / "bench_params.spice").read_text() if not reread else None
        for corner in spec.corners:
            run_folder = out / variant.name / f"ltv_{corner.name}"
            folders[variant.name, corner.name] = run_folder
            if not reread:
                jobs.append((run_folder, deck("ltv", Condition.of(corner), cells, {"bench_params.spice": parameters})))
    if jobs:
        log(f"ltv bench: {len(jobs)} runs on {min(workers, WORKERS)} workers")
        run_jobs(jobs, workers, LTV_TIMEOUT)
    ltv, judged = {}, {}
    for (name, corner_name), folder in folders.items():
        record = recorded(name, "ltv", corner_name, folder)
        ltv[name, corner_name] = record
        if record.figures is not None and not record.error:
            try:
                judged[name, corner_name] = ltv_judgement(record.figures, spec.corner(corner_name).vdd, headroom, reach)
            except ShrinkError as error:
                record.error = str(error)

    # loop bench at tt, and at the corner of least spare where the variant asks for it
    plan = []
    for variant in chosen:
        if not variant.loop:
            continue
        corners = [spec.typical.name]
        if variant.loop == "least":
            own = {corner.name: judged[variant.name, corner.name] for corner in spec.corners
                   if (variant.name, corner.name) in judged}
            if len(own) != len(spec.corners):
                raise ShrinkError(f"the ltv bench failed on {variant.name}, so its least-spare corner is not known")
            corners.append(least_spare(own, skip=corners))
        plan += [(variant, name) for name in corners]
    jobs = []
    for variant, corner_name in plan:
        folder = out / variant.name / f"loop_{corner_name}"
        if not reread:
            netlist_folder = out / variant.name / "netlist"
            cells = netlists(LOOP_CELLS, ShrinkError, netlist_folder)
            parameters = (netlist_folder / "bench_params.spice").read_text()
            jobs.append((folder, deck("loop", Condition.of(spec.corner(corner_name)), cells,
                                      {"bench_params.spice": parameters})))
    if jobs:
        log(f"loop bench: {len(jobs)} runs on {min(workers, WORKERS)} workers")
        run_jobs(jobs, workers, LOOP_TIMEOUT)
    loop = {(variant.name, name): recorded(variant.name, "loop", name, out / variant.name / f"loop_{name}")
            for variant, name in plan}

    # osc bench at tt, which trims by search and steps the supply as B1 and B2 are judged
    typical = spec.typical
    jobs = []
    for variant in chosen:
        if variant.osc and not reread:
            netlist_folder = out / variant.name / "netlist"
            cells = netlists(OSC_CELLS, ShrinkError, netlist_folder)
            parameters = (netlist_folder / "bench_params.spice").read_text()
            jobs.append((out / variant.name / f"osc_{typical.name}",
                         deck("osc", Condition.of(typical), cells, {"bench_params.spice": parameters})))
    if jobs:
        log(f"osc bench: {len(jobs)} runs on {min(workers, WORKERS)} workers")
        run_jobs(jobs, workers, OSC_TIMEOUT)
    osc = {(variant.name, typical.name): recorded(variant.name, "osc", typical.name,
                                                  out / variant.name / f"osc_{typical.name}")
           for variant in chosen if variant.osc}

    stamp = out / "wall_seconds"
    if reread:
        if not stamp.exists():
            raise ShrinkError(f"{shown(out)} holds no finished run of `iguana-tick nm2-shrink`")
        seconds, _, command = stamp.read_text().partition("\n")
        seconds, command = float(seconds), command.strip()
    else:
        seconds = time.monotonic() - clock
        stamp.write_text(f"{seconds:.1f}\n{command}\n")
    return Study(design, spec, reach, chosen, ltv, judged, loop, osc, seconds, command)


# report

def fine_gain(figures):
    """The larger |dLTV/dVCONT| at the two ends of the fine range, where the loop's gain is set."""
    values = [figures[name] for name in ("k_a_slow", "k_a_fast") if name in figures]
    return max(values) if values else None


def coded(figures, judged, name):
    """A figure of a run at the predicted code, which is void when the model found no code."""
    return number(figures.get(name), 4) if judged["coded"] else "no code"


def number(value, digits):
    return "n/a" if value is None else f"{value:.{digits}f}"


def yes(flag):
    return "yes" if flag else "no"


def ltv_summary(outcome, variant):
    """Least span, least spare and largest gain over the corners, each with its corner, and the
    corners whose run failed or whose fine range is not reached."""
    names = [corner.name for corner in outcome.spec.corners]
    good = [name for name in names if (variant.name, name) in outcome.judged]
    failed = [name for name in names if name not in good]
    missed = [name for name in good if not outcome.judged[variant.name, name]["reached"]]
    spans = {name: outcome.ltv[variant.name, name].figures["ltv_span_v"] for name in good}
    reached = {name: outcome.judged[variant.name, name] for name in good if name not in missed}
    least_span = min(sorted(spans), key=spans.get) if spans else None
    tightest = least_spare(reached) if reached else None
    steepest = max(sorted(reached), key=lambda name: reached[name]["gain"]) if reached else None
    return {"failed": failed, "missed": missed, "least_span": least_span, "span": spans.get(least_span),
            "tightest": tightest, "spare": reached[tightest]["spare"] if tightest else None,
            "steepest": steepest, "width": reached[steepest]["width"] if steepest else None,
            "gain": reached[steepest]["gain"] if steepest else None}


def report(outcome):
    spec, design, reach = outcome.spec, outcome.design, outcome.reach
    committed = design.ltv_inverter.nm2
    headroom = design.benches.headroom
    low, high = design.benches.supply_low, design.benches.supply_high
    b1_low, b1_high = spec.limit(FREQUENCY_ROW, "minimum"), spec.limit(FREQUENCY_ROW, "maximum")
    b2 = spec.limit(SENSITIVITY_ROW, "maximum")
    c3 = spec.limit(BODY_CURRENT_ROW, "maximum")
    lines = [
        f"Generated by `{outcome.command}` (src/iguana_tick/nm2shrink.py) from design/iguana_tick.toml with NM2 "
        "replaced, benches/ltv.sp, benches/loop.sp and benches/osc.sp.",
        "",
        "# NM2 shrunk on the ltv, loop and osc benches",
        "",
        f"NM2 of ltv_inverter ({committed.w:g} um by {committed.l:g} um, {committed.fingers} finger) is replaced in a "
        "copy of the design in memory, every other size is kept, and `write_all` writes each variant's netlists into "
        "build/nm2_shrink/<variant>/netlist. The ltv bench runs on every variant at the seven corners "
        "(build/nm2_shrink/<variant>/ltv_<corner>) and the loop bench on a few of them "
        "(build/nm2_shrink/<variant>/loop_<corner>), each as one ngspice run of one thread in the way the sizing runs "
        f"them, on the schematic cells, with at most {WORKERS} runs at a time. The loop bench runs at tt, and for "
        "the variants marked so also at the corner where the fine range lies closest to an end of VCONT's window "
        "on the ltv bench. The osc bench runs at tt on the variants marked so (build/nm2_shrink/<variant>/osc_tt).",
        "",
        f"The fine range is the design's LTV ratio {reach.low:.4f} to {reach.top:.4f} of VDD. It is reached at a corner "
        f"when the LTV is at least {reach.top:.4f} VDD with VCONT at {headroom:g} V and at most {reach.low:.4f} VDD "
        f"with VCONT {headroom:g} V below VDD. The sizing's step 2 also asks for a margin of {reach.margin:g} VDD "
        "beyond each end. Width is the VCONT that moves the LTV across the fine range, spare the least distance "
        "from it to either end of VCONT's window, and K_A the magnitude of dLTV/dVCONT, which sets the loop's gain.",
        "",
        f"The loop bench's supply slope is the predicted code's frequency change from {low:g} V to {high:g} V over the "
        f"predicted code's frequency, per 0.1 V. {SENSITIVITY_ROW} takes the largest single step on the osc bench, "
        f"which is at least this mean, so a slope above {b2:g} %/0.1 V would break it. At a corner at "
        f"{design.benches.temp_ref:g} C, the larger deviation of the temperature ends from the predicted code's "
        f"frequency is likewise a lower bound of {DRIFT_ROW}'s figure ({spec.limit(DRIFT_ROW, 'maximum'):g} %). A run "
        f"has lost its lock when mean VOSC sits more than {LOCK_OFFSET_PCT:g} % of VDD from VREF. The loop bench's "
        "predicted code comes from the period model with the middle code's delays and is not a trim, so its "
        f"frequency against {FREQUENCY_ROW}'s {b1_low:g} to {b1_high:g} MHz is a first look only, and a model that "
        "finds no code for the target does not mean that none exists.",
        "",
        "## Variants",
        "",
        "NM2 is a single finger in the committed design, so no variant has fewer fingers. Widths below the kit's "
        f"least ({MIN_WIDTH['nmos']:g} um) are the model's alone and cannot be drawn.",
        "",
        markdown_table(("Variant", "W (um)", "L (um)", "Fingers", "W/L over the committed", "Drawable", "Loop bench",
                        "osc bench"),
                       [(variant.name, f"{variant.w:g}", f"{variant.l:g}", variant.fingers,
                         f"{variant.ratio / (committed.w / committed.l):.4f}", yes(variant.drawable),
                         ", ".join(name for (owner, name) in outcome.loop if owner == variant.name) or "not run",
                         ", ".join(name for (owner, name) in outcome.osc if owner == variant.name) or "not run")
                        for variant in outcome.variants]),
        "",
        "## ltv bench",
        "",
    ]
    failures = [record for record in outcome.ltv.values() if record.figures is None or record.error]
    for record in failures:
        lines += [f"The ltv run of {record.variant} at {record.corner} gave no figures: {record.error}", ""]
    rows = []
    for variant in outcome.variants:
        for corner in spec.corners:
            record = outcome.ltv[variant.name, corner.name]
            if (variant.name, corner.name) not in outcome.judged:
                rows.append((variant.name, corner.name, *["failed"] * 12, f"{record.seconds:.1f}"))
                continue
            figures, judged = record.figures, outcome.judged[variant.name, corner.name]
            control = (f"{figures['control_slow_v']:.3f} to {figures['control_fast_v']:.3f}" if judged["reached"]
                       else "not reached")
            rows.append((variant.name, corner.name, f"{figures['ltv_span_v']:.3f}", f"{judged['top']:.4f}",
                         f"{judged['bottom']:.4f}", yes(judged["reached"]), yes(judged["with_margin"]), control,
                         number(judged["width"], 3), number(judged["spare"], 3), f"{figures['k_a']:.2f}",
                         number(fine_gain(figures), 2), number(judged["gain"], 2), f"{figures['body_current_ua']:.5f}",
                         f"{record.seconds:.1f}"))
    lines += [
        markdown_table(("Variant", "Corner", "Span (V)", f"LTV/VDD at {headroom:g} V", f"LTV/VDD at VDD - {headroom:g} V",
                        "Fine range reached", "With margin", "VCONT of the fine range (V)", "Width (V)", "Spare (V)",
                        "K_A at VDD/2", "K_A at the fine ends", "Mean K_A across the fine range",
                        "Body current (uA)", "Wall time (s)"), rows),
        "",
        "K_A at the fine ends is the bench's k_a_slow and k_a_fast, the larger of the two, each taken over 0.1 V of "
        "VCONT either side of an end. The mean K_A across the fine range is the range's LTV over its width. The "
        f"body currents are read against C3_body_current ({c3:g} uA). The least span, the corner of least spare and "
        "the steepest corner of each variant:",
        "",
    ]
    summaries = {variant.name: ltv_summary(outcome, variant) for variant in outcome.variants}
    lines += [
        markdown_table(("Variant", "Least span (V)", "Least spare (V)", "Width at the steepest corner (V)",
                        "Largest mean K_A across the fine range", "Corners not reached", "Corners failed"),
                       [(name, f"{number(value['span'], 3)} ({value['least_span']})",
                         f"{number(value['spare'], 3)} ({value['tightest']})",
                         f"{number(value['width'], 3)} ({value['steepest']})",
                         f"{number(value['gain'], 2)} ({value['steepest']})", ", ".join(value["missed"]) or "none",
                         ", ".join(value["failed"]) or "none") for name, value in summaries.items()]),
        "",
        "## Loop bench",
        "",
    ]
    loop_judged = {}
    for key, record in outcome.loop.items():
        if record.figures is None:
            lines += [f"The loop run of {record.variant} at {record.corner} gave no figures: {record.error}", ""]
            continue
        at_reference = spec.corner(key[1]).temp == design.benches.temp_ref
        loop_judged[key] = loop_judgement(record.figures, spec, low, high, at_reference)
    good = [(key, outcome.loop[key]) for key in outcome.loop if key in loop_judged]
    for (variant, corner), record in good:
        if record.error:
            lines += [f"The loop run of {variant} at {corner} ended with an error ({record.error}), and the figures "
                      "that it printed are shown.", ""]
    if good:
        lines += [
            markdown_table(("Variant", "Corner", "f middle code (MHz)", "VCONT (V)", "Predicted code", "f there (MHz)",
                            "Model reaches the target", "f reset code (MHz)", f"f at {low:g} V (MHz)",
                            f"f at {high:g} V (MHz)", "Supply slope (%/0.1 V)", "Temperature ends (%)",
                            "Runs without a clock"),
                           [(variant, corner, f"{record.figures['f_mid_mhz']:.4f}",
                             f"{record.figures['vcont_mid_v']:.3f}",
                             f"({record.figures['range_pred']:.0f}, {record.figures['trim_pred']:.0f})"
                             if loop_judged[variant, corner]["coded"] else "none",
                             coded(record.figures, loop_judged[variant, corner], "f_pred_mhz"),
                             yes(record.figures["reach_ok"] > 0),
                             number(record.figures.get("f_reset_mhz"), 4),
                             coded(record.figures, loop_judged[variant, corner], "f_low_supply_mhz"),
                             coded(record.figures, loop_judged[variant, corner], "f_high_supply_mhz"),
                             number(loop_judged[variant, corner]["slope"], 3),
                             number(loop_judged[variant, corner]["drift"], 3),
                             ", ".join(record.figures["dead"]) or "none")
                            for (variant, corner), record in good]),
            "",
            markdown_table(("Variant", "Corner", "t_r middle (ns)", "t_f middle (ns)", "Largest offset (% of VDD)",
                            "Locked", "Settle (%)", "VOSC peak (V)", "CLK edge (ns)", "Current (uA)", "Folder",
                            "Wall time (s)"),
                           [(variant, corner, f"{record.figures['t_r_mid_ns']:.3f}",
                             f"{record.figures['t_f_mid_ns']:.3f}", f"{loop_judged[variant, corner]['offset']:.4f}",
                             yes(loop_judged[variant, corner]["locked"]), f"{record.figures['settle_pct']:.4f}",
                             f"{record.figures['vosc_peak_v']:.3f}", f"{record.figures['clk_edge_ns']:.3f}",
                             f"{record.figures['idd_max_ua']:.1f}", shown(record.folder), f"{record.seconds:.0f}")
                            for (variant, corner), record in good]),
            "",
        ]
    lines += ["## osc bench at tt", "",
              "The osc bench on the iguana_tick schematic trims by search to the target, steps the supply from "
              f"{low:g} V to {high:g} V at the trimmed code and reads the temperatures, the code ends and the reset "
              "code, as signoff does for the rows below. Its figures against every row that names tt:", ""]
    osc_misses = {}
    for (variant, corner), record in outcome.osc.items():
        if record.figures is None:
            readings, errors = osc_trace(record.folder / "run.out")
            lines += [f"The osc run of {variant} at {corner} ({shown(record.folder)}, {record.seconds:.0f} s) gave no "
                      f"figures: {record.error.rstrip('.')}."
                      + (f" The bench stopped with '{errors[-1]}'." if errors else "")
                      + (" Its readings before that were " + "; ".join(
                          f"{frequency:.4f} MHz at ({code:.0f}, {trim:.0f}) with {drift:.4f} % of drift"
                          for code, trim, frequency, drift in readings) + "." if readings else ""), ""]
        else:
            osc_misses[variant] = oscbench.misses(spec, {corner: record.figures})
    good = [(key, record) for key, record in outcome.osc.items() if key[0] in osc_misses]
    if good:
        lines += [
            markdown_table(("Variant", "f trimmed (MHz)", "Code", "B2 figure (%/0.1 V)", "B3 figure (%)",
                            "Current (uA)", "Oxide (V)", "f reset (MHz)", "Settle (%)", "CLK edge (ns)",
                            "Rows missed", "Folder", "Wall time (s)"),
                           [(variant, f"{record.figures['f_trimmed_mhz']:.4f}",
                             f"({record.figures['range_code']:.0f}, {record.figures['code']:.0f})",
                             f"{record.figures['sens_pct_per_100mv']:.3f}", f"{record.figures['drift_pct']:.3f}",
                             f"{record.figures['idd_max_ua']:.1f}", f"{record.figures['vox_max_v']:.3f}",
                             f"{record.figures['f_reset_mhz']:.4f}", f"{record.figures['settle_pct']:.4f}",
                             f"{record.figures['clk_edge_ns']:.3f}",
                             ", ".join(miss[0] for miss in osc_misses[variant]) or "none", shown(record.folder),
                             f"{record.seconds:.0f}")
                            for (variant, corner), record in good]),
            "",
        ]
    run_seconds = sum(record.seconds for group in (outcome.ltv, outcome.loop, outcome.osc) for record in group.values())
    lines += ["## Conclusion", "", "\n\n".join(conclusion(outcome, summaries, loop_judged, osc_misses)), "",
              f"The runs' own wall times add up to {run_seconds:.0f} s, with up to {WORKERS} runs at a time. The last "
              f"command took {outcome.seconds:.0f} s, because it keeps every finished run of an unchanged deck.", ""]
    return "\n".join(lines)


def conclusion(outcome, summaries, loop_judged, osc_misses):
    spec = outcome.spec
    b2 = spec.limit(SENSITIVITY_ROW, "maximum")
    shrunk_names = [variant.name for variant in outcome.variants[1:]]
    collapsed = [name for name in shrunk_names if summaries[name]["missed"]]
    unknown = [name for name in shrunk_names if summaries[name]["failed"]]
    loop_failed = [f"{variant} at {corner}" for (variant, corner), record in outcome.loop.items()
                   if record.figures is None]
    unlocked = [f"{variant} at {corner}" for (variant, corner), value in loop_judged.items() if not value["locked"]]
    unsettled = [f"{variant} at {corner} ({outcome.loop[variant, corner].figures['settle_pct']:.2f} %)"
                 for (variant, corner), value in loop_judged.items() if not value["settled"]]
    uncoded = [f"{variant} at {corner}" for (variant, corner), value in loop_judged.items() if not value["coded"]]
    steep = [f"{variant} at {corner} ({value['slope']:.3f} %/0.1 V)" for (variant, corner), value in loop_judged.items()
             if value["slope_over"]]
    drifting = [f"{variant} at {corner} ({value['drift']:.3f} %)" for (variant, corner), value in loop_judged.items()
                if value["drift_over"]]
    peaks = [f"{variant} at {corner}" for (variant, corner), value in loop_judged.items() if value["peak_over"]]
    lines = []
    committed = summaries[outcome.variants[0].name]
    narrower = [name for name in shrunk_names if summaries[name]["span"] is not None and committed["span"] is not None
                and summaries[name]["span"] < committed["span"]]
    if collapsed:
        lines.append("These shrinks leave the fine range outside VCONT's window: " + "; ".join(
            f"{name} at {', '.join(summaries[name]['missed'])}" for name in collapsed) + ".")
    else:
        lines.append(f"None of the {len(shrunk_names)} shrinks tried collapses the LTV range. Every one of them reaches "
                     "the fine range inside VCONT's window at every corner where its run gave figures.")
    if narrower:
        lines.append("The least span over the corners is narrower than the committed NM2's "
                     f"({committed['span']:.3f} V) for " + ", ".join(narrower) + ".")
    else:
        lines.append(f"No shrink narrows the least span over the corners below the committed NM2's "
                     f"({committed['span']:.3f} V at {committed['least_span']}).")
    weakest = max(shrunk_names, key=lambda name: summaries[name]["gain"] or 0.0)
    if committed["gain"] and summaries[weakest]["gain"]:
        lines.append(f"What a shrink does change is the loop's gain. With the committed NM2 the fine range takes at "
                     f"least {committed['width']:.3f} V of VCONT ({committed['steepest']}), a mean K_A of "
                     f"{committed['gain']:.2f}. The steepest variant, {weakest}, crosses it in "
                     f"{summaries[weakest]['width']:.3f} V ({summaries[weakest]['steepest']}), a mean K_A of "
                     f"{summaries[weakest]['gain']:.2f}, {summaries[weakest]['gain'] / committed['gain']:.1f} times "
                     "as much.")
    typical = outcome.spec.typical.name
    base = outcome.loop.get((outcome.variants[0].name, typical))
    slowed = [variant for variant in outcome.variants[1:] if (variant.name, typical) in loop_judged
              and loop_judged[variant.name, typical]["locked"] and loop_judged[variant.name, typical]["coded"]]
    if base is not None and base.figures is not None and slowed:
        weakest = min(slowed, key=lambda variant: variant.ratio)
        figures = outcome.loop[weakest.name, typical].figures
        lines.append(f"A weaker NM2 also slows INV1's decision. On the loop bench at {typical} the middle code's t_r "
                     f"and t_f are {base.figures['t_r_mid_ns']:.2f} ns and {base.figures['t_f_mid_ns']:.2f} ns with the "
                     f"committed NM2 and {figures['t_r_mid_ns']:.2f} ns and {figures['t_f_mid_ns']:.2f} ns with "
                     f"{weakest.name}, the weakest NM2 with which the loop still locked there.")
    if unknown:
        lines.append("The ltv bench failed on " + ", ".join(unknown) + ", so these variants are not judged.")
    paragraphs = [" ".join(lines)]
    lines = []
    if loop_failed or unlocked or unsettled or uncoded or steep or drifting or peaks:
        if loop_failed:
            lines.append("The loop bench gave no figures for " + "; ".join(loop_failed) + ".")
        if unlocked:
            lines.append("The loop lost its lock (a run without a clock or mean VOSC off VREF) for "
                         + "; ".join(unlocked) + ".")
        if unsettled:
            lines.append(f"A reading drifted past {SETTLE_ROW}'s {spec.limit(SETTLE_ROW, 'maximum'):g} % across its "
                         "window after every settling time for " + "; ".join(unsettled) + ".")
        if uncoded:
            lines.append("The period model found no code for the target from the middle code's delays for "
                         + "; ".join(uncoded) + ", so the runs at the predicted code ran at none and are void.")
        if steep:
            lines.append(f"The mean supply slope passes {SENSITIVITY_ROW}'s {b2:g} %/0.1 V for " + "; ".join(steep)
                         + ", so that row would break.")
        if drifting:
            lines.append(f"The temperature ends move the frequency past {DRIFT_ROW}'s "
                         f"{spec.limit(DRIFT_ROW, 'maximum'):g} % for " + "; ".join(drifting) + ".")
        if peaks:
            lines.append(f"VOSC peaks past {OXIDE_ROW}'s limit for " + "; ".join(peaks) + ".")
    elif loop_judged:
        lines.append(f"On the loop bench every variant that ran locked at every run, and no mean supply slope passed "
                     f"{SENSITIVITY_ROW}'s {b2:g} %/0.1 V, so neither {FREQUENCY_ROW} nor {SENSITIVITY_ROW} is shown "
                     "to break by these runs.")
    osc_failed = [variant for (variant, _), record in outcome.osc.items() if record.figures is None and record.ran]
    osc_missing = [variant for (variant, _), record in outcome.osc.items() if not record.ran]
    if osc_missing:
        lines.append("The osc bench was not run on " + ", ".join(osc_missing) + ".")
    if osc_failed:
        lines.append(f"The osc bench at tt gave no trimmed frequency for " + ", ".join(osc_failed)
                     + f", so {FREQUENCY_ROW} has no figure there and fails.")
    baseline = outcome.variants[0].name
    committed_misses = {miss[0] for miss in osc_misses.get(baseline, [])}
    for variant, found in osc_misses.items():
        if variant == baseline:
            continue
        if baseline not in osc_misses:
            lines.append(f"On the osc bench at tt, {variant} misses " + (", ".join(sorted({miss[0] for miss in found}))
                         or "no row") + ", with no run of the committed NM2 to compare.")
            continue
        new = sorted({miss[0] for miss in found} - committed_misses)
        kept = sorted({miss[0] for miss in found} & committed_misses)
        if new:
            lines.append(f"On the osc bench at tt, {variant} misses " + ", ".join(new) + ", which the committed NM2 "
                         + ("meets, so that row catches it." if len(new) == 1 else "meets, so these rows catch it."))
        else:
            lines.append(f"On the osc bench at tt, {variant} misses no row that the committed NM2 meets"
                         + (f" (both miss {', '.join(kept)})" if kept else "") + ".")
    paragraphs.append(" ".join(lines))
    return [*paragraphs, " ".join(verdict(outcome, loop_judged, osc_misses, osc_failed))]


def verdict(outcome, loop_judged, osc_misses, osc_failed):
    """The mildest shrink tried that breaks B2, and the shrinks that break B1, by either bench."""
    committed = outcome.variants[0]
    breaks_b2, breaks_b1 = [], []
    for variant in outcome.variants[1:]:
        judged = [value for (name, _), value in loop_judged.items() if name == variant.name]
        rows = {miss[0] for miss in osc_misses.get(variant.name, [])}
        if any(value["slope_over"] for value in judged) or SENSITIVITY_ROW in rows:
            breaks_b2.append(variant)
        if (any(not value["locked"] or not value["settled"] for value in judged) or FREQUENCY_ROW in rows
                or variant.name in osc_failed):
            breaks_b1.append(variant)
    lines = []
    if breaks_b2:
        mildest = max(breaks_b2, key=lambda variant: variant.ratio)
        lines.append(f"Of the shrinks run on the loop or osc bench, the mildest that breaks {SENSITIVITY_ROW} is "
                     f"{mildest.name} ({mildest.w:g} um by {mildest.l:g} um, W/L "
                     f"{mildest.ratio / committed.ratio:.3f} of the committed).")
    else:
        lines.append(f"No shrink run on the loop or osc bench is shown to break {SENSITIVITY_ROW}.")
    if breaks_b1:
        named = [f"{variant.name} (W/L {variant.ratio / committed.ratio:.4f} of the committed)" for variant in breaks_b1]
        lines.append(f"Of the same shrinks, {FREQUENCY_ROW} breaks where the loop no longer locks and settles or the "
                     "osc bench finds no trimmed frequency: " + ", ".join(named) + ".")
    else:
        lines.append(f"No shrink run on the loop or osc bench is shown to break {FREQUENCY_ROW}.")
    return lines
