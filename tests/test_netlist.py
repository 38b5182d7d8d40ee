import re

from iguana_tick.circuits import ltv_integrator, ltv_inverter, rc_osc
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


KIT_MODELS = {"sg13_hv_pmos", "sg13_hv_nmos", "rppd", "rhigh", "cap_cmim"}


def test_rc_osc_ports_and_devices():
    design = load()
    text = spice(rc_osc.generate(design.chain_inverter, design.rc_osc))
    assert re.search(r"^\.SUBCKT rc_osc\n\+ VDD VSS RANGE0 RANGE1 RANGE2 RANGE3 VOSC COMP CLK\s*$", text, re.M)
    found = instances(text)
    models = [model for _, _, model in found]
    assert set(models) <= KIT_MODELS
    assert models.count("rhigh") == 1 and models.count("cap_cmim") == 2
    assert models.count("rppd") == design.rc_osc.fixed_units + sum(design.rc_osc.range_units)
    # seven inverters and four gate inverters, and a gate pair per range bit
    assert models.count("sg13_hv_pmos") == models.count("sg13_hv_nmos") == 7 + 4 + 4
    pins = {name: nets.split() for name, nets, _ in found}
    assert pins["c_osc"] == ["VOSC", "vb"] and pins["c_att"] == ["VOSC", "VSS"]
    assert pins["tg0_n"][:3] == ["va", "RANGE0", "seg0"] and pins["tg0_p"][:3] == ["va", "range_b0", "seg0"]
    assert " m=" not in re.sub(r"^\+ w=.*$", "", text, flags=re.M)


def test_range_segments_are_binary_and_in_series():
    design = load()
    found = {name: nets.split() for name, nets, _ in instances(spice(rc_osc.generate(design.chain_inverter, design.rc_osc)))}
    for bit, count in enumerate(design.rc_osc.range_units):
        assert len([name for name in found if re.fullmatch(rf"rs{bit}_r\d+", name)]) == count
        assert found[f"tg{bit}_n"][2] == f"seg{bit}"
    assert found["rh"][:2] == ["seg3", "fixed"]


def test_ltv_integrator_ports_devices_and_sense():
    design = load()
    text = spice(ltv_integrator.generate(design.ltv_integrator))
    assert re.search(r"^\.SUBCKT ltv_integrator\n\+ VDD VSS VREF VOSC VCONT\s*$", text, re.M)
    found = instances(text)
    models = [model for _, _, model in found]
    assert set(models) <= KIT_MODELS
    assert models.count("rppd") == design.ltv_integrator.r_intg_units + design.ltv_integrator.r_ref_units
    pins = {name: nets.split() for name, nets, _ in found}
    # VOSC reaches the plus input and the integrating capacitor closes on the minus input, so VCONT
    # rises while mean VOSC sits above VREF, which lowers INV1's LTV
    assert pins["in_p"][1] == "plus" and pins["in_m"][1] == "minus"
    assert pins["c_intg"] == ["minus", "VCONT"] and pins["c_filter"] == ["plus", "VSS"]
    assert pins["ri_r0"][0] == "VOSC" and pins["rr_r0"][0] == "VREF"
    assert pins["out_p"][:3] == ["VCONT", "first", "VDD"]
    assert " m=" not in re.sub(r"^\+ w=.*$", "", text, flags=re.M)
