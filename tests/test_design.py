import re

import pytest

from iguana_tick.design import DESIGN_FILE, DesignError, load


def write(tmp_path, text):
    path = tmp_path / "design.toml"
    path.write_text(text)
    return path


def test_committed_design_loads():
    sizes = load().ltv_inverter
    assert sizes.nm2.l >= 0.6 and sizes.pm1.l >= 0.5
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
    text = DESIGN_FILE.read_text().replace("nm3 = { w = 0.4, l = 0.7 }", "nm3 = { l = 0.7 }")
    with pytest.raises(DesignError, match=r"ltv_inverter\.nm3: missing key 'w'"):
        load(write(tmp_path, text))


@pytest.mark.parametrize("value", ['"wide"', "true", "nan", "[1.0]"])
def test_garbled_value_fails(tmp_path, value):
    text = DESIGN_FILE.read_text().replace("pm3 = { w = 2.2,", f"pm3 = {{ w = {value},")
    with pytest.raises(DesignError, match="expected a number"):
        load(write(tmp_path, text))


def test_nmos_length_at_and_past_the_kit_limit(tmp_path):
    text = DESIGN_FILE.read_text()
    assert load(write(tmp_path, text.replace("nm3 = { w = 0.4, l = 0.7 }", "nm3 = { w = 0.4, l = 0.45 }"))).ltv_inverter.nm3.l == 0.45
    with pytest.raises(DesignError, match=r"nm3\.l = 0\.449 is below the minimum of 0\.45"):
        load(write(tmp_path, text.replace("nm3 = { w = 0.4, l = 0.7 }", "nm3 = { w = 0.4, l = 0.449 }")))


def test_pmos_length_past_the_kit_limit(tmp_path):
    text = DESIGN_FILE.read_text().replace("pm3 = { w = 2.2, l = 1.5 }", "pm3 = { w = 2.2, l = 0.399 }")
    with pytest.raises(DesignError, match=r"pm3\.l = 0\.399 is below the minimum of 0\.4"):
        load(write(tmp_path, text))


def test_resistor_width_past_the_kit_limit(tmp_path):
    text = DESIGN_FILE.read_text().replace("resistor_unit = { w = 0.5,", "resistor_unit = { w = 0.499,")
    with pytest.raises(DesignError, match="below the minimum of 0.5"):
        load(write(tmp_path, text))


@pytest.mark.parametrize("value", ["0", "2.5", '"six"'])
def test_unit_count_must_be_a_whole_number(tmp_path, value):
    text = DESIGN_FILE.read_text().replace("rp_units = 6", f"rp_units = {value}")
    with pytest.raises(DesignError, match="whole number"):
        load(write(tmp_path, text))
