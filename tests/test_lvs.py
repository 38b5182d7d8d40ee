import dataclasses

import pytest

from iguana_tick.checks.lvs import LvsError, compare, verdict
from iguana_tick.circuits import ltv_inverter
from iguana_tick.circuits.netlist import NETLIST_DIR, spice
from iguana_tick.design import load
from iguana_tick.layout.build import build
from iguana_tick.layout.extract import extract

MATCH = "Cell pin lists are equivalent.\n\nFinal result: Circuits match uniquely.\n.\n"


def test_verdict_of_a_match():
    assert verdict(MATCH) == (True, "circuits match uniquely, with equal device sizes")


def test_verdict_of_property_errors():
    matched, reason = verdict("Final result: Circuits match uniquely.\nProperty errors were found.\n")
    assert not matched and "sizes differ" in reason


def test_verdict_of_a_mismatch():
    assert verdict("Final result: Netlists do not match.\n") == (False, "Final result: Netlists do not match.")


def test_verdict_without_a_final_result_fails():
    with pytest.raises(LvsError, match="no final result"):
        verdict("Circuit 1 contains 599 devices, Circuit 2 contains 11 devices.\n")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(LvsError, match="no netlist"):
        compare("ltv_inverter", tmp_path / "absent.spice", NETLIST_DIR / "ltv_inverter.spice", directory=tmp_path)


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    directory = tmp_path_factory.mktemp("layout")
    gds = build("ltv_inverter", directory=directory)
    extract("ltv_inverter", ltv_inverter.PORTS, gds=gds, directory=directory)
    return directory / "ltv_inverter.lvs.spice"


def schematic(tmp_path, sizes):
    path = tmp_path / "ltv_inverter.spice"
    path.write_text(spice(ltv_inverter.generate(sizes)))
    return path


def test_layout_matches_schematic(extracted, tmp_path):
    assert compare("ltv_inverter", extracted, NETLIST_DIR / "ltv_inverter.spice", directory=tmp_path)[0]


def test_missing_resistor_unit_is_caught(extracted, tmp_path):
    sizes = dataclasses.replace(load().ltv_inverter, rn=dataclasses.replace(load().ltv_inverter.rn, units=12))
    assert not compare("ltv_inverter", extracted, schematic(tmp_path, sizes), directory=tmp_path)[0]


def test_device_size_change_is_caught(extracted, tmp_path):
    sizes = load().ltv_inverter
    sizes = dataclasses.replace(sizes, nm3=dataclasses.replace(sizes.nm3, l=sizes.nm3.l + 0.1))
    matched, reason = compare("ltv_inverter", extracted, schematic(tmp_path, sizes), directory=tmp_path)
    assert not matched and "sizes differ" in reason


def test_isolbox_size_change_is_caught(extracted, tmp_path):
    sizes = load().ltv_inverter
    sizes = dataclasses.replace(sizes, isolbox=dataclasses.replace(sizes.isolbox, l=sizes.isolbox.l + 1.0))
    assert not compare("ltv_inverter", extracted, schematic(tmp_path, sizes), directory=tmp_path)[0]


def test_body_moved_to_vss_is_caught(extracted, tmp_path):
    text = spice(ltv_inverter.generate(load().ltv_inverter)).replace("+ OUT IN n body", "+ OUT IN n VSS")
    path = tmp_path / "ltv_inverter.spice"
    path.write_text(text)
    assert not compare("ltv_inverter", extracted, path, directory=tmp_path)[0]
