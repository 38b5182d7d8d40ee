import re

import pytest

from iguana_tick.cli import main
from iguana_tick.spec import SPEC_FILE, SpecError, load_spec


def write(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    return path


def test_locked_specification_loads():
    spec = load_spec()
    assert spec.frequency == pytest.approx(16e6)
    assert spec.supply_range == (2.7, 3.6)
    assert spec.temperature_range == (-40, 125)
    assert spec.typical.name == "tt"
    assert spec.limit("R1_gate_oxide_voltage", "maximum") == 3.7
    assert spec.row("B4_supply_current").corners == ("ff_hot",)


def test_missing_file_fails(tmp_path):
    with pytest.raises(SpecError, match="not found"):
        load_spec(tmp_path / "absent.toml")


def test_garbled_toml_fails(tmp_path):
    with pytest.raises(SpecError, match="not valid TOML"):
        load_spec(write(tmp_path, "[[corner]\nname = "))


def test_missing_row_fails(tmp_path):
    text = re.sub(r'\[\[spec\]\]\nname = "R1_gate_oxide_voltage"(?:\n[^\[].*)*', "", SPEC_FILE.read_text())
    with pytest.raises(SpecError, match="no row 'R1_gate_oxide_voltage'"):
        load_spec(write(tmp_path, text))


def test_frequency_row_without_a_max_fails(tmp_path):
    text = SPEC_FILE.read_text().replace("min = 15.92\nmax = 16.08", "min = 15.92", 1)
    with pytest.raises(SpecError, match="both a min and a max"):
        load_spec(write(tmp_path, text))


def test_row_at_an_unknown_corner_fails(tmp_path):
    text = SPEC_FILE.read_text().replace('corners = ["ff_hot"]', 'corners = ["nokit_hot"]', 1)
    with pytest.raises(SpecError, match="not all corners"):
        load_spec(write(tmp_path, text))


@pytest.mark.parametrize("value", ['"3.3"', "nan", "true"])
def test_garbled_corner_supply_fails(tmp_path, value):
    text = SPEC_FILE.read_text().replace("vdd = 2.7", f"vdd = {value}", 1)
    with pytest.raises(SpecError, match="expected a number"):
        load_spec(write(tmp_path, text))


def test_supply_range_in_both_orders_of_the_corners(tmp_path):
    text = SPEC_FILE.read_text().replace("vdd = 2.7", "vdd = 3.9", 1).replace("vdd = 3.6", "vdd = 2.5", 1)
    assert load_spec(write(tmp_path, text)).supply_range == (2.5, 3.9)


def test_size_command_with_a_bad_specification_exits_2(tmp_path, capsys):
    assert main(["size", "--spec", str(tmp_path / "absent.toml")]) == 2
    assert "not found" in capsys.readouterr().err
