import math
from pathlib import Path

import numpy as np
import pytest

from iguana_tick import loopcheck
from iguana_tick.loopcheck import (COARSE_TRAN, DATA_FILE, FINE_TRAN, STOP_ECHO, LoopCheckError, Run,
                                   analyse_step, bench_parameters, cells_text, frequencies_agree,
                                   frequency_difference_pct, loop_decks, predicted_time_constant, read_data,
                                   report_text, sense_holds, step_check, truncation_check, within_factor)
from iguana_tick.sizing.report import HEADER
from iguana_tick.sizing.simulate import Condition

CASES = Path(__file__).parent / "cases"
EXCERPT_CASE = CASES / "sizing_loop_excerpt.md"


@pytest.fixture(autouse=True)
def excerpt(tmp_path_factory):
    """The hand-written excerpt behind the report reader's header line, which the reader requires."""
    global EXCERPT
    EXCERPT = tmp_path_factory.mktemp("excerpt") / "sizing.md"
    EXCERPT.write_text(HEADER + "\n\n" + EXCERPT_CASE.read_text())
    return EXCERPT
TT = Condition("tt", 3.3, 27)
PERIOD = 62.5e-9
STEP_AT = 3e-6


def waveform(path, tau=600e-9, change=0.0104, ripple=0.004, stop=11e-6):
    """VCONT settling by change from the step, with ripple locked to a smooth CLK."""
    times = np.arange(0, stop, 0.5e-9)
    phase = 2 * math.pi * times / PERIOD
    settle = np.where(times < STEP_AT, 0.0, change * (1 - np.exp(-(times - STEP_AT) / tau)))
    control = 1.38 + settle + ripple * np.sin(phase) + ripple / 3 * np.sin(2 * phase + 0.4)
    clock = 1.65 + 1.65 * np.tanh(5 * np.sin(phase - 0.3))
    rows = "\n".join(f" {t:.9e}  {v:.9e}  {c:.9e} " for t, v, c in zip(times, control, clock))
    path.write_text(f" time            v(vcont)        v(clk)          \n{rows}\n")
    return path


def figures(duty_before=0.6458, duty_after=0.6410, drift=0.02):
    return {"step_at_s": STEP_AT, "duty_before": duty_before, "duty_after": duty_after, "drift_pct": drift,
            "window_end_s": 2.5e-6}


def step_run(folder, duty_before=0.6458, duty_after=0.6410, **options):
    run = Run("step", folder, figures(duty_before, duty_after), 80.0)
    waveform(folder / DATA_FILE, **options)
    (folder / "run.out").write_text("simulated_stop_s = 1.1e-05\n")
    return run


# fit

def test_fit_recovers_tau_through_ripple(tmp_path):
    step = analyse_step(waveform(tmp_path / DATA_FILE), figures(), 3.3)
    assert step.settling.tau == pytest.approx(600e-9, rel=0.01)
    assert step.before == pytest.approx(1.38, abs=2e-5)
    assert step.settling.final == pytest.approx(1.3904, abs=2e-5)


@pytest.mark.parametrize("tau", [300e-9, 1000e-9])
def test_fit_follows_tau(tmp_path, tau):
    step = analyse_step(waveform(tmp_path / DATA_FILE, tau=tau), figures(), 3.3)
    assert step.settling.tau == pytest.approx(tau, rel=0.01)


def test_flat_waveform_fails(tmp_path):
    with pytest.raises(LoopCheckError, match="settling|time constant"):
        analyse_step(waveform(tmp_path / DATA_FILE, change=0.0), figures(), 3.3)


def test_window_after_the_step_fails(tmp_path):
    late = dict(figures(), window_end_s=STEP_AT + 1e-7)
    with pytest.raises(LoopCheckError, match="after the step"):
        analyse_step(waveform(tmp_path / DATA_FILE), late, 3.3)


@pytest.mark.parametrize("sign", [1, -1])
def test_shape_reads_either_sense(sign):
    times = np.arange(40) * PERIOD
    means = 1.38 + sign * 0.01 * np.concatenate([[0.3, 0.7, 1.05, 1.02], np.ones(36)])
    step = loopcheck.Step(0.0, 0.64, 0.65, 0.0, 1.38, None, 40, times, means)
    end, rise, excursion = loopcheck.shape(step)
    assert end == pytest.approx(1.38 + sign * 0.01)
    # between the period centres at 0.3 and 0.7 of the change
    assert rise == pytest.approx((1 - math.exp(-1) - 0.3) / 0.4 * PERIOD)
    assert excursion == pytest.approx(5.0)


# factor window

@pytest.mark.parametrize("fitted, passes", [
    (600 * 1.3 * (1 + 1e-6), False), (600 * 1.3 * (1 - 1e-6), True),
    (600 / 1.3 * (1 - 1e-6), False), (600 / 1.3 * (1 + 1e-6), True),
])
def test_factor_window(fitted, passes):
    assert within_factor(fitted, 600) is passes


@pytest.mark.parametrize("fitted, predicted", [(0.0, 600), (600, -1.0), (math.nan, 600)])
def test_factor_window_refuses_nonsense(fitted, predicted):
    with pytest.raises(LoopCheckError):
        within_factor(fitted, predicted)


def test_step_check_passes_on_prediction(tmp_path):
    check = step_check(step_run(tmp_path), 3.3, EXCERPT)
    assert check.failures == []
    assert check.ratio == pytest.approx(1.0, rel=0.01)


@pytest.mark.parametrize("predicted", ["300.00", "1200.00"])
def test_step_check_fails_a_factor_of_two(tmp_path, predicted):
    report = tmp_path / "sizing.md"
    report.write_text(EXCERPT.read_text().replace("| 600.00 |", f"| {predicted} |"))
    check = step_check(step_run(tmp_path), 3.3, report)
    assert len(check.failures) == 1 and "outside a factor of 1.3" in check.failures[0]


# sense

@pytest.mark.parametrize("before, final, duty_before, duty_after, holds", [
    (1.38, 1.39, 0.65, 0.64, True), (1.38, 1.37, 0.65, 0.64, False),
    (1.38, 1.37, 0.64, 0.65, True), (1.38, 1.39, 0.64, 0.65, False),
    (1.38, 1.38, 0.65, 0.64, False),
])
def test_sense(before, final, duty_before, duty_after, holds):
    assert sense_holds(before, final, duty_before, duty_after) is holds


def test_wrong_sense_fails(tmp_path):
    check = step_run(tmp_path, duty_before=0.6410, duty_after=0.6458)
    result = step_check(check, 3.3, EXCERPT)
    assert result.sense is False
    assert any("needs it to fall" in failure for failure in result.failures)


# inputs

def test_missing_data_file_fails(tmp_path):
    with pytest.raises(LoopCheckError, match="no data file"):
        read_data(tmp_path / DATA_FILE)
    run = Run("step", tmp_path, figures(), 1.0)
    assert any("no data file" in failure for failure in step_check(run, 3.3, EXCERPT).failures)


def test_empty_data_file_fails(tmp_path):
    (tmp_path / DATA_FILE).write_text("\n")
    with pytest.raises(LoopCheckError, match="empty"):
        read_data(tmp_path / DATA_FILE)


@pytest.mark.parametrize("line", [" 1.0e-06  1.38  oops ", " 1.0e-06  1.38 ", " 1.0e-06  nan  0.0 "])
def test_garbled_line_fails(tmp_path, line):
    path = waveform(tmp_path / DATA_FILE)
    lines = path.read_text().splitlines()
    lines[100] = line
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(LoopCheckError, match="line 101 .* is not 3 numbers"):
        read_data(path)


def test_crashed_step_run_fails(tmp_path):
    run = Run("step", tmp_path, None, 1.0, "ngspice failed in somewhere")
    assert any("ngspice failed" in failure for failure in step_check(run, 3.3, EXCERPT).failures)


def test_missing_or_garbled_prediction_fails(tmp_path):
    report = tmp_path / "sizing.md"
    text = EXCERPT.read_text()
    assert predicted_time_constant(EXCERPT) == 600.0
    report.write_text("\n".join(line for line in text.splitlines() if "loop.time_constant" not in line) + "\n")
    with pytest.raises(LoopCheckError, match="names no quantity"):
        predicted_time_constant(report)
    report.write_text(text.replace("| 600.00 |", "| fast |"))
    with pytest.raises(LoopCheckError, match="not a number"):
        predicted_time_constant(report)
    with pytest.raises(LoopCheckError, match="no sizing report"):
        predicted_time_constant(tmp_path / "absent.md")
    check = step_check(step_run(tmp_path), 3.3, tmp_path / "absent.md")
    assert any("no prediction" in failure for failure in check.failures)


def test_cells_take_chain_inverter_only_when_instantiated(tmp_path):
    for name in ("ltv_inverter", "ltv_integrator", "chain_inverter"):
        (tmp_path / f"{name}.spice").write_text(f".SUBCKT {name}\n.ENDS\n")
    (tmp_path / "rc_osc.spice").write_text("* from chain_inverter\n.SUBCKT rc_osc\nxa\n+ a b\n+ sg13_hv_pmos\n.ENDS\n")
    assert "SUBCKT chain_inverter" not in cells_text(tmp_path)
    (tmp_path / "rc_osc.spice").write_text(".SUBCKT rc_osc\nxa\n+ VDD VSS a b\n+ chain_inverter\n.ENDS\n")
    assert "SUBCKT chain_inverter" in cells_text(tmp_path)
    (tmp_path / "ltv_integrator.spice").unlink()
    with pytest.raises(LoopCheckError, match="no netlist"):
        cells_text(tmp_path)


def test_bench_parameters_run_the_middle_code_alone(tmp_path):
    (tmp_path / "bench_params.spice").write_text(".param frequency=1.6e+07\n")
    assert bench_parameters(tmp_path).endswith(".param loop_runs=1\n")
    (tmp_path / "bench_params.spice").write_text(".param loop_runs=7 frequency=1.6e+07\n")
    assert bench_parameters(tmp_path) == ".param loop_runs=1 frequency=1.6e+07\n"


# truncation tolerance

@pytest.mark.parametrize("coarse, fine, passes", [
    (16 * (1 + 0.0003 * 1.001), 16, False), (16 * (1 + 0.0003 * 0.999), 16, True),
    (16 * (1 - 0.0003 * 1.001), 16, False), (16 * (1 - 0.0003 * 0.999), 16, True),
    (16, 16 * (1 + 0.0003 * 1.001), False), (16, 16 * (1 + 0.0003 * 0.999), True),
])
def test_frequency_agreement(coarse, fine, passes):
    assert frequencies_agree(coarse, fine) is passes


def test_frequency_refuses_nonsense():
    with pytest.raises(LoopCheckError):
        frequency_difference_pct(0.0, 16)


def loop_run(folder, tag, frequency, stops=("4.92e-06",)):
    folder.mkdir()
    (folder / "run.out").write_text("".join(f"simulated_stop_s = {stop}\n" for stop in stops))
    return Run(tag, folder, {"f_mid_mhz": frequency}, 30.0)


def test_truncation_check_times_every_tran(tmp_path):
    coarse = loop_run(tmp_path / "a", "loop_0.5ns", 14.3634, ("4.92e-06", "6.92e-06"))
    fine = loop_run(tmp_path / "b", "loop_0.125ns", 14.3630)
    check = truncation_check(coarse, fine)
    assert check.failures == []
    assert coarse.simulated_us() == pytest.approx(11.84)
    assert fine.simulated_us() == pytest.approx(4.92)


def test_truncation_check_fails_on_crash_or_missing_figure(tmp_path):
    coarse = loop_run(tmp_path / "a", "loop_0.5ns", 14.36)
    fine = Run("loop_0.125ns", tmp_path / "b", None, 3.0, "ngspice failed in b")
    assert any("ngspice failed" in failure for failure in truncation_check(coarse, fine).failures)
    fine = loop_run(tmp_path / "c", "loop_0.125ns", 14.36, stops=())
    assert any("no simulated_stop_s" in failure for failure in truncation_check(coarse, fine).failures)
    fine.figures = {}
    assert any("no f_mid_mhz" in failure for failure in truncation_check(coarse, fine).failures)


def test_loop_decks_change_only_the_step():
    cells = ".SUBCKT ltv_inverter\n.ENDS\n"
    coarse, fine = loop_decks(TT, cells, ".param loop_runs=1\n")
    assert coarse.count(COARSE_TRAN) == 1 and FINE_TRAN not in coarse
    assert fine.count(FINE_TRAN) == 1 and COARSE_TRAN not in fine
    assert coarse.count(STOP_ECHO) == fine.count(STOP_ECHO) == 1
    assert fine.replace(FINE_TRAN, COARSE_TRAN) == coarse


# report and exit

def test_report_says_what_missed(tmp_path, monkeypatch):
    def runs(jobs, workers, directory):
        directory.mkdir(parents=True)
        return [step_run_in(directory / "step"), loop_run(directory / "a", "loop_0.5ns", 14.40),
                loop_run(directory / "b", "loop_0.125ns", 14.36)]

    def step_run_in(folder):
        folder.mkdir()
        return step_run(folder)

    monkeypatch.setattr(loopcheck, "run_all", runs)
    report = tmp_path / "loop_checks.md"
    failures = loopcheck.loop_checks(3, report, EXCERPT, tmp_path / "runs")
    text = report.read_text()
    assert text.startswith("Generated by `iguana-tick loop-checks`")
    assert len(failures) == 1 and "frequency differs" in failures[0]
    assert "The loop checks failed, with 1 problem." in text
    assert "The middle code's frequency differs by +0.2786 %" in text
    assert "| Fitted tau (ns) |" in text and "| Predicted tau (ns) | 600.00 |" in text


def test_report_without_runs_fails_plainly():
    text = report_text(None, loopcheck.StepCheck(), loopcheck.TruncationCheck(), ["the checks could not start: x"], 3)
    assert "The loop checks failed, with 1 problem." in text and "Both checks pass" not in text
