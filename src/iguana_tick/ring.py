import math
import re
import shutil
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import ROOT, markdown_table, netlists, shown
from .sizing.simulate import Condition, Runner, SimulationError, deck, named_figures, run_deck
from .spec import load_spec

NETLIST_DIR = ROOT / "netlist"
RUN_DIR = ROOT / "build" / "ring"
REPORT_FILE = ROOT / "reports" / "ring_baseline.md"
BENCH = "ring"
CELLS = ("ltv_inverter", "ltv_integrator", "rc_osc")
CORNERS = ("tt", "ss_cold", "ff_hot")
TIMEOUT = 14400

SUPPLY_POINTS = (("2v7", 2.7), ("2v8", 2.8), ("2v9", 2.9), ("3v0", 3.0), ("3v1", 3.1), ("3v2", 3.2), ("3v3", 3.3),
                 ("3v4", 3.4), ("3v5", 3.5), ("3v6", 3.6))
TEMP_POINTS = (("m40c", -40), ("0c", 0), ("3v3", 27), ("85c", 85), ("125c", 125))
NOMINAL = "3v3"
POINTS = tuple(name for name, _ in SUPPLY_POINTS) + tuple(name for name, _ in TEMP_POINTS if name != NOMINAL)
STAGES = 5

SETTLE_LIMIT_PCT = 0.03
MAX_TRIES = 3
FORMULA_BAND_PCT = 5.0
TARGET_BAND_PCT = 2.0
# the bench sums full-precision readings and prints seven digits, so its sums and those of the printed
# points differ by up to about 1e-4 % of the frequency
BENCH_AGREEMENT = 1e-4
BENCH_AGREEMENT_ABS = 1e-3

SUMMARY = ("ring_f_mhz", "ring_t_d_ns", "ring_f_formula_mhz", "rc_f_mhz", "ring_sens_pct_per_100mv",
           "rc_sens_pct_per_100mv", "ring_drift_pct", "rc_drift_pct")
PER_POINT = ("ring_f_{}_mhz", "rc_f_{}_mhz", "ring_t_d_{}_ns", "ring_settle_{}_pct", "rc_settle_{}_pct", "tries_{}")
PREFIXES = re.compile(r"^\s*(ring_|rc_|tries_)\w*\s*=")


class RingError(Exception):
    pass


def cells_text(directory=NETLIST_DIR):
    return netlists(CELLS, RingError, directory)


def bench_parameters(directory=NETLIST_DIR):
    path = Path(directory) / "bench_params.spice"
    if not path.exists():
        raise RingError(f"no bench parameters {shown(path)}")
    return path.read_text()


def ring_deck(condition, cells, parameters):
    return deck(BENCH, condition, cells, {"bench_params.spice": parameters})


# bench output

def read_figures(text, where="the ring bench"):
    """Every `name = number` line of the bench's log; a line of the bench's names that is not one fails."""
    required = [*SUMMARY, *(pattern.format(point) for point in POINTS for pattern in PER_POINT)]
    return named_figures(text, where, required, PREFIXES, RingError)


@dataclass
class Point:
    name: str
    vdd: float
    temp: float
    ring_mhz: float
    rc_mhz: float
    t_d_ns: float
    ring_settle_pct: float
    rc_settle_pct: float
    tries: int

    @property
    def formula_mhz(self):
        return 1e3 / (2 * STAGES * self.t_d_ns)

    @property
    def formula_error_pct(self):
        return (self.formula_mhz - self.ring_mhz) / self.ring_mhz * 100


def largest_step_pct(values, reference):
    """The largest change between neighbours, over reference, in %."""
    if len(values) < 2:
        raise RingError("a supply step needs at least two points")
    return max(abs(later - earlier) for earlier, later in zip(values, values[1:])) / reference * 100


def largest_deviation_pct(values, reference):
    return max(abs(value - reference) for value in values) / reference * 100


@dataclass
class Outcome:
    points: dict
    figures: dict

    @classmethod
    def of(cls, figures, where="the ring bench"):
        points = {}
        settings = dict(SUPPLY_POINTS)
        temps = {name: temp for name, temp in TEMP_POINTS}
        for name in POINTS:
            values = [figures[pattern.format(name)] for pattern in PER_POINT]
            ring, rc, delay = values[:3]
            if not (ring > 0 and rc > 0 and delay > 0):
                raise RingError(f"{where}: point {name} reads ring {ring} MHz, RC {rc} MHz, t_d {delay} ns")
            tries = values[5]
            if tries != int(tries) or not 1 <= tries <= MAX_TRIES:
                raise RingError(f"{where}: point {name} took {tries:g} tries")
            for what, settle in (("ring", values[3]), ("RC", values[4])):
                if not 0 <= settle <= SETTLE_LIMIT_PCT:
                    raise RingError(f"{where}: the {what} reading at {name} moved {settle:g} % between its halves")
            points[name] = Point(name, settings.get(name, 3.3), temps.get(name, 27), ring, rc, delay, values[3],
                                 values[4], int(tries))
        outcome = cls(points, figures)
        outcome.agree_with_bench(where)
        return outcome

    @property
    def nominal(self):
        return self.points[NOMINAL]

    def supply_series(self, attribute):
        return [getattr(self.points[name], attribute) for name, _ in SUPPLY_POINTS]

    def temp_series(self, attribute):
        return [getattr(self.points[name], attribute) for name, _ in TEMP_POINTS]

    def sensitivity_pct(self, attribute):
        return largest_step_pct(self.supply_series(attribute), getattr(self.nominal, attribute))

    def drift_pct(self, attribute):
        return largest_deviation_pct(self.temp_series(attribute), getattr(self.nominal, attribute))

    @property
    def sensitivity_ratio(self):
        return ratio(self.sensitivity_pct("rc_mhz"), self.sensitivity_pct("ring_mhz"), "supply sensitivity")

    @property
    def drift_ratio(self):
        return ratio(self.drift_pct("rc_mhz"), self.drift_pct("ring_mhz"), "temperature drift")

    def agree_with_bench(self, where):
        own = {
            "ring_f_mhz": self.nominal.ring_mhz,
            "rc_f_mhz": self.nominal.rc_mhz,
            "ring_t_d_ns": self.nominal.t_d_ns,
            "ring_f_formula_mhz": self.nominal.formula_mhz,
            "ring_sens_pct_per_100mv": self.sensitivity_pct("ring_mhz"),
            "rc_sens_pct_per_100mv": self.sensitivity_pct("rc_mhz"),
            "ring_drift_pct": self.drift_pct("ring_mhz"),
            "rc_drift_pct": self.drift_pct("rc_mhz"),
        }
        for name, value in own.items():
            if not math.isclose(self.figures[name], value, rel_tol=BENCH_AGREEMENT, abs_tol=BENCH_AGREEMENT_ABS):
                raise RingError(f"{where}: {name} = {self.figures[name]:g}, and its points give {value:g}")

    def problems(self, target_mhz=None):
        found = []
        for point in self.points.values():
            if abs(point.formula_error_pct) > FORMULA_BAND_PCT:
                found.append(f"at {point.name}, 1/(2 n t_d) gives {point.formula_mhz:.4f} MHz against the ring's "
                             f"{point.ring_mhz:.4f} MHz ({point.formula_error_pct:+.2f} %, band {FORMULA_BAND_PCT:g} %)")
        if target_mhz is not None:
            for what, value in (("ring", self.nominal.ring_mhz), ("RC oscillator", self.nominal.rc_mhz)):
                off = (value - target_mhz) / target_mhz * 100
                if abs(off) > TARGET_BAND_PCT:
                    found.append(f"the {what} runs at {value:.4f} MHz, {off:+.2f} % from {target_mhz:g} MHz "
                                 f"(band {TARGET_BAND_PCT:g} %)")
        return found


def ratio(numerator, denominator, what):
    if not denominator > 0:
        raise RingError(f"the ring's {what} is {denominator:g} %, so no ratio can be formed")
    return numerator / denominator


def read_log(path):
    path = Path(path)
    if not path.exists():
        raise RingError(f"no log {shown(path)}")
    where = str(shown(path))
    return Outcome.of(read_figures(path.read_text(errors="replace"), where), where)


# runs

@dataclass
class Run:
    corner: str
    condition: Condition
    folder: Path
    wall_s: float
    outcome: Outcome | None = None
    problem: str | None = None


def run_corners(corners=CORNERS, workers=3, directory=RUN_DIR, log=print):
    spec = load_spec()
    cells = cells_text()
    parameters = bench_parameters()
    conditions = [Condition.of(spec.corner(name)) for name in corners]
    decks = [ring_deck(condition, cells, parameters) for condition in conditions]
    shutil.rmtree(directory, ignore_errors=True)
    runner = Runner(directory, min(workers, 3, len(corners)))
    folders = [runner.folder(name) for name in corners]

    def one(job):
        name, condition, text, folder = job
        log(f"ring bench at {name} in {shown(folder)}")
        start = time.perf_counter()
        try:
            run_deck(text, folder, timeout=TIMEOUT)
            problem = None
        except SimulationError as error:
            problem = str(error)
        seconds = time.perf_counter() - start
        (folder / "wall_seconds").write_text(f"{seconds:.1f}\n")
        run = Run(name, condition, folder, seconds, problem=problem)
        if problem is None:
            try:
                run.outcome = read_log(folder / "run.out")
            except RingError as error:
                run.problem = str(error)
        log(f"ring bench at {name}: {run.problem or 'done'} after {seconds:.0f} s")
        return run

    with ThreadPoolExecutor(runner.workers) as pool:
        return list(pool.map(one, zip(corners, conditions, decks, folders))), runner.workers


# report

def number(value, digits=4):
    return f"{value:.{digits}f}"


def describe(condition):
    return f"{condition.process}, res {condition.res}, cap {condition.cap}"


def report_text(runs, command, workers, target_mhz):
    lines = [
        f"Generated by `{command}` (src/iguana_tick/ring.py) from benches/ring.sp and netlist/.",
        "",
        "# Ring oscillator baseline",
        "",
        "The RC oscillator with its loop open is compared with a plain 5-stage ring oscillator of the same HV "
        "devices, both run through the same supply and temperature steps in one ngspice run per process corner. "
        "The ring follows the delay-cell ring of Arya and Singh (2022), with every stage an inverter of "
        "sg13_hv_pmos (W = 2.5 um, L = 3 um) and sg13_hv_nmos (W = 1 um, L = 3 um) loaded by a cap_cmim of "
        "9.52 um by 9.52 um, which puts it at 16 MHz at tt, 3.3 V and 27 C. The RC oscillator runs at range code 8 "
        "with 0.5 pF on CLK, VREF at 0.6464 of VDD, and INV1's VCONT held at 1.376 V, the closed loop's settled "
        "value at tt, so it sees the supply and temperature without the loop's correction. The integrator stays "
        "in place with its output free, so R_INTG still loads VOSC.",
        "",
        "The supply steps from 2.7 V to 3.6 V in 0.1 V steps at 27 C, and the temperature takes -40, 0, 27, 85 "
        "and 125 C at 3.3 V. The bench replaces the corner's own supply and temperature with these steps, so "
        "the corners differ in their device models alone. Each frequency is read from the rising crossings at "
        "VDD/2 over 24 periods after a 2 us settling time, and is accepted only when the two halves of that "
        f"window differ by at most {SETTLE_LIMIT_PCT:g} %. Otherwise the settling time is doubled, for at most "
        f"{MAX_TRIES} tries, and a point that does not settle fails the run.",
        "",
        "Supply sensitivity is the largest change between neighbouring supply steps over the frequency at 3.3 V, "
        "and temperature drift is the largest deviation from the 27 C frequency. Each ratio is the RC "
        "oscillator's figure over the ring's, so a ratio below 1 favours the RC oscillator.",
        "",
        f"The ring's frequency is checked against f = 1/(2 n t_d) with n = {STAGES}, where t_d is the mean of the "
        "rising and falling 50 % delays of one stage that is driven by an identical stage and drives another. "
        f"The two must agree within {FORMULA_BAND_PCT:g} % at every point. At tt, both oscillators must run "
        f"within {TARGET_BAND_PCT:g} % of {target_mhz:g} MHz at 3.3 V and 27 C.",
        "",
    ]
    good = [run for run in runs if run.outcome is not None]
    problems = [f"the run at {run.corner} gave no figures: {run.problem}" for run in runs if run.outcome is None]
    for run in good:
        target = target_mhz if run.corner == "tt" else None
        problems += [f"{run.corner}: {problem}" for problem in run.outcome.problems(target)]
    if problems:
        lines += [f"The comparison failed, with {len(problems)} problem{'s' if len(problems) > 1 else ''}:", ""]
        lines += [f"- {problem}" for problem in problems] + [""]
    else:
        lines += ["Every reading settled, and every check holds.", ""]

    lines += ["## Runs", "",
              f"The runs share {workers} worker{'s' if workers > 1 else ''} with one ngspice thread each, so "
              "their wall times overlap.", ""]
    lines.append(markdown_table(("Corner", "Models", "Folder", "Wall time (s)"),
                                [(run.corner, describe(run.condition), shown(run.folder), f"{run.wall_s:.0f}")
                                 for run in runs]))
    lines.append("")

    if good:
        lines += ["## Summary", "", "Frequencies and t_d are read at 3.3 V and 27 C.", ""]
        rows = [
            ("Ring frequency (MHz)", lambda o: number(o.nominal.ring_mhz)),
            ("Ring t_d (ns)", lambda o: number(o.nominal.t_d_ns)),
            ("1/(2 n t_d) (MHz)", lambda o: number(o.nominal.formula_mhz)),
            ("Formula error (%)", lambda o: f"{o.nominal.formula_error_pct:+.2f}"),
            ("RC frequency (MHz)", lambda o: number(o.nominal.rc_mhz)),
            ("Ring supply sensitivity (%/100 mV)", lambda o: number(o.sensitivity_pct("ring_mhz"))),
            ("RC supply sensitivity (%/100 mV)", lambda o: number(o.sensitivity_pct("rc_mhz"))),
            ("Sensitivity ratio, RC over ring", lambda o: number(o.sensitivity_ratio)),
            ("Ring temperature drift (%)", lambda o: number(o.drift_pct("ring_mhz"))),
            ("RC temperature drift (%)", lambda o: number(o.drift_pct("rc_mhz"))),
            ("Drift ratio, RC over ring", lambda o: number(o.drift_ratio)),
        ]
        lines.append(markdown_table(("Quantity", *(run.corner for run in good)),
                                    [(label, *(read(run.outcome) for run in good)) for label, read in rows]))
        lines.append("")

    for run in good:
        lines += [f"## Points at {run.corner}", ""]
        ordered = [name for name, _ in SUPPLY_POINTS] + [name for name, _ in TEMP_POINTS if name != NOMINAL]
        rows = []
        for name in ordered:
            point = run.outcome.points[name]
            rows.append((f"{point.vdd:.1f}", f"{point.temp:g}", number(point.ring_mhz), number(point.rc_mhz),
                         number(point.t_d_ns), f"{point.formula_error_pct:+.2f}", f"{point.ring_settle_pct:.4f}",
                         f"{point.rc_settle_pct:.4f}", str(point.tries)))
        lines.append(markdown_table(("VDD (V)", "Temp (C)", "Ring (MHz)", "RC (MHz)", "t_d (ns)", "Formula error (%)",
                                     "Ring halves (%)", "RC halves (%)", "Tries"), rows))
        lines.append("")
    return "\n".join(lines).rstrip("\n") + "\n", problems


def ring_baseline(workers=3, corners=CORNERS, log=print):
    """Runs the bench at the corners and writes the report; returns its problems."""
    spec = load_spec()
    command = f"iguana-tick ring-baseline --workers {workers}"
    runs, used = run_corners(corners, workers, log=log)
    text, problems = report_text(runs, command, used, spec.frequency / 1e6)
    REPORT_FILE.write_text(text)
    return problems
