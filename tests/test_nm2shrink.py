from pathlib import Path

import pytest

from iguana_tick import ROOT
from iguana_tick.design import load
from iguana_tick.nm2shrink import (LOCK_OFFSET_PCT, Reach, Record, ShrinkError, Study, Variant, least_spare,
                                   loop_judgement, ltv_judgement, osc_trace, read_loop, read_ltv, read_osc, report,
                                   shrunk, supply_slope, temperature_drift, variants, write_netlists)
from iguana_tick.sizing.loopbench import SUMMARY, run_figures
from iguana_tick.sizing.report import RUN_NAMES
from iguana_tick.spec import load_spec

CASES = ROOT / "tests" / "cases" / "nm2_shrink"
DESIGN = load()
SPEC = load_spec()
REACH = Reach(low=0.6, top=0.7, margin=0.02)


# variants

def test_only_nm2_changes():
    variant = Variant("probe", 0.3, 10.0)
    changed = shrunk(DESIGN, variant).ltv_inverter
    assert (changed.nm2.w, changed.nm2.l, changed.nm2.fingers) == (0.3, 10.0, 1)
    for name in ("pm1", "pm2", "nm1", "pm3", "nm3", "rp", "rn", "isolbox"):
        assert getattr(changed, name) == getattr(DESIGN.ltv_inverter, name)
    assert shrunk(DESIGN, variant).rc_osc == DESIGN.rc_osc


def test_first_variant_is_the_committed_device_and_names_are_unique():
    chosen = variants(DESIGN)
    nm2 = DESIGN.ltv_inverter.nm2
    assert (chosen[0].w, chosen[0].l, chosen[0].fingers) == (nm2.w, nm2.l, nm2.fingers)
    assert len({variant.name for variant in chosen}) == len(chosen)
    assert all(variant.ratio < chosen[0].ratio for variant in chosen[1:])


@pytest.mark.parametrize("w, l, fingers", [(0.149, 1.0, 1), (0.3, 0.449, 1), (0.3, 1.0, 0)])
def test_device_just_outside_the_model_fails(w, l, fingers):
    with pytest.raises(ShrinkError, match="outside the model"):
        shrunk(DESIGN, Variant("probe", w, l, fingers))


def test_device_at_the_limits_is_taken():
    assert shrunk(DESIGN, Variant("probe", 0.15, 0.45)).ltv_inverter.nm2.w == 0.15


def test_variant_netlist_holds_the_shrunk_nm2(tmp_path):
    folder = write_netlists(DESIGN, Variant("probe", 0.3, 100.0), tmp_path)
    text = (folder / "ltv_inverter.spice").read_text()
    assert "w=0.3u l=100u" in text
    assert (folder / "bench_params.spice").read_text() == (ROOT / "netlist" / "bench_params.spice").read_text()


# ltv bench output

def test_ltv_log_is_read():
    figures = read_ltv(CASES / "ltv_tt.txt")
    assert figures["ltv_span_v"] == pytest.approx(2.281787)
    assert figures["control_fast_v"] == pytest.approx(1.497859)


def test_missing_ltv_log_fails(tmp_path):
    with pytest.raises(ShrinkError, match="no log"):
        read_ltv(tmp_path / "run.out")


def test_empty_ltv_log_fails(tmp_path):
    (tmp_path / "run.out").write_text("")
    with pytest.raises(ShrinkError, match="printed no"):
        read_ltv(tmp_path / "run.out")


def test_garbled_ltv_figure_fails(tmp_path):
    text = (CASES / "ltv_tt.txt").read_text().replace("ltv_span_v = 2.281787e+00", "ltv_span_v = 2.28x")
    (tmp_path / "run.out").write_text(text)
    with pytest.raises(ShrinkError, match="not a figure"):
        read_ltv(tmp_path / "run.out")


def test_ltv_log_without_a_figure_fails(tmp_path):
    text = (CASES / "ltv_tt.txt").read_text().replace("body_current_ua = 1.951665e-04\n", "")
    (tmp_path / "run.out").write_text(text)
    with pytest.raises(ShrinkError, match="body_current_ua"):
        read_ltv(tmp_path / "run.out")


# judging the ltv bench

def ltv(top, bottom, slow=1.0, fast=1.2):
    return {"ltv_low": top, "ltv_high": bottom, "control_slow_v": slow, "control_fast_v": fast}


def test_range_at_its_ends_is_reached():
    judged = ltv_judgement(ltv(0.7, 0.6), 1.0, 0.3, REACH)
    assert judged["reached"] and not judged["with_margin"]


@pytest.mark.parametrize("top, bottom", [(0.6999, 0.6), (0.7, 0.6001)])
def test_range_just_past_an_end_is_not_reached(top, bottom):
    assert not ltv_judgement(ltv(top, bottom), 1.0, 0.3, REACH)["reached"]


@pytest.mark.parametrize("top, bottom, wanted", [(0.72, 0.58, True), (0.7199, 0.58, False), (0.72, 0.5801, False)])
def test_margin_at_and_just_past_its_limit(top, bottom, wanted):
    assert ltv_judgement(ltv(top, bottom), 1.0, 0.3, REACH)["with_margin"] is wanted


def test_width_spare_and_gain():
    judged = ltv_judgement(ltv(0.8, 0.1, slow=0.5, fast=0.55), 1.0, 0.3, REACH)
    assert judged["width"] == pytest.approx(0.05)
    assert judged["spare"] == pytest.approx(0.15)
    assert judged["gain"] == pytest.approx(2.0)


def test_reached_range_without_its_control_voltages_fails():
    with pytest.raises(ShrinkError, match="control_slow_v"):
        ltv_judgement({"ltv_low": 0.8, "ltv_high": 0.1}, 1.0, 0.3, REACH)


def test_control_voltages_the_wrong_way_fail():
    with pytest.raises(ShrinkError, match="wrong way"):
        ltv_judgement(ltv(0.8, 0.1, slow=0.6, fast=0.5), 1.0, 0.3, REACH)


def judged(spare, reached=True):
    return {"reached": reached, "spare": spare if reached else None}


@pytest.mark.parametrize("first, second", [(0.4, 0.6), (0.6, 0.4)])
def test_least_spare_in_both_orders(first, second):
    pick = least_spare({"a": judged(first), "b": judged(second)})
    assert pick == ("a" if first < second else "b")


def test_corner_that_misses_the_range_comes_first():
    assert least_spare({"a": judged(0.1), "b": judged(None, reached=False)}) == "b"


def test_skipped_corner_is_not_picked():
    assert least_spare({"tt": judged(0.1), "ss_cold": judged(0.5)}, skip=("tt",)) == "ss_cold"


# loop bench output

def loop_text(values=None, drop=(), extra=""):
    values = values or {}
    names = list(SUMMARY) + [name for run in RUN_NAMES for name in run_figures(run) + [f"ratio_{run}"]]
    lines = [f"{name} = {values.get(name, 0.01):g}" for name in names if name not in drop]
    return "\n".join(lines) + "\n" + extra


def test_loop_log_is_read(tmp_path):
    (tmp_path / "run.out").write_text(loop_text({"f_mid_mhz": 16.003}))
    figures = read_loop(tmp_path / "run.out")
    assert figures["f_mid_mhz"] == pytest.approx(16.003) and figures["dead"] == []


def test_loop_run_without_a_clock_is_listed(tmp_path):
    dead = run_figures("cold") + ["ratio_cold"]
    (tmp_path / "run.out").write_text(loop_text(drop=dead))
    assert read_loop(tmp_path / "run.out")["dead"] == ["cold"]


def test_loop_log_without_the_middle_code_fails(tmp_path):
    (tmp_path / "run.out").write_text(loop_text(drop=run_figures("mid") + ["ratio_mid"]))
    with pytest.raises(ShrinkError, match="middle code"):
        read_loop(tmp_path / "run.out")


def test_missing_loop_log_fails(tmp_path):
    with pytest.raises(ShrinkError, match="no log"):
        read_loop(tmp_path / "run.out")


def test_garbled_loop_figure_fails(tmp_path):
    (tmp_path / "run.out").write_text(loop_text(drop=("settle_pct",), extra="settle_pct = nan%\n"))
    with pytest.raises(ShrinkError, match="not a figure"):
        read_loop(tmp_path / "run.out")


def test_loop_log_without_a_summary_figure_fails(tmp_path):
    (tmp_path / "run.out").write_text(loop_text(drop=("vosc_peak_v",)))
    with pytest.raises(ShrinkError, match="vosc_peak_v"):
        read_loop(tmp_path / "run.out")


def test_loop_case_log_is_read():
    figures = read_loop(CASES / "loop_tt.txt")
    assert figures["dead"] == [] and 15 < figures["f_mid_mhz"] < 17


# judging the loop bench

def loop_figures(**changes):
    values = {f"offset_{run}_pct": 0.01 for run in RUN_NAMES}
    values.update(f_pred_mhz=16.0, f_low_supply_mhz=15.6, f_high_supply_mhz=16.2, f_cold_mhz=16.1, f_hot_mhz=15.9,
                  vosc_peak_v=3.5, settle_pct=0.01, range_pred=8.0, trim_pred=32.0, dead=[])
    values.update(changes)
    return values


def test_supply_slope_is_the_mean_step():
    figures = loop_figures(f_low_supply_mhz=15.64, f_high_supply_mhz=16.36)
    assert supply_slope(figures, 2.7, 3.6) == pytest.approx(0.5)


def test_supply_slope_without_a_supply_end_is_none():
    assert supply_slope(loop_figures(dead=["low_supply"]), 2.7, 3.6) is None


def test_slope_just_past_b2_breaks_it():
    limit = SPEC.limit("B2_supply_sensitivity", "maximum")
    change = limit / 100 * 9 * 16.0
    at = loop_judgement(loop_figures(f_low_supply_mhz=16.0, f_high_supply_mhz=16.0 + change * 0.999), SPEC, 2.7, 3.6, True)
    past = loop_judgement(loop_figures(f_low_supply_mhz=16.0, f_high_supply_mhz=16.0 + change * 1.001), SPEC, 2.7, 3.6, True)
    assert not at["slope_over"] and past["slope_over"]


def test_offset_just_past_the_lock_limit_unlocks():
    assert loop_judgement(loop_figures(offset_reset_pct=LOCK_OFFSET_PCT), SPEC, 2.7, 3.6, True)["locked"]
    assert not loop_judgement(loop_figures(offset_reset_pct=-LOCK_OFFSET_PCT * 1.001), SPEC, 2.7, 3.6, True)["locked"]


def test_run_without_a_clock_unlocks():
    figures = loop_figures(dead=["hot"])
    del figures["offset_hot_pct"]
    assert not loop_judgement(figures, SPEC, 2.7, 3.6, True)["locked"]


@pytest.mark.parametrize("frequency, wanted", [(15.92, True), (15.9199, False), (16.08, True), (16.0801, False)])
def test_predicted_frequency_against_b1(frequency, wanted):
    assert loop_judgement(loop_figures(f_pred_mhz=frequency), SPEC, 2.7, 3.6, True)["in_window"] is wanted


def test_largest_offset_in_both_orders():
    one = loop_judgement(loop_figures(offset_mid_pct=0.05, offset_cold_pct=-0.08), SPEC, 2.7, 3.6, True)
    two = loop_judgement(loop_figures(offset_mid_pct=-0.08, offset_cold_pct=0.05), SPEC, 2.7, 3.6, True)
    assert one["offset"] == two["offset"] == pytest.approx(0.08)


def test_peak_just_past_r1():
    limit = SPEC.limit("R1_gate_oxide_voltage", "maximum")
    assert not loop_judgement(loop_figures(vosc_peak_v=limit), SPEC, 2.7, 3.6, True)["peak_over"]
    assert loop_judgement(loop_figures(vosc_peak_v=limit + 0.001), SPEC, 2.7, 3.6, True)["peak_over"]


@pytest.mark.parametrize("cold, hot", [(16.4, 15.8), (15.8, 16.4)])
def test_temperature_drift_takes_the_larger_end_in_both_orders(cold, hot):
    assert temperature_drift(loop_figures(f_cold_mhz=cold, f_hot_mhz=hot)) == pytest.approx(2.5)


def test_drift_just_past_b3_breaks_it_at_the_reference_temperature_only():
    limit = SPEC.limit("B3_temperature_drift", "maximum")
    at = loop_figures(f_hot_mhz=16.0 * (1 - limit / 100 * 0.999))
    past = loop_figures(f_hot_mhz=16.0 * (1 - limit / 100 * 1.001))
    assert not loop_judgement(at, SPEC, 2.7, 3.6, True)["drift_over"]
    assert loop_judgement(past, SPEC, 2.7, 3.6, True)["drift_over"]
    assert loop_judgement(past, SPEC, 2.7, 3.6, False)["drift"] is None


def test_reading_just_past_c2_is_unsettled():
    limit = SPEC.limit("C2_settled_reading", "maximum")
    assert loop_judgement(loop_figures(settle_pct=limit), SPEC, 2.7, 3.6, True)["settled"]
    assert not loop_judgement(loop_figures(settle_pct=limit * 1.001), SPEC, 2.7, 3.6, True)["settled"]


def test_runs_without_a_predicted_code_are_void():
    judged = loop_judgement(loop_figures(range_pred=-1.0, trim_pred=-1.0, f_high_supply_mhz=40.0), SPEC, 2.7, 3.6, True)
    assert not judged["coded"] and judged["slope"] is None and judged["drift"] is None and not judged["in_window"]


# osc bench output

def test_missing_osc_log_fails(tmp_path):
    with pytest.raises(ShrinkError, match="no log"):
        read_osc(tmp_path / "run.out")


def test_stopped_osc_run_fails_and_keeps_its_trace():
    with pytest.raises(ShrinkError, match="f_trimmed_mhz"):
        read_osc(CASES / "osc_stopped.txt")
    readings, errors = osc_trace(CASES / "osc_stopped.txt")
    assert readings == [(8.0, 32.0, pytest.approx(27.62639), pytest.approx(0.02065073))]
    assert errors == ["the oscillator gave no clock in the trim search"]


# report

def outcome_with(folder, loop_log=None):
    chosen = (Variant("committed", 0.42, 0.58), Variant("probe", 0.3, 10.0))
    reach = Reach(low=DESIGN.oscillator.ratio_low, top=DESIGN.oscillator.ratio_top, margin=0.02)
    figures = read_ltv(CASES / "ltv_tt.txt")
    ltv, judged = {}, {}
    for variant in chosen:
        for corner in SPEC.corners:
            ltv[variant.name, corner.name] = Record(variant.name, "ltv", corner.name, CASES, 0.2, dict(figures))
            judged[variant.name, corner.name] = ltv_judgement(figures, 3.3, 0.3, reach)
    loop = {("committed", "tt"): Record("committed", "loop", "tt", CASES, 400.0,
                                        read_loop(loop_log) if loop_log else None,
                                        "" if loop_log else "no finished run", ran=bool(loop_log))}
    stopped = Path(folder) / "osc_tt"
    stopped.mkdir()
    (stopped / "run.out").write_text((CASES / "osc_stopped.txt").read_text())
    osc = {("probe", "tt"): Record("probe", "osc", "tt", stopped, 242.0, None, "no f_trimmed_mhz")}
    return Study(DESIGN, SPEC, reach, chosen, ltv, judged, loop, osc, 3.0, "iguana-tick nm2-shrink --workers 2")


def test_report_names_its_generator_and_fails_a_stopped_osc_run(tmp_path):
    text = report(outcome_with(tmp_path, CASES / "loop_tt.txt"))
    assert text.splitlines()[0].startswith("Generated by `iguana-tick nm2-shrink --workers 2`")
    assert "stopped with 'the oscillator gave no clock in the trim search'" in text
    assert "B1_trimmed_freq has no figure there and fails" in text


def test_report_says_plainly_that_a_loop_run_is_missing(tmp_path):
    text = report(outcome_with(tmp_path))
    assert "The loop run of committed at tt gave no figures" in text
