import re
from dataclasses import replace

import pytest

from iguana_tick.circuits import ltv_integrator, ltv_inverter, rc_osc, trim_dac
from iguana_tick.circuits.netlist import NETLIST_DIR, spice, write_all
from iguana_tick.design import Size, load
from iguana_tick.sizing.dac import length_for, resistance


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


def dac_sizes():
    from iguana_tick.sizing.dac import sized

    return sized(load())


def test_trim_dac_ports_devices_and_trees():
    sizes = dac_sizes()
    text = spice(trim_dac.generate(sizes))
    assert re.search(r"^\.SUBCKT trim_dac\n\+ VDD VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VREF\s*$", text, re.M)
    found = instances(text)
    models = [model for _, _, model in found]
    assert set(models) <= KIT_MODELS
    # 42 gates in three trees of 14, six bit inverters, and the tilt PMOS where the design has one
    tilt = 1 if sizes.tilt is not None else 0
    assert models.count("sg13_hv_nmos") == 42 + 6
    assert models.count("sg13_hv_pmos") == 42 + 6 + tilt
    assert models.count("rppd") == sizes.top.count + 8 * sizes.segment.count + sizes.bottom.count + 8 * sizes.fine.count
    pins = {name: nets.split() for name, nets, _ in found}
    assert pins["rtop_r0"][0] == ("head" if tilt else "VDD") and pins[f"rbot_r{sizes.bottom.count - 1}"][1] == "VSS"
    if tilt:
        assert pins["tilt"] == ["head", "VSS", "VDD", "VDD"]
    # the last level of each tree drives its output, MSB-selected
    assert pins["tf2_0a_n"][2] == "VREF" and pins["tf2_0a_n"][1] == "trim_b2" and pins["tf2_0b_n"][1] == "TRIM2"
    assert pins["tu2_0a_n"][2] == "upper" and pins["tl2_0a_n"][2] == "lower"
    assert pins["tu0_0a_n"][0] == "tap0" and pins["tl0_0a_n"][0] == "tap1"
    assert pins["tu0_0a_n"][1] == "trim_b3"
    assert " m=" not in re.sub(r"^\+ w=.*$", "", text, flags=re.M)


def test_dac_string_spans_the_fine_range():
    codes = load().codes
    sizes = dac_sizes()
    assert sizes.duty(0) == pytest.approx(codes.duty_slow, abs=1e-4)
    assert sizes.duty(63) == pytest.approx(codes.duty_fast, abs=1e-4)
    assert sizes.duty(0) > sizes.duty(1) > sizes.duty(63)
    assert 8 * sizes.fine.resistance >= 64 * sizes.segment.resistance
    assert sizes.segment.count == load().trim_dac.segment_units and sizes.segment.piece == load().trim_dac.unit
    # the fine resistors split into as many pieces as a segment, for the common-centroid order
    assert sizes.fine.count >= sizes.segment.count
    with pytest.raises(ValueError):
        sizes.duty(64)


def test_dac_string_refuses_a_short_fine_string_and_a_wrong_code_count():
    from iguana_tick.sizing.dac import load_rules, string

    rules, unit = load_rules(), load().trim_dac.unit
    with pytest.raises(ValueError, match="at least 64"):
        string(load().codes, dict(rules, fine_ratio=7), unit, 2)
    assert string(load().codes, dict(rules, fine_ratio=8), unit, 2)
    with pytest.raises(ValueError, match="steps"):
        string(replace(load().codes, fine_steps=31), rules, unit, 2)


def test_rppd_resistance_matches_the_kit_sheet():
    # 260 Ohm per square and 35 Ohm um at each end, width grown by 6 nm
    assert resistance(Size(w=1.0, l=16.0)) == pytest.approx(260 * 16 / 1.006 + 70, rel=1e-9)
    assert length_for(resistance(Size(w=2.0, l=33.73)), 2.0) == pytest.approx(33.73, rel=1e-9)


def test_iguana_tick_wires_the_four_cells_and_stays_in_the_device_budget():
    design = load()
    text = (NETLIST_DIR / "iguana_tick.spice").read_text()
    assert re.search(r"^\.SUBCKT iguana_tick\n\+ VDD VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 RANGE0 RANGE1 RANGE2 "
                     r"RANGE3 CLK\s*$", text, re.M)
    assert text.count(".SUBCKT") == 1
    pins = {name: nets.split() for name, nets, _ in instances(text)}
    assert pins["inv"] == ["VDD", "VSS", "vosc", "comp", "vcont"]
    assert pins["int"] == ["VDD", "VSS", "vref", "vosc", "vcont"]
    assert pins["osc"] == ["VDD", "VSS", "RANGE0", "RANGE1", "RANGE2", "RANGE3", "vosc", "comp", "CLK"]
    assert pins["dac"] == ["VDD", "VSS", "TRIM0", "TRIM1", "TRIM2", "TRIM3", "TRIM4", "TRIM5", "vref"]
    mos = 0
    for cell in ("ltv_inverter", "ltv_integrator", "rc_osc", "trim_dac"):
        mos += len(re.findall(r"^\+ sg13_hv_[np]mos$", (NETLIST_DIR / f"{cell}.spice").read_text(), re.M))
    # the trim DAC's 96 and its tilt PMOS
    assert mos == 6 + 9 + 30 + 96 + (1 if design.trim_dac.tilt is not None else 0)
    assert mos <= 160
    assert design.codes is not None
