import math
import re
from pathlib import Path

from ..design import MIN_LENGTH, MIN_WIDTH, RPPD_MIN, load
from ..spec import BODY_CURRENT_ROW, CURRENT_ROW, OXIDE_ROW, SENSITIVITY_ROW
from .inverter import SPACE, point_of
from .oscillator import slope
from .. import model
from .report import HEADER, verdict

# the kit minimum that each search variable's lower bound must equal
KIT_LOW = {
    "stack_n_w": MIN_WIDTH["nmos"], "stack_n_l": MIN_LENGTH["nmos"],
    "stack_p_w": MIN_WIDTH["pmos"], "stack_p_l": MIN_LENGTH["pmos"],
    "aux_p_w": MIN_WIDTH["pmos"], "aux_p_l": MIN_LENGTH["pmos"],
    "aux_n_w": MIN_WIDTH["nmos"], "aux_n_l": MIN_LENGTH["nmos"],
    "rp_length": RPPD_MIN, "rn_length": RPPD_MIN,
    "inv2_p_w": MIN_WIDTH["pmos"], "inv2_n_w": MIN_WIDTH["nmos"], "inv2_n_l": MIN_LENGTH["nmos"],
}
CORNER_COLUMNS = ("Corner", "t_r (ns)", "t_f (ns)", "VCONT (V)", "Static current (uA)", "Mean current (uA)",
                  "B2 share (%/0.1 V)", "B3 drift (%)", "t_r at top and VDD max (ns)")
REACH_COLUMNS = ("Corner", "LTV/VDD at low VCONT", "LTV/VDD at high VCONT", "LTV/VDD at VDD/2", "L1 span (V)",
                 "Body current (uA)")


class ReportError(Exception):
    pass


def tables(text):
    """Every markdown table of the text as (header, rows)."""
    found, current = [], None
    for line in text.splitlines():
        if line.startswith("|"):
            cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
            if current is None:
                current = (tuple(cells), [])
                found.append(current)
            elif not all(re.fullmatch(r"-+", cell) for cell in cells):
                if len(cells) != len(current[0]):
                    raise ReportError(f"a row of the table '{' | '.join(current[0])}' has {len(cells)} cells")
                current[1].append(cells)
        else:
            current = None
    return found


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{where}: '{text}' is not finite")
    return value


class Report:
    def __init__(self, text):
        if not text.startswith(HEADER):
            raise ReportError("the report does not begin with the line that says it is generated")
        self.quantities, self.corners, self.reach, self.bounds, self.terms = {}, {}, {}, {}, {}
        for header, rows in tables(text):
            if header[:2] == ("Quantity", "Value"):
                for row in rows:
                    self.quantities[row[0]] = row
            elif header == CORNER_COLUMNS:
                self.corners = {row[0]: [number(cell, f"{row[0]} {name}") for cell, name in zip(row[1:], header[1:])]
                                for row in rows}
            elif header == REACH_COLUMNS:
                self.reach = {row[0]: [number(cell, f"{row[0]} {name}") for cell, name in zip(row[1:], header[1:])]
                              for row in rows}
            elif header == ("Variable", "Low", "High", "Chosen"):
                self.bounds = {row[0]: [number(cell, f"bound {row[0]}") for cell in row[1:]] for row in rows}
            elif header == ("Term", "Current (uA)", "Basis"):
                self.terms = {row[0]: number(row[1], f"term {row[0]}") for row in rows}
        for name, part in (("corner", self.corners), ("reach", self.reach), ("bounds", self.bounds),
                           ("current terms", self.terms)):
            if not part:
                raise ReportError(f"the report has no {name} table")

    def value(self, key):
        if key not in self.quantities:
            raise ReportError(f"the report names no quantity '{key}'")
        return number(self.quantities[key][1], key)

    def word(self, key):
        if key not in self.quantities:
            raise ReportError(f"the report names no quantity '{key}'")
        return self.quantities[key][3]


def close(a, b, tolerance):
    return abs(a - b) <= tolerance


def check(report_text, design_path, spec, targets):
    """The problems found, each a sentence; an empty list when every bound that the report names holds."""
    report = Report(report_text)
    design = load(design_path)
    problems = []

    # step 1
    vdd_high = spec.supply_range[1]
    oxide = spec.limit(OXIDE_ROW, "maximum")
    tau = report.value("final.tau_ns") * 1e-9
    rise_high = report.value("final.rise_delay_high_ns") * 1e-9
    top, low, kick = report.value("final.ratio_top"), report.value("final.ratio_low"), report.value("final.kick")
    bound = oxide / vdd_high - 1 + (1 - top) * math.exp(-rise_high / tau)
    if not close(report.value("final.kick_bound"), bound, 1e-4):
        problems.append(f"the kick bound {report.value('final.kick_bound')} is not R1's {bound:.5f}")
    if kick > bound + 1e-5:
        problems.append(f"the kick {kick} exceeds R1's bound {bound:.5f}")
    # the kick may take a longer t_r than the verification measured, which only lowers it
    longest = max(values[7] for values in report.corners.values())
    if rise_high * 1e9 < longest - 1e-3:
        problems.append(f"the kick took t_r = {rise_high * 1e9:.4f} ns, the longest measured is {longest} ns")
    measured = oxide / vdd_high - 1 + (1 - top) * math.exp(-longest * 1e-9 / tau)
    if kick > measured + 1e-5:
        problems.append(f"the kick {kick} exceeds R1's bound {measured:.5f} at the longest measured t_r")
    ratio = slope(top, kick) / slope(low, kick)
    if ratio > targets.step_ratio + 1e-4:
        problems.append(f"the step ratio {ratio:.4f} exceeds {targets.step_ratio}")
    span = model.g(top, kick) / model.g(low, kick) - 1
    if not close(span, targets.fine_span, 1e-3):
        problems.append(f"the fine span {span:.4f} is not the target {targets.fine_span}")
    for key, value in (("kick", design.oscillator.kick), ("ratio_top", design.oscillator.ratio_top),
                       ("ratio_low", design.oscillator.ratio_low), ("ratio_mid", design.oscillator.ratio_mid)):
        if not close(report.value(f"final.{key}"), value, 2e-5):
            problems.append(f"the design's {key} {value} is not the report's {report.value(f'final.{key}')}")
    if not close(tau, design.oscillator.tau, 1e-12):
        problems.append(f"the design's tau {design.oscillator.tau} is not the report's {tau}")

    # step 2
    need_top, need_low = top + targets.reach_margin, low - targets.reach_margin
    body_limit = spec.limit(BODY_CURRENT_ROW, "maximum")
    for name, values in report.reach.items():
        if values[0] < need_top - 1e-5:
            problems.append(f"at {name} the LTV reaches {values[0]} of VDD, below the {need_top:.5f} needed")
        if values[1] > need_low + 1e-5:
            problems.append(f"at {name} the LTV comes down to {values[1]} of VDD, above the {need_low:.5f} needed")
        if values[4] > body_limit:
            problems.append(f"at {name} NM2's body current {values[4]} uA exceeds {BODY_CURRENT_ROW}'s {body_limit} uA")
    if set(report.reach) != {corner.name for corner in spec.corners}:
        problems.append(f"the reach table covers {sorted(report.reach)}, not every corner")

    # step 5: bounds of the search
    chosen = point_of(design.ltv_inverter, design.chain_inverter)
    if set(report.bounds) != {bound.name for bound in SPACE}:
        problems.append(f"the bounds table names {sorted(report.bounds)}, the search {[bound.name for bound in SPACE]}")
    for name, (low_bound, high_bound, value) in report.bounds.items():
        if name in KIT_LOW and not close(low_bound, KIT_LOW[name], 1e-9):
            problems.append(f"the lower bound of {name} is {low_bound}, the kit's minimum is {KIT_LOW[name]}")
        if not low_bound < high_bound:
            problems.append(f"the bounds of {name} run from {low_bound} to {high_bound}")
        if not low_bound - 1e-9 <= value <= high_bound + 1e-9:
            problems.append(f"{name} = {value} lies outside its bounds {low_bound} to {high_bound}")
        if name in chosen and not close(value, chosen[name], 1e-6):
            problems.append(f"the report chose {name} = {value}, the design holds {chosen[name]}")

    # step 5: the choice
    if report.value("chosen_cost") > report.value("least_cost") + 1e-6:
        problems.append(f"the chosen candidate costs {report.value('chosen_cost')}, the least feasible cost is "
                        f"{report.value('least_cost')}")

    # step 5: current and share
    limit = spec.limit(CURRENT_ROW, "maximum")
    allowance = limit - sum(value for name, value in report.terms.items() if name != "INV1 allowance")
    if not close(report.terms.get("INV1 allowance", math.nan), allowance, 2e-3):
        problems.append(f"INV1's allowance is not {limit:g} uA less the other terms ({allowance:.3f} uA)")
    current_corner = spec.row(CURRENT_ROW).corners[0]
    if current_corner not in report.corners:
        problems.append(f"the corner table has no {current_corner}")
    else:
        mean = report.corners[current_corner][4]
        if not close(report.value("inv1_mean_current_ua"), mean, 1e-3):
            problems.append(f"the mean current {report.value('inv1_mean_current_ua')} uA is not {current_corner}'s {mean} uA")
        if report.word("inv1_mean_current_ua") != verdict(mean, allowance):
            problems.append(f"the mean current is marked '{report.word('inv1_mean_current_ua')}' against {allowance:.3f} uA")
    worst = max(values[5] for values in report.corners.values())
    budget = targets.delay_share_of_b2 * spec.limit(SENSITIVITY_ROW, "maximum")
    if not close(report.value("worst_share_b2_pct"), worst, 1e-4):
        problems.append(f"the worst share is given as {report.value('worst_share_b2_pct')}, the corners' largest is {worst}")
    if report.word("worst_share_b2_pct") != verdict(worst, budget):
        problems.append(f"the worst share is marked '{report.word('worst_share_b2_pct')}' against {budget:g}")
    return problems


def check_files(report_path, design_path, spec, targets):
    path = Path(report_path)
    if not path.exists():
        raise ReportError(f"no sizing report {path}")
    return check(path.read_text(), design_path, spec, targets)
