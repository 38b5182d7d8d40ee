import re
from dataclasses import replace

import pytest

from iguana_tick import ROOT
from iguana_tick.circuits import chain_inverter, ltv_inverter
from iguana_tick.circuits.netlist import bench_parameters, spice
from iguana_tick.design import load
from iguana_tick.sizing.simulate import Condition, SimulationError, deck, header, run_deck

DESIGN = load()
CELL = spice(ltv_inverter.generate(DESIGN.ltv_inverter))
STAGE = spice(chain_inverter.generate(DESIGN.chain_inverter))
TT = Condition("tt", 3.3, 27)


def decision(directory, supplies, oscillator=DESIGN.oscillator, condition=TT):
    benches = replace(DESIGN.benches, supply_low=supplies[0], supply_high=supplies[-1])
    parameters = bench_parameters(oscillator, benches, 0, 0)
    text = deck("decision", condition, CELL, {"bench_params.spice": parameters, "chain_inverter.spice": STAGE})
    return run_deck(text, directory)


def plain(directory, text, condition=TT):
    title, _, body = text.partition("\n")
    return run_deck(f"* {title}\n{header(condition)}\n{CELL}{STAGE}\n{body}", directory)


SELF_BIASED = """ltv of INV1 at a fixed VCONT
vdd vdd 0 {vdd}
vcont vcont 0 CONTROL
xself vdd 0 self self vcont ltv_inverter
.nodeset v(xself.body)=0
.control
op
let ltv_v = v(self)
print ltv_v
.endc
.end
"""


def test_delays_match_a_plain_ramp_deck(tmp_path):
    figures = decision(tmp_path / "bench", (3.3,))
    control = figures["vcont_v"]
    ltv = plain(tmp_path / "ltv", SELF_BIASED.replace("CONTROL", f"{control:.6f}"))["ltv_v"]
    ratio = DESIGN.oscillator.ratio_mid
    assert ltv == pytest.approx(ratio * 3.3, abs=2e-3)

    # the plain deck ramps through the LTV of its own operating point, at the model's slopes
    tau = DESIGN.oscillator.tau
    values = (f".param supply=3.3 control={control:.6f} ltv={ltv:.6f} fall_slope={ratio * 3.3 / tau:.6g} "
              f"rise_slope={(1 - ratio) * 3.3 / tau:.6g} lead={0.3 * tau:.6g}")
    text = re.sub(r"^\.param supply=.*$", values, (ROOT / "tests" / "cases" / "decision_ramp.sp").read_text(),
                  count=1, flags=re.M).replace("{comp_load}", f"{DESIGN.benches.comp_load:g}")
    ramp = plain(tmp_path / "ramp", text)

    # a swapped edge or a factor of 2 moves t_r or t_f by far more than these bounds
    assert figures["t_r_ns"] == pytest.approx(ramp["t_r_ns"], abs=0.05, rel=0.03)
    assert figures["t_f_ns"] == pytest.approx(ramp["t_f_ns"], abs=0.05, rel=0.03)


def test_share_is_the_weighted_step_of_the_delays(tmp_path):
    pair = decision(tmp_path / "pair", (2.7, 2.8))
    low = decision(tmp_path / "low", (2.7,), condition=Condition("tt", 2.7, 27))
    high = decision(tmp_path / "high", (2.8,), condition=Condition("tt", 2.8, 27))
    oscillator = DESIGN.oscillator
    step = (oscillator.weight_rise * (high["t_r_ns"] - low["t_r_ns"])
            + oscillator.weight_fall * (high["t_f_ns"] - low["t_f_ns"])) * 1e-9
    assert pair["share_b2_pct"] == pytest.approx(abs(step) / oscillator.period * 100, rel=1e-3)

    # the weights in the other order give another share, which the bench must not print
    swapped = (oscillator.weight_fall * (high["t_r_ns"] - low["t_r_ns"])
               + oscillator.weight_rise * (high["t_f_ns"] - low["t_f_ns"])) * 1e-9
    assert abs(abs(swapped) - abs(step)) / oscillator.period * 100 > 0.01


def test_figures_that_a_short_plan_cannot_give_are_not_printed(tmp_path):
    figures = decision(tmp_path / "single", (2.7,))
    for name in ("share_b2_pct", "drift_b3_pct", "t_r_top_ns", "i_mean_ua", "t_r_ns"):
        assert name not in figures


def test_bench_with_a_missing_include_fails():
    with pytest.raises(SimulationError, match="has no line"):
        deck("decision", TT, CELL, {"bench_params.spice": "", "absent.spice": ""})
    with pytest.raises(SimulationError, match="was not given"):
        deck("decision", TT, CELL, {"bench_params.spice": ""})


def test_top_current_matches_an_operating_point(tmp_path):
    text = deck("ltv", TT, CELL, {"bench_params.spice": bench_parameters(DESIGN.oscillator, DESIGN.benches)})
    swept = run_deck(text, tmp_path / "ltv")["i_top_ua"]
    top = replace(DESIGN.oscillator, ratio_mid=DESIGN.oscillator.ratio_top)
    assert swept == pytest.approx(decision(tmp_path / "top", (3.3,), oscillator=top)["i_static_ua"], rel=0.01)


def test_split_with_slope_and_bias_moved_is_the_decision_benchs_step(tmp_path):
    benches = replace(DESIGN.benches, supply_low=2.7, supply_high=3.6)
    parameters = bench_parameters(DESIGN.oscillator, benches, 0, 0)
    includes = {"bench_params.spice": parameters, "chain_inverter.spice": STAGE}
    split = run_deck(deck("decision_split", TT, CELL, includes), tmp_path / "split")
    step = decision(tmp_path / "step", (2.7, 2.8))
    assert split["both_low_pct"] == pytest.approx(step["share_b2_pct"], abs=1e-3)

    # each mechanism alone speeds the decision up with the supply, and together they nearly add
    assert split["slope_low_pct"] > 0.05 and split["bias_low_pct"] > 0.05
    assert split["slope_low_pct"] + split["bias_low_pct"] == pytest.approx(split["both_low_pct"], rel=0.05)
