import pytest

from iguana_tick import ROOT
from iguana_tick.sizing.simulate import Condition, SimulationError, deck, run_deck

STANDIN = (ROOT / "tests" / "cases" / "integrator_standin.sp").read_text()
GAIN, OFFSET, SUPPLY_R = 1500.0, 0.4e-3, 330e3


def run(tmp_path, control_slow=1.2, control_fast=1.6, extra=""):
    parameters = (f".param duty_slow=0.68 duty_fast=0.61 comp_load=2f control_slow={control_slow} "
                  f"control_fast={control_fast}\n.param standin_gain={GAIN} standin_offset={OFFSET} "
                  f"standin_supply_r={SUPPLY_R}\n{extra}")
    text = deck("integrator", Condition("tt", 3.3, 27), STANDIN, {"bench_params.spice": parameters})
    return run_deck(text, tmp_path)


def hand_offset_mv(control):
    # VCONT = A (e - offset) and the servo's e = -0.1 (VCONT - control) give e below
    return (OFFSET + control / GAIN) / (1 + 10 / GAIN) * 1e3


def test_offsets_gain_and_current_match_the_hand_values(tmp_path):
    figures = run(tmp_path)
    assert figures["offset_slow_mv"] == pytest.approx(hand_offset_mv(1.2), rel=1e-3)
    assert figures["offset_fast_mv"] == pytest.approx(hand_offset_mv(1.6), rel=1e-3)
    assert figures["gain_slow"] == pytest.approx(GAIN, rel=1e-3)
    assert figures["gain_min"] == pytest.approx(GAIN, rel=1e-3)
    assert figures["current_max_ua"] == pytest.approx(3.3 / SUPPLY_R * 1e6, rel=1e-3)
    assert figures["static_error_pct"] == pytest.approx(hand_offset_mv(1.6) * 1e-3 / 3.3 * 100, rel=2e-3)


@pytest.mark.parametrize("slow, fast", [(1.0, 1.8), (1.8, 1.0)])
def test_largest_offset_is_picked_in_either_order(tmp_path, slow, fast):
    figures = run(tmp_path, slow, fast)
    assert figures["static_error_pct"] == pytest.approx(hand_offset_mv(1.8) * 1e-3 / 3.3 * 100, rel=2e-3)


def test_missing_parameter_fails(tmp_path):
    parameters = ".param duty_slow=0.68 duty_fast=0.61 comp_load=2f control_slow=1.2\n"
    text = deck("integrator", Condition("tt", 3.3, 27), STANDIN, {"bench_params.spice": parameters})
    with pytest.raises(SimulationError):
        run_deck(text, tmp_path)
