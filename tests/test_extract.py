import pytest

from iguana_tick.layout import kit
from iguana_tick.layout.extract import ExtractionError, extract

PORTS = ["VDD", "VSS", "D"]


def draw(path, well_tap=True, substrate_tap=True, ntap=False):
    layout = kit.new_layout()
    top = layout.create_cell("probe")
    # l is the isolbox's x extent and w its y extent
    kit.place(top, kit.device(layout, "isolbox", w="8u", l="6u", cont_ring="O"), 0, 0)
    kit.place(top, kit.device(layout, "nmosHV", w="1u", l="0.6u"), 1.0, 1.0)
    if well_tap:
        kit.place(top, kit.device(layout, "ptap1", w="0.78u", l="0.78u"), 1.0, 4.0)
        top.shapes(kit.layer(layout, "Metal1.text")).insert(kit.pya.DText("body", kit.pya.DTrans(1.39, 4.39)))
    if substrate_tap:
        kit.place(top, kit.device(layout, "ptap1", w="0.78u", l="0.78u"), -4.0, 0.0)
        kit.label(top, "Metal1", "VSS", -3.7, 0.3, -3.5, 0.5)
    kit.label(top, "Metal1", "VDD", -0.6, 3.0, -0.5, 3.1)
    if ntap:
        kit.place(top, kit.device(layout, "ntap1", w="1u", l="1u"), 9.0, 0.0)
    kit.label(top, "Metal1", "D", 1.1, 1.4, 1.2, 1.5)
    options = kit.pya.SaveLayoutOptions()
    options.write_context_info = False
    top.write(str(path), options)
    return path


def test_isolbox_is_added_with_drawn_size_and_nets(tmp_path):
    gds = draw(tmp_path / "probe.gds")
    text = extract("probe", PORTS, gds=gds, directory=tmp_path).read_text()
    assert text.splitlines()[1] == ".subckt probe VDD VSS D"
    assert "Xisolbox0 body VDD VSS isolbox w=8.0u l=6.0u" in text
    nmos = [line for line in text.splitlines() if "sg13_hv_nmos" in line]
    assert len(nmos) == 1 and nmos[0].split()[4] == "body"


def test_ntap_buried_layer_is_not_an_isolbox(tmp_path):
    gds = draw(tmp_path / "probe.gds", ntap=True)
    text = extract("probe", PORTS, gds=gds, directory=tmp_path).read_text()
    assert [line.split()[0] for line in text.splitlines() if " isolbox w=" in line] == ["Xisolbox0"]


def test_missing_layout_fails(tmp_path):
    with pytest.raises(ExtractionError, match="no layout"):
        extract("probe", PORTS, gds=tmp_path / "absent.gds", directory=tmp_path)


def test_isolbox_without_a_well_tap_fails(tmp_path):
    gds = draw(tmp_path / "probe.gds", well_tap=False)
    with pytest.raises(ExtractionError, match="p-tap inside the isolbox"):
        extract("probe", PORTS, gds=gds, directory=tmp_path)


def test_layout_without_a_substrate_tap_fails(tmp_path):
    gds = draw(tmp_path / "probe.gds", substrate_tap=False)
    with pytest.raises(ExtractionError, match="substrate tap"):
        extract("probe", ["VDD", "D"], gds=gds, directory=tmp_path)


def test_ports_unlike_the_schematic_fail(tmp_path):
    gds = draw(tmp_path / "probe.gds")
    with pytest.raises(ExtractionError, match="the schematic has"):
        extract("probe", ["VDD", "VSS", "D", "OUT"], gds=gds, directory=tmp_path)


def test_wrong_cell_name_fails(tmp_path):
    gds = draw(tmp_path / "probe.gds")
    with pytest.raises(ExtractionError, match="has no cell"):
        extract("absent", PORTS, gds=gds, directory=tmp_path)
