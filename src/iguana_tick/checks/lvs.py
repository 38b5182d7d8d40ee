import os
import subprocess
from pathlib import Path

from .. import ROOT

REPORT_DIR = ROOT / "build" / "lvs_own"


class LvsError(Exception):
    pass


def verdict(report):
    lines = [line.strip() for line in report.splitlines()]
    finals = [line for line in lines if line.startswith("Final result:")]
    if not finals:
        raise LvsError("netgen's report has no final result")
    if finals[-1] != "Final result: Circuits match uniquely.":
        return False, finals[-1]
    if "Property errors were found." in lines:
        return False, "circuits match, but device sizes differ"
    return True, "circuits match uniquely, with equal device sizes"


def compare(cell, layout_netlist, schematic, directory=REPORT_DIR):
    for path in (layout_netlist, schematic):
        if not Path(path).exists():
            raise LvsError(f"no netlist {path}")
    setup = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "netgen" / "ihp-sg13g2_setup.tcl"
    if not setup.exists():
        raise LvsError(f"no netgen setup {setup}")
    directory.mkdir(parents=True, exist_ok=True)
    report = directory / f"{cell}.report"
    report.unlink(missing_ok=True)
    result = subprocess.run(
        ["netgen", "-batch", "lvs", f"{Path(layout_netlist).resolve()} {cell}", f"{Path(schematic).resolve()} {cell}",
         str(setup), str(report.resolve())],
        cwd=directory, capture_output=True, text=True, stdin=subprocess.DEVNULL,
    )
    (directory / f"{cell}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not report.exists():
        raise LvsError(f"netgen failed on {cell}; see {directory / (cell + '.log')}")
    return verdict(report.read_text())
