import hashlib
import re
import subprocess
import time
from pathlib import Path

from .. import ROOT, markdown_table, shown
from ..design import DESIGN_FILE
from ..spec import CLK_EDGE_ROW, OXIDE_ROW
from .report import REPORT_FILE, RUN_NAMES
from .simulate import FIGURE

CONFIG = "signoff/iguana_tick.toml"
CORNERS = ("tt", "ss_cold", "ff_hot", "slow_rc", "fast_rc")
HEADING = "## Loop on the schematic"
SUMMARY = ("offset_max_pct", "settle_pct", "clk_edge_ns", "vosc_peak_v", "idd_max_ua", "tau_mid_ns", "range_pred",
           "trim_pred", "reach_ok", "trim_err_pct")


class LoopError(Exception):
    pass


def digest(path=DESIGN_FILE):
    """The design file's digest without its [trim_dac] and [trim] tables, which close the file and which
    the loop bench does not use: its VREF is a source."""
    text = Path(path).read_bytes()
    starts = [start for start in (text.find(b"\n[trim_dac]\n"), text.find(b"\n[trim]\n")) if start >= 0]
    if starts:
        text = text[:min(starts)].rstrip(b"\n") + b"\n"
    return hashlib.sha256(text).hexdigest()[:16]


def run_figures(run):
    return [f"f_{run}_mhz", f"duty_{run}", f"vcont_{run}_v", f"offset_{run}_pct", f"idd_{run}_ua", f"t_r_{run}_ns",
            f"t_f_{run}_ns", f"drift_{run}_pct"]


def figure_names():
    return list(SUMMARY) + [name for run in RUN_NAMES for name in run_figures(run)]


def read_log(path):
    """The loop bench's figures from one corner's ngspice log. A run whose clock never started prints
    nothing and is listed under 'dead'; every other figure must be there."""
    path = Path(path)
    if not path.exists():
        raise LoopError(f"no log {path}")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            found[match[1]] = float(match[2])
        elif re.match(r"^\s*(f_|duty_|vcont_|offset_|t_r_|t_f_|idd_|drift_)\w+\s*=", line):
            raise LoopError(f"{path}: the line '{line.strip()}' is not a figure")
    dead = [run for run in RUN_NAMES if f"f_{run}_mhz" not in found]
    if "mid" in dead:
        raise LoopError(f"{path} gives no figures for the middle code")
    missing = [name for name in SUMMARY if name not in found]
    missing += [name for run in RUN_NAMES if run not in dead for name in run_figures(run) if name not in found]
    if missing:
        raise LoopError(f"{path} has no {', '.join(missing[:5])}{' and more' if len(missing) > 5 else ''}")
    zero = [run for run in RUN_NAMES if run not in dead and not found[f"f_{run}_mhz"] > 0]
    if zero:
        raise LoopError(f"{path} gives no frequency for the run {', '.join(zero)}")
    found["dead"] = dead
    return found


def run(workers, out, corners=CORNERS, log=print):
    """The loop bench by signoff on the schematic at the corners, and each corner's figures or the
    LoopError that stopped it."""
    seconds, command = schematic_runs("loop", workers, out, corners, LoopError, log)
    return read_runs(out, corners), seconds, command


def schematic_runs(bench, workers, out, corners, error, log=None, config=CONFIG, samples=None):
    """`signoff sim` of a bench on the schematic at the corners into out, with its output and wall
    time kept there; the wall time and the command line. samples, when given, goes to --samples."""
    clock = time.monotonic()
    # the folder is named from the project's root, where signoff runs, so the report holds no path of
    # this machine
    folder = shown(out)
    command = ["signoff", "sim", config, bench, "--schematic", "--corner", ",".join(corners), "-j", str(workers),
               "--out", str(folder)]
    if samples is not None:
        command += ["--samples", str(samples)]
    if log:
        log(" ".join(command))
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise error("signoff is not on PATH") from None
    Path(out).mkdir(parents=True, exist_ok=True)
    (Path(out) / "signoff_sim.out").write_text(result.stdout + result.stderr)
    seconds = time.monotonic() - clock
    (Path(out) / "wall_seconds").write_text(f"{seconds:.1f}\n{' '.join(command)}\n")
    return seconds, " ".join(command)

def read_runs(out, corners=CORNERS):
    results = {}
    for corner in corners:
        try:
            results[corner] = read_log(Path(out) / "spec" / "loop" / corner / "run.log")
        except LoopError as error:
            results[corner] = error
    return results


def reread(out, corners=CORNERS):
    """The figures of an earlier run in out, with its wall time and command."""
    record = Path(out) / "wall_seconds"
    if not record.exists():
        raise LoopError(f"{out} holds no finished run of `iguana-tick loop`")
    seconds, command = record.read_text().split("\n", 1)
    return read_runs(out, corners), float(seconds), command.strip()


def section(spec, results, seconds, command, out, design_digest):
    oxide = spec.limit(OXIDE_ROW, "maximum")
    edge = spec.limit(CLK_EDGE_ROW, "maximum")
    reset_limit = spec.limit("C1_reset_frequency", "maximum")
    lines = [
        HEADING,
        "",
        f"`{command}` ran the loop bench on the schematic cells in {seconds:.0f} s of wall time, with the runs in "
        f"{out}, for the design of digest {design_digest}. Each corner runs the middle code, the code that the "
        "period model predicts for the target from the middle code's reading, the reset code, and the predicted "
        "code at the supply and temperature ends.",
        "",
    ]
    failed_corners = [name for name, value in results.items() if isinstance(value, Exception)]
    for name in failed_corners:
        lines += [f"The run at {name} gave no figures: {results[name]}", ""]
    good = {name: value for name, value in results.items() if not isinstance(value, Exception)}
    if good:
        lines += [
            markdown_table(("Corner", "Predicted code", "Reached", "f_pred (MHz)", "Trim error (%)", "f_reset (MHz)",
                    "Offset max (% of VDD)", "Settle (%)", "VOSC peak (V)", "CLK edge (ns)", "Current max (uA)"),
                   [(name, f"({value['range_pred']:.0f}, {value['trim_pred']:.0f})",
                     "yes" if value["reach_ok"] else "no", cell(value, "f_pred_mhz", 4), cell(value, "trim_err_pct", 4),
                     cell(value, "f_reset_mhz", 4), f"{value['offset_max_pct']:.5f}", f"{value['settle_pct']:.5f}",
                     f"{value['vosc_peak_v']:.4f}", f"{value['clk_edge_ns']:.4f}", f"{value['idd_max_ua']:.2f}")
                    for name, value in good.items()]),
            "",
            markdown_table(("Corner and run", "f (MHz)", "Duty", "VCONT (V)", "Offset (% of VDD)", "Current (uA)", "t_r (ns)",
                    "t_f (ns)", "Drift (%)"),
                   [(f"{name} {run}", f"{value[f'f_{run}_mhz']:.4f}", f"{value[f'duty_{run}']:.5f}",
                     f"{value[f'vcont_{run}_v']:.4f}", f"{value[f'offset_{run}_pct']:.5f}", f"{value[f'idd_{run}_ua']:.2f}",
                     f"{value[f't_r_{run}_ns']:.4f}", f"{value[f't_f_{run}_ns']:.4f}", f"{value[f'drift_{run}_pct']:.5f}")
                    if run not in value["dead"] else (f"{name} {run}", *["no clock"] * 8)
                    for name, value in good.items() for run in RUN_NAMES]),
            "",
        ]
        misses = [f"the run at {name} gave no figures" for name in failed_corners]
        for name, value in good.items():
            for run in value["dead"]:
                misses.append(f"the {run} run at {name} gave fewer than 25 CLK edges after three settling times")
            if not value["reach_ok"]:
                misses.append(f"no code of the model reaches the target at {name}")
            if "reset" not in value["dead"] and value["f_reset_mhz"] > reset_limit:
                misses.append(f"the reset code runs at {value['f_reset_mhz']:.4f} MHz at {name}, past {reset_limit:g} MHz")
            if value["vosc_peak_v"] > oxide:
                misses.append(f"VOSC peaks at {value['vosc_peak_v']:.4f} V at {name}, past {oxide:g} V")
            if value["clk_edge_ns"] > edge:
                misses.append(f"the CLK edge takes {value['clk_edge_ns']:.4f} ns at {name}, past {edge:g} ns")
            if value["settle_pct"] > 0.03:
                misses.append(f"a reading at {name} drifts by {value['settle_pct']:.4f} % across its window")
        lines += [("Misses on this run: " + "; ".join(misses) + ".") if misses else
                  "Every corner locked, reached the target with a predicted code, and kept the reset frequency, "
                  "VOSC's peak, the CLK edge and C2 within their limits on this run.", ""]
    return "\n".join(lines)


def cell(value, name, digits):
    return f"{value[name]:.{digits}f}" if name in value else "no clock"


def failed(results):
    """True when a corner gave no figures or a run of it never oscillated."""
    return any(isinstance(value, Exception) or value["dead"] for value in results.values())


def merge(report_text, text):
    """The report with its loop section replaced by text."""
    start = report_text.find(HEADING)
    if start < 0:
        return report_text.rstrip("\n") + "\n\n" + text.rstrip("\n") + "\n"
    end = report_text.find("\n## ", start + len(HEADING))
    rest = report_text[end:] if end >= 0 else "\n"
    return report_text[:start] + text.rstrip("\n") + "\n" + rest


def kept_section(report_path=REPORT_FILE, design_path=DESIGN_FILE):
    """The loop section of the report when it was run on the design file as it stands, else a line
    that says it was not."""
    path = Path(report_path)
    if path.exists():
        text = path.read_text()
        start = text.find(HEADING)
        if start >= 0 and f"digest {digest(design_path)}" in text[start:]:
            end = text.find("\n## ", start + len(HEADING))
            return text[start:end if end >= 0 else len(text)].rstrip("\n") + "\n"
    return (f"{HEADING}\n\nThe loop bench has not been run on this design by `iguana-tick loop` (`make loop`), "
            "so this report gives no loop figures at the five corners.\n")
