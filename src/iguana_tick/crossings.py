import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from . import ROOT, markdown_table, read_toml, shown
from .sizing.loopbench import schematic_runs
from .sizing.simulate import FIGURE
from .spec import Corner, Row

CONFIG = "signoff/studies.toml"
RUN_DIR = ROOT / "build" / "crossings"
REPORT_FILE = ROOT / "reports" / "crossings.md"
WORKERS = 3
CROSSINGS = ("slow_cold_low", "slow_cold_high", "fast_hot_low", "fast_hot_high", "ss_bcs_low", "ss_bcs_high",
             "ff_wcs_low", "ff_wcs_high")
STARTUP_CROSSING = "ff_cold_high"
# the osc bench holds the reset code there, so its reading at that code is C1's
RESET_CROSSINGS = ("ff_cold_high",)
STARTUP_SAMPLES = 5
# lines that void a run in signoff's reading of an ngspice log, and its failed measures, which do not
VOID_LINE = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                       r"interrupted due to error|Timestep too small|no such command|^Undefined parameter|"
                       r"Unable to open input file|^Too (few|many) parameters for subcircuit")
FAILED_MEASURE = re.compile(r"\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)", re.I)
# the deck's own word on a checking run that read no clock, which its may_fail list lets pass
DECK_NOTE = re.compile(r"^\s*(CLK gave fewer than .*)$")


class CrossingError(Exception):
    pass


@dataclass(frozen=True)
class Crossing(Corner):
    params: dict = field(default_factory=dict)

    @property
    def conditions(self):
        rc = self.res if self.res == self.cap else f"R {self.res}, C {self.cap}"
        return f"{self.process}, {rc}, {self.vdd:g} V, {self.temp:g} C"


@dataclass(frozen=True)
class Study:
    crossings: dict
    rows: tuple
    typical: str

    def rows_of(self, bench):
        return [row for row in self.rows if row.figure.split(".", 1)[0] == bench]

    def own_corners(self, row):
        """The corners at which signoff judges the row: its list, the typical corner for sampled rows
        without one, or every corner."""
        if row.corners:
            return row.corners
        if row.samples:
            return (self.typical,)
        return None


@dataclass(frozen=True)
class Bench:
    name: str
    corners: tuple
    samples: int | None
    logs: tuple
    required: tuple
    optional: tuple = ()


BENCHES = (
    Bench("ltv", CROSSINGS, None, ("run.log",),
          ("ltv_span_v", "k_a", "body_current_ua", "ltv_low", "ltv_high"),
          ("i_top_ua", "k_a_slow", "k_a_fast")),
    Bench("decision", CROSSINGS, None, ("run.log",),
          ("t_r_ns", "t_f_ns", "vcont_v", "i_static_ua", "share_b2_pct", "drift_b3_pct", "t_r_top_ns", "i_mean_ua")),
    # B5 and D1 are judged in 40 mismatch samples at tt; at a crossing the nominal string is the shortest run
    Bench("dac", CROSSINGS, 0, ("run.log", "post.log"),
          ("dnl_max_lsb", "inl_max_lsb", "monotonic", "lsb_mv", "vref_top", "vref_bottom")),
    Bench("startup", (STARTUP_CROSSING,), STARTUP_SAMPLES, ("run.log", "post.log"),
          ("t_start_us", "min_phase_ratio", "ok", "load_us", "body_forward_mv"),
          ("f_reset_mhz", "f_trimmed_mhz", "trim_err_pct", "settle_pct", "range_fixed", "trim_fixed", "f_fixed_mhz",
           "fixed_err_pct", "fixed_settle_pct")),
    # at a fixed code the bench prints f_fixed_mhz in place of f_trimmed_mhz and reads no reset code
    Bench("osc", CROSSINGS + RESET_CROSSINGS, None, ("run.log",),
          ("f_fixed_mhz", "code", "range_code", "sens_pct_per_100mv", "drift_pct", "idd_max_ua", "vox_max_v",
           "settle_pct", "clk_edge_ns")),
)
BENCH_NAMES = tuple(bench.name for bench in BENCHES)

# rows whose own bench does not run at a crossing, judged on the same quantity from another bench or
# reading, at the crossings named (None for every one)
PROXIES = {
    "startup": (("f_reset_mhz", "C1_reset_frequency",
                 "read from the startup bench's four periods before the load, not held to C2", None),),
    "osc": (("f_fixed_mhz", "C1_reset_frequency", "the osc bench's settled reading at the reset code",
             RESET_CROSSINGS),),
}
# figures of a row that a crossing run cannot give as the row means them: no trim search and no reset
# code at a fixed code
UNJUDGED = {("osc", "f_trimmed_mhz"), ("osc", "f_reset_mhz")}


def bench(name):
    for entry in BENCHES:
        if entry.name == name:
            return entry
    raise CrossingError(f"there is no bench '{name}' in the study; there are {', '.join(BENCH_NAMES)}")


# study configuration

def _tables(path, seen=()):
    """The [[corner]] and [[spec]] tables of a configuration and of every file that it includes."""
    path = ROOT / path
    if path in seen:
        raise CrossingError(f"{shown(path)} includes itself")
    data = read_toml(path, CrossingError, "configuration")
    corners, rows = [], []
    if "include" in data:
        included = data["include"] if isinstance(data["include"], list) else [data["include"]]
        for name in included:
            more_corners, more_rows = _tables(name, (*seen, path))
            corners += more_corners
            rows += more_rows
    return corners + data.get("corner", []), rows + data.get("spec", [])


def _number(table, key, where):
    value = table.get(key)
    if value is None:
        return None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CrossingError(f"{where}.{key}: expected a number, got {value!r}")
    return float(value)


def load_study(path=CONFIG):
    corner_tables, row_tables = _tables(path)
    crossings = {}
    for table in corner_tables:
        name = table.get("name")
        if not isinstance(name, str) or name in crossings:
            raise CrossingError(f"a [[corner]] has no name of its own: {table!r}")
        vdd, temp = _number(table, "vdd", name), _number(table, "temp", name)
        if vdd is None or temp is None or not isinstance(table.get("process"), str):
            raise CrossingError(f"corner {name} needs process, vdd and temp")
        crossings[name] = Crossing(name, table["process"], vdd, temp, table.get("res", "typ"), table.get("cap", "typ"),
                                   dict(table.get("params", {})))
    typical = [name for name, corner in crossings.items()
               if (corner.process, corner.res, corner.cap) == ("tt", "typ", "typ")]
    if not typical:
        raise CrossingError(f"{path} has no typical corner")
    rows = []
    for table in row_tables:
        name, figure = table.get("name"), table.get("figure")
        if not isinstance(name, str) or not isinstance(figure, str) or "." not in figure:
            raise CrossingError(f"a [[spec]] row has no name or no figure BENCH.NAME: {table!r}")
        corners = tuple(table.get("corners", ()))
        if unknown := [corner for corner in corners if corner not in crossings]:
            raise CrossingError(f"row {name} names the corners {', '.join(unknown)}, which {path} lacks")
        rows.append(Row(name, figure, _number(table, "min", name), _number(table, "max", name), corners,
                        bool(table.get("stretch", False)), int(table.get("samples", 0)),
                        table.get("statistic", "worst"), table.get("unit", "")))
    return Study(crossings, tuple(rows), typical[0])


# reading the runs

def read_figures(paths, required, optional=()):
    """The named figures from the logs of one run: each printed exactly once over all of them, and every
    required one present."""
    wanted = (*required, *optional)
    found = {}
    for path in map(Path, paths):
        if not path.exists():
            raise CrossingError(f"no log {shown(path)}")
        for line in path.read_text(errors="replace").splitlines():
            match = FIGURE.match(line)
            if match and match[1] in wanted:
                if match[1] in found:
                    raise CrossingError(f"{shown(path)} prints {match[1]} twice")
                found[match[1]] = float(match[2])
            elif re.match(rf"^\s*({'|'.join(wanted)})\s*=", line):
                raise CrossingError(f"{shown(path)}: the line '{line.strip()}' is not a figure")
    if missing := [name for name in required if name not in found]:
        raise CrossingError(f"{', '.join(shown(path).as_posix() for path in map(Path, paths))} give no "
                            f"{', '.join(missing)}")
    return found


def stop_line(folder):
    """The first line of a run's ngspice log that voids the run, or an empty string."""
    path = Path(folder) / "run.log"
    if path.exists():
        for line in path.read_text(errors="replace").splitlines():
            if VOID_LINE.search(line) and not FAILED_MEASURE.match(line):
                return line.strip()[:300]
    return ""


def deck_notes(folder):
    path = Path(folder) / "run.log"
    if not path.exists():
        return []
    return [match[1].strip() for match in map(DECK_NOTE.match, path.read_text(errors="replace").splitlines()) if match]


def point_folders(out, bench, corner):
    """The run folders of one crossing: its plain run, or one folder for each sample's seed."""
    base = Path(out) / "spec" / bench.name
    if not bench.samples:
        return {None: base / corner}
    # signoff draws seeds 1 to N at its default --seed 0
    return {seed: base / f"{corner}_sample_{seed}" for seed in range(1, bench.samples + 1)}


def checked_osc(found, crossing):
    """The osc bench's figures, refused when it held some other code than the crossing's fixed one."""
    fixed = {"range_code": crossing.params.get("fixed_range"), "code": crossing.params.get("fixed_trim")}
    for name, value in fixed.items():
        if value is None:
            raise CrossingError(f"the crossing {crossing.name} gives no fixed code for the osc bench")
        if found[name] != value:
            raise CrossingError(f"the osc bench at {crossing.name} held {name} {found[name]:g}, not the fixed {value}")
    return found


def read_point(bench, folder, crossing=None):
    found = read_figures([Path(folder) / log for log in bench.logs], bench.required, bench.optional)
    # figures printed before an ngspice error are not the run's
    if reason := stop_line(folder):
        raise CrossingError(f"{shown(Path(folder) / 'run.log')} stops with '{reason}'")
    if bench.name == "osc":
        if crossing is None:
            raise CrossingError(f"{shown(folder)} is a run of the osc bench at no crossing of the study")
        found = checked_osc(found, crossing)
    return found


def read_runs(bench, out, study):
    """For each crossing, a dict of its runs' figures by seed (None for a plain run), or the CrossingError
    that stopped one of them, with the log's line that says why."""
    results = {}
    for corner in bench.corners:
        runs = {}
        for seed, folder in point_folders(out, bench, corner).items():
            try:
                runs[seed] = read_point(bench, folder, study.crossings.get(corner))
            except CrossingError as error:
                reason = stop_line(folder)
                if reason and reason not in str(error):
                    error = CrossingError(f"{error} (log: {reason})")
                elif not reason and (said := summary_line(out, bench, corner, seed)):
                    error = CrossingError(f"{error} (signoff: {said})")
                runs[seed] = error
        results[corner] = runs
    return results


def summary_line(out, bench, corner, seed):
    """signoff's own line for a crossing in its printed output, or its last line when it printed none, for
    a run that left no log that explains."""
    path = Path(out) / "signoff_sim.out"
    if not path.exists():
        return ""
    lines = [line.strip() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    label = f"{bench.name} {corner}" + (" mismatch" if seed else "")
    for line in lines:
        if line.startswith(label + ":"):
            return line[:300]
    return lines[-1][:300] if lines else ""


def recorded(out):
    """Wall time and command of an earlier run in out, or None."""
    record = Path(out) / "wall_seconds"
    if not record.exists():
        return None
    seconds, _, command = record.read_text().partition("\n")
    try:
        return float(seconds), command.strip()
    except ValueError:
        raise CrossingError(f"{shown(record)} holds no wall time") from None


def run_bench(bench, workers, out, log=print):
    schematic_runs(bench.name, workers, out, bench.corners, CrossingError, log, config=CONFIG, samples=bench.samples)


# judging

def decisive(row, values):
    """The value that decides a row over samples: the mean for a yield, else the worst sample."""
    values = list(values)
    if not values:
        raise CrossingError(f"row {row.name} has no value to judge")
    if row.statistic == "mean":
        return sum(values) / len(values)
    if row.statistic != "worst":
        raise CrossingError(f"row {row.name} takes the statistic {row.statistic}, which the study does not compute")
    if row.maximum is not None and row.minimum is None:
        return max(values)
    if row.minimum is not None and row.maximum is None:
        return min(values)
    if row.minimum is not None and min(values) < row.minimum:
        return min(values)
    return max(values)


def misses(row, value):
    """True when value lies outside the row's limits; a value that is not a number misses."""
    if not math.isfinite(value):
        return True
    # as in signoff, a lone max met only by a negative figure is a sign error, not a pass
    if row.maximum is not None and row.minimum is None and value < 0:
        return True
    return (row.minimum is not None and not value >= row.minimum) or (row.maximum is not None and not value <= row.maximum)


@dataclass(frozen=True)
class Verdict:
    row: Row
    crossing: str
    value: float
    missed: bool
    inside: bool
    proxy: str = ""

    @property
    def text(self):
        if self.row.minimum is None and self.row.maximum is None:
            word = "no limit"
        else:
            word = ("would miss" if not self.inside else "misses") if self.missed else "holds"
        return word if self.inside else f"{word}, outside the row's corners"


def judge(study, bench, results):
    """A verdict for every row of the bench at every crossing that gave figures."""
    verdicts = []
    for row in study.rows_of(bench.name):
        name = row.figure.split(".", 1)[1]
        if (bench.name, name) in UNJUDGED:
            continue
        own = study.own_corners(row)
        for corner, runs in results.items():
            if any(isinstance(value, Exception) for value in runs.values()):
                continue
            if any(name not in value for value in runs.values()):
                raise CrossingError(f"the {bench.name} bench printed no {name} at {corner}, which row {row.name} judges")
            value = decisive(row, [value[name] for value in runs.values()])
            verdicts.append(Verdict(row, corner, value, misses(row, value), own is None or corner in own))
    for name, row_name, note, where in PROXIES.get(bench.name, ()):
        row = next(row for row in study.rows if row.name == row_name)
        own = study.own_corners(row)
        for corner, runs in results.items():
            if where is not None and corner not in where:
                continue
            values = [value.get(name) for value in runs.values() if not isinstance(value, Exception)]
            if len(values) < len(runs) or None in values:
                continue
            value = decisive(row, values)
            verdicts.append(Verdict(row, corner, value, misses(row, value), own is None or corner in own, note))
    return verdicts


def pending_name(verdict, bench_name):
    return re.sub(r"\W", "_", f"{verdict.crossing}_{bench_name}_{verdict.row.name}")


def pending_lines(verdicts_by_bench, failures):
    """Rows for signoff/pending: every miss, then every crossing at which a bench stopped."""
    lines = []
    for bench_name, verdicts in verdicts_by_bench.items():
        for verdict in verdicts:
            if not verdict.missed or (verdict.row.minimum is None and verdict.row.maximum is None):
                continue
            row = verdict.row
            where = "" if verdict.inside else ", a crossing outside the row's own corners"
            where += f" ({verdict.proxy})" if verdict.proxy else ""
            kind = " (stretch)" if row.stretch else ""
            figure = f"{bench_name}.{row.figure.split('.', 1)[1]}" if verdict.proxy else row.figure
            lines.append(f"brief:crossing:{pending_name(verdict, bench_name)}   {figure} = {verdict.value:.4g} "
                         f"{row.unit} against {row.limit}{kind} at {verdict.crossing}{where}; reports/crossings.md"
                         .replace("  against", " against"))
    for bench_name, corner, error in failures:
        lines.append(f"brief:crossing:{corner}_{bench_name}_stopped   the {bench_name} bench gave no figures at "
                     f"{corner}: {error}")
    return lines


# report

def number(value, digits=4):
    return f"{value:.{digits}g}"


def cell(verdicts, crossing, row_name, value=None, digits=4):
    for verdict in verdicts:
        if verdict.crossing == crossing and verdict.row.name == row_name:
            return f"{number(verdict.value if value is None else value, digits)} ({verdict.text})"
    raise CrossingError(f"no verdict of {row_name} at {crossing}")


def failure_lines(bench, results):
    lines = []
    for corner, runs in results.items():
        for seed, value in runs.items():
            if isinstance(value, Exception):
                which = f"sample {seed} at {corner}" if seed else corner
                lines.append(f"The block stopped at {which}: {value}")
    return lines


def run_folder(out, bench, corner):
    folders = point_folders(out, bench, corner)
    first = shown(next(iter(folders.values())))
    return f"{first.parent}/{corner}_sample_1 to {bench.samples}" if bench.samples else str(first)


def good(results):
    return {corner: runs for corner, runs in results.items() if not any(isinstance(value, Exception)
                                                                           for value in runs.values())}


def ltv_section(study, bench, results, verdicts, out):
    rows = []
    for corner, runs in good(results).items():
        value = runs[None]
        vdd = study.crossings[corner].vdd
        reached = "yes" if "k_a_slow" in value and "k_a_fast" in value else "no"
        rows.append((corner, study.crossings[corner].conditions, cell(verdicts, corner, "L1_ltv_span"),
                     f"{value['ltv_low'] / vdd:.4f}", f"{value['ltv_high'] / vdd:.4f}", reached, f"{value['k_a']:.3f}",
                     cell(verdicts, corner, "C3_body_current", digits=3), run_folder(out, bench, corner)))
    return [markdown_table(("Crossing", "Conditions", "ltv_span_v (V, L1, stretch)", "LTV at the low end of VCONT (of VDD)",
                            "LTV at the high end of VCONT (of VDD)", "Fine range reached", "k_a",
                            "body_current_ua (C3, at most 0.01)", "Run folder"), rows)] if rows else []


def decision_section(study, bench, results, verdicts, out):
    rows = [(corner, study.crossings[corner].conditions, f"{runs[None]['t_r_ns']:.3f}", f"{runs[None]['t_f_ns']:.3f}",
             f"{runs[None]['vcont_v']:.3f}", f"{runs[None]['i_mean_ua']:.1f}",
             cell(verdicts, corner, "own_delay_share", digits=3), f"{runs[None]['drift_b3_pct']:.3f}",
             f"{runs[None]['t_r_top_ns']:.3f}", run_folder(out, bench, corner))
            for corner, runs in good(results).items()]
    return [markdown_table(("Crossing", "Conditions", "t_r (ns)", "t_f (ns)", "VCONT (V)", "Mean current (uA)",
                            "share_b2_pct (%/0.1 V, own_delay_share, stretch, at most 0.25)", "drift_b3_pct (%)",
                            "t_r_top_ns", "Run folder"), rows)] if rows else []


def dac_section(study, bench, results, verdicts, out):
    rows = [(corner, study.crossings[corner].conditions, cell(verdicts, corner, "B5_dac_dnl", digits=3),
             cell(verdicts, corner, "D1_dac_inl", digits=3), cell(verdicts, corner, "B5_dac_monotonic"),
             f"{runs[None]['lsb_mv']:.3f}", f"{runs[None]['vref_top']:.4f}", f"{runs[None]['vref_bottom']:.4f}",
             run_folder(out, bench, corner))
            for corner, runs in good(results).items()]
    return [markdown_table(("Crossing", "Conditions", "dnl_max_lsb (B5, at most 0.5)", "inl_max_lsb (D1, stretch, at most 1)",
                            "monotonic (B5, at least 1)", "LSB (mV)", "VREF at code 0 (V)", "VREF at code 63 (V)",
                            "Run folder"), rows)] if rows else []


def startup_section(study, bench, results, verdicts, out):
    lines = []
    for corner, runs in good(results).items():
        samples = [(seed, value) for seed, value in runs.items()]
        lines += [markdown_table(
            ("Sample (seed)", "t_start_us (S1)", "min_phase_ratio (C1)", "ok (B6)", "f at the reset code (MHz)", "Load at (us)",
             "f at the loaded code (MHz)", "Error (%)", "Corrected code", "Error there (%)", "body_forward_mv"),
            [(seed % 40, f"{value['t_start_us']:.3f}", f"{value['min_phase_ratio']:.5f}", f"{value['ok']:.0f}",
              optional(value, "f_reset_mhz", "{:.4f}"), f"{value['load_us']:.4f}", optional(value, "f_trimmed_mhz", "{:.4f}"),
              optional(value, "trim_err_pct", "{:+.3f}"),
              f"({value['range_fixed']:.0f}, {value['trim_fixed']:.0f})" if "range_fixed" in value else "none",
              optional(value, "fixed_err_pct", "{:+.3f}"), f"{value['body_forward_mv']:.1f}")
             for seed, value in samples]), ""]
        lines += [markdown_table(("Row", "Statistic over the samples", "Figure", "Limit", "Verdict"),
                                 [(verdict.row.name + (" (stretch)" if verdict.row.stretch else ""),
                                   "mean" if verdict.row.statistic == "mean" else "worst sample",
                                   number(verdict.value), verdict.row.limit,
                                   verdict.text + (f", {verdict.proxy}" if verdict.proxy else ""))
                                  for verdict in verdicts if verdict.crossing == corner]), ""]
        folders = point_folders(out, bench, corner)
        noted = {}
        for seed, _ in samples:
            for note in deck_notes(folders[seed]):
                noted.setdefault(note, []).append(str(seed))
        for note, seeds in noted.items():
            which = f"sample {seeds[0]}" if len(seeds) == 1 else f"samples {', '.join(seeds[:-1])} and {seeds[-1]}"
            lines += [f"The deck reports \"{note}\" in {which}, so that checking run gave no figures.", ""]
        if any("f_reset_mhz" not in value for _, value in samples):
            lines += ["Not every sample read a clock before the load, so C1_reset_frequency is not judged here.", ""]
        else:
            lines += ["C1_reset_frequency judges the osc bench's reading of the reset code, which the osc bench skips "
                      "at a fixed code. The startup bench's clock before the load runs at the reset code at the "
                      "crossing's supply and temperature, so its greatest sample is judged against that row instead. "
                      "It is read over four periods from 1.5 us after the start of the ramp and is not held to C2.",
                      ""]
    return lines


def osc_section(study, bench, results, verdicts, out):
    resets = [f"At {verdict.crossing}, the reading at the reset code is {verdict.value:.4f} MHz against "
              f"C1_reset_frequency's {verdict.row.limit} ({verdict.text})."
              for verdict in verdicts if verdict.proxy and verdict.row.name == "C1_reset_frequency"]
    rows = []
    for corner, runs in good(results).items():
        value = runs[None]
        params = study.crossings[corner].params
        rows.append((corner, study.crossings[corner].conditions,
                     f"({params.get('fixed_range', '?')}, {params.get('fixed_trim', '?')})",
                     f"{value['f_fixed_mhz']:.4f}", cell(verdicts, corner, "B2_supply_sensitivity", digits=3),
                     cell(verdicts, corner, "B3_temperature_drift", digits=3),
                     cell(verdicts, corner, "B4_supply_current"), cell(verdicts, corner, "R1_gate_oxide_voltage"),
                     cell(verdicts, corner, "C2_settled_reading", digits=3), cell(verdicts, corner, "C4_clk_edge", digits=3),
                     run_folder(out, bench, corner)))
    return [markdown_table(("Crossing", "Conditions", "Fixed code (range, trim)", "f at the fixed code (MHz)",
                            "sens_pct_per_100mv (B2, at most 0.5)", "drift_pct (B3, at most 2.5)",
                            "idd_max_ua (B4, at most 200)", "vox_max_v (R1, at most 3.7)", "settle_pct (C2, at most 0.03)",
                            "clk_edge_ns (C4, at most 2)", "Run folder"), rows), "", *resets] if rows else []


def optional(value, name, form):
    return form.format(value[name]) if name in value else "none"


def bench_params(path=ROOT / "netlist" / "bench_params.spice"):
    """The numeric .param values of the benches' shared parameter file."""
    path = Path(path)
    if not path.exists():
        raise CrossingError(f"no {shown(path)}; run `iguana-tick netlist`")
    values = {}
    for line in path.read_text().splitlines():
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)=([-+.\deE]+)(?=\s|$)", line):
                values[name] = float(value)
    return values


SECTIONS = {"ltv": ltv_section, "decision": decision_section, "dac": dac_section, "startup": startup_section,
            "osc": osc_section}


def about(name, params):
    if name == "ltv":
        return ("The ltv bench sweeps VCONT with INV1 tied as its own input. The LTV at both ends of VCONT's "
                f"range ({params['headroom']:g} V from either rail) is given as a ratio of the crossing's supply, and "
                f"the fine range ({params['ratio_low']:.3f} to {params['ratio_top']:.3f} of VDD) is reached when the "
                "bench finds VCONT for both its ends. L1 has no limit.")
    if name == "decision":
        return ("The decision bench takes the supply staircase from 2.7 V to 3.6 V at the crossing's temperature and "
                "the five temperatures at the crossing's supply. t_r, t_f, VCONT and the mean current belong to the "
                "crossing's own supply and temperature. share_b2_pct comes from the staircase alone, so the low and "
                "high crossings of one process and temperature give the same share.")
    if name == "dac":
        return ("B5 and D1 are judged by signoff in 40 mismatch samples at tt. At a crossing the shortest run is the "
                "nominal string (--samples 0), which shows the corner's devices and the coarse trees' compression "
                "without mismatch, so a figure that holds here does not stand for the samples.")
    if name == "startup":
        return (f"Five mismatch samples start up at {STARTUP_CROSSING}. Each sample loads the code of B6's corner "
                f"(range {params['load_range']:g}, trim {params['load_trim']:g}, from the [trim] table of the design "
                "file), which is not this crossing's own code, and the checking run corrects it by the fine step "
                "where it misses 16 MHz by more than 0.5 %. B6, S1 and C1_shortest_phase name ss_cold alone, so "
                "their verdicts here are outside the rows' corners.")
    return ("The osc bench holds the crossing's fixed code (fixed_range, fixed_trim) with no trim search, and reads "
            "the supply staircase and the temperatures there. B1 and T1 are not judged, because the code is not "
            "trimmed at the crossing. At " + ", ".join(RESET_CROSSINGS) + " the fixed code is the reset code, so "
            "the reading there is judged as C1_reset_frequency, and its B2 and B3 are those of the reset code, "
            "not of a trimmed one. B4 names ff_hot alone.")


def report(study, outcomes):
    """outcomes: bench name to (results, seconds, command), or None for a bench not run."""
    params = bench_params()
    lines = ["Generated by `iguana-tick crossings` (src/iguana_tick/crossings.py) from the runs in build/crossings.", "",
             "# Crossings of the specification's ranges", "",
             "The specification's seven corners hold the process, the RC corner, the supply and the temperature "
             "together, so some combinations inside its ranges are never simulated. This study runs the shortest "
             "bench of each block once on the schematic cells at such crossings, outside CI, with `signoff sim` on "
             "the study configuration (the crossings of signoff/studies.toml). Each figure that a row of the "
             "specification or of the project judges is judged against that row's limits. A row that names fewer "
             "corners is judged at the crossings as well, and its verdict is marked as outside the row's corners.", "",
             markdown_table(("Crossing", "Process", "R and C", "Supply (V)", "Temperature (C)", "Fixed code for osc"),
                            [(crossing.name, crossing.process, crossing.res if crossing.res == crossing.cap else
                              f"{crossing.res}, {crossing.cap}", f"{crossing.vdd:g}", f"{crossing.temp:g}",
                              f"({crossing.params.get('fixed_range', '?')}, {crossing.params.get('fixed_trim', '?')})")
                             for crossing in study.crossings.values()
                             if crossing.name in CROSSINGS or crossing.name == STARTUP_CROSSING]), "",
             "## Runs", ""]
    run_rows = []
    for name in BENCH_NAMES:
        outcome = outcomes.get(name)
        if outcome is None:
            run_rows.append((name, "not run", "", ""))
        else:
            _, seconds, command = outcome
            run_rows.append((name, f"`{command}`", f"{seconds:.1f}", str(shown(RUN_DIR / name))))
    lines += [markdown_table(("Bench", "Command", "Wall time (s)", "Folder"), run_rows), ""]

    verdicts_by_bench, failures = {}, []
    for name in BENCH_NAMES:
        entry = bench(name)
        lines += [f"## {name} bench", "", about(name, params), ""]
        outcome = outcomes.get(name)
        if outcome is None:
            lines += [f"The {name} bench has not been run at the crossings (`iguana-tick crossings --benches {name}`).", ""]
            continue
        results = outcome[0]
        verdicts = judge(study, entry, results)
        verdicts_by_bench[name] = verdicts
        stopped = failure_lines(entry, results)
        failures += [(name, corner, next(value for value in runs.values() if isinstance(value, Exception)))
                     for corner, runs in results.items() if any(isinstance(value, Exception) for value in runs.values())]
        lines += SECTIONS[name](study, entry, results, verdicts, RUN_DIR / name)
        lines += [""] if lines[-1] != "" else []
        for line in stopped:
            lines += [line, ""]
        missed = [verdict for verdict in verdicts if verdict.missed and verdict.text != "no limit"]
        if missed:
            lines += ["Rows missed:", "",
                      markdown_table(("Row", "Crossing", "Figure", "Limit", "Verdict"),
                                     [(verdict.row.name + (" (stretch)" if verdict.row.stretch else ""),
                                       verdict.crossing, number(verdict.value), verdict.row.limit, verdict.text)
                                      for verdict in missed]), ""]
        elif not stopped:
            lines += [f"Every row that the {name} bench feeds holds at every crossing that it ran.", ""]
    pending = pending_lines(verdicts_by_bench, failures)
    lines += ["## Misses", ""]
    if pending:
        lines += ["Each miss and each stopped run, as a row of signoff/pending:", "", "```", *pending, "```", ""]
    else:
        lines += ["No row misses at the crossings that were run, and no run stopped.", ""]
    return "\n".join(lines), pending, failures


def crossings(workers=WORKERS, benches=BENCH_NAMES, reread=False, log=print):
    """Run the chosen benches (or none with reread), read every bench that has runs in build/crossings, and
    write the report; the report's text, its pending rows and the runs that stopped."""
    study = load_study()
    if missing := [name for name in CROSSINGS + (STARTUP_CROSSING,) if name not in study.crossings]:
        raise CrossingError(f"{CONFIG} has no corner {', '.join(missing)}")
    outcomes = {}
    for name in BENCH_NAMES:
        entry, out = bench(name), RUN_DIR / name
        if name in benches and not reread:
            run_bench(entry, workers, out, log)
        record = recorded(out)
        if record is None:
            if name in benches and not reread:
                raise CrossingError(f"{shown(out)} holds no finished run of the {name} bench")
            continue
        outcomes[name] = (read_runs(entry, out, study), *record)
    text, pending, failures = report(study, outcomes)
    REPORT_FILE.write_text(text)
    return text, pending, failures
