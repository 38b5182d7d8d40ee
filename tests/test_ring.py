import re
from pathlib import Path

import pytest

from iguana_tick import ROOT
from iguana_tick.ring import (FORMULA_BAND_PCT, NOMINAL, POINTS, SETTLE_LIMIT_PCT, SUPPLY_POINTS,
                              TARGET_BAND_PCT, Outcome, RingError, Run, largest_deviation_pct, largest_step_pct,
                              read_figures, read_log, report_text)
from iguana_tick.sizing.simulate import Condition, SimulationError, header, run_deck

BENCH = (ROOT / "benches" / "ring.sp").read_text()
STANDIN = (ROOT / "tests" / "cases" / "ring_standin.sp").read_text().partition("\n")[2]
INCLUDE = ".include $ROOT/netlist/bench_params.spice"
PARAMETERS = ".param frequency=1.6e7 clk_load=1e-12"
POINT_LIST = "foreach point 2v7 2v8 2v9 3v0 3v1 3v2 3v3 3v4 3v5 3v6 m40c 0c 85c 125c"


def subcircuit(text, name):
    match = re.search(rf"^\.subckt {name}\b.*?^\.ends$", text, re.M | re.S)
    assert match, f"no subcircuit {name}"
    return match[0]


def standin_run(directory, chirp=0, points=None):
    """The bench on the stand-in cells, with the stand-in's ring stage in place of its own."""
    stage = subcircuit(STANDIN, "ring_stage")
    cells = STANDIN.replace(stage, "").replace("chirp=0", f"chirp={chirp:g}")
    assert BENCH.count(INCLUDE) == 1 and BENCH.count(POINT_LIST) == 1
    bench = BENCH.replace(subcircuit(BENCH, "ring_stage"), stage).replace(INCLUDE, PARAMETERS)
    if points is not None:
        bench = bench.replace(POINT_LIST, f"foreach point {points}")
    title, _, body = bench.partition("\n")
    run_deck(f"* {title}\n{header(Condition('tt', 3.3, 27))}\n{cells}\n{body}", directory)
    return Path(directory) / "run.out"


# a bench log of given figures

RING = {"2v7": 12.0, "2v8": 12.6, "2v9": 13.2, "3v0": 13.8, "3v1": 14.4, "3v2": 15.0, "3v3": 16.0, "3v4": 16.5,
        "3v5": 17.0, "3v6": 17.5, "m40c": 20.0, "0c": 17.0, "85c": 13.5, "125c": 12.5}
RC = {name: 16.0 + 0.01 * index for index, name in enumerate(RING)}
RC["m40c"], RC["125c"] = 15.9, 16.05


def figures(ring=None, rc=None, delays=None, settle=None, tries=None):
    ring = ring or RING
    rc = rc or RC
    values = {}
    for name in POINTS:
        delay = (delays or {})[name] if name in (delays or {}) else 1e3 / (10 * ring[name])
        values.update({
            f"ring_f_{name}_mhz": ring[name], f"rc_f_{name}_mhz": rc[name], f"ring_t_d_{name}_ns": delay,
            f"ring_settle_{name}_pct": (settle or {}).get(name, 0.001), f"rc_settle_{name}_pct": 0.002,
            f"tries_{name}": (tries or {}).get(name, 1),
        })
    supply = [name for name, _ in SUPPLY_POINTS]
    temps = ("m40c", "0c", NOMINAL, "85c", "125c")
    steps = lambda series: max(abs(series[b] - series[a]) for a, b in zip(supply, supply[1:]))
    deviation = lambda series: max(abs(series[name] - series[NOMINAL]) for name in temps)
    nominal_delay = values[f"ring_t_d_{NOMINAL}_ns"]
    values.update({
        "ring_f_mhz": ring[NOMINAL], "rc_f_mhz": rc[NOMINAL], "ring_t_d_ns": nominal_delay,
        "ring_f_formula_mhz": 1e3 / (10 * nominal_delay),
        "ring_sens_pct_per_100mv": steps(ring) / ring[NOMINAL] * 100,
        "rc_sens_pct_per_100mv": steps(rc) / rc[NOMINAL] * 100,
        "ring_drift_pct": deviation(ring) / ring[NOMINAL] * 100,
        "rc_drift_pct": deviation(rc) / rc[NOMINAL] * 100,
    })
    return values


def log(values):
    return "\n".join(["Circuit: * ring bench", "No. of Data Rows : 14692",
                      *(f"{name:<20}=  {value:.7e}" for name, value in values.items())]) + "\n"


def outcome(**changes):
    return Outcome.of(read_figures(log(figures(**changes))))


# bench on the stand-in

def test_standin_bench_reads_both_oscillators(tmp_path):
    result = read_log(standin_run(tmp_path))

    for point in result.points.values():
        assert point.rc_mhz == pytest.approx(12.5, rel=1e-4)
        assert abs(point.formula_error_pct) < FORMULA_BAND_PCT
        assert point.tries == 1
    # the stand-in stage scales with VDD and ignores temperature
    assert result.sensitivity_pct("ring_mhz") < 0.01
    assert result.drift_pct("ring_mhz") < 0.01
    assert 15 < result.nominal.ring_mhz < 40


def test_standin_clock_that_never_settles_fails_after_three_longer_tries(tmp_path):
    with pytest.raises(SimulationError):
        standin_run(tmp_path, chirp=0.01, points="2v7")

    text = (tmp_path / "run.out").read_text()
    assert "point 2v7 did not settle" in text and "after 3 tries" in text
    assert "ring_f_2v7_mhz" not in text
    rows = [int(value) for value in re.findall(r"No. of Data Rows : (\d+)", text)]
    assert len(rows) == 3 and rows[0] < rows[1] < rows[2]


# parsing

def test_complete_log_gives_every_point():
    result = outcome()

    assert set(result.points) == set(POINTS)
    assert result.nominal.ring_mhz == 16.0
    assert result.points["m40c"].temp == -40 and result.points["2v7"].vdd == 2.7
    assert result.problems(16.0) == []


@pytest.mark.parametrize("name", ["ring_f_mhz", "rc_drift_pct", "ring_f_2v7_mhz", "tries_125c", "rc_f_m40c_mhz"])
def test_missing_figure_fails(name):
    values = figures()
    del values[name]
    with pytest.raises(RingError, match=name):
        read_figures(log(values))


@pytest.mark.parametrize("line", ["ring_f_3v3_mhz = 16.0x", "rc_f_2v7_mhz = nan", "ring_sens_pct_per_100mv =",
                                  "tries_3v3 = one"])
def test_garbled_line_fails(line):
    with pytest.raises(RingError):
        read_figures(log(figures()) + line + "\n")


def test_empty_or_missing_log_fails(tmp_path):
    with pytest.raises(RingError):
        read_figures("")
    with pytest.raises(RingError):
        read_log(tmp_path / "run.out")


@pytest.mark.parametrize("value", [0.0, -16.0])
def test_frequency_that_is_not_positive_fails(value):
    ring = dict(RING, **{"0c": value})
    with pytest.raises(RingError, match="0c"):
        outcome(ring=ring, delays={"0c": 5.0})


def test_bench_sums_must_match_the_points():
    values = figures()
    values["ring_drift_pct"] *= 1.001
    with pytest.raises(RingError, match="ring_drift_pct"):
        Outcome.of(read_figures(log(values)))


# limits

def test_settle_limit():
    outcome(settle={"85c": SETTLE_LIMIT_PCT})
    with pytest.raises(RingError, match="85c"):
        outcome(settle={"85c": SETTLE_LIMIT_PCT * 1.01})


def test_tries_limit():
    outcome(tries={"3v1": 3})
    for count in (0, 4, 2.5):
        with pytest.raises(RingError, match="3v1"):
            outcome(tries={"3v1": count})


@pytest.mark.parametrize("sign", [1, -1])
def test_formula_band(sign):
    exact = 1e3 / (10 * RING["2v9"])
    inside = exact / (1 + sign * (FORMULA_BAND_PCT - 0.01) / 100)
    outside = exact / (1 + sign * (FORMULA_BAND_PCT + 0.01) / 100)

    assert outcome(delays={"2v9": inside}).problems() == []
    problems = outcome(delays={"2v9": outside}).problems()
    assert len(problems) == 1 and "2v9" in problems[0]


def test_formula_catches_a_factor_of_two():
    exact = 1e3 / (10 * RING[NOMINAL])
    for delay in (exact * 2, exact / 2):
        assert outcome(delays={NOMINAL: delay}).problems()


@pytest.mark.parametrize("sign", [1, -1])
def test_target_band(sign):
    inside = outcome().problems(16.0 / (1 + sign * (TARGET_BAND_PCT - 0.01) / 100))
    outside = outcome().problems(16.0 / (1 + sign * (TARGET_BAND_PCT + 0.01) / 100))

    assert not any("the ring runs" in problem for problem in inside)
    assert sum("the ring runs" in problem for problem in outside) == 1


# arithmetic

def test_largest_step_first_or_last():
    assert largest_step_pct([10.0, 12.0, 12.5, 13.0], 10.0) == pytest.approx(20.0)
    assert largest_step_pct([10.0, 10.5, 11.0, 13.0], 10.0) == pytest.approx(20.0)
    assert largest_step_pct([13.0, 11.0, 10.5, 10.0], 10.0) == pytest.approx(20.0)
    with pytest.raises(RingError):
        largest_step_pct([10.0], 10.0)


def test_largest_deviation_either_side():
    assert largest_deviation_pct([20.0, 17.0, 16.0, 14.0, 15.0], 16.0) == pytest.approx(25.0)
    assert largest_deviation_pct([15.0, 17.0, 16.0, 14.0, 12.0], 16.0) == pytest.approx(25.0)


def test_sensitivity_and_drift_ratios():
    result = outcome()

    # ring: the 1.0 MHz step from 3.2 V to 3.3 V, and -40 C at 4 MHz from 16 MHz
    assert result.sensitivity_pct("ring_mhz") == pytest.approx(1.0 / 16.0 * 100)
    assert result.drift_pct("ring_mhz") == pytest.approx(25.0)
    # RC: steps of 0.01 MHz, and -40 C at 0.16 MHz below 16.06 MHz
    assert result.sensitivity_pct("rc_mhz") == pytest.approx(0.01 / 16.06 * 100)
    assert result.drift_pct("rc_mhz") == pytest.approx(0.16 / 16.06 * 100)
    assert result.sensitivity_ratio == pytest.approx(0.01 / 16.06 / (1.0 / 16.0))
    assert result.drift_ratio == pytest.approx(0.16 / 16.06 / 0.25)


def test_ratio_over_a_flat_ring_fails():
    flat = {name: 16.0 for name in RING}
    result = outcome(ring=flat)
    with pytest.raises(RingError):
        result.sensitivity_ratio
    with pytest.raises(RingError):
        result.drift_ratio


# report

def test_report_names_command_runs_and_failures():
    good = Run("tt", Condition("tt", 3.3, 27), ROOT / "build" / "ring" / "00001_tt", 1234.4, outcome())
    bad = Run("ff_hot", Condition("ff", 3.6, 125), ROOT / "build" / "ring" / "00002_ff_hot", 99.0,
              problem="ngspice failed")
    text, problems = report_text([good, bad], "iguana-tick ring-baseline --workers 2", 2, 16.0)
    first = text.splitlines()[0]

    assert first.startswith("Generated by `iguana-tick ring-baseline --workers 2`")
    assert "| tt | tt, res typ, cap typ | build/ring/00001_tt | 1234 |" in text
    assert "build/ring/00002_ff_hot | 99 |" in text
    assert problems == ["the run at ff_hot gave no figures: ngspice failed"]
    assert "## Points at tt" in text and "## Points at ff_hot" not in text
    assert "| Sensitivity ratio, RC over ring | 0.0100 |" in text
