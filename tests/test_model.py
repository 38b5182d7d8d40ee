import math
import os
import re
import subprocess
import sys
import tomllib

import pytest

from iguana_tick import ROOT
from iguana_tick import model
from iguana_tick.cli import main
from iguana_tick.sizing.simulate import run_deck

CASES = tomllib.loads((ROOT / "tests" / "cases" / "model_points.toml").read_text())


def test_paper_period_at_half_supply():
    case = CASES["paper_period"]
    f_osc = model.frequency(case["vdd"], case["resistance"], case["capacitance"], case["ltv"], case["k"])
    assert f_osc / 1e6 == pytest.approx(case["f_mhz"], abs=case["tolerance_mhz"])
    assert model.g(0.5, 1.0) == pytest.approx(math.log(9))


@pytest.mark.parametrize("case", CASES["fom"], ids=lambda case: f"{case['offset']:g}Hz")
def test_figures_of_merit(case):
    assert model.fom1(case["phase_noise"], case["offset"], case["f_osc"], case["power"]) == pytest.approx(case["fom1"], abs=0.01)
    assert model.fom2(case["f_osc"], case["power"]) == pytest.approx(case["fom2"], abs=0.05)


def test_equation_9_with_the_paper_values():
    # the paper reports a simulated 652.864 kHz for these values, which equation 9 does not give
    case = CASES["paper_loop"]
    pole = model.loop_pole_paper(case["gamma_v_per_mhz"] * 1e-6, case["k_a"], case["k_vco"], case["r_intg"], case["c_intg"])
    assert pole / 1e3 == pytest.approx(case["equation_9_khz"], abs=1.0)


def test_duty_cycle_loop_pole_with_the_paper_values():
    case = CASES["paper_loop"]
    pole = model.duty_loop_pole(case["ltv"] / case["vdd"], case["k"], case["k_a"], case["r_intg"], case["c_intg"])
    assert pole / 1e3 == pytest.approx(case["duty_pole_khz"], abs=0.1)


def test_loop_zero_and_noise_transfer():
    r_intg, c_intg, a0, gamma, k_a, k_vco = 1.26e6, 1.93e-12, 100.0, 0.38e-6, 0.41, 41.8e6
    zero, pole = model.loop_zero(r_intg, c_intg, a0), model.loop_pole_paper(gamma, k_a, k_vco, r_intg, c_intg)
    assert zero == pytest.approx(1 / (2 * math.pi * r_intg * c_intg * a0))

    def transfer(s):
        return model.noise_transfer(s, r_intg, c_intg, a0, gamma, k_a, k_vco)

    assert abs(transfer(-2 * math.pi * zero)) < 1e-12
    assert abs(1 / transfer(-2 * math.pi * pole * (1 + 1e-12))) < 1e-9
    assert transfer(0) == pytest.approx(1 / (a0 * gamma * k_a * k_vco))
    assert transfer(1e15j) == pytest.approx(1, rel=1e-6)


@pytest.mark.parametrize("k", [0.1, 0.28, 0.5, 1.0])
@pytest.mark.parametrize("offset", [0.02, 0.1, 0.3, 0.45])
def test_g_is_symmetric_about_half_with_its_minimum_there(k, offset):
    assert model.g(0.5 + offset, k) == pytest.approx(model.g(0.5 - offset, k), rel=1e-12)
    assert model.g(0.5 + offset, k) > model.g(0.5, k)


def test_half_periods_follow_the_ltv():
    # above x = 0.5 the charge towards VDD is the longer half, and below it the discharge
    assert model.charge_time(0.65, 0.3, 1.0) > model.discharge_time(0.65, 0.3, 1.0)
    assert model.charge_time(0.35, 0.3, 1.0) < model.discharge_time(0.35, 0.3, 1.0)
    assert model.discharge_time(0.65, 0.3, 1.0) == pytest.approx(math.log(0.95 / 0.65))
    assert model.charge_time(0.65, 0.3, 1.0) == pytest.approx(math.log(0.65 / 0.35))


def test_zero_delay_gives_the_log_terms_exactly():
    for x, k, tau in ((0.65, 0.3, 100e-9), (0.67, 0.28, 64e-9), (0.5, 1.0, 23.8e-9), (0.05, 0.1, 1.0)):
        assert model.high_time(x, k, tau) == model.charge_time(x, k, tau)
        assert model.low_time(x, k, tau) == model.discharge_time(x, k, tau)
        assert model.period(x, k, tau) == tau * model.g(x, k)
        assert model.duty_cycle(x, k, tau) == model.charge_time(x, k, tau) / (tau * model.g(x, k))


def test_each_delay_adds_itself_and_an_overshoot():
    x, k, tau, delay = 0.65, 0.3, 100e-9, 2e-9

    # the delayed edge ends its own half later, and the overshoot lengthens the other half
    assert model.high_time(x, k, tau, delay) == pytest.approx(model.charge_time(x, k, tau) + delay, rel=1e-12)
    assert model.low_time(x, k, tau, delay) > model.discharge_time(x, k, tau)
    assert model.low_time(x, k, tau, 0.0, delay) == pytest.approx(model.discharge_time(x, k, tau) + delay, rel=1e-12)
    assert model.high_time(x, k, tau, 0.0, delay) > model.charge_time(x, k, tau)
    assert model.period(x, k, tau, delay, delay) == pytest.approx(
        model.high_time(x, k, tau, delay, delay) + model.low_time(x, k, tau, delay, delay), rel=1e-12)
    assert model.duty_cycle(0.5, 0.3, 1.0, 0.2, 0.2) == pytest.approx(0.5)


@pytest.mark.parametrize("t_rise, t_fall", [(1e-9, 3e-9), (3e-9, 1e-9)])
def test_delays_mirror_about_half_supply(t_rise, t_fall):
    # x and 1 - x with the delays exchanged give the same period and the complementary duty cycle
    x, k, tau = 0.7, 0.28, 64e-9
    assert model.period(x, k, tau, t_rise, t_fall) == pytest.approx(model.period(1 - x, k, tau, t_fall, t_rise), rel=1e-12)
    assert model.duty_cycle(x, k, tau, t_rise, t_fall) == pytest.approx(1 - model.duty_cycle(1 - x, k, tau, t_fall, t_rise))
    for hold_duty in (False, True):
        rise, fall = model.edge_weights(x, k, tau, t_rise, t_fall, hold_duty)
        assert (fall, rise) == pytest.approx(model.edge_weights(1 - x, k, tau, t_fall, t_rise, hold_duty), rel=1e-9)


@pytest.mark.parametrize("k", [0.28, 1.0])
def test_duty_cycle_rises_with_x_and_inverts(k):
    grid = [0.05 + 0.01 * index for index in range(91)]
    duties = [model.duty_cycle(x, k) for x in grid]
    assert all(b > a for a, b in zip(duties, duties[1:]))
    assert model.duty_cycle(0.5, k) == pytest.approx(0.5)
    for x in (0.1, 0.62, 0.72, 0.9):
        duty = model.duty_cycle(x, k, 1.0, 0.05, 0.02)
        assert model.ratio_for_duty(duty, k, 1.0, 0.05, 0.02) == pytest.approx(x, abs=1e-9)


def test_loop_holds_the_duty_cycle_not_the_period():
    # the duty cycle, and so the mean of VOSC, does not see tau, which the loop therefore cannot correct
    assert model.mean_vosc(3.3, 0.65, 0.3, 100e-9) == pytest.approx(3.3 * model.duty_cycle(0.65, 0.3))
    assert model.duty_cycle(0.65, 0.3, 100e-9) == pytest.approx(model.duty_cycle(0.65, 0.3, 120e-9))
    assert model.period(0.65, 0.3, 120e-9) == pytest.approx(1.2 * model.period(0.65, 0.3, 100e-9))


def test_duty_out_of_reach_fails():
    with pytest.raises(model.ModelError, match="outside the reach"):
        model.ratio_for_duty(1.0, 0.28)


def test_swing_in_both_orders_of_x():
    assert model.swing(3.3, 2.145, 0.3) == pytest.approx((2.145 - 0.99, 2.145 + 0.99))
    low, high = model.swing(3.3, 1.0, 0.3)
    assert low < 1.0 < high


def test_swing_overshoots_by_the_delays():
    vdd, ltv, k, tau, t_rise, t_fall = 3.3, 2.211, 0.28, 64e-9, 1e-9, 1.5e-9
    x = ltv / vdd
    low, high = model.swing(vdd, ltv, k, tau, t_rise, t_fall)
    assert high == pytest.approx(vdd * (1 + k - (1 - x) * math.exp(-t_rise / tau)), rel=1e-12)
    assert low == pytest.approx(vdd * (x * math.exp(-t_fall / tau) - k), rel=1e-12)
    assert model.peak_ratio(x, k, tau, t_rise) == pytest.approx(high / vdd, rel=1e-12)
    assert model.peak_ratio(x, k, tau, -t_rise) < model.peak_ratio(x, k, tau) < model.peak_ratio(x, k, tau, t_rise)
    with pytest.raises(model.ModelError, match="rise delay"):
        model.peak_ratio(x, k, tau, math.nan)

    # each delay moves only the extreme that follows it
    assert model.swing(vdd, ltv, k, tau, t_rise)[0] == pytest.approx(ltv - k * vdd)
    assert model.swing(vdd, ltv, k, tau, 0.0, t_fall)[1] == pytest.approx(ltv + k * vdd)


def test_crossing_slopes():
    falling, rising = model.crossing_slopes(0.67, 64e-9)
    assert falling == pytest.approx(0.67 / 64e-9) and rising == pytest.approx(0.33 / 64e-9)

    # at zero delay a weight beyond the delay itself is the slope at the crossing over the slope after the kick
    rise, fall = model.edge_weights(0.67, 0.28, 64e-9)
    assert rise - 1 == pytest.approx(rising * 64e-9 / (0.67 + 0.28))
    assert fall - 1 == pytest.approx(falling * 64e-9 / (1 - 0.67 + 0.28))


def test_edge_weights_at_the_reference_point():
    case, core = CASES["edge_weights"], CASES["delay_core"]
    tau = core["resistance"] * core["capacitance"]
    arguments = (core["x"], core["k"], tau, case["t_rise"], case["t_fall"])
    assert model.edge_weights(*arguments) == pytest.approx(case["open"], abs=case["tolerance"])
    assert model.edge_weights(*arguments, hold_duty=True) == pytest.approx(case["held"], abs=case["tolerance"])


@pytest.mark.parametrize("x", [0.3, 0.67])
def test_edge_weights_are_the_slopes_of_the_period(x):
    k, tau, t_rise, t_fall, step = 0.28, 64e-9, 1e-9, 1.5e-9, 1e-11
    duty = model.duty_cycle(x, k, tau, t_rise, t_fall)

    def slopes(period_at):
        return ((period_at(t_rise + step, t_fall) - period_at(t_rise - step, t_fall)) / (2 * step),
                (period_at(t_rise, t_fall + step) - period_at(t_rise, t_fall - step)) / (2 * step))

    open_slopes = slopes(lambda rise, fall: model.period(x, k, tau, rise, fall))
    held_slopes = slopes(lambda rise, fall: model.period(model.ratio_for_duty(duty, k, tau, rise, fall), k, tau, rise, fall))
    assert model.edge_weights(x, k, tau, t_rise, t_fall) == pytest.approx(open_slopes, rel=1e-6)
    assert model.edge_weights(x, k, tau, t_rise, t_fall, hold_duty=True) == pytest.approx(held_slopes, rel=1e-6)


def test_duty_slope_with_delays_as_shares_of_tau():
    x, k, rise_ratio, fall_ratio, step = 0.62, 0.28, 0.02, 0.03, 1e-6
    slope = (model.duty_cycle(x + step, k, 1.0, rise_ratio, fall_ratio)
             - model.duty_cycle(x - step, k, 1.0, rise_ratio, fall_ratio)) / (2 * step)
    assert model.duty_slope(x, k, rise_ratio, fall_ratio) == pytest.approx(slope, rel=1e-6)
    pole = model.duty_loop_pole(x, k, 0.41, 1.26e6, 1.93e-12, rise_ratio, fall_ratio)
    assert pole == pytest.approx(slope * 0.41 / (2 * math.pi * 1.26e6 * 1.93e-12), rel=1e-6)


@pytest.mark.parametrize("t_rise, t_fall", [(0.0, 0.0), (1e-9, 1.5e-9), (20e-9, 0.0)])
@pytest.mark.parametrize("x", [0.05, 0.5, 0.67, 0.95])
def test_tau_for_period_round_trips(x, t_rise, t_fall):
    tau = model.tau_for_period(70e-9, x, 0.28, t_rise, t_fall)
    assert model.period(x, 0.28, tau, t_rise, t_fall) == pytest.approx(70e-9, rel=1e-12)


@pytest.mark.parametrize("target, t_rise, t_fall", [(3e-9, 1e-9, 2e-9), (3e-9, 2e-9, 1e-9), (2e-9, 1e-9, 2e-9), (0.0, 0.0, 0.0)])
def test_tau_for_period_fails_when_the_delays_take_the_period(target, t_rise, t_fall):
    with pytest.raises(model.ModelError):
        model.tau_for_period(target, 0.67, 0.28, t_rise, t_fall)


DELAYED = {
    "high_time": lambda t_rise, t_fall: model.high_time(0.6, 0.3, 1e-7, t_rise, t_fall),
    "low_time": lambda t_rise, t_fall: model.low_time(0.6, 0.3, 1e-7, t_rise, t_fall),
    "period": lambda t_rise, t_fall: model.period(0.6, 0.3, 1e-7, t_rise, t_fall),
    "duty_cycle": lambda t_rise, t_fall: model.duty_cycle(0.6, 0.3, 1e-7, t_rise, t_fall),
    "mean_vosc": lambda t_rise, t_fall: model.mean_vosc(3.3, 0.6, 0.3, 1e-7, t_rise, t_fall),
    "ratio_for_duty": lambda t_rise, t_fall: model.ratio_for_duty(0.6, 0.3, 1e-7, t_rise, t_fall),
    "frequency": lambda t_rise, t_fall: model.frequency(3.3, 1e5, 1e-12, 1.98, 0.3, t_rise, t_fall),
    "swing": lambda t_rise, t_fall: model.swing(3.3, 1.98, 0.3, 1e-7, t_rise, t_fall),
    "edge_weights": lambda t_rise, t_fall: model.edge_weights(0.6, 0.3, 1e-7, t_rise, t_fall),
    "held_weights": lambda t_rise, t_fall: model.edge_weights(0.6, 0.3, 1e-7, t_rise, t_fall, hold_duty=True),
    "tau_for_period": lambda t_rise, t_fall: model.tau_for_period(1e-7, 0.6, 0.3, t_rise, t_fall),
    "duty_slope": lambda t_rise, t_fall: model.duty_slope(0.6, 0.3, t_rise / 1e-7, t_fall / 1e-7),
}

TIMED = {
    "high_time": lambda tau: model.high_time(0.6, 0.3, tau),
    "low_time": lambda tau: model.low_time(0.6, 0.3, tau),
    "period": lambda tau: model.period(0.6, 0.3, tau),
    "duty_cycle": lambda tau: model.duty_cycle(0.6, 0.3, tau),
    "mean_vosc": lambda tau: model.mean_vosc(3.3, 0.6, 0.3, tau),
    "ratio_for_duty": lambda tau: model.ratio_for_duty(0.6, 0.3, tau),
    "swing": lambda tau: model.swing(3.3, 1.98, 0.3, tau),
    "peak_ratio": lambda tau: model.peak_ratio(0.6, 0.3, tau),
    "edge_weights": lambda tau: model.edge_weights(0.6, 0.3, tau),
    "crossing_slopes": lambda tau: model.crossing_slopes(0.6, tau),
}


@pytest.mark.parametrize("name", DELAYED)
def test_delays_that_leave_no_kick_past_the_ltv_fail(name):
    # tau is 100 ns here: a delay of -1 ns is an early trip, -100 ns leaves VOSC short of the LTV
    function = DELAYED[name]
    assert function(1e-9, 2e-9) is not None
    assert function(-1e-9, 2e-9) is not None and function(2e-9, -1e-9) is not None
    for t_rise, t_fall in ((-100e-9, 0.0), (0.0, -100e-9), (-100e-9, 2e-9), (2e-9, -100e-9), (math.nan, 0.0)):
        with pytest.raises(model.ModelError, match="delay"):
            function(t_rise, t_fall)


@pytest.mark.parametrize("name", TIMED)
def test_tau_that_is_not_positive_fails(name):
    assert TIMED[name](1e-7) is not None
    for tau in (0.0, -1e-7):
        with pytest.raises(model.ModelError, match="tau"):
            TIMED[name](tau)


@pytest.mark.parametrize("x, k", [(0.0, 0.3), (1.0, 0.3), (0.5, 0.0), (0.5, 1.0001)])
def test_every_function_checks_x_and_k(x, k):
    calls = [
        lambda: model.high_time(x, k, 1.0), lambda: model.low_time(x, k, 1.0), lambda: model.duty_cycle(x, k),
        lambda: model.peak_ratio(x, k, 1.0), lambda: model.edge_weights(x, k, 1.0, hold_duty=True),
        lambda: model.tau_for_period(1.0, x, k), lambda: model.swing(3.3, 3.3 * x, k), lambda: model.duty_slope(x, k),
    ]
    for call in calls:
        with pytest.raises(model.ModelError):
            call()
    if not 0 < x < 1:
        with pytest.raises(model.ModelError):
            model.crossing_slopes(x, 1.0)


@pytest.mark.parametrize("x, k", [(0.0, 0.3), (1.0, 0.3), (-0.1, 0.3), (0.5, 0.0), (0.5, 1.0001), (0.5, -0.2)])
def test_ratio_and_kick_out_of_range_fail(x, k):
    with pytest.raises(model.ModelError):
        model.period(x, k, 1.0)


def test_edges_that_are_allowed():
    assert model.period(1e-6, 1.0, 1.0) > 0 and model.period(1 - 1e-6, 1.0, 1.0) > 0
    assert model.frequency(3.3, 1e3, 1e-12, 3.2999) > 0


@pytest.mark.parametrize("arguments", [(3.3, -1e3, 1e-12, 1.6), (3.3, 1e3, 0.0, 1.6), (0.0, 1e3, 1e-12, 1.6),
                                       (3.3, 1e3, 1e-12, 3.3), (3.3, 1e3, 1e-12, 0.0), (3.3, 1e3, 1e-12, -0.1)])
def test_bad_frequency_inputs_fail(arguments):
    with pytest.raises(model.ModelError):
        model.frequency(*arguments)


def test_negative_tau_or_delay_fails():
    with pytest.raises(model.ModelError, match="tau"):
        model.period(0.6, 0.3, -1.0)
    with pytest.raises(model.ModelError, match="rise delay of -1 s and a fall delay of 0 s"):
        model.period(0.6, 0.3, 1.0, -1.0)
    with pytest.raises(model.ModelError, match="rise delay of 0 s and a fall delay of -1 s"):
        model.period(0.6, 0.3, 1.0, 0.0, -1.0)


def test_early_trip_shortens_the_period_and_round_trips_tau():
    tau = model.tau_for_period(62.5e-9, 0.67, 0.28, -0.3e-9, -0.4e-9)
    assert model.period(0.67, 0.28, tau, -0.3e-9, -0.4e-9) == pytest.approx(62.5e-9, rel=1e-12)
    assert tau > model.tau_for_period(62.5e-9, 0.67, 0.28)


@pytest.mark.parametrize("arguments", [(-60.0, 0.0, 18e6, 1e-4), (-60.0, 1e3, 18e6, 0.0)])
def test_bad_fom_inputs_fail(arguments):
    with pytest.raises(model.ModelError):
        model.fom1(*arguments)


def test_model_command(capsys):
    assert main(["model", "--vdd", "1.8", "-r", "17k", "-c", "1.4p", "--ltv", "0.9", "--k", "1"]) == 0
    out = capsys.readouterr().out
    assert "f_mhz = 19.1226" in out and "duty_cycle = 0.500000" in out and "vosc_high_v = 2.700000" in out


def test_model_command_with_edge_delays(capsys):
    argv = ["model", "--vdd", "3.3", "-r", "100k", "-c", "0.64p", "--ltv", "2.211", "--k", "0.28",
            "--rise-delay", "1n", "--fall-delay", "1.5n"]
    assert main(argv) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    low, high = model.swing(3.3, 2.211, 0.28, 64e-9, 1e-9, 1.5e-9)
    assert float(figures["period_ns"]) == pytest.approx(model.period(0.67, 0.28, 64e-9, 1e-9, 1.5e-9) * 1e9, abs=1e-6)
    assert float(figures["duty_cycle"]) == pytest.approx(model.duty_cycle(0.67, 0.28, 64e-9, 1e-9, 1.5e-9), abs=1e-6)
    assert float(figures["vosc_low_v"]) == pytest.approx(low, abs=1e-6)
    assert float(figures["vosc_high_v"]) == pytest.approx(high, abs=1e-6)
    assert high > 2.211 + 0.28 * 3.3 and low < 2.211 - 0.28 * 3.3


def test_fom_command(capsys):
    assert main(["fom", "--phase-noise=-60.09", "--offset", "1k", "--frequency", "18.13meg", "--power", "245.7u"]) == 0
    assert "fom1 = 151.35" in capsys.readouterr().out


@pytest.mark.parametrize("arguments, message", [
    (["--resistance=-17k"], "must be positive"),
    (["--ltv", "2.0"], "between 0 and VDD"),
    (["--k", "1.5"], "must lie in"),
    (["--rise-delay=-100n"], "rise delay of -1e-07"),
    (["--fall-delay=-100n"], "fall delay of -1e-07"),
])
def test_model_command_rejects_bad_input(capsys, arguments, message):
    base = {"--vdd": "1.8", "-r": "17k", "-c": "1.4p", "--ltv": "0.9"}
    argv = ["model"] + [item for key, value in base.items() for item in (key, value)] + arguments
    assert main(argv) == 2
    assert message in capsys.readouterr().err


def test_model_command_with_missing_or_garbled_values_exits():
    for argv in (["model", "--vdd", "1.8", "-c", "1.4p", "--ltv", "0.9"], ["model", "--vdd", "1.8", "-r", "17x", "-c", "1p", "--ltv", "0.9"],
                 ["model", "--vdd", "1.8", "-r", "17k", "-c", "1p", "--ltv", "0.9", "--delay", "1n"]):
        result = subprocess.run([sys.executable, "-m", "iguana_tick.cli", *argv], capture_output=True, text=True,
                                cwd=ROOT, env=dict(os.environ, PYTHONPATH=str(ROOT / "src")))
        assert result.returncode != 0 and "error" in result.stderr


def test_period_model_against_an_ideal_transient(tmp_path):
    case = CASES["ideal_core"]
    deck = (ROOT / "tests" / "cases" / "period_ideal.sp").read_text()
    figures = run_deck(deck, tmp_path)
    tau = case["resistance"] * case["capacitance"]
    assert figures["period_ns"] == pytest.approx(model.period(case["x"], case["k"], tau) * 1e9, rel=1e-3)
    assert figures["duty"] == pytest.approx(model.duty_cycle(case["x"], case["k"]), rel=1e-3)


def delay_deck(x, t_rise, t_fall):
    core = CASES["delay_core"]
    values = {"supply": core["vdd"], "ratio": x, "kick": core["k"], "rosc": core["resistance"],
              "ctotal": core["capacitance"], "t_rise": t_rise, "t_fall": t_fall}
    deck = (ROOT / "tests" / "cases" / "period_delay.sp").read_text()
    for name, value in values.items():
        deck, count = re.subn(rf"(?m)^(\.param\b(?:.*\s)?{name}=)\S+", rf"\g<1>{value:.12g}", deck)
        assert count == 1, f"period_delay.sp does not set {name} on a .param line exactly once"
    return deck


@pytest.fixture(scope="module")
def delay_runs(tmp_path_factory):
    core = CASES["delay_core"]
    x, k, delay = core["x"], core["k"], core["delay"]
    tau = core["resistance"] * core["capacitance"]
    duty = model.duty_cycle(x, k)
    points = {
        "zero": (x, 0.0, 0.0),
        "rise": (x, delay, 0.0),
        "fall": (x, 0.0, delay),
        "rise_held": (model.ratio_for_duty(duty, k, tau, delay, 0.0), delay, 0.0),
        "fall_held": (model.ratio_for_duty(duty, k, tau, 0.0, delay), 0.0, delay),
    }
    runs = {}
    for name, point in points.items():
        figures = run_deck(delay_deck(*point), tmp_path_factory.mktemp(name))
        runs[name] = point, figures["period_ns"] * 1e-9, figures["duty"]
    return runs


@pytest.mark.parametrize("name", ["zero", "rise", "fall", "rise_held", "fall_held"])
def test_delayed_period_and_duty_against_a_transient(delay_runs, name):
    core = CASES["delay_core"]
    (x, t_rise, t_fall), period, duty = delay_runs[name]
    tau = core["resistance"] * core["capacitance"]
    assert period == pytest.approx(model.period(x, core["k"], tau, t_rise, t_fall), rel=1e-3)
    assert duty == pytest.approx(model.duty_cycle(x, core["k"], tau, t_rise, t_fall), rel=1e-3)


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("held", [False, True], ids=["open", "held"])
def test_edge_weights_against_a_transient(delay_runs, edge, held):
    core = CASES["delay_core"]
    k, delay = core["k"], core["delay"]
    tau = core["resistance"] * core["capacitance"]
    (x0, _, _), period0, duty0 = delay_runs["zero"]
    (x, t_rise, t_fall), period, duty = delay_runs[edge + ("_held" if held else "")]
    simulated = (period - period0) / delay
    modelled = (model.period(x, k, tau, t_rise, t_fall) - model.period(x0, k, tau)) / delay
    if held:
        assert duty == pytest.approx(duty0, rel=1e-3)

    # the weight halfway along the delay equals the secant to well within the tolerance
    halfway_x = model.ratio_for_duty(model.duty_cycle(x0, k), k, tau, t_rise / 2, t_fall / 2) if held else x0
    rise, fall = model.edge_weights(halfway_x, k, tau, t_rise / 2, t_fall / 2, held)
    assert abs(fall / rise - 1) > 0.3

    # exchanging the edges or doubling a delay term moves every secant it touches here by a third
    # or more, so 2 % catches either
    assert simulated == pytest.approx(modelled, rel=0.02)
    assert simulated == pytest.approx(fall if edge == "fall" else rise, rel=0.02)
