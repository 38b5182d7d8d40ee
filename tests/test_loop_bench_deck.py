import math

import pytest

import ngspice_runner
from iguana_tick import ROOT
from iguana_tick.sizing.simulate import FIGURE, SimulationError

INCLUDE = ".include $ROOT/netlist/bench_params.spice"
BENCH = (ROOT / "benches" / "loop.sp").read_text()
CELLS = (ROOT / "tests" / "cases" / "loop_standin.sp").read_text().partition("\n")[2]
CLOCK = "vclock clk_unit vss pulse(0 1 9.25n 1.5n 1n 38n {period})"

PARAMETERS = {
    "frequency": 1e7, "kick_load": 0.25, "load_ratio": 0.1, "duty_slow": 0.68, "duty_fast": 0.56,
    "fine_steps": 40, "range_steps": 7, "range_mid": 4, "trim_mid": 10, "reset_range": 0, "reset_trim": 5,
    "range_share": 0.05, "supply_low": 2.7, "supply_high": 3.3, "temp_1": -40, "temp_5": 125,
    "control_ratio": 0.45, "ltv_slope": 1.5, "loop_runs": 1, "clk_load": 1e-12,
}

# stand-in figures at VDD = 3 V
SUPPLY = 3.0
PERIOD = 80e-9
DUTY = 0.58
RATIO = 0.62
CONTROL = 1.23
CURRENT_UA = 100.0
CLK_EDGE_NS = 1.2
PEAK = 0.82 * SUPPLY
CODE_DUTY = 0.68 - 10 / 40 * (0.68 - 0.56)


def parameters(drop=()):
    return "\n".join(f".param {name}={value:g}" for name, value in PARAMETERS.items() if name not in drop)


def standin(old, new):
    assert old in CELLS
    return CELLS.replace(old, new)


def loop(directory, cells=CELLS, params=None):
    assert BENCH.count(INCLUDE) == 1
    bench = BENCH.replace(INCLUDE, parameters() if params is None else params)
    return ngspice_runner.run(directory, bench, cells, vdd=SUPPLY)


def vosc_mean(delay_rise, delay_fall):
    # VOSC sits above its 0.62 midpoint from the rising to the falling crossing
    above = (1 - DUTY) * PERIOD + delay_rise - delay_fall
    return 0.42 + 0.4 * above / PERIOD


@pytest.mark.parametrize("delay_rise, delay_fall", [(4.5e-9, 1.5e-9), (1.5e-9, 4.5e-9)])
def test_middle_run_reads_the_stand_in(tmp_path, delay_rise, delay_fall):
    cells = standin("delay_rise=4.5n", f"delay_rise={delay_rise:g}").replace("delay_fall=1.5n",
                                                                              f"delay_fall={delay_fall:g}")
    figures = loop(tmp_path, cells)

    assert figures["f_mid_mhz"] == pytest.approx(1e-6 / PERIOD, rel=1e-4)
    assert figures["duty_mid"] == pytest.approx(DUTY, abs=1e-3)
    assert abs(figures["drift_mid_pct"]) < 1e-4
    assert figures["t_r_mid_ns"] == pytest.approx(delay_rise * 1e9, abs=0.05)
    assert figures["t_f_mid_ns"] == pytest.approx(delay_fall * 1e9, abs=0.05)

    # the avg readings on the 0.5 ns grid are within 1e-4 of VDD
    offset = (vosc_mean(delay_rise, delay_fall) - CODE_DUTY) * 100
    assert figures["offset_mid_pct"] == pytest.approx(offset, abs=0.02)
    assert figures["offset_max_pct"] == pytest.approx(abs(offset), abs=0.02)

    assert figures["ratio_mid"] == pytest.approx(RATIO, abs=1e-6)
    assert figures["vcont_mid_v"] == pytest.approx(CONTROL, abs=1e-6)
    assert figures["idd_mid_ua"] == pytest.approx(CURRENT_UA, rel=1e-4)
    assert figures["clk_edge_ns"] == pytest.approx(CLK_EDGE_NS, abs=0.01)
    assert figures["vosc_peak_v"] == pytest.approx(PEAK, abs=1e-4)
    assert "f_pred_mhz" not in figures and "trim_err_pct" not in figures


def phase(time, ramp, step, decay):
    """Cycles of CLK at 12.5 MHz whose frequency rises by ramp per second and by a step that decays."""
    return (time + ramp * time**2 / 2 + step * decay * (1 - math.exp(-time / decay))) / PERIOD


def crossing(cycles, *shape):
    low, high = 0.0, 1e-4
    for _ in range(80):
        middle = (low + high) / 2
        low, high = (middle, high) if phase(middle, *shape) < cycles else (low, middle)
    return (low + high) / 2


def window(settle, *shape):
    """Drift in % and frequency in MHz of the 24 periods after the first CLK rise past settle."""
    first = math.floor(phase(settle, *shape)) + 1
    a, b, c = (crossing(first + count, *shape) for count in (0, 12, 24))
    drift = abs(12 / (c - b) - 12 / (b - a)) / (24 / (c - a)) * 100
    return drift, 24 / (c - a) * 1e-6


# the first shape settles by the second try, the second never settles and ends after the third
@pytest.mark.parametrize("shape, settle", [((0.0, 0.011, 1e-6), 4e-6), ((500.0, 0.0, 1e-6), 8e-6)])
def test_drift_retries_until_the_halves_agree(tmp_path, shape, settle):
    ramp, step, decay = shape
    assert window(2e-6, *shape)[0] > 0.03
    drift, frequency = window(settle, *shape)

    clock = (f"bclock clk_unit vss v = 0.5 + 0.5 * sin(2 * pi / {PERIOD:g} * (time + {ramp:g} * time * time / 2 "
             f"+ {step * decay:g} * (1 - exp(-time / {decay:g}))))")
    figures = loop(tmp_path, standin(CLOCK, clock))
    assert figures["drift_mid_pct"] == pytest.approx(drift, abs=2e-4)
    assert figures["settle_pct"] == pytest.approx(drift, abs=2e-4)
    assert figures["f_mid_mhz"] == pytest.approx(frequency, rel=1e-5)
    assert (figures["drift_mid_pct"] > 0.03) == (settle == 8e-6)


@pytest.mark.parametrize("drop", [tuple(PARAMETERS), ("frequency",), ("loop_runs",), ("duty_fast",)])
def test_missing_parameter_fails(tmp_path, drop):
    with pytest.raises(SimulationError):
        loop(tmp_path, params=parameters(drop))
    assert f"Undefined parameter [{drop[0]}]" in (tmp_path / "run.out").read_text()


def test_clock_that_never_toggles_fails(tmp_path):
    with pytest.raises(SimulationError):
        loop(tmp_path, standin(CLOCK, "vclock clk_unit vss 0"))


def test_clock_that_never_toggles_prints_no_figure(tmp_path):
    with pytest.raises(SimulationError):
        loop(tmp_path, standin(CLOCK, "vclock clk_unit vss 0"))
    log = (tmp_path / "run.out").read_text()
    printed = {match[1] for match in map(FIGURE.match, log.splitlines()) if match}
    assert not printed & {"f_mid_mhz", "drift_mid_pct", "settle_pct"}
