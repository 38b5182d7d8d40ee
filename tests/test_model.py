import math
import os
import subprocess
import sys
import tomllib

import pytest

import ngspice_runner
from iguana_tick import ROOT
from iguana_tick import model
from iguana_tick.cli import main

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


def test_chain_delay_adds_to_the_period():
    assert model.period(0.65, 0.3, 100e-9, 2e-9) == pytest.approx(model.period(0.65, 0.3, 100e-9) + 2e-9)
    assert model.duty_cycle(0.5, 0.3, 1.0, 0.2) == pytest.approx(0.5)


@pytest.mark.parametrize("k", [0.28, 1.0])
def test_duty_cycle_rises_with_x_and_inverts(k):
    grid = [0.05 + 0.01 * index for index in range(91)]
    duties = [model.duty_cycle(x, k) for x in grid]
    assert all(b > a for a, b in zip(duties, duties[1:]))
    assert model.duty_cycle(0.5, k) == pytest.approx(0.5)
    for x in (0.1, 0.62, 0.72, 0.9):
        assert model.ratio_for_duty(model.duty_cycle(x, k, 1.0, 0.05), k, 1.0, 0.05) == pytest.approx(x, abs=1e-9)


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
    with pytest.raises(model.ModelError, match="delay"):
        model.period(0.6, 0.3, 1.0, -1e-9)


@pytest.mark.parametrize("arguments", [(-60.0, 0.0, 18e6, 1e-4), (-60.0, 1e3, 18e6, 0.0)])
def test_bad_fom_inputs_fail(arguments):
    with pytest.raises(model.ModelError):
        model.fom1(*arguments)


def test_model_command(capsys):
    assert main(["model", "--vdd", "1.8", "-r", "17k", "-c", "1.4p", "--ltv", "0.9", "--k", "1"]) == 0
    out = capsys.readouterr().out
    assert "f_mhz = 19.1226" in out and "duty_cycle = 0.500000" in out and "vosc_high_v = 2.700000" in out


def test_fom_command(capsys):
    assert main(["fom", "--phase-noise=-60.09", "--offset", "1k", "--frequency", "18.13meg", "--power", "245.7u"]) == 0
    assert "fom1 = 151.35" in capsys.readouterr().out


@pytest.mark.parametrize("arguments, message", [
    (["--resistance=-17k"], "must be positive"),
    (["--ltv", "2.0"], "between 0 and VDD"),
    (["--k", "1.5"], "must lie in"),
])
def test_model_command_rejects_bad_input(capsys, arguments, message):
    base = {"--vdd": "1.8", "-r": "17k", "-c": "1.4p", "--ltv": "0.9"}
    argv = ["model"] + [item for key, value in base.items() for item in (key, value)] + arguments
    assert main(argv) != 0
    assert message in capsys.readouterr().err


def test_model_command_with_missing_or_garbled_values_exits():
    for argv in (["model", "--vdd", "1.8", "-c", "1.4p", "--ltv", "0.9"], ["model", "--vdd", "1.8", "-r", "17x", "-c", "1p", "--ltv", "0.9"]):
        result = subprocess.run([sys.executable, "-m", "iguana_tick.cli", *argv], capture_output=True, text=True,
                                cwd=ROOT, env=dict(os.environ, PYTHONPATH=str(ROOT / "src")))
        assert result.returncode != 0 and "error" in result.stderr


def test_period_model_against_an_ideal_transient(tmp_path):
    case = CASES["ideal_core"]
    deck = (ROOT / "tests" / "cases" / "period_ideal.sp").read_text()
    figures = ngspice_runner.run_plain(tmp_path, deck)
    tau = case["resistance"] * case["capacitance"]
    assert figures["period_ns"] == pytest.approx(model.period(case["x"], case["k"], tau) * 1e9, rel=1e-3)
    assert figures["duty"] == pytest.approx(model.duty_cycle(case["x"], case["k"]), rel=1e-3)
