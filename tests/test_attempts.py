from pathlib import Path

import pytest

from iguana_tick import attempts
from iguana_tick.attempts import (BASE_FILE, Outcome, dac_tilt, lighter_inv2, read_outcome, section, summary,
                                  table, wider_stack, with_section)
from iguana_tick.circuits.netlist import write_all
from iguana_tick.design import load

ROOT = Path(__file__).resolve().parents[1]
FIGURES = {"f_trimmed_mhz": 16.0, "code": 33, "range_code": 8, "trim_err_pct": 0.01, "sens_pct_per_100mv": 0.40,
           "drift_pct": 1.0, "idd_max_ua": 160.0, "vox_max_v": 3.66, "f_reset_mhz": 15.5, "settle_pct": 0.01,
           "clk_edge_ns": 0.8}


def log(figures):
    return "\n".join(f"{name} = {value:e}" for name, value in figures.items()) + "\n"


def test_base_design_writes_the_netlists_before_the_change(tmp_path):
    # the base file is the design at 4edc502, whose netlists carry no tilt PMOS and 2 um range units
    write_all(load(BASE_FILE), tmp_path)
    dac = (tmp_path / "trim_dac.spice").read_text()
    osc = (tmp_path / "rc_osc.spice").read_text()
    assert "xtilt" not in dac
    assert "w=2u l=33.73u" in osc.split("xrs3_r0")[1].split("\n\n")[0]


def test_each_attempt_changes_its_own_part_only():
    base = load(BASE_FILE)
    wide = wider_stack(base)
    assert wide.ltv_inverter.pm1.w == pytest.approx(2 * base.ltv_inverter.pm1.w)
    assert wide.ltv_inverter.nm2.w == pytest.approx(2 * base.ltv_inverter.nm2.w)
    assert wide.ltv_inverter.pm3 == base.ltv_inverter.pm3 and wide.chain_inverter == base.chain_inverter
    light = lighter_inv2(base)
    assert light.chain_inverter.p.w < base.chain_inverter.p.w and light.chain_inverter.n.w < base.chain_inverter.n.w
    assert light.ltv_inverter == base.ltv_inverter
    tilted = dac_tilt(base)
    assert tilted.trim_dac.tilt is not None and tilted.trim_dac.unit == base.trim_dac.unit
    assert tilted.ltv_inverter == base.ltv_inverter and tilted.rc_osc == base.rc_osc


def outcome(tmp_path, name, point, figures, seconds=10.0, failure=""):
    folder = tmp_path / name / point
    folder.mkdir(parents=True)
    (folder / "wall_seconds").write_text(f"{seconds}\n{failure}\n")
    if figures is not None:
        (folder / "run.out").write_text(log(figures))
    return read_outcome(name, point, folder)


def test_summary_takes_the_worst_of_each_attempt_in_both_orders(tmp_path):
    low = dict(FIGURES, sens_pct_per_100mv=0.30, drift_pct=2.3)
    high = dict(FIGURES, sens_pct_per_100mv=0.46, drift_pct=1.0)
    for order, (first, second) in enumerate(((low, high), (high, low))):
        rows = summary([outcome(tmp_path / str(order), "a", "p1", first), outcome(tmp_path / str(order), "a", "p2", second)])
        assert rows[0][1] == "0.460" and rows[0][2] == "2.300"
        assert rows[0][4] == "misses B2, B3"


def test_summary_judges_just_past_and_just_within_the_targets(tmp_path):
    within = dict(FIGURES, sens_pct_per_100mv=0.449, drift_pct=2.249, idd_max_ua=199.9)
    past = dict(FIGURES, sens_pct_per_100mv=0.451, drift_pct=2.24, idd_max_ua=150.0)
    rows = summary([outcome(tmp_path, "within", "p", within), outcome(tmp_path, "past", "p", past)])
    assert rows[0][4] == "meets the targets at its points" and rows[1][4] == "misses B2"


def test_a_missing_or_garbled_run_is_not_judged(tmp_path):
    missing = read_outcome("a", "p", tmp_path / "nowhere")
    assert missing.figures is None and "no finished run" in missing.error
    garbled = outcome(tmp_path, "b", "p", None, failure="ngspice failed")
    assert garbled.figures is None and garbled.error == "ngspice failed"
    short = dict(FIGURES)
    del short["drift_pct"]
    partial = outcome(tmp_path, "c", "p", short)
    assert partial.figures is None and "drift_pct" in partial.error
    assert summary([partial])[0][4].startswith("not judged")
    assert "no figures" in table([missing])


def test_section_replaces_itself_and_keeps_the_rest():
    report = "# Supply budget of B2\n\ntext\n\n## Next\n\nmore\n"
    first = with_section(report, section([], 0.0, "iguana-tick attempts") + "first\n")
    assert first.startswith(report.rstrip("\n")) and first.count(attempts.HEADING) == 1
    second = with_section(first, attempts.HEADING + "\n\nsecond\n")
    assert second.count(attempts.HEADING) == 1 and "second" in second and "first" not in second
    assert "## Next" in second
