import math
from dataclasses import dataclass

from .. import ROOT, read_toml

TARGETS_FILE = ROOT / "design" / "targets.toml"


class TargetsError(Exception):
    pass


@dataclass(frozen=True)
class Targets:
    fine_span: float
    step_ratio: float
    control_headroom: float
    reach_margin: float
    delay_share_of_b2: float
    chain_and_driver: float
    integrator: float
    dac: float
    margin: float
    r_osc: float
    clk_load: float
    supply_step: float
    comp_route: float
    out_wiring: float
    seed: int
    trials: int
    refinements: int


FIELDS = {
    "fine_range": {"span": ("fine_span", 0.0, 1.0), "step_ratio": ("step_ratio", 1.0, 100.0)},
    "ltv": {"control_headroom": ("control_headroom", 0.0, 1.0), "reach_margin": ("reach_margin", 0.0, 0.2)},
    "budget": {
        "delay_share_of_b2": ("delay_share_of_b2", 0.0, 1.0),
        "chain_and_driver": ("chain_and_driver", 0.0, 1.0),
        "integrator": ("integrator", 0.0, 1.0),
        "dac": ("dac", 0.0, 1.0),
        "margin": ("margin", 0.0, 1.0),
        "r_osc": ("r_osc", 1.0, 1e9),
        "clk_load": ("clk_load", 0.0, 1e-9),
    },
    "benches": {"supply_step": ("supply_step", 1e-3, 1.0), "comp_route": ("comp_route", 0.0, 1e-12),
                "out_wiring": ("out_wiring", 0.0, 1e-12)},
    "search": {"seed": ("seed", 0, 2**31), "trials": ("trials", 1, 100000), "refinements": ("refinements", 0, 100000)},
}
WHOLE = {"seed", "trials", "refinements"}


def load_targets(path=TARGETS_FILE):
    data = read_toml(path, TargetsError, "sizing targets")
    values = {}
    for section, keys in FIELDS.items():
        table = data.get(section)
        if not isinstance(table, dict):
            raise TargetsError(f"{path}: missing table [{section}]")
        for key, (field, low, high) in keys.items():
            value = table.get(key)
            whole = field in WHOLE
            if isinstance(value, bool) or not isinstance(value, int if whole else (int, float)):
                raise TargetsError(f"{path}: [{section}] {key} must be a {'whole ' if whole else ''}number, got {value!r}")
            if not math.isfinite(value) or not low <= value <= high:
                raise TargetsError(f"{path}: [{section}] {key} = {value} lies outside {low} to {high}")
            values[field] = value if whole else float(value)
    return Targets(**values)
