import math
import os
import re
import subprocess
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .. import ROOT, kit_folder

BENCH_DIR = ROOT / "benches"
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
DIODE = {"tt": "dio_tt", "ss": "dio_ss", "ff": "dio_ff", "sf": "dio_tt", "fs": "dio_tt"}


class SimulationError(Exception):
    pass


def named_figures(text, where, required, prefixes, error):
    """Every `name = number` line of a log, where each of required must be; a line that starts as one of
    the bench's names (prefixes) without being a figure, or a value that is not finite, raises error."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            value = float(match[2])
            if not math.isfinite(value):
                raise error(f"{where}: {match[1]} is {value}")
            found[match[1]] = value
        elif prefixes.match(line):
            raise error(f"{where}: the line '{line.strip()}' is not a figure")
    missing = [name for name in required if name not in found]
    if missing:
        raise error(f"{where} printed no {', '.join(missing[:4])}{' and more' if len(missing) > 4 else ''}")
    return found


@dataclass(frozen=True)
class Condition:
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"

    @classmethod
    def of(cls, corner):
        return cls(corner.process, corner.vdd, corner.temp, corner.res, corner.cap)

    def label(self):
        return f"{self.process}_{self.vdd:g}V_{self.temp:g}C_{self.res}"


def kit_models():
    return kit_folder(SimulationError, "libs.tech", "ngspice", "models")


def header(condition):
    models = kit_models()
    return "\n".join([
        f".lib {models / 'cornerMOShv.lib'} mos_{condition.process}",
        f".lib {models / 'cornerRES.lib'} res_{condition.res}",
        f".lib {models / 'cornerCAP.lib'} cap_{condition.cap}",
        f".lib {models / 'cornerDIO.lib'} {DIODE[condition.process]}",
        f".temp {condition.temp:g}",
        f".param vdd={condition.vdd:g}",
    ])


def deck(bench, condition, cells, includes):
    """A bench of benches/ with the kit, the cells and its own includes in place of $ROOT's."""
    text = (BENCH_DIR / f"{bench}.sp").read_text()
    title, _, body = text.partition("\n")
    for name, content in includes.items():
        line = f".include $ROOT/netlist/{name}"
        if line not in body:
            raise SimulationError(f"benches/{bench}.sp has no line '{line}'")
        body = body.replace(line, content.rstrip("\n"))
    if "$ROOT" in body:
        raise SimulationError(f"benches/{bench}.sp includes a file that was not given")
    return f"* {title}\n{header(condition)}\n{cells.rstrip()}\n{body}"


def run_deck(text, directory, timeout=600):
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    # ngspice evaluates the models on several threads unless told otherwise, which is slower here
    spiceinit = (kit_models().parent / ".spiceinit").read_text()
    (directory / ".spiceinit").write_text(spiceinit + "\nset num_threads=1\n")
    (directory / "run.sp").write_text(text)
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=directory, capture_output=True, text=True,
                                env=environment, timeout=timeout, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise SimulationError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SimulationError(f"ngspice ran past {timeout} s in {directory}") from None
    log = result.stdout + result.stderr
    (directory / "run.out").write_text(log)
    failed = result.returncode != 0 or re.search(r"^\s*error", log, re.I | re.M) or " failed!" in log
    if failed:
        raise SimulationError(f"ngspice failed in {directory}")
    return {match[1]: float(match[2]) for match in map(FIGURE.match, log.splitlines()) if match}


class Runner:
    """Runs decks on a fixed number of workers, one ngspice thread each, in folders of its own."""

    def __init__(self, directory, workers):
        self.directory = Path(directory)
        self.workers = max(1, workers)
        self.count = 0
        self.lock = threading.Lock()

    def folder(self, tag):
        with self.lock:
            self.count += 1
            return self.directory / f"{self.count:05d}_{tag}"

    def map(self, jobs, timeout=600):
        """jobs: (tag, deck text); returns figures or the SimulationError of each, in order. timeout
        guards against a hung ngspice and is no limit of the run."""
        def one(job):
            tag, text = job
            try:
                return run_deck(text, self.folder(tag), timeout)
            except SimulationError as error:
                return error

        with ThreadPoolExecutor(self.workers) as pool:
            return list(pool.map(one, jobs))
