import os
import re
import subprocess
from pathlib import Path

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


def kit():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    return Path(root) / "ihp-sg13g2"


def header(process, vdd, temp):
    models = kit() / "libs.tech" / "ngspice" / "models"
    return "\n".join([
        f".lib {models / 'cornerMOShv.lib'} mos_{process}",
        f".lib {models / 'cornerRES.lib'} res_typ",
        f".lib {models / 'cornerCAP.lib'} cap_typ",
        f".lib {models / 'cornerDIO.lib'} dio_tt",
        f".temp {temp}",
        f".param vdd={vdd}",
    ])


def run_plain(directory, deck_text):
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    (directory / "run.sp").write_text(deck_text)
    result = subprocess.run(
        ["ngspice", "-b", "run.sp"], cwd=directory, capture_output=True, text=True,
        env=dict(os.environ, PDK="ihp-sg13g2"),
    )
    log = result.stdout + result.stderr
    (directory / "run.out").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*error", log, re.I | re.M):
        raise RuntimeError(f"ngspice failed in {directory}:\n{log[-2000:]}")
    return {match[1]: float(match[2]) for match in map(FIGURE.match, log.splitlines()) if match}


def run(directory, bench_text, cells_text, process="tt", vdd=3.3, temp=27):
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    spiceinit = (kit() / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    (directory / ".spiceinit").write_text(spiceinit + "\nset num_threads=1\n")
    (directory / "cells.spice").write_text(cells_text)
    title, _, body = bench_text.partition("\n")
    body = body.replace("$ROOT", str(Path(__file__).resolve().parents[1]))
    return run_plain(directory, f"* {title}\n{header(process, vdd, temp)}\n.include cells.spice\n{body}")
