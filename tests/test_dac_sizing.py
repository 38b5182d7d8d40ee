from dataclasses import replace
from pathlib import Path

import pytest

from iguana_tick.design import Size, load
from iguana_tick.sizing.check import dac_problems
from iguana_tick.sizing.dac import (Candidate, current_bound, first_passing, judged, levels, load_rules, read_spread,
                                    sized, spread_deck, string)
from iguana_tick.sizing.report import STEP8_HEADING
from iguana_tick.sizing.simulate import SimulationError
from iguana_tick.sizing.targets import load_targets
from iguana_tick.spec import load_spec

ROOT = Path(__file__).resolve().parents[1]
REPORT = (ROOT / "reports" / "sizing.md").read_text()


def design():
    return load()


def test_current_bound_matches_the_hand_calculation():
    # by hand: 234/260 of the sheet, and 1 + 170e-6 (-67) + 0.4e-6 67^2 at -40 C, so 3.6 V over 10 uA
    # needs 403.9 kOhm at the typical sheet, of which a segment is 8/63 of (duty_slow - duty_fast)
    codes = design().codes
    bound = current_bound(load_spec(), load_targets(), codes, design().benches)
    factor = 234 / 260 * (1 - 170e-6 * 67 + 0.4e-6 * 67 ** 2)
    assert bound.factor == pytest.approx(factor, rel=1e-9)
    assert bound.current == pytest.approx(10e-6, rel=1e-9)
    segment = 3.6 / (10e-6 * factor) * (codes.duty_slow - codes.duty_fast) * 8 / 63
    assert bound.segment == pytest.approx(segment, rel=1e-9)
    assert 3800 < bound.segment < 4000


def test_committed_string_stays_within_the_current_bound():
    dac = sized(design())
    bound = current_bound(load_spec(), load_targets(), design().codes, design().benches)
    # the tilt PMOS at its typical resistance; at the bound's corner (-40 C, 3.6 V) it is lower, which
    # the osc bench's B4 reading carries
    total = dac.tilt_ohm + dac.top.resistance + 8 * dac.segment.resistance + dac.bottom.resistance
    assert bound.string_current(total) <= bound.current
    assert dac.segment.resistance >= bound.segment


def ideal_string(units=1):
    return string(design().codes, load_rules(), design().trim_dac.unit, units)


def test_equal_resistors_give_a_straight_line_apart_from_the_loading():
    dac = ideal_string(2)
    segments = [dac.segment.resistance] * 8
    flat = levels(dac, segments, [1e12] * 8)
    steps = [upper - lower for upper, lower in zip(flat, flat[1:])]
    assert max(steps) == pytest.approx(min(steps), rel=1e-6)
    loaded = levels(dac, segments, [dac.fine.resistance] * 8)
    assert loaded[0] < flat[0]


def test_loading_of_a_segment_matches_the_hand_calculation():
    # by hand: with R_fine = 16 R each, the selected segment is R 128/129, so the string's total
    # falls by R/129 and code 0 sits at (below + loaded) / total
    dac = ideal_string(2)
    unit = dac.segment.resistance
    found = levels(dac, [unit] * 8, [16 * unit] * 8)
    loaded = unit * 128 / 129
    total = dac.top.resistance + 7 * unit + loaded + dac.bottom.resistance
    assert found[0] == pytest.approx((dac.bottom.resistance + 7 * unit + loaded) / total, rel=1e-12)
    assert found[1] == pytest.approx((dac.bottom.resistance + 7 * unit + loaded * 7 / 8) / total, rel=1e-12)


def test_one_segment_five_percent_high_raises_its_steps_by_the_hand_figure():
    # by hand: segment 2 at 2100 Ohm among 2000 Ohm ones makes its steps 1.05 times the others, and
    # the LSB grows by 8 x 0.05 / 63, so a step inside it gains about 0.05 - 0.0063 LSB
    from iguana_tick.analysis.dac import linearity

    dac = ideal_string(2)
    fines = [32000.0] * 8
    nominal = linearity(levels(dac, [2000.0] * 8, fines))
    high = linearity(levels(dac, [2000.0] * 2 + [2100.0] + [2000.0] * 5, fines))
    assert high.dnl[18] - nominal.dnl[18] == pytest.approx(1.05 / (1 + 0.4 / 63) - 1, abs=2e-3)
    assert high.dnl[40] - nominal.dnl[40] == pytest.approx(1 / (1 + 0.4 / 63) - 1, abs=1e-3)


def test_judged_strings_give_the_spread_and_the_worst_sample():
    dac = ideal_string(2)
    fine = [16 * 2000.0 / dac.fine.count] * (8 * dac.fine.count)
    even = ([1000.0] * 16, fine)
    uneven = ([1000.0] * 5 + [1100.0] + [1000.0] * 10, fine)
    for runs in ((even, uneven), (uneven, even)):
        found = judged(dac, runs, 2)
        assert found.dnl_max == pytest.approx(judged(dac, [uneven], 2).dnl_max, rel=1e-12)
        assert found.unit_sigma == pytest.approx(0.1 * (1 / 32) ** 0.5 * (31 / 32) ** 0.5 / (1 + 0.1 / 32), rel=1e-6)
        assert found.monotonic


def candidate(sigma, largest=0.05, monotonic=True):
    return Candidate(dac=None, unit_sigma=0.01, segment_sigma=0.01, dnl_sigma=sigma, dnl_max=largest,
                     inl_sigma=0.1, inl_max=0.3, monotonic=monotonic)


@pytest.mark.parametrize("sigma, index", [(0.25 / 4.5 - 1e-6, 0), (0.25 / 4.5 + 1e-6, 1)])
def test_dnl_just_past_its_sigmas_moves_to_the_next_width(sigma, index):
    rules = dict(load_rules(), sigmas=4.5, dnl_random=0.25)
    assert first_passing([candidate(sigma), candidate(0.02)], rules) == index


def test_first_passing_candidate_is_picked_in_either_order():
    rules = dict(load_rules(), sigmas=4.5, dnl_random=0.25)
    assert first_passing([candidate(0.1), candidate(0.02)], rules) == 1
    assert first_passing([candidate(0.02), candidate(0.1)], rules) == 0
    assert first_passing([candidate(0.02, largest=0.26), candidate(0.02)], rules) == 1
    assert first_passing([candidate(0.02, monotonic=False)], rules) is None


def test_spread_run_with_a_missing_or_garbled_current_fails():
    dac = ideal_string(2)
    deck = spread_deck([dac], 1, 8)
    assert ".option seed=8" in deck and "res_typ_mismatch" in deck
    names = [line.split()[0][1:] for line in deck.splitlines() if line.startswith("v0_")]
    log = "".join(f"v{name}#branch = 5.0e-04\n" for name in names)
    assert len(read_spread(log, [dac], 1)[0][0][0]) == 8 * dac.segment.count
    with pytest.raises(SimulationError, match="no current"):
        read_spread(log.replace(f"v{names[3]}#branch = 5.0e-04\n", ""), [dac], 1)
    with pytest.raises(SimulationError, match="no current"):
        read_spread(log.replace(f"v{names[3]}#branch = 5.0e-04", f"v{names[3]}#branch = -5.0e-04"), [dac], 1)


def problems(text, changed=None):
    return dac_problems(text, changed or design(), load_spec(), load_targets())


def test_committed_step8_section_holds():
    assert STEP8_HEADING in REPORT
    assert problems(REPORT) == []


def test_missing_step8_section_is_caught():
    assert problems(REPORT.replace(STEP8_HEADING, "## Step eight")) == ["the report has no step 8 section"]


def row_of(width):
    return next(line for line in REPORT.splitlines() if line.startswith(f"| {width} |"))


def test_chosen_row_that_fails_is_caught():
    line = row_of("0.5")
    cells = line.split("|")
    cells[6] = " 0.3000 "
    assert any("chosen unit" in problem for problem in problems(REPORT.replace(line, "|".join(cells))))


def test_narrower_holding_width_before_the_chosen_one_is_caught():
    narrow, wide = row_of("0.5"), row_of("1")
    text = REPORT.replace(narrow, narrow.replace("| chosen |", "| holds |")).replace(wide, wide.replace("| holds |", "| chosen |"))
    assert any("comes before the chosen one" in problem for problem in problems(text))


def test_string_current_just_past_the_share_is_caught():
    line = next(line for line in REPORT.splitlines() if line.startswith("| dac.current_ua |"))
    assert problems(REPORT.replace(line, "| dac.current_ua | 10.0002 | at most 10 | B4_supply_current |"))
    assert not problems(REPORT.replace(line, "| dac.current_ua | 9.9999 | at most 10 | B4_supply_current |"))


def test_design_unit_unlike_the_report_is_caught():
    changed = replace(design(), trim_dac=replace(design().trim_dac, unit=Size(w=0.5, l=3.6)))
    assert any("design file" in problem for problem in problems(REPORT, changed))


def test_step8_section_is_replaced_or_placed_before_the_loop_section():
    from iguana_tick.sizing.loopbench import HEADING
    from iguana_tick.sizing.report import with_dac_section

    section = f"{STEP8_HEADING}\n\nnew text\n"
    text = with_dac_section(REPORT, section)
    assert text.count(STEP8_HEADING) == 1 and "new text" in text
    assert text.index(STEP8_HEADING) < text.index(HEADING)
    assert text.replace("new text", "") != REPORT
    bare = REPORT[:REPORT.index(STEP8_HEADING)] + REPORT[REPORT.index(HEADING):]
    placed = with_dac_section(bare, section)
    assert placed.index(STEP8_HEADING) < placed.index(HEADING) and placed.count(HEADING) == 1
    assert with_dac_section("head\n", section) == "head\n\n" + section
