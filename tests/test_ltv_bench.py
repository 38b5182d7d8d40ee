import dataclasses
import re

import pytest

import ngspice_runner
from iguana_tick import ROOT
from iguana_tick.circuits import ltv_inverter
from iguana_tick.circuits.netlist import spice
from iguana_tick.design import load

BENCH = (ROOT / "benches" / "ltv.sp").read_text()


def cells(sizes):
    return spice(ltv_inverter.generate(sizes))


def with_probes(text):
    # zero-volt sources in series with NM2's body pin and the isolbox's p-well pin
    text = re.sub(r"^(xnm2\n\+ OUT IN n) body", r"\1 body_nm2", text, flags=re.M)
    text = re.sub(r"^xiso\n\+ body ", "xiso\n+ body_iso ", text, flags=re.M)
    return text.replace(".ENDS", "vnm2 body body_nm2 0\nviso body body_iso 0\n.ENDS")


DIRECT = """
let direct = vecmax(abs(i(v.xlow.vnm2) + i(v.xlow.viso))) * 1e6
print direct
"""


def test_body_current_matches_direct_probes(tmp_path):
    # a divider of 3 series units forward-biases the p-well into the microampere range,
    # far above the reading's floor, so a scale or sign error of the subtraction shows
    sizes = dataclasses.replace(load().ltv_inverter, rb_series_units=3)
    bench = BENCH.replace(".endc", DIRECT + ".endc")
    figures = ngspice_runner.run(tmp_path, bench, with_probes(cells(sizes)), process="ff", vdd=3.6, temp=125)
    assert figures["direct"] > 1.0
    assert figures["body_current_ua"] == pytest.approx(figures["direct"], rel=0.03)


OPEN_LOOP = """open-loop transfer of ltv_inverter at fixed VCONT
xdut vdd 0 in out vcont ltv_inverter
vdd vdd 0 {vdd}
vcont vcont 0 {vcont}
vin in 0 0
.nodeset v(xdut.body)=0
.option reltol=1e-6 vntol=1e-9
.csparam supply={vdd}
.control
dc vin 0 $&supply 0.0005
let difference = v(out) - v(in)
meas dc crossing when difference=0
print crossing
.endc
.end
"""


def open_loop_crossing(directory, sizes, vcont):
    deck = OPEN_LOOP.replace("{vcont}", str(vcont))
    return ngspice_runner.run(directory, deck, cells(sizes))["crossing"]


def test_ltv_and_slope_match_open_loop_sweeps(tmp_path):
    sizes = load().ltv_inverter
    bench = ngspice_runner.run(tmp_path / "bench", BENCH, cells(sizes))
    middle = open_loop_crossing(tmp_path / "middle", sizes, 1.65)
    below = open_loop_crossing(tmp_path / "below", sizes, 1.55)
    above = open_loop_crossing(tmp_path / "above", sizes, 1.75)
    assert bench["ltv_mid_v"] == pytest.approx(middle, abs=2e-3)
    assert bench["k_a"] == pytest.approx((below - above) / 0.2, rel=0.03)
    low_end = open_loop_crossing(tmp_path / "low", sizes, 0.3)
    high_end = open_loop_crossing(tmp_path / "high", sizes, 3.0)
    assert bench["ltv_span_v"] == pytest.approx(low_end - high_end, abs=4e-3)
