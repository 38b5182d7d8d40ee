import math
import re

import pytest

from iguana_tick import model
from iguana_tick.design import MIN_LENGTH, MIN_WIDTH, Size
from iguana_tick.sizing.budget import current_terms, inverter_allowance
from iguana_tick.sizing.inverter import SPACE, benches_of, point_of, sizes_of, source_chain
from iguana_tick.sizing.oscillator import SizingError, fine_range, kick_bound, ltv_reach, slope
from iguana_tick.sizing.targets import TARGETS_FILE, TargetsError, load_targets
from iguana_tick.spec import SPEC_FILE, load_spec

SPEC = load_spec()
TARGETS = load_targets()


def spec_at(tmp_path, low, high):
    text = SPEC_FILE.read_text().replace("min = 15.92\nmax = 16.08", f"min = {low}\nmax = {high}", 1)
    path = tmp_path / "limits.toml"
    path.write_text(text)
    return load_spec(path)


def targets_with(tmp_path, old, new):
    text = TARGETS_FILE.read_text()
    assert old in text
    path = tmp_path / "targets.toml"
    path.write_text(text.replace(old, new))
    return path


def test_kick_meets_r1_at_the_top_of_the_range():
    fine = fine_range(SPEC, TARGETS)
    peak = 3.6 * model.peak_ratio(fine.ratio_top, fine.kick, fine.tau, 0.0)
    assert peak == pytest.approx(SPEC.limit("R1_gate_oxide_voltage", "maximum"), abs=1e-9)
    assert fine.span == pytest.approx(TARGETS.fine_span, abs=1e-9)
    assert fine.step_ratio <= TARGETS.step_ratio
    assert 0.5 < fine.ratio_low < fine.ratio_mid < fine.ratio_top < 1


def test_top_ratio_is_the_lowest_that_keeps_the_step_ratio():
    fine = fine_range(SPEC, TARGETS)
    lower = fine.ratio_top - 0.001
    k = kick_bound(3.7, 3.6, lower, fine.tau, 0.0)
    low = fine.ratio_low - 0.002
    # a top one grid step lower, with its own kick and span, breaks the step ratio
    from scipy.optimize import brentq
    low = brentq(lambda x: model.g(lower, k) / model.g(x, k) - 1 - TARGETS.fine_span, 0.5 + 1e-9, lower)
    assert slope(lower, k) / slope(low, k) > TARGETS.step_ratio


def test_longer_rise_delay_lowers_the_kick():
    quick = fine_range(SPEC, TARGETS)
    slow = fine_range(SPEC, TARGETS, rise_delay_high=5e-9)
    assert slow.kick < quick.kick
    assert kick_bound(3.7, 3.6, 0.72, 60e-9, 5.6e-9) == pytest.approx(3.7 / 3.6 - 1 + 0.28 * math.exp(-5.6 / 60))


def test_delays_set_tau_and_the_weights_from_the_model():
    fine = fine_range(SPEC, TARGETS, delays=(3e-9, 1.5e-9))
    assert model.period(fine.ratio_mid, fine.kick, fine.tau, 3e-9, 1.5e-9) == pytest.approx(62.5e-9, rel=1e-9)
    assert (fine.weight_rise, fine.weight_fall) == pytest.approx(
        model.edge_weights(fine.ratio_mid, fine.kick, fine.tau, 3e-9, 1.5e-9, hold_duty=True))
    assert fine.weight_fall > fine.weight_rise


def test_eight_megahertz_doubles_tau(tmp_path):
    sixteen = fine_range(SPEC, TARGETS)
    eight = fine_range(spec_at(tmp_path, 7.96, 8.04), TARGETS)
    assert (eight.ratio_low, eight.ratio_top, eight.kick) == pytest.approx((sixteen.ratio_low, sixteen.ratio_top, sixteen.kick))
    assert eight.tau == pytest.approx(model.tau_for_period(1 / 8e6, eight.ratio_mid, eight.kick), rel=1e-9)
    assert eight.tau == pytest.approx(2 * sixteen.tau, rel=1e-9)


def test_a_fine_range_that_cannot_keep_the_step_ratio_fails(tmp_path):
    targets = load_targets(targets_with(tmp_path, "step_ratio = 2.25", "step_ratio = 1.01"))
    with pytest.raises(SizingError, match="step ratio"):
        fine_range(SPEC, targets)


def test_reach_adds_the_margin_on_both_sides():
    fine = fine_range(SPEC, TARGETS)
    reach = ltv_reach(fine, TARGETS)
    assert reach.top == pytest.approx(fine.ratio_top + TARGETS.reach_margin)
    assert reach.low == pytest.approx(fine.ratio_low - TARGETS.reach_margin)


def test_current_terms_by_hand():
    fine = fine_range(SPEC, TARGETS)
    terms = {term.name: term.current for term in current_terms(SPEC, TARGETS, fine)}
    total = fine.tau / 100e3
    assert terms["R_OSC path"] == pytest.approx(fine.kick * total * 3.6 * 16e6)
    assert terms["kick of C_OSC"] == pytest.approx(fine.kick * (1 - fine.kick) * total * 3.6 * 16e6)
    assert terms["CLK load"] == pytest.approx(0.5e-12 * 3.6 * 16e6)
    assert terms["CLK load"] == pytest.approx(28.8e-6)
    assert terms["margin"] == pytest.approx(40e-6)
    allowance = inverter_allowance(SPEC, current_terms(SPEC, TARGETS, fine))
    assert allowance == pytest.approx(200e-6 - sum(terms.values()))


def test_search_bounds_start_at_the_kit_minimum():
    for bound in SPACE:
        assert bound.low < bound.high
        if bound.name.endswith("_l"):
            assert bound.low in MIN_LENGTH.values()
        elif bound.name.endswith("_w"):
            assert bound.low in MIN_WIDTH.values()


def test_sizes_round_trip_through_a_point():
    point = {bound.name: (bound.low * bound.high) ** 0.5 for bound in SPACE}
    inverter, chain = sizes_of(point, lambda nm2: Size(6.0, 11.0))
    again = point_of(inverter, chain)
    for bound in SPACE:
        assert again[bound.name] == pytest.approx(point[bound.name], abs=0.01 * max(1, again[bound.name] / 30))
    assert inverter.pm1 == inverter.pm2 and inverter.nm1 == inverter.nm2
    assert inverter.isolbox == Size(6.0, 11.0)


@pytest.mark.parametrize("length, units, unit", [(0.5, 1, 0.5), (30.0, 1, 30.0), (30.01, 2, 15.01), (95.0, 4, 23.75)])
def test_source_resistors_split_into_units_of_at_most_30_um(length, units, unit):
    chain = source_chain(length)
    assert (chain.units, chain.unit.l) == (units, pytest.approx(unit, abs=0.005))


def test_bench_temperatures_come_from_the_specification():
    benches = benches_of(SPEC, TARGETS)
    assert benches.temperatures == (-40, -6.5, 27, 76, 125)
    assert (benches.supply_low, benches.supply_high, benches.temp_ref) == (2.7, 3.6, 27)


def test_missing_or_garbled_targets_fail(tmp_path):
    with pytest.raises(TargetsError, match="not found"):
        load_targets(tmp_path / "absent.toml")
    with pytest.raises(TargetsError, match="missing table"):
        load_targets(targets_with(tmp_path, "[search]", "[searching]"))
    with pytest.raises(TargetsError, match="whole number"):
        load_targets(targets_with(tmp_path, "trials = ", "trials = 1.5 #"))
    with pytest.raises(TargetsError, match="outside"):
        load_targets(targets_with(tmp_path, "span = 0.10", "span = 1.5"))


# steps 3, 4, 6 and 7

from dataclasses import replace as _replace

from iguana_tick.sizing import loop as loop_sizing


def test_range_step_by_hand():
    targets = load_targets()
    # 8 steps up to 1.25 need 1/32, 7 steps down to 0.80 need 1/35, and the larger wins
    assert loop_sizing.range_share(_replace(targets, range_low=0.8, range_high=1.25, range_bits=4)) == pytest.approx(1 / 32)
    # with the low end binding the other branch is picked
    assert loop_sizing.range_share(_replace(targets, range_low=0.7, range_high=1.25, range_bits=4)) == pytest.approx(0.3 / 7)


@pytest.mark.parametrize("width, fingers, total", [(5.9, 1, 5.9), (6.0, 1, 6.0), (6.01, 2, 6.1), (13.1, 3, 13.1)])
def test_devices_split_into_fingers_of_at_most_the_target(width, fingers, total):
    size = loop_sizing.device(width, 0.45, load_targets())
    assert (size.fingers, size.w) == (fingers, pytest.approx(total))


def test_loaded_period_is_the_model_at_the_duty_cycles_ratio():
    x = model.ratio_for_duty(0.65, 0.29, 50e-9, 5e-9, 1e-9)
    assert loop_sizing.loaded_period(0.65, 0.29, 50e-9, (5e-9, 1e-9)) == pytest.approx(model.period(x, 0.29, 50e-9, 5e-9, 1e-9))


def test_tau_share_is_below_one_with_delays_and_one_without():
    assert loop_sizing.tau_share(0.65, 0.29, 50e-9, (0.0, 0.0)) == pytest.approx(1.0, abs=1e-6)
    share = loop_sizing.tau_share(0.65, 0.29, 50e-9, (5e-9, 1e-9))
    assert 0.8 < share < 0.95


def test_length_for_a_resistance_by_hand():
    # 100 Ohm of heads and 130 Ohm per um: 3000 Ohm needs 22.31 um
    assert loop_sizing.length_for(3000.0, (100.0, 130.0)) == pytest.approx(22.31)


def test_duty_gain_with_no_load_is_the_model_slope_times_k_a():
    slope = model.duty_slope(0.67, 0.28, 0.1, 0.02)
    assert loop_sizing.duty_gain(0.67, 0.28, (5e-9, 1e-9), 50e-9, 0.0, 1.5) == pytest.approx(slope * 1.5)
    # R_INTG's load shrinks the swing, so x' = (x - r D) / (1 - r) moves faster than x
    assert loop_sizing.duty_gain(0.67, 0.28, (5e-9, 1e-9), 50e-9, 0.1, 1.5) == pytest.approx(
        slope / (1 - 0.1 + 0.1 * slope) * 1.5)


def test_efficiency_of_a_step_by_hand():
    class Stub:
        pass
    design, timing = Stub(), Stub()
    design.codes = Stub()
    design.codes.range_steps, design.codes.reset_range = 15, 0
    timing.range_share = 0.03125
    # eight steps of 1/32 that move the period by 20 % give 0.8
    assert loop_sizing.efficiency(design, timing, {"f_mid_mhz": 16.0}, {"f_mid_mhz": 16.0 / 1.2}) == pytest.approx(0.8)
