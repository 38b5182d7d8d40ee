import re

import pytest

from iguana_tick.design import DESIGN_FILE, MIN_LENGTH, DesignError, load


def write(tmp_path, text):
    path = tmp_path / "design.toml"
    path.write_text(text)
    return path


def with_line(tmp_path, key, line):
    """The committed design with the line that sets key replaced."""
    text = re.sub(rf"^{key} = .*$", line, DESIGN_FILE.read_text(), flags=re.M)
    assert text != DESIGN_FILE.read_text()
    return write(tmp_path, text)


def test_committed_design_loads():
    sizes = load().ltv_inverter
    assert sizes.nm2.l >= MIN_LENGTH["nmos"] and sizes.pm1.l >= MIN_LENGTH["pmos"]
    assert sizes.rb_series_units > sizes.rb_shunt_units


def test_missing_file_fails(tmp_path):
    with pytest.raises(DesignError, match="not found"):
        load(tmp_path / "absent.toml")


def test_garbled_toml_fails(tmp_path):
    with pytest.raises(DesignError, match="not valid TOML"):
        load(write(tmp_path, "[ltv_inverter\npm1 = {"))


def test_missing_table_fails(tmp_path):
    with pytest.raises(DesignError, match="missing table 'ltv_inverter'"):
        load(write(tmp_path, "[other]\nx = 1\n"))


def test_missing_key_fails(tmp_path):
    text = re.sub(r"^nm1 = .*\n", "", DESIGN_FILE.read_text(), flags=re.M)
    with pytest.raises(DesignError, match="missing table 'nm1'"):
        load(write(tmp_path, text))


def test_missing_width_fails(tmp_path):
    with pytest.raises(DesignError, match=r"ltv_inverter\.nm3: missing key 'w'"):
        load(with_line(tmp_path, "nm3", "nm3 = { l = 0.7 }"))


@pytest.mark.parametrize("value", ['"wide"', "true", "nan", "[1.0]"])
def test_garbled_value_fails(tmp_path, value):
    with pytest.raises(DesignError, match="expected a number"):
        load(with_line(tmp_path, "pm3", f"pm3 = {{ w = {value}, l = 1.0 }}"))


def test_nmos_length_at_and_past_the_kit_limit(tmp_path):
    def with_nm3(length):
        return re.sub(r"^nm3 = .*$", f"nm3 = {{ w = 0.4, l = {length} }}", DESIGN_FILE.read_text(), flags=re.M)

    assert load(write(tmp_path, with_nm3(0.45))).ltv_inverter.nm3.l == 0.45
    with pytest.raises(DesignError, match=r"nm3\.l = 0\.449 is below the minimum of 0\.45"):
        load(write(tmp_path, with_nm3(0.449)))


def test_pmos_length_past_the_kit_limit(tmp_path):
    with pytest.raises(DesignError, match=r"pm3\.l = 0\.399 is below the minimum of 0\.4"):
        load(with_line(tmp_path, "pm3", "pm3 = { w = 2.2, l = 0.399 }"))


def test_resistor_width_past_the_kit_limit(tmp_path):
    text = re.sub(r"^resistor_unit = \{ w = [\d.]+,", "resistor_unit = { w = 0.499,", DESIGN_FILE.read_text(), flags=re.M)
    with pytest.raises(DesignError, match="below the minimum of 0.5"):
        load(write(tmp_path, text))


@pytest.mark.parametrize("value", ["0", "2.5", '"six"'])
def test_unit_count_must_be_a_whole_number(tmp_path, value):
    text = re.sub(r"^(rp = \{.*units = )\d+ \}$", rf"\g<1>{value} }}", DESIGN_FILE.read_text(), flags=re.M)
    assert text != DESIGN_FILE.read_text()
    with pytest.raises(DesignError, match="whole number"):
        load(write(tmp_path, text))


def test_committed_design_holds_the_oscillator_and_benches():
    design = load()
    assert 0 < design.oscillator.ratio_low < design.oscillator.ratio_mid < design.oscillator.ratio_top < 1
    assert design.oscillator.period == pytest.approx(1 / design.oscillator.frequency)
    assert design.benches.temp_ref in design.benches.temperatures
    assert design.chain_inverter.p.l >= 0.4 and design.chain_inverter.n.l >= 0.45


@pytest.mark.parametrize("table", ["chain_inverter", "oscillator", "benches"])
def test_missing_new_table_fails(tmp_path, table):
    text = re.sub(rf"^\[{table}\]\n(?:[^\[].*\n|\n)*", "", DESIGN_FILE.read_text(), flags=re.M)
    with pytest.raises(DesignError, match=f"missing table '{table}'"):
        load(write(tmp_path, text))


def test_ratios_out_of_order_fail(tmp_path):
    design = load()
    with pytest.raises(DesignError, match="must rise"):
        load(with_line(tmp_path, "ratio_low", f"ratio_low = {design.oscillator.ratio_mid + 0.001}"))


def test_reference_temperature_outside_the_list_fails(tmp_path):
    with pytest.raises(DesignError, match="temp_ref"):
        load(with_line(tmp_path, "temp_ref", "temp_ref = 30"))


@pytest.mark.parametrize("value", ["[-40, 27, 125]", '"hot"', "[-40, 0, 27, 85, true]"])
def test_garbled_temperatures_fail(tmp_path, value):
    with pytest.raises(DesignError, match="five numbers"):
        load(with_line(tmp_path, "temperatures", f"temperatures = {value}"))


def test_committed_design_holds_the_rest_of_the_oscillator():
    design = load()
    assert design.rc_osc.range_units == (1, 2, 4, 8)
    assert design.rc_osc.fixed_units >= 1 and design.ltv_integrator.r_intg_units >= 1
    assert 0 < design.codes.duty_fast < design.codes.duty_slow < 1
    assert design.codes.duty(0) == pytest.approx(design.codes.duty_slow)
    assert design.codes.duty(design.codes.fine_steps) == pytest.approx(design.codes.duty_fast)


@pytest.mark.parametrize("table", ["rc_osc", "ltv_integrator", "codes"])
def test_one_loop_table_missing_fails(tmp_path, table):
    text = re.sub(rf"^\[{table}\]\n(?:[^\[\n].*\n|\n)*", "", DESIGN_FILE.read_text(), flags=re.M)
    assert "[codes]" in text or table == "codes"
    with pytest.raises(DesignError, match=f"missing table '{table}'"):
        load(write(tmp_path, text))


def test_plate_below_the_kit_minimum_fails(tmp_path):
    with pytest.raises(DesignError, match="c_osc"):
        load(with_line(tmp_path, "c_osc", "c_osc = { w = 1.1, l = 10 }"))


def test_fingers_must_leave_each_the_minimum_width(tmp_path):
    line = re.search(r"^driver = .*$", DESIGN_FILE.read_text(), re.M)[0]
    narrow = re.sub(r"n = \{ w = [0-9.]+", "n = { w = 0.5", line)
    narrow = re.sub(r"(n = \{ w = 0.5, l = [0-9.]+)(, fingers = \d+)?", r"\1, fingers = 2", narrow)
    with pytest.raises(DesignError, match="driver"):
        load(with_line(tmp_path, "driver", narrow))


@pytest.mark.parametrize("line", ["range_units = [1, 2, 4]", "range_units = [1, 2, 0, 8]", 'range_units = "1248"'])
def test_garbled_range_units_fail(tmp_path, line):
    # three segments load, and the generator refuses them
    if line.endswith("4]"):
        from iguana_tick.circuits import rc_osc
        design = load(with_line(tmp_path, "range_units", line))
        with pytest.raises(ValueError, match="range bits"):
            rc_osc.generate(design.chain_inverter, design.rc_osc)
        return
    with pytest.raises(DesignError, match="range_units"):
        load(with_line(tmp_path, "range_units", line))


def test_duty_cycles_out_of_order_fail(tmp_path):
    with pytest.raises(DesignError, match="duty_fast"):
        load(with_line(tmp_path, "duty_fast", "duty_fast = 0.7"))


def test_reset_code_outside_the_codes_fails(tmp_path):
    with pytest.raises(DesignError, match="reset code"):
        load(with_line(tmp_path, "reset_trim", "reset_trim = 64"))


def test_committed_design_holds_every_corner_trim_code():
    from iguana_tick.spec import load_spec

    design = load()
    assert set(design.trim) == {corner.name for corner in load_spec().corners}
    for range_code, trim_code in design.trim.values():
        assert 0 <= range_code <= design.codes.range_steps and 0 <= trim_code <= design.codes.fine_steps


@pytest.mark.parametrize("line, message", [
    ("tt = [8]", "expected"),
    ("tt = [8, 33.5]", "expected"),
    ("tt = \"8, 33\"", "expected"),
    ("tt = [16, 33]", "outside"),
    ("tt = [8, 64]", "outside"),
    ("tt = [-1, 33]", "outside"),
])
def test_garbled_or_outside_trim_code_fails(tmp_path, line, message):
    text = DESIGN_FILE.read_text()
    text = re.sub(r"^tt = \[.*\]$", line, text, flags=re.M)
    path = tmp_path / "design.toml"
    path.write_text(text)
    with pytest.raises(DesignError, match=message):
        load(path)


def test_trim_table_leaves_the_sizing_digest_alone(tmp_path):
    from iguana_tick.sizing.loopbench import digest

    text = DESIGN_FILE.read_text()
    body = text[:text.index("\n[trim]\n")].rstrip("\n") + "\n"
    bare = tmp_path / "bare.toml"
    bare.write_text(body)
    other = tmp_path / "other.toml"
    other.write_text(body + "\n[trim]\ntt = [8, 1]\n")
    assert digest(bare) == digest(other) == digest(DESIGN_FILE)
    changed = tmp_path / "changed.toml"
    units = re.search(r"^fixed_units = (\d+)$", body, re.M)
    changed.write_text(body.replace(units[0], f"fixed_units = {int(units[1]) + 1}") + "\n[trim]\ntt = [8, 1]\n")
    assert digest(changed) != digest(DESIGN_FILE)
