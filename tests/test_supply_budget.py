import re

import numpy as np
import pytest

from iguana_tick import ROOT
from iguana_tick import supplybudget as budget
from iguana_tick.circuits.netlist import GENERATORS, spice, split_netlist
from iguana_tick.design import load

CASES = ROOT / "tests" / "cases" / "supply_budget"


def devices(text, name):
    """The instance lines of one subcircuit, each joined with its continuation lines."""
    body = re.search(rf"^\.SUBCKT {name}\b.*?\n(.*?)^\.ENDS", text, re.M | re.S)[1]
    cards = re.sub(r"\n\+", " ", body).split("\n")
    return sorted(" ".join(card.split()) for card in cards if card.strip() and not card.startswith("+"))


def tied(cards, supplies):
    pattern = re.compile(rf"\b({'|'.join(supplies)})\b")
    return sorted(pattern.sub("VDD", card) for card in cards)


def test_split_oscillator_with_its_supplies_tied_is_rc_osc():
    design = load()
    split = split_netlist(design)
    whole = spice(GENERATORS["rc_osc"](design))
    supplies = ("VDD_CHAIN", "VDD_DRIVE", "VDD_RANGE", "VDD_CLK")
    assert tied(devices(split, "rc_osc_split"), supplies) == devices(whole, "rc_osc")


def test_split_top_with_its_supplies_tied_is_iguana_tick():
    design = load()
    split = split_netlist(design)
    whole = spice(GENERATORS["iguana_tick"](design))
    supplies = ("VDD_INV1", "VDD_INT", "VDD_DAC", "VDD_CHAIN", "VDD_DRIVE", "VDD_RANGE", "VDD_CLK")
    # rc_osc_split's four supply pins tie to the one VDD of rc_osc
    collapsed = [re.sub(r"(VDD )+", "VDD ", card) for card in tied(devices(split, "iguana_tick_split"), supplies)]
    assert collapsed == [card.replace("rc_osc", "rc_osc_split") for card in devices(whole, "iguana_tick")]


def test_every_split_supply_reaches_its_own_devices():
    split = split_netlist(load())
    oscillator = " ".join(devices(split, "rc_osc_split"))
    for pin in ("VDD_CHAIN", "VDD_DRIVE", "VDD_RANGE", "VDD_CLK"):
        assert pin in oscillator
    assert not re.search(r"\bVDD\b", oscillator)


def segments(levels):
    return [(duration, {**dict.fromkeys(budget.SUPPLIES, 2.7), **moved}) for duration, moved in levels]


def test_schedule_moves_only_the_stepped_supply():
    text = budget.schedule(segments([(2e-6, {}), (1e-6, {"vdrive": 2.8}), (1e-6, {})]), (8, 33))
    assert ".param code_range=8 code_trim=33 start_supply=2.7 stop_time=4e-06" in text
    assert "vdrive vdrive 0 pwl(0 2.7 2e-06 2.7 2.02e-06 2.8 3e-06 2.8 3.02e-06 2.7)" in text
    assert "vdac vdac 0 pwl(0 2.7)" in text


def test_schedule_refuses_a_segment_without_every_supply():
    levels = dict.fromkeys(budget.SUPPLIES, 2.7)
    del levels["vclk"]
    with pytest.raises(budget.BudgetError, match="not the seven supplies"):
        budget.schedule([(1e-6, levels)], (8, 33))


@pytest.mark.parametrize("plan", [[(1e-8, {})], []])
def test_schedule_refuses_an_empty_or_too_short_segment(plan):
    with pytest.raises(budget.BudgetError):
        budget.schedule(segments(plan), (8, 33))


def clock_file(path, frequencies, durations, supply=3.0, step=0.05e-9):
    """A sine on CLK about half the supply whose frequency is held at each value for its duration, as
    wrdata writes it; it rises through half the supply at every whole cycle."""
    times = np.arange(0, sum(durations), step)
    bounds = np.cumsum(durations)
    phase = np.zeros_like(times)
    start, offset = 0.0, 0.0
    for frequency, end in zip(frequencies, bounds):
        inside = (times >= start) & (times < end)
        phase[inside] = offset + (times[inside] - start) * frequency
        offset += (end - start) * frequency
        start = end
    clock = supply / 2 * (1 + np.sin(2 * np.pi * phase))
    np.savetxt(path, np.column_stack([times, clock, np.full_like(times, supply)]), header="time v(clk) v(vclk)",
               comments="")
    return path


def test_reading_gives_the_frequency_of_a_steady_clock(tmp_path):
    edges = budget.rising_edges(clock_file(tmp_path / "clock.data", [16e6], [3e-6]))
    frequency, drift = budget.reading(edges, 0, 3e-6)
    assert frequency == pytest.approx(16.0, rel=2e-5)
    assert drift < 1e-3


def test_reading_takes_the_last_periods_before_the_end(tmp_path):
    edges = budget.rising_edges(clock_file(tmp_path / "clock.data", [15e6, 16e6], [2e-6, 2e-6]))
    assert budget.reading(edges, 0, 2e-6 - 1e-9)[0] == pytest.approx(15.0, rel=2e-5)
    assert budget.reading(edges, 2e-6, 4e-6)[0] == pytest.approx(16.0, rel=2e-5)


def test_reading_with_too_few_edges_fails(tmp_path):
    edges = budget.rising_edges(clock_file(tmp_path / "clock.data", [16e6], [1e-6]))
    with pytest.raises(budget.BudgetError, match="fewer than 17"):
        budget.reading(edges, 0, 1e-6)


@pytest.mark.parametrize("content", ["", "time v(clk) v(vclk)\n0 1 2\n3 4\n", "time v(clk)\n0 1\n1 2\n",
                                     "time v(clk) v(vclk)\n0 x 3\n1 0 3\n", "time v(clk) v(vclk)\n1 0 3\n0 3 3\n"])
def test_garbled_clock_file_fails(tmp_path, content):
    (tmp_path / "clock.data").write_text(content)
    with pytest.raises(budget.BudgetError):
        budget.rising_edges(tmp_path / "clock.data")


def test_missing_clock_file_fails(tmp_path):
    with pytest.raises(budget.BudgetError, match="no data file"):
        budget.rising_edges(tmp_path / "clock.data")


def budget_clock(tmp_path, moved):
    """The budget schedule's segments with the rest at 16 MHz and each part at its own frequency."""
    plan = budget.budget_segments(2.7, 0.1)
    frequencies = [16e6]
    for key, *_ in budget.PARTS + budget.DETAILS:
        frequencies += [moved[key], 16e6]
    frequencies.append(moved["whole"])
    durations = [duration for duration, _ in plan]
    return plan, budget.rising_edges(clock_file(tmp_path / "clock.data", frequencies, durations, step=0.1e-9))


def test_budget_gives_each_part_its_own_change(tmp_path):
    changes = [0.5, -0.25, 0.1, -0.05, 0.7, 2.0, -1.5, 0.3]
    entries = budget.PARTS + budget.DETAILS
    moved = {key: 16e6 * (1 + change / 100) for (key, *_), change in zip(entries, changes)}
    moved["whole"] = 16e6 * 1.01
    plan, edges = budget_clock(tmp_path, moved)
    result = budget.budget_result(edges, plan)
    for (key, *_), change in zip(entries, changes):
        found = result["parts"][key] if key in result["parts"] else result["details"][key]
        assert found == pytest.approx(change, abs=2e-3)
    assert result["sum"] == pytest.approx(sum(changes[:len(budget.PARTS)]), abs=1e-2)
    assert result["whole"] == pytest.approx(1.0, abs=2e-3)
    assert result["rest_spread_pct"] < 2e-3


@pytest.mark.parametrize("readings, largest", [([10.0, 10.1, 10.15], 1.0), ([10.0, 10.05, 10.15], 1.0)])
def test_largest_step_is_picked_in_either_order(readings, largest):
    steps = budget.steps_pct(readings, 0)
    assert max(abs(step) for step in steps) == pytest.approx(largest)


def settled_record(frequencies, corner="slow_rc"):
    return {"seconds": 1.0, "workers": 1, "corner": corner, "code": [11, 58],
            "levels": [{"supply": round(2.7 + 0.1 * index, 6), "f_mhz": value, "drift_pct": 0.001,
                        "tail_pct": 0.0, "run": f"build/x/{index}"} for index, value in enumerate(frequencies)]}


@pytest.mark.parametrize("stair_first, error", [(15.53, 0.0), (15.54, 0.0622), (15.52, 0.0622)])
def test_reading_error_is_the_largest_step_difference(stair_first, error):
    settled = [15.53 + 0.09 * index for index in range(10)]
    stair = [stair_first] + settled[1:]
    _, found = budget.reading_section(settled_record(settled), stair, "log")
    assert found == pytest.approx(error, abs=1e-3)


def test_reading_section_refuses_a_short_staircase():
    settled = [15.53 + 0.09 * index for index in range(10)]
    with pytest.raises(budget.BudgetError):
        budget.reading_section(settled_record(settled), settled[:9], "log")


def test_staircase_is_read_from_the_osc_log():
    values = budget.staircase((CASES / "osc_stair.txt").read_text())
    assert len(values) == 10
    assert values[0] == pytest.approx(15.53021) and values[-1] == pytest.approx(16.08411)


@pytest.mark.parametrize("text", ["no table here\n", "Index   stair_f   stair_drift\n-----\n0\tx\t0.1\n"])
def test_garbled_staircase_fails(text):
    with pytest.raises(budget.BudgetError):
        budget.staircase(text)


def test_a_point_run_again_replaces_its_entry_and_keeps_the_others(tmp_path, monkeypatch):
    monkeypatch.setattr(budget, "RUN_DIR", tmp_path)
    budget.save("budget", {"step": 0.1,
                           "points": [{"corner": "slow_rc", "base": 2.7, "run": "old", "seconds": 9.0, "workers": 3},
                                      {"corner": "tt", "base": 2.7, "run": "old", "seconds": 9.0, "workers": 3}]})
    monkeypatch.setattr(budget, "run_all", lambda jobs, workers, out: (
        [(tmp_path / job[0], budget.BudgetError("no clock")) for job in jobs], 5.0))
    record = budget.run_budget(2, [("tt", 2.7)])
    assert [(entry["corner"], entry["run"]) for entry in record["points"]] == [("tt", str(tmp_path / "tt_2.7V")),
                                                                              ("slow_rc", "old")]
    assert record["points"][0]["error"] == "no clock" and record["points"][1]["seconds"] == 9.0


def test_a_budget_of_another_step_is_not_merged(tmp_path, monkeypatch):
    monkeypatch.setattr(budget, "RUN_DIR", tmp_path)
    budget.save("budget", {"step": 0.05, "points": []})
    monkeypatch.setattr(budget, "run_all", lambda jobs, workers, out: (
        [(tmp_path / job[0], budget.BudgetError("no clock")) for job in jobs], 5.0))
    with pytest.raises(budget.BudgetError, match="stepped"):
        budget.run_budget(2, [("tt", 2.7)])


def test_points_are_read_as_corner_and_supply():
    assert budget.parse_points("tt:2.7, slow_rc:3.5") == [("tt", 2.7), ("slow_rc", 3.5)]
    assert budget.parse_points("") == []


@pytest.mark.parametrize("text", ["tt", "tt:x", ":2.7", "tt:2.7,slow_rc"])
def test_garbled_points_fail(text):
    with pytest.raises(budget.BudgetError, match="CORNER:SUPPLY"):
        budget.parse_points(text)


def test_a_run_without_figures_is_a_failure():
    good = {"points": [{"corner": "tt", "base": 2.7}]}
    split = {"corners": {"tt": {"slope_low_pct": 0.1}}}
    assert budget.failed_runs(good, split, settled_record([15.5] * 10)) == []
    bad = {"points": [{"corner": "tt", "base": 2.7, "error": "no clock"}]}
    record = settled_record([15.5] * 10)
    record["levels"][3]["error"] = "dead"
    assert len(budget.failed_runs(bad, {"corners": {"tt": {"error": "no log"}}}, record)) == 3
