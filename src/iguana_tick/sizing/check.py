import math
import re
from pathlib import Path

from ..design import MIN_LENGTH, MIN_WIDTH, RPPD_MIN, load
from ..spec import BODY_CURRENT_ROW, CLK_EDGE_ROW, CURRENT_ROW, OXIDE_ROW, SENSITIVITY_ROW
from .inverter import SPACE, point_of
from .oscillator import slope
from .loop import range_share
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
        self.tables = {}
        for header, rows in tables(text):
            self.tables.setdefault(header, rows)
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

    def table(self, header):
        """The rows of the table with this header, each as the first cell and the numbers after it."""
        if header not in self.tables:
            raise ReportError(f"the report has no table '{' | '.join(header)}'")
        return {row[0]: [number(cell, f"{row[0]} {name}") for cell, name in zip(row[1:], header[1:])]
                for row in self.tables[header]}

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
    if design.rc_osc is not None:
        problems += loop_problems(report, design, spec, targets)
        problems += dac_problems(report_text, design, spec, targets)
    return problems


DRIFT_COLUMNS = ("Corner", "Drift at cold (%)", "Drift at hot (%)")
LOOP_COLUMNS = ("Corner", "K_A slow", "K_A fast", "Gain slow", "Gain fast", "Static error (% of VDD)", "DC gain",
                "Integrator current (uA)")
RUN_COLUMNS = ("Run", "f (MHz)", "Duty", "VCONT (V)", "Offset (% of VDD)", "Current (uA)", "t_r (ns)", "t_f (ns)",
               "Drift (%)")


def loop_problems(report, design, spec, targets):
    """Steps 3, 4, 6 and 7 and the loop bench at the typical corner."""
    problems = []
    corners = {corner.name for corner in spec.corners}
    value = report.value

    # step 3
    if value("timing.c_att_ff") <= 0:
        problems.append(f"C_ATT is {value('timing.c_att_ff')} fF, not above zero")
    current_corner = spec.corner(spec.row(CURRENT_ROW).corners[0])
    kick = value("final.kick")
    current = kick * (2 - kick) * value("timing.c_tot_pf") * 1e-12 * current_corner.vdd * spec.frequency * 1e6
    if not close(value("timing.osc_current_ua"), current, 1e-3 * current):
        problems.append(f"the R_OSC path and kick draw {current:.3f} uA, not the report's {value('timing.osc_current_ua')}")
    if current > targets.osc_current * 1e6 + 1e-9:
        problems.append(f"the R_OSC path and kick draw {current:.3f} uA, more than {targets.osc_current * 1e6:g} uA")
    drift = report.table(DRIFT_COLUMNS)
    if set(drift) != corners:
        problems.append(f"the drift table covers {sorted(drift)}, not every corner")
    worst = max(abs(entry) for entries in drift.values() for entry in entries)
    if not close(value("timing.drift_max_pct"), worst, 1e-4):
        problems.append(f"the worst drift is given as {value('timing.drift_max_pct')}, the table's is {worst}")
    if worst > targets.drift_budget:
        problems.append(f"R_OSC and INV1 drift by {worst} %, more than the {targets.drift_budget:g} % budget")
    if design.rc_osc.fixed_units != round(value("timing.fixed_units")):
        problems.append(f"the design holds {design.rc_osc.fixed_units} fixed units, the report {value('timing.fixed_units')}")

    # step 4
    for key, bound in (("chain.driver_share_pct", targets.driver_share * 100), ("chain.kick_share_pct", targets.kick_share * 100),
                       ("chain.clk_edge_ns", targets.clk_margin * spec.limit(CLK_EDGE_ROW, "maximum"))):
        if value(key) > bound + 1e-9:
            problems.append(f"{key} is {value(key)}, more than {bound:g}")

    # step 6
    pole = value("loop.gain_max") / (2 * math.pi * value("loop.integration_ns") * 1e-9) / 1e3
    if not close(value("loop.pole_max_khz"), pole, 1e-3 * pole):
        problems.append(f"the pole at the highest gain is {pole:.3f} kHz, not the report's {value('loop.pole_max_khz')}")
    if pole > targets.pole_share * spec.frequency / 1e3:
        problems.append(f"the pole at the highest gain, {pole:.3f} kHz, is past {targets.pole_share:g} of f")
    rows = report.table(LOOP_COLUMNS)
    if set(rows) != corners:
        problems.append(f"the loop table covers {sorted(rows)}, not every corner")
    gains = [gain for entries in rows.values() for gain in entries[2:4]]
    for key, pick in (("loop.gain_min", min(gains)), ("loop.gain_max", max(gains))):
        if not close(value(key), pick, 1e-4):
            problems.append(f"{key} is {value(key)}, the table's is {pick}")
    errors = [entries[4] for entries in rows.values()]
    if not close(value("loop.static_error_max_pct"), max(errors), 1e-5):
        problems.append(f"the largest static error is given as {value('loop.static_error_max_pct')}, the table's is {max(errors)}")
    for name, entries in rows.items():
        if entries[4] > targets.static_error:
            problems.append(f"at {name} the static error is {entries[4]} % of VDD, more than {targets.static_error:g}")
    if design.ltv_integrator.r_intg_units != round(value("loop.r_intg_units")):
        problems.append(f"the design holds {design.ltv_integrator.r_intg_units} R_INTG units, the report {value('loop.r_intg_units')}")

    # step 7
    wanted = range_share(targets)
    period_share = value("range.share") * value("range.efficiency")
    if not close(value("range.period_share"), period_share, 2e-6):
        problems.append(f"the period's range step is {period_share:.6f}, not the report's {value('range.period_share')}")
    if abs(period_share / wanted - 1) > targets.range_tolerance:
        problems.append(f"a range step moves the period by {period_share:.6f}, more than "
                        f"{targets.range_tolerance:.0%} from {wanted:.6f}")
    if value("range.overlap_codes") < 2:
        problems.append(f"neighbouring range steps overlap by {value('range.overlap_codes')} fine codes, fewer than 2")
    bound = 0.9 + targets.phase_margin
    if value("range.reset_ratio") < bound:
        problems.append(f"the reset code keeps a phase ratio of {value('range.reset_ratio')}, below {bound:g}")
    reset_limit = spec.limit("C1_reset_frequency", "maximum")
    if value("range.reset_mhz_max") > reset_limit:
        problems.append(f"the model's reset frequency {value('range.reset_mhz_max')} MHz is past {reset_limit:g} MHz")
    if (design.codes.reset_range, design.codes.reset_trim) != (round(value("range.reset_range")), round(value("range.reset_trim"))):
        problems.append("the design's reset code is not the report's")

    # the loop bench at the typical corner
    runs = report.table(RUN_COLUMNS)
    needed = ("pred", "low_supply", "high_supply", "cold", "hot")
    if any(name not in runs for name in needed):
        problems.append(f"the loop bench table has no run {', '.join(name for name in needed if name not in runs)}")
        return problems
    low, high = spec.supply_range
    steps = (high - low) / 0.1
    b2 = abs(runs["high_supply"][0] - runs["low_supply"][0]) / runs["pred"][0] / steps * 100
    if not close(value("typical.b2_first_look_pct"), b2, 1e-3):
        problems.append(f"the first look at B2 is {b2:.4f} %/0.1 V from the runs, not the report's {value('typical.b2_first_look_pct')}")
    b3 = max(abs(runs[end][0] / runs["pred"][0] - 1) * 100 for end in ("cold", "hot"))
    if not close(value("typical.b3_first_look_pct"), b3, 1e-3):
        problems.append(f"the first look at B3 is {b3:.4f} % from the runs, not the report's {value('typical.b3_first_look_pct')}")
    if abs(value("reset.model_error_pct")) > 10:
        problems.append(f"the period model misses the reset code's transient by {value('reset.model_error_pct')} %, "
                        "more than 10 %")
    if not close(design.codes.range_share, value("reset.effective_share"), 2e-6):
        problems.append(f"the design's range step {design.codes.range_share} is not the effective "
                        f"{value('reset.effective_share')}")
    offset = max(abs(entries[3]) for entries in runs.values())
    if offset > targets.static_error:
        problems.append(f"mean VOSC lies {offset} % of VDD from VREF on the loop bench, more than {targets.static_error:g}")
    return problems


def check_files(report_path, design_path, spec, targets):
    path = Path(report_path)
    if not path.exists():
        raise ReportError(f"no sizing report {path}")
    return check(path.read_text(), design_path, spec, targets)


def dac_problems(report_text, design, spec, targets):
    """Step 8: the chosen unit is the first candidate whose DNL holds, its string stays within the
    DAC's share of B4, and the design file holds it."""
    from .dac import load_rules
    from .report import DAC_COLUMNS, STEP8_HEADING

    start = report_text.find(STEP8_HEADING)
    if start < 0:
        return ["the report has no step 8 section"]
    end = report_text.find("\n## ", start + len(STEP8_HEADING))
    section = report_text[start:end if end >= 0 else len(report_text)]
    found = {header: rows for header, rows in tables(section)}
    if DAC_COLUMNS not in found or ("Quantity", "Value", "Bound", "Basis") not in found:
        return ["the step 8 section lacks its candidate or quantity table"]
    rules = load_rules()
    quantities = {row[0]: number(row[1], row[0]) for row in found[("Quantity", "Value", "Bound", "Basis")]}
    for key in ("dac.unit_w_um", "dac.unit_l_um", "dac.segment_units", "dac.current_bound_ua", "dac.current_ua"):
        if key not in quantities:
            return [f"the step 8 section names no quantity '{key}'"]
    problems = []
    chosen = None
    for index, row in enumerate(found[DAC_COLUMNS]):
        width, length, _, _, sigma, largest, _, monotonic = (number(cell, f"step 8 {name}") for cell, name in
                                                             zip(row[:8], DAC_COLUMNS))
        held = monotonic == 1 and rules["sigmas"] * sigma <= rules["dnl_random"] and largest <= rules["dnl_random"]
        mark = row[9]
        if mark == "chosen":
            if chosen is not None:
                problems.append("step 8 marks two candidates as chosen")
            chosen = (width, length)
            if not held:
                problems.append(f"the chosen unit of {width:g} um keeps |DNL| at {rules['sigmas']:g} sigma "
                                f"({rules['sigmas'] * sigma:.4f} LSB) or its largest ({largest:.4f}) above {rules['dnl_random']:g}")
        elif held and chosen is None:
            problems.append(f"the {width:g} um unit holds its DNL and comes before the chosen one")
        elif mark != ("holds" if held else "fails"):
            problems.append(f"the {width:g} um unit is marked '{mark}'")
    if chosen is None:
        return problems + ["step 8 marks no candidate as chosen"]
    share = targets.dac * spec.limit(CURRENT_ROW, "maximum")
    if not close(quantities["dac.current_bound_ua"], share, 1e-3):
        problems.append(f"the DAC's current bound {quantities['dac.current_bound_ua']} uA is not its share of B4, {share:g} uA")
    if quantities["dac.current_ua"] > share + 1e-4:
        problems.append(f"the string draws {quantities['dac.current_ua']} uA, more than the DAC's share of B4 ({share:g} uA)")
    if chosen != (quantities["dac.unit_w_um"], quantities["dac.unit_l_um"]):
        problems.append("the chosen row and the quantities name different units")
    unit = design.trim_dac.unit if design.trim_dac else None
    if unit is None or (unit.w, unit.l) != chosen or design.trim_dac.segment_units != quantities["dac.segment_units"]:
        problems.append(f"the design file's trim_dac unit is not the report's {chosen[0]:g} x {chosen[1]:g} um")
    return problems
