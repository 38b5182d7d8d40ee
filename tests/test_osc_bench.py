import math
import os
import re
import subprocess

import pytest

import ngspice_runner
from iguana_tick import ROOT
from iguana_tick.sizing.simulate import FIGURE, SimulationError

INCLUDE = ".include $ROOT/netlist/bench_params.spice"
BENCH = (ROOT / "benches" / "osc.sp").read_text()
CELLS = (ROOT / "tests" / "cases" / "osc_standin.sp").read_text().partition("\n")[2]
STAIR = ".param stair=0 first_dwell=8u dwell=3u edge=20n"

# the stand-in needs no settling, so its staircase holds each step just past the 1.13 us reading window
STAIR_FIRST = 1.2e-6
STAIR_DWELL = 1.2e-6
SHORT_STAIR = f".param stair=0 first_dwell={STAIR_FIRST:g} dwell={STAIR_DWELL:g} edge=20n"

PARAMETERS = {
    "frequency": 16e6, "clk_load": 5e-13, "fine_steps": 63, "range_steps": 15, "range_mid": 8, "trim_mid": 32,
    "reset_range": 0, "reset_trim": 31, "range_share": 0.034456, "fine_span": 0.1, "supply_low": 2.7,
    "supply_high": 3.6, "supply_step": 0.1, "control_ratio": 0.4169, "ratio_mid": 0.665692, "kick": 0.263077,
}
TARGET_MHZ = 16.0
CORNER = 3.3
SUPPLIES = [2.7 + 0.1 * level for level in range(10)]
NOMINAL_LEVEL = 6
TEMPS = [-40, 0, 27, 85, 125]
LIMIT = 0.03

# the stand-in's law, as in tests/cases/osc_standin.sp
FINE = 1.8155e-3
COARSE = 17.37 * FINE

# mirror images: largest supply step first or last, worst temperature cold and low or hot and high,
# the rise or the fall the slower. The first trims at once, the second moves the fine code and the
# third moves the range. VOSC's top or its distance from VDD is the larger, on the staircase or at a
# fine code end, in each of the four combinations.
CASES = {
    "first": dict(base=TARGET_MHZ * math.exp(0.1 * FINE), slope=0.05, bend=-0.02, warm=2e-5, curve=-1e-7,
                  high=0.9, low=0.3, tilt=0, bow=-0.05, centre=32, rise=8e-9, fall=6e-9, load=36e3),
    "last": dict(base=TARGET_MHZ * math.exp(-5.1 * FINE), slope=0.05, bend=0.02, warm=1e-5, curve=1e-7,
                 high=0.6, low=0.1, tilt=0.05, bow=0, centre=32, rise=6e-9, fall=7e-9, load=24e3),
    "range": dict(base=TARGET_MHZ * math.exp(-0.1), slope=0.05, bend=0, warm=0, curve=0,
                  high=0.7, low=0.2, tilt=0, bow=0.05, centre=35, rise=6e-9, fall=6e-9, load=36e3),
    "ends": dict(base=TARGET_MHZ * math.exp(0.1 * FINE), slope=0.05, bend=0, warm=0, curve=0,
                 high=0.9, low=0.3, tilt=0.05, bow=0, centre=32, rise=6e-9, fall=6e-9, load=36e3),
}
# 2.7 V runs too slow for the staircase's window, which allows 6 % below the trimmed frequency
SAG = dict(CASES["first"], bend=0, sag=0.08)


def parameters(drop=()):
    return "\n".join(f".param {name}={value:g}" for name, value in PARAMETERS.items() if name not in drop)


def standin(**values):
    """The stand-in with the top cell's defaults changed."""
    head, top, body = CELLS.partition(".subckt iguana_tick")
    values = dict(fine=FINE, coarse=COARSE) | values
    for name, value in values.items():
        body, count = re.subn(rf"\b{name}=\S+", f"{name}={value:.10g}", body, count=1)
        assert count == 1, name
    return head + top + body


FIXED = ".param fixed_range=-1 fixed_trim=-1"


def osc(directory, cells=CELLS, params=None, stair=SHORT_STAIR, fixed=None):
    assert BENCH.count(INCLUDE) == 1 and BENCH.count(STAIR) == 1 and BENCH.count(FIXED) == 1
    bench = BENCH.replace(INCLUDE, parameters() if params is None else params).replace(STAIR, stair)
    if fixed:
        bench = bench.replace(FIXED, f".param fixed_range={fixed[0]} fixed_trim={fixed[1]}")
    return ngspice_runner.run(directory, bench, cells, vdd=CORNER)


def readings(directory):
    """The bench's line per reading: slot, phase, range and trim code, supply, temperature, f, drift, IDD."""
    found, current = [], {}
    for match in map(FIGURE.match, (directory / "run.out").read_text().splitlines()):
        if match and match[1] in ("slot", "phase", "this_range", "this_trim", "supply", "temp_read", "f_now",
                                  "drift_now", "m_idd"):
            current[match[1]] = float(match[2])
            if match[1] == "m_idd":
                found.append(current)
                current = {}
    return found


def frequency(case, trim, range_code, supply=CORNER, temp=27):
    """The stand-in's CLK frequency in MHz."""
    return (case["base"] * math.exp(FINE * (trim - 32) + COARSE * (range_code - 8))
            * (1 + case["slope"] * (supply - CORNER) + case["bend"] * ((supply - 2.7) ** 2 - 0.36))
            * (1 - case.get("sag", 0) * (supply < 2.75))
            * (1 + case["warm"] * (temp - 27) + case["curve"] * (temp - 27) ** 2))


def nearest(case):
    """The code pair nearest to 16 MHz on a log scale, and the miss of the runner-up in fine steps."""
    misses = sorted((abs(math.log(frequency(case, trim, range_code) / TARGET_MHZ)) / FINE, range_code, trim)
                    for range_code in range(16) for trim in range(64))
    return misses[0][1:], misses[1][0] - misses[0][0]


@pytest.fixture(scope="module")
def case_run(tmp_path_factory):
    """Figures and folder of each case's bench run, run once for the module."""
    done = {}

    def figures(name):
        if name not in done:
            directory = tmp_path_factory.mktemp(name)
            try:
                done[name] = osc(directory, standin(**CASES[name])), directory
            except SimulationError as error:
                done[name] = error
        if isinstance(done[name], SimulationError):
            raise done[name]
        return done[name]
    return figures


# trim search


def test_trim_search_takes_the_range_code_nearest_the_middle_fine_code(tmp_path):
    # range code 8 would need fine code 46 and range code 9 about 28.6; the search keeps the fine code
    # within half a range step of the middle, so it lands on range code 9 at the code nearest 16 MHz there
    case = dict(CASES["first"], base=TARGET_MHZ * math.exp(-14 * FINE))
    figures = osc(tmp_path, standin(**case))
    assert figures["range_code"] == 9
    code = min(range(64), key=lambda trim: abs(math.log(frequency(case, trim, 9) / TARGET_MHZ)))
    assert abs(code - 32) <= COARSE / FINE / 2
    assert figures["code"] == code


@pytest.mark.parametrize("name", ["first", "last", "range"])
def test_trim_search_lands_on_the_nearest_code(case_run, name):
    case = CASES[name]
    (range_code, code), margin = nearest(case)
    assert margin > 0.15
    figures, directory = case_run(name)

    assert figures["code"] == code
    assert figures["range_code"] == range_code
    trimmed = frequency(case, code, range_code)
    assert figures["f_trimmed_mhz"] == pytest.approx(trimmed, rel=2e-6)
    assert figures["trim_err_pct"] == pytest.approx((trimmed / TARGET_MHZ - 1) * 100, abs=2e-4)

    searched = [(reading["this_range"], reading["this_trim"]) for reading in readings(directory)
                if reading["phase"] == 0]
    if name == "first":
        assert searched == [(8, 32)]
    else:
        assert len(searched) > 1 and searched[0] == (8, 32)


# supply, temperature and the other figures


@pytest.mark.parametrize("name, largest", [("first", 0), ("last", 8)])
def test_supply_sensitivity_is_the_largest_neighbouring_step(case_run, name, largest):
    case = CASES[name]
    figures, _ = case_run(name)
    stair = [frequency(case, figures["code"], figures["range_code"], supply) for supply in SUPPLIES]
    steps = [abs(upper - lower) for lower, upper in zip(stair, stair[1:])]
    assert steps.index(max(steps)) == largest

    assert figures["sens_pct_per_100mv"] == pytest.approx(max(steps) / stair[NOMINAL_LEVEL] * 100, abs=2e-4)


def test_supply_step_missed_by_the_staircase_is_read_on_its_own(tmp_path):
    stair = [frequency(SAG, 32, 8, supply) for supply in SUPPLIES]
    assert stair[0] < stair[NOMINAL_LEVEL] / 1.06 < stair[1]
    figures = osc(tmp_path, standin(**SAG))

    alone = [reading for reading in readings(tmp_path) if reading["phase"] == 5]
    assert [reading["supply"] for reading in alone] == [2.7]
    assert alone[0]["f_now"] == pytest.approx(stair[0], rel=2e-6)
    assert figures["sens_pct_per_100mv"] == pytest.approx((stair[1] - stair[0]) / stair[NOMINAL_LEVEL] * 100, abs=2e-4)


@pytest.mark.parametrize("name, worst", [("first", -40), ("last", 125)])
def test_temperature_drift_is_the_largest_deviation_from_27_c(case_run, name, worst):
    case = CASES[name]
    figures, directory = case_run(name)
    deviations = {temp: abs(frequency(case, 32, 8, temp=temp) / frequency(case, 32, 8) - 1) * 100 for temp in TEMPS}
    assert max(deviations, key=deviations.get) == worst
    assert figures["drift_pct"] == pytest.approx(deviations[worst], abs=3e-4)

    read_back = sorted(reading["temp_read"] for reading in readings(directory) if reading["phase"] == 1)
    assert read_back == [-40, 0, 85, 125]


@pytest.mark.parametrize("name", ["first", "last"])
def test_supply_current_is_the_largest_reading(case_run, name):
    figures, _ = case_run(name)
    assert figures["idd_max_ua"] == pytest.approx(max(SUPPLIES) / CASES[name]["load"] * 1e6, rel=1e-5)


def oxide(case, trim):
    """VOSC's top and its distance from VDD at 3.6 V, at one trim code."""
    shift = case["tilt"] * (trim - 32) / 32 + case["bow"] * ((trim - case["centre"]) / 32) ** 2
    return max(SUPPLIES) * (case["high"] + shift), max(SUPPLIES) * (1 - case["low"] - shift)


# the B-source's Newton step may overshoot a corner of CLK by up to 1e-3 of its value
@pytest.mark.parametrize("name, top, stair", [("first", True, True), ("last", False, False),
                                              ("range", False, True), ("ends", True, False)])
def test_oxide_voltage_is_the_larger_of_vosc_and_its_distance_from_vdd(case_run, name, top, stair):
    case = CASES[name]
    figures, _ = case_run(name)
    candidates = sorted((value, trim == figures["code"], side == "top")
                        for trim in (figures["code"], 0, PARAMETERS["fine_steps"])
                        for side, value in zip(("top", "gap"), oxide(case, trim)))
    largest, on_stair, is_top = candidates[-1]
    assert (on_stair, is_top) == (stair, top) and candidates[-2][0] < largest - 0.05
    assert figures["vox_max_v"] == pytest.approx(largest, abs=4e-3)


@pytest.mark.parametrize("name, rise", [("first", True), ("last", False)])
def test_clock_edge_is_the_slower_edge(case_run, name, rise):
    case = CASES[name]
    figures, _ = case_run(name)
    assert (case["rise"] > case["fall"]) == rise
    # CLK moves linearly from rail to rail, so 10 to 90 % takes 0.8 of the edge
    assert figures["clk_edge_ns"] == pytest.approx(0.8 * max(case["rise"], case["fall"]) * 1e9, abs=0.01)


@pytest.mark.parametrize("name", ["first", "last"])
def test_reset_code_reading(case_run, name):
    figures, directory = case_run(name)
    reset = frequency(CASES[name], PARAMETERS["reset_trim"], PARAMETERS["reset_range"])
    assert figures["f_reset_mhz"] == pytest.approx(reset, rel=2e-6)
    assert [reading["temp_read"] for reading in readings(directory) if reading["phase"] == 3] == [27]


def test_staircase_resolves_a_steady_clock(tmp_path):
    case = CASES["last"]
    figures = osc(tmp_path, standin(**case), stair=STAIR)
    stair = [frequency(case, figures["code"], figures["range_code"], supply) for supply in SUPPLIES]
    steps = [abs(upper - lower) for lower, upper in zip(stair, stair[1:])]
    assert figures["sens_pct_per_100mv"] == pytest.approx(max(steps) / stair[NOMINAL_LEVEL] * 100, abs=1e-4)
    assert figures["settle_pct"] < 1e-4


# settling


LAG = 1e-6
SETTLE = 2e-6
READING = 18 / (0.75 * PARAMETERS["frequency"])


def clock_phase(time, hertz, offset):
    """Cycles of CLK at hertz times 1 + offset * exp(-time / LAG)."""
    return hertz * (time + offset * LAG * (1 - math.exp(-time / LAG)))


def crossing(cycles, hertz, offset, stop):
    low, high = 0.0, stop
    for _ in range(80):
        middle = (low + high) / 2
        low, high = (middle, high) if clock_phase(middle, hertz, offset) < cycles else (low, middle)
    return (low + high) / 2


def window(hertz, offset, settle=SETTLE):
    """Drift in %, frequency in MHz and mean offset of the 16 periods after the first CLK rise past settle."""
    first = math.floor(clock_phase(settle, hertz, offset)) + 1
    a, b, c = (crossing(first + count, hertz, offset, settle + READING) for count in (0, 8, 16))
    mean = offset * LAG * (math.exp(-a / LAG) - math.exp(-c / LAG)) / (c - a)
    return abs(8 / (c - b) - 8 / (b - a)) / (16 / (c - a)) * 100, 16 / (c - a) * 1e-6, mean


def offset_for(drift, hertz):
    """The VCONT offset, starting low, whose first try drifts by drift %."""
    low, high = -0.05, 0.0
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (low, middle) if window(hertz, middle)[0] < drift else (middle, high)
    return (low + high) / 2


@pytest.mark.parametrize("target, retried", [(0.0315, True), (0.0285, False)])
def test_a_reading_that_has_not_settled_is_taken_again(tmp_path, target, retried):
    case = CASES["first"]
    hertz = frequency(case, 32, 8) * 1e6
    offset = offset_for(target, hertz)
    drift, mhz, mean = window(hertz, offset)
    assert (drift > LIMIT) == retried and abs(drift - LIMIT) > 1e-3

    # the second try starts from VCONT's mean over the first one's window and settles twice as long
    if retried:
        drift, mhz, _ = window(hertz, mean, 2 * SETTLE)
        assert drift < LIMIT

    goal = PARAMETERS["control_ratio"] - offset
    figures = osc(tmp_path, standin(**case, pull=1, goal=goal, lag=LAG))
    first = readings(tmp_path)[0]
    assert first["drift_now"] == pytest.approx(drift, abs=5e-4)
    assert first["f_now"] == pytest.approx(mhz, rel=2e-6)

    transients = (tmp_path / "run.out").read_text().count("No. of Data Rows")
    assert transients - len(readings(tmp_path)) - 1 == int(retried)
    if not retried:
        assert figures["settle_pct"] == pytest.approx(drift, abs=5e-4)
    assert figures["settle_pct"] < LIMIT


# failures


def ngspice_status(directory):
    """Exit status of ngspice on the deck that the runner left in directory."""
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=directory, capture_output=True, text=True,
                            env=environment, timeout=120, stdin=subprocess.DEVNULL)
    return result.returncode


def printed(directory):
    log = (directory / "run.out").read_text()
    return {match[1] for match in map(FIGURE.match, log.splitlines()) if match}


FIGURES = {"f_trimmed_mhz", "code", "range_code", "trim_err_pct", "sens_pct_per_100mv", "drift_pct", "idd_max_ua",
           "vox_max_v", "f_reset_mhz", "settle_pct", "clk_edge_ns"}


def test_clock_that_never_starts_fails(tmp_path):
    with pytest.raises(SimulationError):
        osc(tmp_path, standin(**CASES["first"], alive=0))
    log = (tmp_path / "run.out").read_text()
    assert re.search(r"^error: the oscillator gave no clock", log, re.M)
    assert not printed(tmp_path) & FIGURES
    assert ngspice_status(tmp_path) != 0


@pytest.mark.parametrize("drop", [tuple(PARAMETERS), *((name,) for name in PARAMETERS)])
def test_missing_parameter_fails(tmp_path, drop):
    with pytest.raises(SimulationError):
        osc(tmp_path, params=parameters(drop))
    assert f"Undefined parameter [{drop[0]}]" in (tmp_path / "run.out").read_text()
    assert not printed(tmp_path) & FIGURES


# fixed code


@pytest.mark.parametrize("code", [(3, 40), (12, 7)])
def test_fixed_code_reads_supply_and_temperature_at_that_code_alone(tmp_path, code):
    case = CASES["last"]
    figures = osc(tmp_path, standin(**case), fixed=code)
    runs = readings(tmp_path)
    assert {(run["this_range"], run["this_trim"]) for run in runs} == {code}
    assert [run["phase"] for run in runs].count(0) == 1
    assert {run["phase"] for run in runs} <= {0, 1, 5}
    assert "f_trimmed_mhz" not in figures and "f_reset_mhz" not in figures
    assert (figures["range_code"], figures["code"]) == code
    assert figures["f_fixed_mhz"] == pytest.approx(frequency(case, code[1], code[0]), rel=2e-4)
    stair = [frequency(case, code[1], code[0], supply) for supply in SUPPLIES]
    steps = [abs(upper - lower) for lower, upper in zip(stair, stair[1:])]
    assert figures["sens_pct_per_100mv"] == pytest.approx(max(steps) / stair[NOMINAL_LEVEL] * 100, abs=2e-4)
    temps = [frequency(case, code[1], code[0], CORNER, temp) for temp in TEMPS]
    assert figures["drift_pct"] == pytest.approx(max(abs(value / temps[2] - 1) for value in temps) * 100, abs=2e-4)
