from dataclasses import replace

import pytest

from iguana_tick.circuits.ltv_inverter import PORTS
from iguana_tick.design import Chain, DesignError, LtvInverter, Size, load
from iguana_tick.layout import kit
from iguana_tick.layout.build import build
from iguana_tick.layout.extract import CAPACITOR, extract, farads
from iguana_tick.layout.ltv_inverter import draw, isolbox_size


def ltv_inverter(pm1, pm2, nm1, nm2, pm3, nm3, rp, rn):
    nm2 = Size(*nm2)
    return LtvInverter(
        pm1=Size(*pm1), pm2=Size(*pm2), nm2=nm2, nm1=Size(*nm1), pm3=Size(*pm3), nm3=Size(*nm3),
        rp=Chain(unit=Size(*rp[:2]), units=rp[2]), rn=Chain(unit=Size(*rn[:2]), units=rn[2]),
        resistor_unit=Size(0.5, 30.0), rb_series_units=33, rb_shunt_units=3, isolbox=isolbox_size(nm2),
    )


# (w, l) of pm1, pm2, nm1, nm2, pm3, nm3, then (w, l, units) of rp and rn
SETS = {
    "first_cut": ((3.0, 1.5), (3.0, 1.5), (0.3, 5.5), (0.3, 5.5), (2.2, 1.5), (0.4, 0.7), (0.5, 30.0, 6), (0.5, 30.0, 13)),
    "short_gates": ((3.0, 0.4), (3.0, 0.4), (0.3, 0.45), (0.3, 0.45), (2.2, 0.4), (0.4, 0.45), (0.5, 15.0, 3),
                    (0.5, 30.0, 3)),
    "unequal_pairs": ((8.0, 2.0), (10.0, 3.0), (3.0, 3.0), (2.5, 2.0), (10.0, 2.0), (5.0, 2.0), (1.0, 2.0, 1),
                      (0.5, 30.0, 13)),
}


@pytest.mark.parametrize("name", SETS)
def test_size_set_is_drawn(tmp_path, name):
    design = replace(load(), ltv_inverter=ltv_inverter(*SETS[name]))
    path = build("ltv_inverter", design, tmp_path)
    layout = kit.pya.Layout()
    layout.read(str(path))
    labels = {shape.text.string for shape in layout.top_cell().shapes(layout.layer(8, 25)).each()}
    assert labels == {"VDD", "VSS", "IN", "OUT", "VCONT"}


def test_isolbox_grows_with_nm2():
    small = isolbox_size(Size(0.3, 0.45))
    wider = isolbox_size(Size(2.0, 0.45))
    longer = isolbox_size(Size(0.3, 2.0))
    assert wider.w > small.w and wider.l == small.l
    assert longer.l > small.l and longer.w == small.w
    assert small.w >= 3.0 and small.l >= 3.0


@pytest.mark.parametrize("shrink", [Size(0.01, 0.0), Size(0.0, 0.01)], ids=["w", "l"])
def test_isolbox_below_the_limit_is_refused(shrink):
    sizes = ltv_inverter(*SETS["short_gates"])
    draw(kit.new_layout(), sizes)
    box = sizes.isolbox
    small = replace(sizes, isolbox=Size(round(box.w - shrink.w, 2), round(box.l - shrink.l, 2)))
    with pytest.raises(DesignError, match="isolbox"):
        draw(kit.new_layout(), small)


@pytest.mark.parametrize("name", ["design", *SETS])
def test_out_carries_little_wiring(tmp_path, name):
    design = load() if name == "design" else replace(load(), ltv_inverter=ltv_inverter(*SETS[name]))
    gds = build("ltv_inverter", design, tmp_path)
    netlist = extract("ltv_inverter", PORTS, gds=gds, directory=tmp_path).read_text()
    coupling = {}
    for line in netlist.splitlines():
        match = CAPACITOR.match(line)
        if match and "OUT" in match.groups()[:2]:
            first, second, value = match.groups()
            other = second if first == "OUT" else first
            coupling[other] = coupling.get(other, 0.0) + farads(value)
    assert sum(coupling.values()) < 5e-15
    assert coupling.get("IN", 0.0) < 1e-15 and coupling.get("VCONT", 0.0) < 1e-15
