import math
import re
import shutil
from dataclasses import replace

import pytest

from iguana_tick import ROOT
from iguana_tick.crossings import (CROSSINGS, STARTUP_CROSSING, CrossingError, Row, bench, decisive, judge,
                                   load_study, misses, pending_lines, read_figures, read_point, read_runs, report)

CASES = ROOT / "tests" / "cases" / "crossings"


def row(minimum=None, maximum=None, statistic="worst", **others):
    return Row(others.get("name", "R"), others.get("figure", "bench.x"), minimum, maximum, others.get("corners", ()),
               others.get("stretch", False), others.get("samples", 0), statistic, "")


@pytest.fixture(scope="module")
def study():
    return load_study()


# configuration

def test_study_holds_the_crossings_and_the_rows(study):
    assert set(CROSSINGS) | {STARTUP_CROSSING} <= set(study.crossings)
    assert study.crossings["slow_cold_low"].conditions == "ss, wcs, 2.7 V, -40 C"
    share = next(entry for entry in study.rows if entry.name == "own_delay_share")
    assert (share.figure, share.maximum, share.stretch) == ("decision.share_b2_pct", 0.25, True)
    rows = {entry.name: entry for entry in study.rows}
    assert study.own_corners(rows["B5_dac_dnl"]) == ("tt",)
    assert study.own_corners(rows["B6_start_and_trim_yield"]) == ("ss_cold",)
    assert study.own_corners(rows["C3_body_current"]) is None


# limits

@pytest.mark.parametrize("value, missed", [(0.01, False), (0.0100001, True), (0.0, False), (-1e-9, True), (math.nan, True)])
def test_just_past_a_max_misses(value, missed):
    assert misses(row(maximum=0.01), value) is missed


@pytest.mark.parametrize("value, missed", [(1.0, False), (0.9999, True), (math.inf, True)])
def test_just_past_a_min_misses(value, missed):
    assert misses(row(minimum=1), value) is missed


@pytest.mark.parametrize("values", [[4.68, 2.5, 2.6], [2.5, 2.6, 4.68]])
def test_worst_sample_of_a_max_is_the_greatest(values):
    assert decisive(row(maximum=5), values) == 4.68


@pytest.mark.parametrize("values", [[0.85, 0.99, 0.98], [0.99, 0.98, 0.85]])
def test_worst_sample_of_a_min_is_the_least(values):
    assert decisive(row(minimum=0.9), values) == 0.85


@pytest.mark.parametrize("values", [[1, 1, 0, 1], [0, 1, 1, 1]])
def test_yield_is_the_mean(values):
    assert decisive(row(minimum=0.95, statistic="mean"), values) == 0.75


@pytest.mark.parametrize("values, expected", [([0.5, 1.5, 1.0], 1.5), ([1.5, 0.5, 1.0], 1.5), ([0.3, 1.0], 0.3),
                                              ([1.0, 0.3], 0.3)])
def test_worst_of_a_window_is_the_side_that_misses(values, expected):
    assert decisive(row(minimum=0.4, maximum=1.2), values) == expected


def test_unknown_statistic_and_no_value_fail():
    with pytest.raises(CrossingError):
        decisive(row(maximum=1, statistic="sigma"), [1.0, 2.0])
    with pytest.raises(CrossingError):
        decisive(row(maximum=1), [])


# logs

@pytest.fixture
def run_folder(tmp_path):
    def make(name, **files):
        folder = tmp_path / name
        folder.mkdir(parents=True)
        for target, case in files.items():
            text = (CASES / case).read_text() if isinstance(case, str) and case.endswith(".txt") else case
            (folder / f"{target}.log").write_text(text)
        return folder
    return make


def test_a_log_gives_every_required_figure(run_folder):
    found = read_point(bench("ltv"), run_folder("ltv", run="ltv_run.txt"))
    assert found["ltv_span_v"] == pytest.approx(1.9106334)
    assert found["body_current_ua"] == pytest.approx(1.2860285042e-04)
    assert (found["ltv_low"], found["ltv_high"]) == (pytest.approx(2.253638), pytest.approx(0.3430046))


def test_no_log_fails(tmp_path):
    with pytest.raises(CrossingError, match="no log"):
        read_point(bench("ltv"), tmp_path)


@pytest.mark.parametrize("change", ["drop", "twice", "garbled", "empty"])
def test_a_missing_repeated_or_garbled_figure_fails(run_folder, change):
    text = (CASES / "ltv_run.txt").read_text()
    if change == "drop":
        text = re.sub(r"(?m)^body_current_ua = .*\n", "", text)
    if change == "twice":
        text += "k_a = 1.5\n"
    if change == "garbled":
        text = re.sub(r"(?m)^k_a = .*$", "k_a = 1.48e+", text)
    if change == "empty":
        text = ""
    with pytest.raises(CrossingError):
        read_point(bench("ltv"), run_folder("ltv", run=text))


def test_startup_reads_both_logs(run_folder):
    found = read_point(bench("startup"), run_folder("s1", run="startup_run.txt", post="startup_post.txt"))
    assert (found["t_start_us"], found["ok"], found["f_reset_mhz"]) == (2.61, 1, 16.025)


def test_startup_without_its_post_log_fails(run_folder):
    with pytest.raises(CrossingError, match="no log"):
        read_point(bench("startup"), run_folder("s1", run="startup_run.txt"))


def test_osc_at_the_fixed_code(study, run_folder):
    # the case holds code (11, 58), so the crossings take that code here and not the study's own
    folder = run_folder("osc", run="osc_run.txt")
    held = replace(study.crossings["slow_cold_low"], params={"fixed_range": 11, "fixed_trim": 58})
    found = read_point(bench("osc"), folder, held)
    assert found["sens_pct_per_100mv"] == 0.521
    other = replace(study.crossings["fast_hot_low"], params={"fixed_range": 1, "fixed_trim": 19})
    with pytest.raises(CrossingError, match="fixed"):
        read_point(bench("osc"), folder, other)


@pytest.mark.parametrize("name", ["f_fixed_mhz", "code", "sens_pct_per_100mv", "clk_edge_ns"])
def test_osc_without_a_figure_fails(study, run_folder, name):
    text = re.sub(rf"(?m)^{name} = .*\n", "", (CASES / "osc_run.txt").read_text())
    with pytest.raises(CrossingError, match=name):
        read_point(bench("osc"), run_folder("osc", run=text), study.crossings["slow_cold_low"])


def test_osc_after_a_trim_search_fails(study, run_folder):
    # a deck that ignored the fixed code prints the trimmed figures and no f_fixed_mhz
    text = (CASES / "osc_run.txt").read_text().replace("f_fixed_mhz", "f_trimmed_mhz")
    with pytest.raises(CrossingError, match="f_fixed_mhz"):
        read_point(bench("osc"), run_folder("osc", run=text), study.crossings["slow_cold_low"])


# runs, verdicts and the report

def startup_tree(out, samples):
    """A startup run folder as signoff lays it out, with t_start_us and ok of each sample."""
    base = out / "spec" / "startup"
    for seed, (start, ok) in samples.items():
        folder = base / f"{STARTUP_CROSSING}_sample_{seed}"
        folder.mkdir(parents=True)
        shutil.copy(CASES / "startup_run.txt", folder / "run.log")
        (folder / "post.log").write_text(f"t_start_us = {start}\nmin_phase_ratio = 0.9991\nok = {ok}\n")


@pytest.mark.parametrize("order", [(5.2, 2.6, 2.6, 2.6, 2.6), (2.6, 2.6, 2.6, 2.6, 5.2)])
def test_worst_start_is_judged_whichever_sample_holds_it(study, tmp_path, order):
    startup_tree(tmp_path, {seed: (start, 1) for seed, start in enumerate(order, 1)})
    results = read_runs(bench("startup"), tmp_path, study)
    verdicts = {verdict.row.name: verdict for verdict in judge(study, bench("startup"), results)}
    assert verdicts["S1_start_time"].value == 5.2
    assert verdicts["S1_start_time"].missed and not verdicts["S1_start_time"].inside
    assert verdicts["S1_start_time"].text == "would miss, outside the row's corners"
    assert verdicts["B6_start_and_trim_yield"].value == 1 and not verdicts["B6_start_and_trim_yield"].missed


def test_a_missing_sample_stops_the_crossing_and_is_listed(study, tmp_path):
    startup_tree(tmp_path, {seed: (2.6, 1) for seed in (1, 2, 4, 5)})
    results = read_runs(bench("startup"), tmp_path, study)
    assert isinstance(results[STARTUP_CROSSING][3], CrossingError)
    assert judge(study, bench("startup"), results) == []
    text, pending, failures = report(study, {"startup": (results, 10.0, "signoff sim")})
    assert failures and any(line.startswith(f"brief:crossing:{STARTUP_CROSSING}_startup_stopped ") for line in pending)
    assert "The block stopped at sample 3 at ff_cold_high" in text


def test_a_dead_clock_gives_the_log_line(study, tmp_path):
    folder = tmp_path / "spec" / "osc" / "slow_cold_low"
    folder.mkdir(parents=True)
    shutil.copy(CASES / "dead_run.txt", folder / "run.log")
    results = read_runs(bench("osc"), tmp_path, study)
    assert "error: 1 runs did not oscillate" in str(results["slow_cold_low"][None])


def fake_results(names, values):
    return {corner: {None: dict(values)} for corner in names}


def test_report_lists_every_miss_as_a_pending_row(study):
    share = {"t_r_ns": 5, "t_f_ns": 1, "vcont_v": 1.1, "i_static_ua": 30, "share_b2_pct": 0.51, "drift_b3_pct": 2,
             "t_r_top_ns": 9, "i_mean_ua": 30}
    body = {"ltv_span_v": 1.9, "k_a": 1.5, "body_current_ua": 0.0101, "ltv_low": 2.25, "ltv_high": 0.34}
    text, pending, failures = report(study, {"decision": (fake_results(CROSSINGS[:2], share), 44.4, "signoff sim a"),
                                             "ltv": (fake_results(CROSSINGS[:1], body), 1.8, "signoff sim b")})
    assert text.splitlines()[0].startswith("Generated by `iguana-tick crossings`")
    assert not failures
    names = [line.split()[0] for line in pending]
    assert names == ["brief:crossing:slow_cold_low_ltv_C3_body_current",
                     "brief:crossing:slow_cold_low_decision_own_delay_share",
                     "brief:crossing:slow_cold_high_decision_own_delay_share"]
    assert all(re.fullmatch(r"brief:crossing:\w+", name) for name in names)
    assert "0.51" in pending[1] and "(stretch)" in pending[1]
    assert "The osc bench has not been run" in text and "## Misses" in text


def test_a_figure_that_a_row_needs_but_the_run_lacks_fails(study):
    results = fake_results(CROSSINGS[:1], {"ltv_span_v": 1.9, "k_a": 1.5, "ltv_low": 2.25, "ltv_high": 0.34})
    with pytest.raises(CrossingError, match="body_current_ua"):
        judge(study, bench("ltv"), results)


def test_pending_lines_leave_out_rows_without_limits(study):
    verdicts = judge(study, bench("ltv"), fake_results(CROSSINGS[:1], {"ltv_span_v": 9.0, "k_a": 1.5,
                                                                          "body_current_ua": 0.0, "ltv_low": 2.25,
                                                                          "ltv_high": 0.34}))
    assert {verdict.row.name: verdict.text for verdict in verdicts}["L1_ltv_span"] == "no limit"
    assert pending_lines({"ltv": verdicts}, []) == []


def test_read_figures_names_every_missing_figure(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("a = 1\n")
    with pytest.raises(CrossingError, match="b, c"):
        read_figures([path], ("a", "b", "c"))


@pytest.mark.parametrize("order", [(16.1, 16.0, 16.0, 16.0, 16.0), (16.0, 16.0, 16.0, 16.0, 16.1)])
def test_reset_frequency_before_the_load_is_judged_at_its_greatest(study, tmp_path, order):
    startup_tree(tmp_path, {seed: (2.6, 1) for seed in range(1, 6)})
    for seed, frequency in enumerate(order, 1):
        log = tmp_path / "spec" / "startup" / f"{STARTUP_CROSSING}_sample_{seed}" / "run.log"
        log.write_text(re.sub(r"(?m)^f_reset_mhz = .*$", f"f_reset_mhz = {frequency}", log.read_text()))
    verdicts = judge(study, bench("startup"), read_runs(bench("startup"), tmp_path, study))
    reset = next(verdict for verdict in verdicts if verdict.row.name == "C1_reset_frequency")
    assert (reset.value, reset.missed, reset.inside) == (16.1, True, True)
    line = next(line for line in pending_lines({"startup": verdicts}, []) if "C1_reset_frequency" in line)
    assert line.split()[:3] == [f"brief:crossing:{STARTUP_CROSSING}_startup_C1_reset_frequency", "startup.f_reset_mhz",
                                "="]


@pytest.mark.parametrize("line", ["doAnalyses: TRAN:  Timestep too small; time = 7.3e-07, timestep = 6.25e-22",
                                  "error: 1 runs did not oscillate", "Error: no such vector v(clk)"])
def test_figures_before_an_ngspice_error_fail(run_folder, line):
    text = (CASES / "osc_run.txt").read_text().replace("Note: Simulation", line + "\nNote: Simulation")
    with pytest.raises(CrossingError, match="stops with"):
        read_point(bench("osc"), run_folder("osc", run=text))


def test_a_failed_measure_that_the_deck_allows_does_not_void_the_run(run_folder):
    text = (CASES / "startup_run.txt").read_text().replace(
        "Note: Simulation", "Error: measure  e_c  when(WHEN) : out of interval\n"
        " meas tran e_c when v(clk)=1.8 rise=25 td=4E-06 failed!\nNote: Simulation")
    assert read_point(bench("startup"), run_folder("s", run=text, post="startup_post.txt"))["ok"] == 1


def test_osc_section_judges_every_row_and_leaves_out_the_trim_rows(study):
    values = {"f_fixed_mhz": 15.8, "code": 33, "range_code": 8, "sens_pct_per_100mv": 0.45, "drift_pct": 1.0,
              "idd_max_ua": 150.0, "vox_max_v": 3.6, "settle_pct": 0.01, "clk_edge_ns": 1.0}
    results = fake_results(CROSSINGS, values)
    results["ss_bcs_low"][None]["sens_pct_per_100mv"] = 0.5001
    results["ff_wcs_high"][None]["idd_max_ua"] = 200.1
    text, pending, _ = report(study, {"osc": (results, 100.0, "signoff sim c")})
    names = [line.split()[0] for line in pending]
    assert names == ["brief:crossing:ss_bcs_low_osc_B2_supply_sensitivity",
                     "brief:crossing:ff_wcs_high_osc_B4_supply_current"]
    assert "outside the row's own corners" in pending[1] and "outside" not in pending[0]
    judged = {verdict.row.name for verdict in judge(study, bench("osc"), results)}
    assert judged == {"B2_supply_sensitivity", "B3_temperature_drift", "B4_supply_current", "R1_gate_oxide_voltage",
                      "C2_settled_reading", "C4_clk_edge"}
    assert "| 15.8000 |" in text


@pytest.mark.parametrize("reset, other", [(16.081, 16.5), (16.079, 16.5)])
def test_reset_code_reading_of_the_osc_bench_judges_c1_at_its_crossing_alone(study, reset, other):
    values = {"f_fixed_mhz": other, "code": 33, "range_code": 8, "sens_pct_per_100mv": 0.45, "drift_pct": 1.0,
              "idd_max_ua": 150.0, "vox_max_v": 3.6, "settle_pct": 0.01, "clk_edge_ns": 1.0}
    results = fake_results(CROSSINGS[:1] + ("ff_cold_high",), values)
    results["ff_cold_high"][None]["f_fixed_mhz"] = reset
    reset_verdicts = [verdict for verdict in judge(study, bench("osc"), results)
                      if verdict.row.name == "C1_reset_frequency"]
    assert [verdict.crossing for verdict in reset_verdicts] == ["ff_cold_high"]
    assert reset_verdicts[0].value == reset and reset_verdicts[0].missed == (reset > 16.08)
