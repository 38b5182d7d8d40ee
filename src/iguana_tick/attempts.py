import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

from . import ROOT, markdown_table, netlists, shown
from .circuits.netlist import write_all
from .design import Size, load
from .nm2shrink import finished, timed_run
from .oscbench import OscError, read_log
from .sizing.simulate import Condition, deck
from .spec import load_spec

RUN_DIR = ROOT / "build" / "attempts"
# the design before the change, which every attempt starts from
BASE_FILE = ROOT / "design" / "attempts_base.toml"
CELLS = ("ltv_inverter", "ltv_integrator", "rc_osc", "trim_dac", "iguana_tick")
# an osc run of the top cell takes 20 to 35 minutes; the guard is against a hung ngspice
TIMEOUT = 14400
WORKERS = 8
# the targets on the schematic, tighter than the rows to leave room for the layout
B2_TARGET = 0.45
B3_TARGET = 2.25
CURRENT_TARGET = 200.0


class AttemptError(Exception):
    pass


@dataclass(frozen=True)
class Point:
    name: str
    condition: Condition


def points(spec):
    """The worst corner of B2 on the schematic and its two worst crossings (reports/crossings.md), and
    ff_hot for the current."""
    return {
        "slow_rc": Point("slow_rc", Condition.of(spec.corner("slow_rc"))),
        "ss_bcs_low": Point("ss_bcs_low", Condition("ss", 2.7, 27, "bcs", "bcs")),
        "fast_hot_low": Point("fast_hot_low", Condition("ff", 2.7, 125, "bcs", "bcs")),
        "ff_hot": Point("ff_hot", Condition.of(spec.corner("ff_hot"))),
    }


def wider_stack(design, factor=2.0):
    """Attempt 1: more gain-bandwidth in INV1, its four stack devices factor times wider."""
    cell = design.ltv_inverter
    wide = {name: replace(getattr(cell, name), w=round(getattr(cell, name).w * factor, 3))
            for name in ("pm1", "pm2", "nm2", "nm1")}
    return replace(design, ltv_inverter=replace(cell, **wide))


def lighter_inv2(design, p_w=0.6, n_w=0.3):
    """Attempt 2: less load on COMP, INV2 at about half its PMOS and NMOS widths."""
    inv2 = design.chain_inverter
    return replace(design, chain_inverter=replace(inv2, p=replace(inv2.p, w=p_w), n=replace(inv2.n, w=n_w)))


def dac_tilt(design, tilt=Size(w=0.3, l=1.0), tilt_ohm=33.3e3):
    """Attempt 3: a supply term of the opposite sign, a PMOS between VDD and the DAC string's top whose
    on-resistance falls as VDD rises, so that VREF/VDD and the duty cycle rise with VDD; the top
    resistor gives up the PMOS's resistance at tt (33.3 kOhm for 0.3 by 1 um, from a DC run of the DAC)."""
    if design.trim_dac is None:
        raise AttemptError("the design has no [trim_dac] table")
    return replace(design, trim_dac=replace(design.trim_dac, tilt=tilt, tilt_ohm=tilt_ohm))


ATTEMPTS = {
    "before": (lambda design: design, ("ss_bcs_low", "fast_hot_low")),
    "wider_stack": (wider_stack, ("slow_rc", "ss_bcs_low", "fast_hot_low", "ff_hot")),
    "lighter_inv2": (lighter_inv2, ("slow_rc", "ss_bcs_low", "fast_hot_low")),
    "dac_tilt": (dac_tilt, ("slow_rc", "ss_bcs_low", "fast_hot_low")),
}


@dataclass
class Outcome:
    attempt: str
    point: str
    folder: Path
    seconds: float = 0.0
    figures: dict = None
    error: str = ""


def read_outcome(attempt, point, folder):
    folder = Path(folder)
    stamp = folder / "wall_seconds"
    if not stamp.exists():
        return Outcome(attempt, point, folder, error=f"no finished run in {shown(folder)}")
    seconds, _, failure = stamp.read_text().partition("\n")
    outcome = Outcome(attempt, point, folder, float(seconds), error=failure.strip())
    try:
        outcome.figures = read_log(folder / "run.out")
    except OscError as error:
        outcome.error = outcome.error or str(error)
    return outcome


def jobs(out=RUN_DIR, chosen=None):
    design, spec = load(BASE_FILE), load_spec()
    where = points(spec)
    plan = []
    for name, (change, names) in ATTEMPTS.items():
        if chosen and name not in chosen:
            continue
        folder = Path(out) / name / "netlist"
        folder.mkdir(parents=True, exist_ok=True)
        write_all(change(design), folder)
        cells = netlists(CELLS, AttemptError, folder)
        params = (folder / "bench_params.spice").read_text()
        for point in names:
            text = deck("osc", where[point].condition, cells, {"bench_params.spice": params})
            plan.append((name, point, Path(out) / name / point, text))
    return plan


def run(workers=WORKERS, out=RUN_DIR, chosen=None, log=print):
    plan = jobs(out, chosen)
    left = [job for job in plan if not finished(job[3], job[2])]
    log(f"osc bench: {len(left)} of {len(plan)} runs on {min(workers, len(left) or 1)} workers")
    clock = time.monotonic()
    with ThreadPoolExecutor(max(1, workers)) as pool:
        list(pool.map(lambda job: timed_run(job[3], job[2], TIMEOUT), left))
    return [read_outcome(name, point, folder) for name, point, folder, _ in plan], time.monotonic() - clock


def reread(out=RUN_DIR, chosen=None):
    return [read_outcome(name, point, Path(out) / name / point)
            for name, (_, names) in ATTEMPTS.items() if not chosen or name in chosen for point in names]


def table(outcomes):
    rows = []
    for outcome in outcomes:
        if outcome.figures is None:
            rows.append([outcome.attempt, outcome.point, f"no figures: {outcome.error}"] + [""] * 8)
            continue
        f = outcome.figures
        rows.append([outcome.attempt, outcome.point, f"{f['f_trimmed_mhz']:.4f}",
                     f"({f['range_code']:.0f},{f['code']:.0f})", f"{f['sens_pct_per_100mv']:.3f}",
                     f"{f['drift_pct']:.3f}", f"{f['idd_max_ua']:.1f}", f"{f['vox_max_v']:.3f}",
                     f"{f['f_reset_mhz']:.4f}", f"{f['settle_pct']:.4f}", f"{outcome.seconds:.0f}"])
    return markdown_table(["Attempt", "Point", "f (MHz)", "Code", "B2 (%/0.1 V)", "B3 (%)", "Current, most (uA)",
                           "R1 (V)", "C1 reset (MHz)", "C2 (%)", "Wall time (s)"], rows)


HEADING = "## Attempts at INV1's decision term"
# the levers before the circuits: the decision_split bench at slow_rc from 2.7 V to 2.8 V (both moved),
# 0.643 %/0.1 V before any change, in probes that were not kept
LEVERS = (
    ("wider_stack", "more gain-bandwidth in INV1", "PM1, PM2, NM2 and NM1 twice as wide",
     "0.493; INV1's crossbar current about doubles, against 8 uA left under B4 at ff, 3.6 V, -40 C"),
    ("lighter_inv2", "less load on COMP", "INV2 at 0.6/0.4 um (PMOS) and 0.3/0.45 um (NMOS)",
     "0.599; a raised INV2 threshold (longer or stacked NMOS) read 0.69 to 1.01 and a lowered one 0.63 to 0.85"),
    ("dac_tilt", "a supply term of the opposite sign", "a 0.3 by 1 um PMOS above the DAC string, 33.3 kOhm off "
     "its top resistor", "unchanged (the DAC is not in the bench); DC runs of the DAC give -0.21 %/0.1 V at "
     "slow_rc and -0.25 at ff, 125 C, at no current"),
)


def section(outcomes, seconds, command):
    """The attempts' section of reports/supply_budget.md."""
    times = [outcome.seconds for outcome in outcomes if outcome.figures is not None]
    lines = [HEADING, "",
             "The sections above were run on the design before the change that these attempts chose (the DAC's tilt "
             "PMOS, step 9 of the sizing), with the range gates of that design.", "",
             f"Each attempt is the design before the change (design/attempts_base.toml) with one change, written by "
             f"the generators into its own netlist "
             f"folder, and run on the osc bench at the worst corner of B2 (slow_rc) and at the two worst crossings of "
             f"the crossing study, each trimmed by the bench's own search there (`{command}`, {RUN_DIR.relative_to(ROOT)}, "
             f"{len(times)} runs, {sum(times):.0f} s of run time in all, {seconds:.0f} s of wall time). The design "
             "before the change was run at the two crossings the same way, so that each attempt is compared with a reading "
             "trimmed at the same point; its slow_rc reading is the osc bench's of the seven corners before the change "
             "(0.588 %/0.1 V). Current is the most that the bench read over its readings. The twelve runs shared eight "
             "cores with other runs, so their wall times are about twice a run's own.", "",
             "Source degeneration of INV1's stack by rppd, the lever of a delay set by a resistor-biased current, read "
             "0.639 to 0.686 %/0.1 V on the decision_split probe and was not built. A replica of INV1 in the loop's "
             "sense path was not built, because its current alone breaks B4 (design review, DR26).", "",
             markdown_table(["Attempt", "Lever", "Change", "decision_split at slow_rc, 2.7 to 2.8 V (%/0.1 V)"],
                            [list(row) for row in LEVERS]), "",
             table(outcomes), "", markdown_table(["Attempt", "Worst B2 (%/0.1 V)", "Worst B3 (%)", "Most current (uA)",
                                                   "Verdict"], summary(outcomes)), ""]
    return "\n".join(lines)


def summary(outcomes):
    """One row an attempt: its worst B2, B3 and current over its points, against the targets; an
    attempt with a run that gave no figures is not judged."""
    rows = []
    for name in dict.fromkeys(outcome.attempt for outcome in outcomes):
        own = [outcome for outcome in outcomes if outcome.attempt == name]
        if any(outcome.figures is None for outcome in own):
            rows.append([name, "", "", "", "not judged, a run gave no figures"])
            continue
        b2 = max(outcome.figures["sens_pct_per_100mv"] for outcome in own)
        b3 = max(outcome.figures["drift_pct"] for outcome in own)
        current = max(outcome.figures["idd_max_ua"] for outcome in own)
        misses = [label for label, value, target in (("B2", b2, B2_TARGET), ("B3", b3, B3_TARGET),
                                                      ("current", current, CURRENT_TARGET)) if not value <= target]
        rows.append([name, f"{b2:.3f}", f"{b3:.3f}", f"{current:.1f}",
                     "meets the targets at its points" if not misses else f"misses {', '.join(misses)}"])
    return rows


def with_section(report_text, new_section):
    """The report with its attempts section replaced by new_section, or new_section added at the end."""
    start = report_text.find(HEADING)
    if start < 0:
        return report_text.rstrip("\n") + "\n\n" + new_section.rstrip("\n") + "\n"
    end = report_text.find("\n## ", start + len(HEADING))
    rest = report_text[end + 1:] if end >= 0 else ""
    return report_text[:start] + new_section.rstrip("\n") + "\n" + ("\n" + rest if rest else "")
