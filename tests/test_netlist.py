import re

from iguana_tick.circuits import ltv_inverter
from iguana_tick.circuits.netlist import NETLIST_DIR, spice, write_all
from iguana_tick.design import load


def instances(text):
    return re.findall(r"^x(\w+)\n\+ ([^\n]*)\n\+ (\w+)", text, re.M)


def test_committed_netlists_are_current(tmp_path):
    for path in write_all(directory=tmp_path):
        assert path.read_text() == (NETLIST_DIR / path.name).read_text(), f"netlist/{path.name} is stale: run `iguana-tick netlist`"


def test_ltv_inverter_ports_and_devices():
    sizes = load().ltv_inverter
    text = spice(ltv_inverter.generate(sizes))
    assert re.search(r"^\.SUBCKT ltv_inverter\n\+ VDD VSS IN OUT VCONT\s*$", text, re.M)
    found = instances(text)
    models = [model for _, _, model in found]
    assert models.count("sg13_hv_pmos") == 3 and models.count("sg13_hv_nmos") == 3
    assert models.count("isolbox") == 1
    units = sizes.rp.units + sizes.rn.units + sizes.rb_series_units + sizes.rb_shunt_units
    assert models.count("rppd") == units
    pins = {name: nets.split() for name, nets, _ in found}
    assert pins["nm2"] == ["OUT", "IN", "n", "body"]
    assert pins["iso"] == ["body", "VDD", "VSS"]
    assert pins["pm3"][:2] == ["OUT", "VCONT"] and pins["nm3"][:2] == ["OUT", "VCONT"]
    assert " m=" not in re.sub(r"^\+ w=.*$", "", text, flags=re.M)


def test_divider_chains_meet_at_the_body():
    found = {name: nets.split() for name, nets, _ in instances(spice(ltv_inverter.generate(load().ltv_inverter)))}
    series = [found[name] for name in found if re.fullmatch(r"rbs\d+", name)]
    shunt = [found[name] for name in found if re.fullmatch(r"rbh\d+", name)]
    assert series[0][0] == "VCONT" and series[-1][1] == "body"
    assert shunt[0][0] == "body" and shunt[-1][1] == "VSS"
    assert all(a[1] == b[0] for a, b in zip(series, series[1:]))
