import math
from dataclasses import dataclass

from .. import ROOT, read_toml
from ..design import DesignError, _mos, _plate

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
    osc_width: float
    range_low: float
    range_high: float
    range_bits: int
    rhigh_width: float
    drift_budget: float
    vosc_wiring: float
    gate_cap: float
    hidden_share: float
    driver_share: float
    kick_share: float
    finger_width: float
    clk_margin: float
    clk_taper: float
    gate_share_b2: float
    gate_share_b3: float
    r_intg_ratio: float
    r_ref_ratio: float
    intg_unit_w: float
    intg_unit_l: float
    loop_settle: float
    pole_share: float
    static_error: float
    phase_margin: float
    calibration_tolerance: float
    calibration_passes: int
    osc_current: float
    trim_bits: int
    range_passes: int
    range_tolerance: float
    tilt_allowance: float
    tilt_width: float
    gate_evenness: float
    range_width: float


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
    "timing": {
        "osc_width": ("osc_width", 0.5, 20.0), "range_low": ("range_low", 0.1, 1.0), "range_high": ("range_high", 1.0, 10.0),
        "range_bits": ("range_bits", 1, 8), "rhigh_width": ("rhigh_width", 0.5, 20.0),
        "drift_budget": ("drift_budget", 0.0, 100.0), "vosc_wiring": ("vosc_wiring", 0.0, 1e-12),
        "gate_cap": ("gate_cap", 0.0, 1e-13), "hidden_share": ("hidden_share", 0.0, 0.9),
        "calibration_tolerance": ("calibration_tolerance", 0.0, 0.1),
        "calibration_passes": ("calibration_passes", 1, 10), "osc_current": ("osc_current", 1e-7, 1e-3),
    },
    "chain": {
        "driver_share": ("driver_share", 0.0, 0.1), "kick_share": ("kick_share", 0.0, 0.1),
        "finger_width": ("finger_width", 0.3, 100.0), "clk_margin": ("clk_margin", 0.0, 1.0),
        "clk_taper": ("clk_taper", 1.0, 20.0),
    },
    "range": {"gate_share_b2": ("gate_share_b2", 0.0, 1.0), "gate_share_b3": ("gate_share_b3", 0.0, 1.0),
              "phase_margin": ("phase_margin", 0.0, 0.1), "trim_bits": ("trim_bits", 1, 10),
              "range_passes": ("range_passes", 1, 10), "range_tolerance": ("range_tolerance", 0.0, 0.5),
              "gate_evenness": ("gate_evenness", 0.0, 1.0), "range_width": ("range_width", 0.5, 20.0)},
    "tilt": {"allowance": ("tilt_allowance", 0.0, 1.0), "width": ("tilt_width", 0.3, 10.0)},
    "loop": {
        "r_intg_ratio": ("r_intg_ratio", 1.0, 1000.0), "r_ref_ratio": ("r_ref_ratio", 0.01, 10.0),
        "intg_unit_w": ("intg_unit_w", 0.5, 10.0), "intg_unit_l": ("intg_unit_l", 0.5, 500.0),
        "loop_settle": ("loop_settle", 1e-9, 1e-3), "pole_share": ("pole_share", 0.0, 1.0),
        "static_error": ("static_error", 0.0, 1.0),
    },
}
WHOLE = {"seed", "trials", "refinements", "range_bits", "calibration_passes", "trim_bits", "range_passes"}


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


AMPLIFIER = {"bias_p": "pmos", "bias_n": "nmos", "tail": "nmos", "pair": "nmos", "mirror": "pmos", "output_p": "pmos",
             "output_n": "nmos"}


def load_amplifier(path=TARGETS_FILE):
    """The integrator's amplifier, which this table sets and no step searches: its devices and its
    compensation plate."""
    data = read_toml(path, TargetsError, "sizing targets")
    if not isinstance(data.get("amplifier"), dict):
        raise TargetsError(f"{path}: missing table [amplifier]")
    try:
        table = data["amplifier"]
        sizes = {key: _mos(table, key, "amplifier", kind) for key, kind in AMPLIFIER.items()}
        sizes["c_comp"] = _plate(table, "c_comp", "amplifier")
    except DesignError as error:
        raise TargetsError(f"{path}: {error}") from None
    return sizes
