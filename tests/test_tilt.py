import math
from dataclasses import replace
from pathlib import Path

import pytest

from iguana_tick.circuits import trim_dac
from iguana_tick.circuits.netlist import spice
from iguana_tick.design import DesignError, Size, load
from iguana_tick.sizing.dac import load_rules, sized, string
from iguana_tick.sizing.oscillator import SizingError
from iguana_tick.sizing.simulate import Condition
from iguana_tick.sizing.tilt import TiltPoint, duty_slope, measure, read_points
from iguana_tick.spec import load_spec

ROOT = Path(__file__).resolve().parents[1]


def log(ratios, currents, drops):
    lines = []
    for ratio, current, drop in zip(ratios, currents, drops):
        lines += [f"tilt_ratio = {ratio:e}", f"tilt_current = {current:e}", f"tilt_drop = {drop:e}"]
    return "\n".join(lines) + "\n"


def test_duty_slope_matches_the_hand_calculation():
    # ln(1.0767) / (0.6845 - 0.6083) = 0.9699, and the frequency falls as the duty rises
    codes = load().codes
    codes = replace(codes, duty_slow=0.6845, duty_fast=0.6083)
    assert duty_slope(codes, 0.0767) == pytest.approx(-0.9699, abs=1e-4)


def test_duty_slope_refuses_a_rising_range():
    codes = replace(load().codes, duty_slow=0.60, duty_fast=0.68)
    with pytest.raises(SizingError):
        duty_slope(codes, 0.08)


def test_correction_has_the_sign_of_the_duty_change():
    # VREF/VDD up by 0.002 on the lowest step with a slope of -1 lowers f by 0.2 % per 0.1 V
    point = TiltPoint(ratios=(0.630, 0.632, 0.650, 0.651), current=8e-6, drop=0.27)
    low, high = point.correction(-1.0, 0.1)
    assert low == pytest.approx(-0.2)
    assert high == pytest.approx(-0.1)
    # the same change over a 0.05 V step is twice as steep per 0.1 V
    assert point.correction(-1.0, 0.05)[0] == pytest.approx(-0.4)
    assert point.ohm == pytest.approx(0.27 / 8e-6)


def test_points_read_back_in_order():
    ratios, currents, drops = read_points(log([0.63, 0.64], [8e-6, 9e-6], [0.2, 0.3]), 2)
    assert ratios == [0.63, 0.64] and currents == [8e-6, 9e-6] and drops == [0.2, 0.3]


def test_points_missing_or_garbled_fail():
    with pytest.raises(SizingError):
        read_points(log([0.63], [8e-6], [0.2]), 2)
    with pytest.raises(SizingError):
        read_points("", 1)
    with pytest.raises(SizingError):
        read_points(log([0.63], [8e-6], [0.2]).replace("tilt_drop = 2.000000e-01", "tilt_drop = nan"), 1)


def plain_design():
    design = load()
    return replace(design, trim_dac=replace(design.trim_dac, tilt=None, tilt_ohm=None))


def test_tilt_resistance_comes_off_the_top_resistor():
    design = plain_design()
    rules = load_rules()
    plain = sized(design)
    tilted = string(design.codes, rules, design.trim_dac.unit, design.trim_dac.segment_units, Size(w=0.3, l=1.0), 30e3)
    # the string keeps its total and so every code's duty at the typical corner
    assert tilted.top.resistance == pytest.approx(plain.top.resistance - 30e3, rel=0.01)
    for code in (0, 32, 63):
        assert tilted.duty(code) == pytest.approx(plain.duty(code), abs=5e-4)


def test_generator_places_the_tilt_pmos_above_the_string():
    design = plain_design()
    plain = spice(trim_dac.generate(sized(design)))
    tilted_design = replace(design, trim_dac=replace(design.trim_dac, tilt=Size(w=0.3, l=1.0), tilt_ohm=30e3))
    tilted = spice(trim_dac.generate(sized(tilted_design)))
    assert "sg13_hv_pmos" in tilted and "xtilt" in tilted and "xtilt" not in plain
    block = tilted[tilted.index("xtilt"):].split("\n")
    # drain head, gate VSS, source and body VDD
    assert block[1].split() == ["+", "head", "VSS", "VDD", "VDD"]
    assert "w=0.3u l=1u" in block[3]
    assert "+ head rtop_1 VSS" in tilted


def test_design_file_needs_tilt_and_its_resistance_together(tmp_path):
    lines = (ROOT / "design" / "iguana_tick.toml").read_text().splitlines(keepends=True)
    text = "".join(line for line in lines if not line.startswith("tilt"))
    broken = text.replace("segment_units = 2\n", "segment_units = 2\ntilt = { w = 0.3, l = 1 }\n", 1)
    path = tmp_path / "design.toml"
    path.write_text(broken)
    with pytest.raises(DesignError):
        load(path)
    path.write_text(broken.replace("tilt = { w = 0.3, l = 1 }\n", "tilt = { w = 0.3, l = 1 }\ntilt_ohm = 3e4\n"))
    assert load(path).trim_dac.tilt == Size(w=0.3, l=1.0)


def test_measure_reads_the_plain_string_as_ratiometric(tmp_path):
    design = load()
    spec = load_spec()
    point = measure(sized(plain_design()), Condition.of(spec.typical), design.benches, 32, tmp_path)
    # the string alone is a ratio of resistors, so VREF/VDD holds within 1e-4 over the supply
    assert max(point.ratios) - min(point.ratios) < 1e-4
    assert point.drop == 0
    assert math.isfinite(point.current) and 5e-6 < point.current < 12e-6


def test_measure_reads_the_tilt_as_rising_with_the_supply(tmp_path):
    design = load()
    spec = load_spec()
    tilted = replace(design, trim_dac=replace(design.trim_dac, tilt=Size(w=0.3, l=1.0), tilt_ohm=33e3))
    point = measure(sized(tilted), Condition.of(spec.typical), design.benches, 32, tmp_path)
    assert point.ratios[1] > point.ratios[0] and point.ratios[3] > point.ratios[2]
    # the PMOS's resistance against a second reading: its drop over the string's current
    assert 25e3 < point.ohm < 45e3


def test_tilt_drift_raises_the_frequency_when_hot(tmp_path):
    # the PMOS's resistance rises with temperature, so VREF/VDD falls and, through the negative slope of
    # frequency against duty, the frequency rises at 125 C and falls at -40 C; the rhigh choice takes the
    # opposite sign for the period
    from iguana_tick.sizing import dac_with_tilt
    from iguana_tick.sizing.tilt import Tilt, drifts

    design = load()
    spec = load_spec()
    dac = design.trim_dac
    chosen = Tilt(size=dac.tilt, ohm=dac.tilt_ohm, needed=0.2, share=0.65, allowance=0.45, slope=-0.97, points={},
                  steps=[], step=0.1)
    found = drifts(spec, design, chosen, dac_with_tilt(design, load_rules()), (-40.0, 125.0), tmp_path)
    assert set(found) == {corner.name for corner in spec.corners}
    for cold, hot in found.values():
        assert cold < -0.3 and hot > 0.5
