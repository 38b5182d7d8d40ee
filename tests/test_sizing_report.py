import re

import pytest

from iguana_tick.cli import main
from iguana_tick.design import DESIGN_FILE
from iguana_tick.sizing.check import Report, ReportError, check, check_files
from iguana_tick.sizing.report import REPORT_FILE
from iguana_tick.sizing.targets import TARGETS_FILE, load_targets
from iguana_tick.spec import load_spec

SPEC = load_spec()
TARGETS = load_targets()


def committed():
    return REPORT_FILE.read_text()


def problems(text, design=DESIGN_FILE, targets=TARGETS):
    return check(text, design, SPEC, targets)


def set_quantity(text, key, value):
    pattern = rf"^(\| {re.escape(key)} \| )[^|]+( \|)"
    assert re.search(pattern, text, re.M), key
    return re.sub(pattern, rf"\g<1>{value}\g<2>", text, count=1, flags=re.M)


def quantity(text, key):
    return float(re.search(rf"^\| {re.escape(key)} \| ([^|]+) \|", text, re.M)[1])


DELAYS = "| Corner | t_r (ns)"
REACH = "| Corner | LTV/VDD at low VCONT"


def rows_of(text, header):
    """The rows of the table whose header line starts with header, as (line, cells)."""
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith(header))
    rows = []
    for line in lines[start + 2:]:
        if not line.startswith("|"):
            break
        rows.append((line, [cell.strip() for cell in line.strip("|").split("|")]))
    return rows


def set_cell(text, header, corner, column, value):
    for line, cells in rows_of(text, header):
        if cells[0] == corner:
            cells[column] = value
            return text.replace(line, "| " + " | ".join(cells) + " |", 1)
    raise AssertionError(corner)


def test_committed_report_holds_every_bound():
    assert problems(committed()) == []


def test_check_command_passes_on_the_committed_files(capsys):
    assert main(["check-sizing"]) == 0
    assert "every bound holds" in capsys.readouterr().out


def test_missing_report_fails(tmp_path, capsys):
    with pytest.raises(ReportError, match="no sizing report"):
        check_files(tmp_path / "absent.md", DESIGN_FILE, SPEC, TARGETS)
    assert main(["check-sizing", "--report", str(tmp_path / "absent.md")]) == 2


def test_report_without_its_generated_line_fails():
    with pytest.raises(ReportError, match="generated"):
        Report(committed().split("\n", 1)[1])


def test_garbled_number_fails():
    with pytest.raises(ReportError, match="not a number"):
        problems(set_quantity(committed(), "final.kick", "0.3x"))


def test_table_row_with_a_missing_cell_fails():
    line, cells = rows_of(committed(), DELAYS)[0]
    with pytest.raises(ReportError, match="cells"):
        Report(committed().replace(line, "| " + " | ".join(cells[:-1]) + " |", 1))


def test_missing_table_fails():
    text = "\n".join(line for line in committed().splitlines() if not line.startswith("| stack_"))
    text = text.replace("| Variable | Low | High | Chosen |\n|---|---|---|---|\n", "")
    with pytest.raises(ReportError, match="no bounds table"):
        Report(text)


def test_kick_just_past_its_bound_is_caught():
    text = committed()
    bound = quantity(text, "final.kick_bound")
    assert problems(set_quantity(text, "final.kick", f"{bound:.5f}")) == []
    assert any("exceeds R1" in problem for problem in problems(set_quantity(text, "final.kick", f"{bound + 1e-4:.5f}")))


def test_kick_bound_that_is_not_r1_is_caught():
    text = committed()
    bound = quantity(text, "final.kick_bound")
    found = problems(set_quantity(text, "final.kick_bound", f"{bound + 0.01:.5f}"))
    assert any("is not R1" in problem for problem in found)


def test_rise_delay_shorter_than_the_longest_is_caught():
    text = committed()
    values = sorted(float(cells[8]) for _, cells in rows_of(text, DELAYS))
    found = problems(set_quantity(text, "final.rise_delay_high_ns", f"{values[-2]:.4f}"))
    assert any("longest measured" in problem for problem in found)
    assert not any("longest measured" in problem for problem in
                   problems(set_quantity(text, "final.rise_delay_high_ns", f"{values[-1] + 0.5:.4f}"))
                   if "kick bound" not in problem)


def test_longest_delay_is_picked_in_either_order(tmp_path):
    text = committed()
    rows = rows_of(text, DELAYS)
    longest = max(rows, key=lambda row: float(row[1][8]))
    shortest = min(rows, key=lambda row: float(row[1][8]))
    swapped = text.replace(longest[0], "@@").replace(shortest[0], longest[0]).replace("@@", shortest[0])
    assert problems(swapped) == []


@pytest.mark.parametrize("order", ["as written", "reversed"])
def test_worst_values_are_picked_in_either_order_of_the_corners(order):
    text = committed()
    rows = [line for line, _ in rows_of(text, DELAYS)]
    if order == "reversed":
        block = "\n".join(rows)
        text = text.replace(block, "\n".join(reversed(rows)))
    assert problems(text) == []


def test_worst_share_that_is_not_the_largest_is_caught():
    text = committed()
    rows = [cells for _, cells in rows_of(text, DELAYS)]
    shares = sorted(float(cells[6]) for cells in rows)
    low_corner = next(cells[0] for cells in rows if float(cells[6]) == shares[0])
    raised = set_cell(text, DELAYS, low_corner, 6, f"{shares[-1] + 0.01:.4f}")
    assert any("corners' largest" in problem for problem in problems(raised))


@pytest.mark.parametrize("step, verdict", [(-1e-4, "met"), (1e-4, "not met")])
def test_share_verdict_just_past_the_budget_is_caught(step, verdict):
    budget = TARGETS.delay_share_of_b2 * SPEC.limit("B2_supply_sensitivity", "maximum")
    text = committed()
    for _, cells in rows_of(text, DELAYS):
        text = set_cell(text, DELAYS, cells[0], 6, f"{budget + step:.4f}")
    text = set_quantity(text, "worst_share_b2_pct", f"{budget + step:.4f}")
    line = re.search(r"^\| worst_share_b2_pct \|.*$", text, re.M)[0]
    right = line.rsplit("|", 2)[0] + f"| {verdict} |"
    wrong = line.rsplit("|", 2)[0] + f"| {'not met' if verdict == 'met' else 'met'} |"
    assert not any("worst share" in problem for problem in problems(text.replace(line, right)))
    assert any("worst share is marked" in problem for problem in problems(text.replace(line, wrong)))


@pytest.mark.parametrize("column, side", [(1, "top"), (2, "low")])
def test_reach_just_past_the_need_is_caught(column, side):
    text = committed()
    top, low = quantity(text, "final.ratio_top"), quantity(text, "final.ratio_low")
    need = top + TARGETS.reach_margin if side == "top" else low - TARGETS.reach_margin
    step = 1e-4 if side == "top" else -1e-4
    edited = set_cell(text, REACH, "ss_cold", column, f"{need + step:.6f}")
    assert not any("ss_cold" in problem for problem in problems(edited))
    edited = set_cell(text, REACH, "ss_cold", column, f"{need - step:.6f}")
    assert any("at ss_cold the LTV" in problem for problem in problems(edited))


def test_body_current_just_past_c3_is_caught():
    limit = SPEC.limit("C3_body_current", "maximum")
    text = committed()
    assert not any("body current" in problem for problem in problems(set_cell(text, REACH, "ff_hot", 5, f"{limit:.6f}")))
    found = problems(set_cell(text, REACH, "ff_hot", 5, f"{limit + 1e-6:.6f}"))
    assert any("body current" in problem for problem in found)


def set_bound(text, name, low=None, high=None, chosen=None):
    line = re.search(rf"^\| {name} \| .*$", text, re.M)[0]
    cells = [cell.strip() for cell in line.strip("|").split("|")]
    for index, value in ((1, low), (2, high), (3, chosen)):
        if value is not None:
            cells[index] = value
    return text.replace(line, "| " + " | ".join(cells) + " |", 1)


def test_bound_below_the_kit_minimum_is_caught():
    found = problems(set_bound(committed(), "stack_n_l", low="0.44"))
    assert any("kit's minimum" in problem for problem in found)


def test_swapped_bounds_are_caught():
    line = re.search(r"^\| aux_p_w \| .*$", committed(), re.M)[0]
    cells = [cell.strip() for cell in line.strip("|").split("|")]
    found = problems(set_bound(committed(), "aux_p_w", low=cells[2], high=cells[1]))
    assert any("run from" in problem for problem in found)


def test_chosen_value_unlike_the_design_is_caught():
    line = re.search(r"^\| inv2_p_w \| .*$", committed(), re.M)[0]
    chosen = float(line.strip("|").split("|")[3])
    found = problems(set_bound(committed(), "inv2_p_w", chosen=f"{chosen + 0.01:g}"))
    assert any("the design holds" in problem for problem in found)


def test_allowance_unlike_its_terms_is_caught():
    text = committed()
    line = re.search(r"^\| CLK load \| ([^|]+) \|.*$", text, re.M)
    found = problems(text.replace(line[0], line[0].replace(line[1].strip(), f"{float(line[1]) + 1:.3f}"), 1))
    assert any("allowance" in problem for problem in found)


def test_design_unlike_the_report_is_caught(tmp_path):
    path = tmp_path / "design.toml"
    text = DESIGN_FILE.read_text()
    kick = float(re.search(r"^kick = (.*)$", text, re.M)[1])
    # the first kick line is the oscillator's, the later one names the C_OSC driver of rc_osc
    path.write_text(re.sub(r"^kick = .*$", f"kick = {kick - 0.001:.6g}", text, count=1, flags=re.M))
    assert any("design's kick" in problem for problem in problems(committed(), design=path))


def test_chosen_candidate_just_past_the_least_cost_is_caught():
    text = committed()
    least = quantity(text, "least_cost")
    assert not any("least feasible cost" in problem for problem in problems(set_quantity(text, "chosen_cost", f"{least:.6f}")))
    found = problems(set_quantity(text, "chosen_cost", f"{least + 1e-5:.6f}"))
    assert any("least feasible cost" in problem for problem in found)


LOOP = "| Corner | K_A slow |"
RUNS = "| Run | f (MHz) |"


def test_c_att_at_zero_is_caught():
    text = committed()
    assert not any("C_ATT" in problem for problem in problems(set_quantity(text, "timing.c_att_ff", "0.01")))
    assert any("C_ATT" in problem for problem in problems(set_quantity(text, "timing.c_att_ff", "0.00")))


def test_osc_current_past_its_share_is_caught():
    text = committed()
    current, total = quantity(text, "timing.osc_current_ua"), quantity(text, "timing.c_tot_pf")
    limit = TARGETS.osc_current * 1e6
    past = total * (limit + 0.01) / current
    edited = set_quantity(set_quantity(text, "timing.c_tot_pf", f"{past:.5f}"), "timing.osc_current_ua",
                          f"{current * past / total:.3f}")
    assert any("more than" in problem and "kick" in problem for problem in problems(edited))
    # a current that is not the capacitance's is caught as well
    assert any("not the report's" in problem for problem in problems(set_quantity(text, "timing.osc_current_ua",
                                                                                  f"{current * 2:.3f}")))


@pytest.mark.parametrize("key, bound", [("chain.driver_share_pct", TARGETS.driver_share * 100),
                                        ("chain.kick_share_pct", TARGETS.kick_share * 100)])
def test_driver_shares_just_past_their_bounds_are_caught(key, bound):
    text = committed()
    assert not any(key in problem for problem in problems(set_quantity(text, key, f"{bound:.4f}")))
    assert any(key in problem for problem in problems(set_quantity(text, key, f"{bound + 1e-4:.4f}")))


def test_pole_past_a_twentieth_of_f_is_caught():
    text = committed()
    integration = quantity(text, "loop.integration_ns") * 1e-9
    gain = 2 * 3.141592653589793 * integration * TARGETS.pole_share * SPEC.frequency * 1.001
    edited = set_quantity(text, "loop.gain_max", f"{gain:.4f}")
    found = problems(edited)
    assert any("is past" in problem for problem in found)
    assert any("loop.gain_max" in problem for problem in found)


def test_static_error_just_past_its_limit_is_caught():
    text = committed()
    edited = set_cell(text, LOOP, "ff_hot", 5, f"{TARGETS.static_error + 1e-5:.5f}")
    edited = set_quantity(edited, "loop.static_error_max_pct", f"{TARGETS.static_error + 1e-5:.5f}")
    assert any("at ff_hot the static error" in problem for problem in problems(edited))
    edited = set_cell(text, LOOP, "ff_hot", 5, f"{TARGETS.static_error:.5f}")
    edited = set_quantity(edited, "loop.static_error_max_pct", f"{TARGETS.static_error:.5f}")
    assert not any("static error" in problem for problem in problems(edited))


@pytest.mark.parametrize("first, second", [("tt", "ss_cold"), ("ss_cold", "tt")])
def test_largest_static_error_is_picked_in_either_order(first, second):
    text = set_cell(set_cell(committed(), LOOP, first, 5, "0.02000"), LOOP, second, 5, "0.03000")
    for name in ("ff_hot", "sf", "fs", "slow_rc", "fast_rc", "tt", "ss_cold"):
        if name not in (first, second):
            text = set_cell(text, LOOP, name, 6, "0.00100")
    assert not any("largest static error" in problem for problem in problems(set_quantity(text, "loop.static_error_max_pct", "0.03000")))
    assert any("largest static error" in problem for problem in problems(set_quantity(text, "loop.static_error_max_pct", "0.02000")))


@pytest.mark.parametrize("value, caught", [("2.00", False), ("1.99", True)])
def test_overlap_of_two_codes_is_the_limit(value, caught):
    found = problems(set_quantity(committed(), "range.overlap_codes", value))
    assert any("overlap" in problem for problem in found) == caught


def test_reset_ratio_just_below_c1_with_its_margin_is_caught():
    bound = 0.9 + TARGETS.phase_margin
    text = committed()
    assert not any("phase ratio" in problem for problem in problems(set_quantity(text, "range.reset_ratio", f"{bound:.5f}")))
    assert any("phase ratio" in problem for problem in problems(set_quantity(text, "range.reset_ratio", f"{bound - 1e-5:.5f}")))


def test_first_look_at_b2_unlike_its_runs_is_caught():
    text = committed()
    runs = dict((cells[0], cells) for _, cells in rows_of(text, RUNS))
    moved = f"{float(runs['high_supply'][1]) + 0.05:.4f}"
    assert any("first look at B2" in problem for problem in problems(set_cell(text, RUNS, "high_supply", 1, moved)))


def test_first_look_at_b3_takes_the_worse_end_in_either_order():
    text = committed()
    runs = dict((cells[0], cells) for _, cells in rows_of(text, RUNS))
    swapped = set_cell(set_cell(text, RUNS, "cold", 1, runs["hot"][1]), RUNS, "hot", 1, runs["cold"][1])
    assert not any("first look at B3" in problem for problem in problems(swapped))


def test_missing_loop_run_is_caught():
    text = committed()
    line = next(line for line, cells in rows_of(text, RUNS) if cells[0] == "cold")
    assert any("no run cold" in problem for problem in problems(text.replace(line + "\n", "", 1)))


def test_missing_loop_table_fails():
    text = committed()
    header = next(line for line in text.splitlines() if line.startswith(LOOP))
    with pytest.raises(ReportError, match="no table"):
        problems(text.replace(header, "| Corner | K_A at the slow end |" + header.split("|", 3)[3], 1))


@pytest.mark.parametrize("value, caught", [("10.0000", False), ("-10.0001", True), ("10.0001", True)])
def test_model_error_at_the_reset_code_past_ten_percent_is_caught(value, caught):
    found = problems(set_quantity(committed(), "reset.model_error_pct", value))
    assert any("misses the reset code" in problem for problem in found) == caught


def test_range_step_unlike_the_design_is_caught():
    text = committed()
    moved = f"{quantity(text, 'reset.effective_share') + 1e-4:.6f}"
    assert any("range step" in problem for problem in problems(set_quantity(text, "reset.effective_share", moved)))


@pytest.mark.parametrize("side", [1, -1])
def test_range_step_just_past_its_tolerance_is_caught(side):
    from iguana_tick.sizing.loop import range_share
    text = committed()
    share = quantity(text, "range.share")
    wanted = range_share(TARGETS)
    inside = wanted * (1 + side * (TARGETS.range_tolerance - 1e-4)) / share
    outside = wanted * (1 + side * (TARGETS.range_tolerance + 1e-4)) / share
    for efficiency, caught in ((inside, False), (outside, True)):
        edited = set_quantity(set_quantity(text, "range.efficiency", f"{efficiency:.6f}"), "range.period_share",
                              f"{share * round(efficiency, 6):.6f}")
        assert any("more than" in problem and "range step" in problem for problem in problems(edited)) == caught
