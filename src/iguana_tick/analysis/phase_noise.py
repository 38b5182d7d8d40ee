import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.signal import welch

from .noise import FIT_FILE, NoiseError, read_fit_file

SOURCES = ("inv", "current", "fraction", "vref")
MODES = ("open", "closed")
OFFSET_HZ = 1e3
DRIFT_LIMIT_PCT = 0.03
SHARED_LIMIT_PCT = 1.0
VCONT_LIMIT_V = 0.02
# ngspice prefixes a vector of another plot with the plot's name (const.supply = 3.3)
FIGURE = re.compile(r"^\s*(?:\w+\.)?(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


class PhaseNoiseError(Exception):
    pass


# quasi-static phase noise

def densities(fit, frequency):
    """Single-sided densities of the four sources at frequency: V2/Hz at INV1's input, A2/Hz into
    VOSC, 1/Hz for the fraction of R_OSC and V2/Hz at VREF (integrator and string together)."""
    f = float(frequency)
    if not f > 0:
        raise PhaseNoiseError(f"offset {frequency} Hz is not positive")
    return {
        "inv": fit["noise_inv_white"] + fit["noise_inv_flicker"] / f,
        "current": fit["noise_current_white"],
        "fraction": fit["noise_fraction_flicker"] / f,
        "vref": (fit["noise_int_white"] + fit["noise_int_flicker"] / f
                 + fit["noise_string_white"] + fit["noise_string_flicker"] / f),
    }


def dbc(frequency_noise, offset):
    """L(f_m) = S_f / (2 f_m^2) in dBc/Hz, with S_f the single-sided frequency noise in Hz2/Hz."""
    if not frequency_noise > 0:
        raise PhaseNoiseError(f"frequency noise {frequency_noise} Hz2/Hz is not positive")
    return 10 * math.log10(frequency_noise / (2 * offset ** 2))


@dataclass(frozen=True)
class QuasiStatic:
    offset: float
    sensitivity: dict
    density: dict
    contribution: dict
    l_open: float
    l_closed: float

    @property
    def suppression(self):
        return self.l_open - self.l_closed

    def largest(self, mode):
        """The source that contributes most frequency noise in mode."""
        return max(SOURCES, key=lambda source: self.contribution[mode][source])


def sensitivities(figures):
    """sens_{mode}_{source} of a pn run, in Hz per unit of each source."""
    missing = [f"sens_{mode}_{source}" for mode in MODES for source in SOURCES
               if f"sens_{mode}_{source}" not in figures]
    if missing:
        raise PhaseNoiseError(f"the pn run printed no {', '.join(missing)}")
    values = {mode: {source: figures[f"sens_{mode}_{source}"] for source in SOURCES} for mode in MODES}
    for mode in MODES:
        for source, value in values[mode].items():
            if not math.isfinite(value):
                raise PhaseNoiseError(f"sens_{mode}_{source} = {value} is not finite")
    return values


def check_run(figures, fit):
    """The pn run's own conditions: settled windows, one operating point for both modes, and fits
    taken at the run's VCONT."""
    for name in ("settle_pct", "f_closed_mhz", "f_open_mhz", "vcont_v"):
        if name not in figures:
            raise PhaseNoiseError(f"the pn run printed no {name}")
    if not figures["settle_pct"] <= DRIFT_LIMIT_PCT:
        raise PhaseNoiseError(f"a window drifted by {figures['settle_pct']:.4f} %, more than {DRIFT_LIMIT_PCT} %")
    shared = abs(figures["f_open_mhz"] / figures["f_closed_mhz"] - 1) * 100
    if not shared <= SHARED_LIMIT_PCT:
        raise PhaseNoiseError(f"the open loop runs {shared:.4f} % away from the closed loop, more than "
                              f"{SHARED_LIMIT_PCT} %, so the two do not share one operating point")
    away = abs(figures["vcont_v"] - fit["noise_vcont"])
    if not away <= VCONT_LIMIT_V:
        raise PhaseNoiseError(f"the fits were taken at VCONT {fit['noise_vcont']:.4f} V and the loop settles at "
                              f"{figures['vcont_v']:.4f} V, {away * 1e3:.1f} mV apart (at most "
                              f"{VCONT_LIMIT_V * 1e3:.0f} mV); run iguana-tick noise-fit")


def quasi_static(figures, fit, offset=OFFSET_HZ):
    check_run(figures, fit)
    sensitivity = sensitivities(figures)
    density = densities(fit, offset)
    contribution = {mode: {source: sensitivity[mode][source] ** 2 * density[source] for source in SOURCES}
                    for mode in MODES}
    levels = {mode: dbc(sum(contribution[mode].values()), offset) for mode in MODES}
    return QuasiStatic(offset, sensitivity, density, contribution, levels["open"], levels["closed"])


def read_figures(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise PhaseNoiseError(f"no log {path}") from None
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match[1]] = float(match[2])
    return figures


def post(folder, fit_path=FIT_FILE):
    """Figures of the pn bench from its run folder, as name = number lines."""
    folder = Path(folder)
    log = folder / "run.log" if (folder / "run.log").exists() else folder / "run.out"
    try:
        fit = read_fit_file(fit_path)
    except NoiseError as error:
        raise PhaseNoiseError(str(error)) from None
    result = quasi_static(read_figures(log), fit)
    lines = [
        f"suppression_1k_db = {result.suppression:.4f}",
        f"l_open_1k_dbc = {result.l_open:.4f}",
        f"l_closed_1k_dbc = {result.l_closed:.4f}",
    ]
    for mode in MODES:
        for source in SOURCES:
            share = result.contribution[mode][source] / sum(result.contribution[mode].values()) * 100
            lines.append(f"share_{mode}_{source}_pct = {share:.3f}")
    return "\n".join(lines)


# period sequences

def read_waveform(path):
    """Time and one voltage from an ngspice wrdata file of two columns."""
    path = Path(path)
    try:
        data = np.loadtxt(path, ndmin=2)
    except FileNotFoundError:
        raise PhaseNoiseError(f"no waveform {path}") from None
    except ValueError as error:
        raise PhaseNoiseError(f"{path} is not a table of numbers: {error}") from None
    if data.shape[1] < 2 or data.shape[0] < 3:
        raise PhaseNoiseError(f"{path} holds {data.shape[0]} rows of {data.shape[1]} columns")
    if not np.all(np.isfinite(data[:, :2])):
        raise PhaseNoiseError(f"{path} holds a value that is not finite")
    return data[:, 0], data[:, 1]


def rising_edges(time, value, level):
    """Times at which value rises through level, by linear interpolation between points."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if np.any(np.diff(time) < 0):
        raise PhaseNoiseError("time runs backwards in the waveform")
    below = value[:-1] < level
    above = value[1:] >= level
    index = np.nonzero(below & above)[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def periods_after(edges, start, count_min=16):
    edges = np.asarray(edges, dtype=float)
    edges = edges[edges >= start]
    if len(edges) < count_min + 1:
        raise PhaseNoiseError(f"{len(edges)} edges after {start:g} s, fewer than {count_min + 1}")
    return np.diff(edges)


def period_jitter(periods):
    """rms period jitter: the periods' deviation from a straight line through them, so that the
    loop's remaining drift is not counted."""
    periods = np.asarray(periods, dtype=float)
    if len(periods) < 16:
        raise PhaseNoiseError(f"{len(periods)} periods, fewer than 16")
    index = np.arange(len(periods))
    trend = np.polyval(np.polyfit(index, periods, 1), index)
    return float(np.sqrt(np.mean((periods - trend) ** 2)))


def phase_noise_from_periods(periods, segments=4):
    """Offsets and L in dBc/Hz from a period sequence: Welch's estimate of the period deviation,
    turned into phase by the first difference that links the two, S_x = S_T / (4 sin^2(pi f / f0))."""
    periods = np.asarray(periods, dtype=float)
    if len(periods) < 64:
        raise PhaseNoiseError(f"{len(periods)} periods, fewer than 64")
    mean = periods.mean()
    f0 = 1 / mean
    length = len(periods) // segments
    if length < 16:
        raise PhaseNoiseError(f"{len(periods)} periods give segments of {length}, fewer than 16")
    offsets, density = welch(periods - mean, fs=f0, window="hann", nperseg=length, noverlap=length // 2,
                             detrend="linear", scaling="density")
    keep = (offsets > 0) & (offsets < f0 / 2)
    offsets, density = offsets[keep], density[keep]
    phase = (2 * math.pi * f0) ** 2 * density / (4 * np.sin(math.pi * offsets / f0) ** 2)
    return offsets, 10 * np.log10(phase / 2)


def band_level(offsets, levels, low, high):
    """Power mean of L over the bins from low to high, in dBc/Hz."""
    offsets = np.asarray(offsets)
    levels = np.asarray(levels)
    inside = (offsets >= low) & (offsets <= high)
    if not inside.any():
        raise PhaseNoiseError(f"no bin from {low:g} Hz to {high:g} Hz")
    return float(10 * np.log10(np.mean(10 ** (levels[inside] / 10)))), int(inside.sum())


def jitter_post(folder, data="clk.data", start_name="jitter_start_s"):
    """period_jitter_ps of the jitter bench from CLK in its run folder."""
    folder = Path(folder)
    log = folder / "run.log" if (folder / "run.log").exists() else folder / "run.out"
    figures = read_figures(log)
    for name in (start_name, "supply"):
        if name not in figures:
            raise PhaseNoiseError(f"the jitter run printed no {name}")
    time, clock = read_waveform(folder / data)
    edges = rising_edges(time, clock, figures["supply"] / 2)
    periods = periods_after(edges, figures[start_name], 64)
    jitter = period_jitter(periods)
    return "\n".join([f"period_jitter_ps = {jitter * 1e12:.4f}",
                      f"jitter_periods = {len(periods)}",
                      f"jitter_mean_period_ns = {periods.mean() * 1e9:.5f}"])


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in ("pn", "jitter"):
        print("usage: python -m iguana_tick.analysis.phase_noise pn|jitter", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("phase_noise: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        print(post(folder) if argv[0] == "pn" else jitter_post(folder))
    except PhaseNoiseError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())


# long runs

LONG_BENCH = "noise_long"
PN_BENCH = "pn"
LONG_DIR_NAME = "phase_noise"
SEED = 1
SETTLED_AFTER_S = 1e-6
BANDS = ((700.0, 1500.0), (15e3, 45e3), (45e3, 105e3))
COST_GUARD_S_PER_US = 60


@dataclass(frozen=True)
class LongRun:
    mode: str
    folder: Path
    wall_s: float
    offsets: np.ndarray
    levels: np.ndarray
    periods: int
    length_s: float


def bench_text(bench, replacements):
    from .. import ROOT

    path = ROOT / "benches" / f"{bench}.sp"
    text = path.read_text()
    for old, new in replacements.items():
        if old not in text:
            raise PhaseNoiseError(f"benches/{bench}.sp has no line '{old}'")
        text = text.replace(old, new)
    if "$ROOT" in text:
        raise PhaseNoiseError(f"benches/{bench}.sp includes a file that was not given")
    return text


def own_deck(bench, condition, seed, replacements=None):
    """A bench with the kit, the cells, the bench parameters and the noise fits in place, run by the
    project's own runner with a fixed seed."""
    from .. import ROOT
    from ..sizing.simulate import header
    from .noise import cells_text

    includes = {
        ".include $ROOT/netlist/bench_params.spice": (ROOT / "netlist" / "bench_params.spice").read_text(),
        ".include $ROOT/benches/noise_fit.sp": FIT_FILE.read_text(),
    }
    text = bench_text(bench, {**includes, **(replacements or {})})
    title, _, body = text.partition("\n")
    return f"* {title}\n{header(condition)}\n.option seed={seed}\n{cells_text().rstrip()}\n{body}"


def long_replacements(open_loop, length_s, fmin_hz):
    return {
        ".param long_open=0 long_hold=3u long_stop=200u":
            f".param long_open={int(open_loop)} long_hold=3u long_stop={length_s:.6g}",
        ".param long_fmin=1k white_hold=1n": f".param long_fmin={fmin_hz:.6g} white_hold=1n",
    }


def analyse_long(mode, folder, wall_s, length_s):
    folder = Path(folder)
    figures = read_figures(folder / "run.out")
    for name in ("supply", "long_start_s"):
        if name not in figures:
            raise PhaseNoiseError(f"{folder}: the long run printed no {name}")
    time, clock = read_waveform(folder / "clk.data")
    edges = rising_edges(time, clock, figures["supply"] / 2)
    periods = periods_after(edges, figures["long_start_s"] + SETTLED_AFTER_S, 256)
    offsets, levels = phase_noise_from_periods(periods)
    return LongRun(mode, folder, wall_s, offsets, levels, len(periods), length_s)


def predicted_levels(result_sensitivity, fit, offsets, mode):
    return np.array([dbc(sum(result_sensitivity[mode][source] ** 2 * densities(fit, f)[source]
                             for source in SOURCES), f) for f in offsets])


def wall_seconds(folder):
    """Wall time of a run from its deck and log, which the runner writes at its start and end."""
    folder = Path(folder)
    try:
        return (folder / "run.out").stat().st_mtime - (folder / "run.sp").stat().st_mtime
    except FileNotFoundError:
        raise PhaseNoiseError(f"{folder} holds no run.sp and run.out") from None


def latest(directory, tag):
    folders = sorted(Path(directory).glob(f"[0-9][0-9][0-9][0-9][0-9]_{tag}"))
    if not folders:
        raise PhaseNoiseError(f"no run folder *_{tag} in {directory}")
    return folders[-1]


def run_all(length_s, workers=3, seed=SEED, reuse=False):
    """noise-fit's file, the pn bench and the two long runs at tt; returns what the report needs."""
    import time as clock

    from .. import ROOT
    from ..sizing.simulate import Condition, Runner, SimulationError
    from ..spec import SpecError, load_spec

    try:
        condition = Condition.of(load_spec().corner("tt"))
    except SpecError as error:
        raise PhaseNoiseError(str(error)) from None
    try:
        fit = read_fit_file()
    except NoiseError as error:
        raise PhaseNoiseError(str(error)) from None
    fmin_hz = max(100.0, 2 / length_s)
    directory = ROOT / "build" / LONG_DIR_NAME
    if reuse:
        pn_folder = latest(directory, "pn")
        quasi = quasi_static(read_figures(pn_folder / "run.out"), fit)
        runs = []
        for mode in MODES:
            folder = latest(directory, f"long_{mode}_{length_s * 1e6:g}us")
            runs.append(analyse_long(mode, folder, wall_seconds(folder), length_s))
        return fit, read_figures(pn_folder / "run.out"), quasi, runs, {"pn": (pn_folder, wall_seconds(pn_folder))}
    runner = Runner(directory, min(workers, 3))
    jobs = [("pn", own_deck(PN_BENCH, condition, seed))]
    for mode in MODES:
        jobs.append((f"long_{mode}_{length_s * 1e6:g}us",
                     own_deck(LONG_BENCH, condition, seed, long_replacements(mode == "open", length_s, fmin_hz))))
    folders = {}
    walls = {}

    def timed(job):
        tag, text = job
        folder = runner.folder(tag)
        folders[tag] = folder
        start = clock.monotonic()
        from ..sizing.simulate import run_deck
        try:
            figures = run_deck(text, folder, timeout=max(3600, COST_GUARD_S_PER_US * length_s * 1e6))
        except SimulationError as error:
            figures = error
        walls[tag] = clock.monotonic() - start
        return tag, figures

    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(runner.workers) as pool:
        outcomes = dict(pool.map(timed, jobs))
    failed = [f"{tag}: {value}" for tag, value in outcomes.items() if isinstance(value, Exception)]
    if failed:
        raise PhaseNoiseError("; ".join(failed))
    quasi = quasi_static(read_figures(folders["pn"] / "run.out"), fit)
    runs = [analyse_long(mode, folders[jobs[index + 1][0]], walls[jobs[index + 1][0]], length_s)
            for index, mode in enumerate(MODES)]
    return fit, read_figures(folders["pn"] / "run.out"), quasi, runs, {"pn": (folders["pn"], walls["pn"])}


# report

REPORT_FILE_NAME = "phase_noise.md"
PAPER_SIMULATED_DB = 4.0
PAPER_MEASURED_DB = 5.45


def report_text(fit, pn_figures, quasi, runs, pn_run, command):
    from .. import shown

    units = {"inv": ("INV1 input", "V2/Hz", "Hz/V"), "current": ("current into VOSC", "A2/Hz", "Hz/A"),
             "fraction": ("fraction of R_OSC", "1/Hz", "Hz"), "vref": ("VREF", "V2/Hz", "Hz/V")}
    lines = [f"Generated by `{command}` (src/iguana_tick/analysis/phase_noise.py) from benches/pn.sp, "
             "benches/noise_long.sp and benches/noise_fit.sp.", "", "# Phase noise", ""]
    lines += [
        "The block's phase noise at tt (3.3 V, 27 C, middle code 8, 32) is estimated quasi-statically and "
        "compared with long transients that carry the same noise sources. Each source density is the white "
        "and 1/f fit in benches/noise_fit.sp, written by `iguana-tick noise-fit` from the .noise runs of "
        "benches/noise_sources.sp. The pn bench steps a static offset at each source, loop closed and then "
        "with VCONT held at the closed loop's mean, and reads the frequency change. "
        "L(f_m) = S_f(f_m) / (2 f_m^2), where S_f is the single-sided frequency noise density, the sum of "
        "each sensitivity squared times its single-sided density.", ""]
    lines += ["## Sources at 1 kHz", "",
              "| Source | Density at 1 kHz | Unit | Open loop | Closed loop | Unit |", "|---|---|---|---|---|---|"]
    for source in SOURCES:
        name, density_unit, sens_unit = units[source]
        lines.append(f"| {name} | {quasi.density[source]:.4g} | {density_unit} | "
                     f"{quasi.sensitivity['open'][source]:.4g} | {quasi.sensitivity['closed'][source]:.4g} | {sens_unit} |")
    lines += ["", "| Source | Share open (%) | Share closed (%) |", "|---|---|---|"]
    for source in SOURCES:
        shares = [quasi.contribution[mode][source] / sum(quasi.contribution[mode].values()) * 100 for mode in MODES]
        lines.append(f"| {units[source][0]} | {shares[0]:.2f} | {shares[1]:.2f} |")
    lines += ["", "## Quasi-static phase noise", "",
              "| Quantity | Value |", "|---|---|",
              f"| L open at 1 kHz (dBc/Hz) | {quasi.l_open:.2f} |",
              f"| L closed at 1 kHz (dBc/Hz) | {quasi.l_closed:.2f} |",
              f"| Suppression at 1 kHz (dB) | {quasi.suppression:.2f} |",
              f"| Reference paper, simulated at low offsets (dB) | {PAPER_SIMULATED_DB:.2f} |",
              f"| Reference paper, measured at 1 kHz (dB) | {PAPER_MEASURED_DB:.2f} |",
              f"| Frequency closed (MHz) | {pn_figures['f_closed_mhz']:.4f} |",
              f"| Frequency with VCONT held (MHz) | {pn_figures['f_open_mhz']:.4f} |",
              f"| VCONT, closed loop mean (V) | {pn_figures['vcont_v']:.4f} |",
              f"| Largest window drift (%) | {pn_figures['settle_pct']:.4f} |", ""]
    lines += ["## Long runs", ""]
    lines.append("| Mode | Length (us) | Periods read | Band (kHz) | Bins | Long run (dBc/Hz) | Quasi-static (dBc/Hz) | Difference (dB) |")
    lines.append("|---|---|---|---|---|---|---|---|")
    for run in runs:
        predicted = predicted_levels(quasi.sensitivity, fit, run.offsets, run.mode)
        for low, high in BANDS:
            inside = (run.offsets >= low) & (run.offsets <= high)
            if not inside.any():
                lines.append(f"| {run.mode} | {run.length_s * 1e6:g} | {run.periods} | {low / 1e3:g} to {high / 1e3:g} "
                             "| 0 | not read, no bin | | |")
                continue
            measured, bins = band_level(run.offsets, run.levels, low, high)
            expected, _ = band_level(run.offsets, predicted, low, high)
            lines.append(f"| {run.mode} | {run.length_s * 1e6:g} | {run.periods} | {low / 1e3:g} to {high / 1e3:g} | "
                         f"{bins} | {measured:.2f} | {expected:.2f} | {measured - expected:+.2f} |")
    lines += ["", "## Runs", "", "| Run | Folder | Wall time (s) |", "|---|---|---|",
              f"| pn | {shown(pn_run[0])} | {pn_run[1]:.0f} |"]
    for run in runs:
        lines.append(f"| long, loop {run.mode} | {shown(run.folder)} | {run.wall_s:.0f} |")
    return "\n".join(lines) + "\n"


def write_report(length_s, workers=3, command=None, reuse=False):
    from .. import ROOT

    command = command or f"iguana-tick phase-noise --length {length_s:g}"
    fit, pn_figures, quasi, runs, pn_run = run_all(length_s, workers, reuse=reuse)
    path = ROOT / "reports" / REPORT_FILE_NAME
    path.write_text(report_text(fit, pn_figures, quasi, runs, pn_run["pn"], command))
    return path, quasi, runs
