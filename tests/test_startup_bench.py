import math
import os
import re
import subprocess
import sys

import numpy as np
import pytest

from iguana_tick import ROOT
from iguana_tick.analysis import startup
from iguana_tick.analysis.startup import StartupError
from iguana_tick.sizing.simulate import FIGURE, Condition, SimulationError, header, kit_models

INCLUDE = ".include $ROOT/netlist/bench_params.spice"
BENCH = (ROOT / "benches" / "startup.sp").read_text()
CELLS = (ROOT / "tests" / "cases" / "startup_standin.sp").read_text().partition("\n")[2]

# the bench's may_fail in the signoff configuration
MAY_FAIL = {"pre_a", "pre_b", "tail_a", "tail_b", "e_a", "e_b", "e_c"}
FAILED_MEASURE = re.compile(r"\s*(?:error: measure\s+(\S+)|\.?meas\w*\s+\w+\s+(\S+).*failed!)", re.I)
VOIDING = re.compile(r"^\s*(error|fatal)\b|Warning from checkvalid|Timestep too small|aborted", re.I)

PARAMETERS = {
    "frequency": 16e6, "clk_load": 5e-13, "fine_steps": 63, "range_steps": 15, "reset_range": 0,
    "reset_trim": 31, "load_range": 8, "load_trim": 32, "fine_span": 0.1, "range_share": 0.034,
    "duty_slow": 0.6845, "duty_fast": 0.6083, "ltv_slope": 1.543,
}
SUPPLY = 2.7
RUN_END = 8e-6

# the stand-in's frequency law, as in tests/cases/startup_standin.sp
BASE = 11.611
FINE = 1.51287e-3
COARSE = 0.034
LAG = 0.3e-6


def parameters(drop=()):
    return "\n".join(f".param {name}={value:g}" for name, value in PARAMETERS.items() if name not in drop)


def standin(*changes):
    cells = CELLS
    for old, new in changes:
        assert old in cells
        cells = cells.replace(old, new)
    return cells


def figures_of(text):
    return {match[1]: float(match[2]) for match in map(FIGURE.match, text.splitlines()) if match}


def voided(log):
    """The lines that make signoff throw a run away: errors, and failed measures outside may_fail."""
    lines = []
    for line in log.splitlines():
        failed = FAILED_MEASURE.match(line)
        if failed and (failed[1] or failed[2]).lower() not in MAY_FAIL or not failed and VOIDING.search(line):
            lines.append(line)
    return lines


def run_bench(directory, cells=CELLS, params=None, seed=1):
    """The bench on the stand-in at one seed, judged as signoff judges a run, then its post script."""
    bench = BENCH.replace(INCLUDE, parameters() if params is None else params)
    title, _, body = bench.partition("\n")
    text = f"* {title}\n{header(Condition('tt', SUPPLY, 27))}\n.option seed={seed}\n{cells}\n{body}"
    directory.mkdir(parents=True, exist_ok=True)
    (directory / ".spiceinit").write_text((kit_models().parent / ".spiceinit").read_text() + "\nset num_threads=1\n")
    (directory / "run.sp").write_text(text)
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=directory, capture_output=True, text=True,
                            env=environment, timeout=300, stdin=subprocess.DEVNULL)
    log = result.stdout + result.stderr
    (directory / "run.out").write_text(log)
    if result.returncode != 0 or voided(log):
        raise SimulationError(f"ngspice failed in {directory}: {voided(log)[:3]}")
    post = subprocess.run([sys.executable, "-m", "iguana_tick.analysis.startup"], cwd=ROOT, capture_output=True,
                          text=True, env=dict(environment, SIGNOFF_DIR=str(directory), PYTHONPATH=str(ROOT / "src")),
                          timeout=60, stdin=subprocess.DEVNULL)
    (directory / "post.log").write_text(post.stdout + post.stderr)
    if post.returncode != 0 or voided(post.stdout):
        raise SimulationError(f"the post script failed in {directory}: {post.stderr.strip()}")
    return figures_of(log) | figures_of(post.stdout)


class StandinClock:
    """Phase in cycles of the stand-in: VCONT rises from 0 toward the reset frequency and, once the code
    pins switch, moves toward the loaded frequency, each with the time constant LAG."""

    def __init__(self, reset_mhz, load_mhz, switch=math.inf):
        self.reset, self.load, self.switch = reset_mhz * 1e6, load_mhz * 1e6, switch

    def rising(self, time):
        return self.reset * (time - LAG * (1 - math.exp(-time / LAG)))

    def phase(self, time):
        if time < self.switch:
            return self.rising(time)
        at_switch = self.reset * (1 - math.exp(-self.switch / LAG))
        later = time - self.switch
        settling = (at_switch - self.load) * LAG * (1 - math.exp(-later / LAG))
        return self.rising(self.switch) + self.load * later + settling

    def crossing(self, cycles):
        low, high = 0.0, 20e-6
        for _ in range(100):
            middle = (low + high) / 2
            low, high = (middle, high) if self.phase(middle) < cycles else (low, middle)
        return (low + high) / 2

    def rises_after(self, time, end=RUN_END):
        first, last = math.floor(self.phase(time)) + 1, math.floor(self.phase(end))
        return [self.crossing(count) for count in range(first, last + 1)]

    def boundaries_after(self, time, end=RUN_END):
        first, last = math.floor(2 * self.phase(time)) + 1, math.floor(2 * self.phase(end))
        return [self.crossing(count / 2) for count in range(first, last + 1)]


def expected_load(clock, sample):
    rises = clock.rises_after(1.5e-6)
    period = (rises[4] - rises[0]) / 4
    first_rise = rises[4] + period * math.ceil((2e-6 - rises[4]) / period)
    return first_rise + sample / 40 * period


def expected_start(clock, settled_period):
    """The rise after the last period outside 1 %, with the distance of the nearest period to the band."""
    rises = clock.rises_after(0.5e-6)
    errors = [abs((later - earlier) / settled_period - 1) for earlier, later in zip(rises, rises[1:])]
    last_outside = max(index for index, error in enumerate(errors) if error > 0.01)
    return rises[last_outside + 1], min(abs(error - 0.01) for error in errors)


def expected_ratio(clock, load_at, settled_phase):
    boundaries = clock.boundaries_after(0.5e-6)
    lengths = [end - start for start, end in zip(boundaries, boundaries[1:]) if end > load_at]
    return min(lengths) / settled_phase


# hand-made clocks


def clock_wave(phases, start=1e-6, edge=0.2e-9, supply=SUPPLY):
    """A clock at the other level until start, then each (length, high) phase in turn and a last phase of
    20 ns that never ends. Each
    edge is centred on its boundary, so the crossing of half the supply falls exactly there."""
    level, boundary = (0.0 if phases[0][1] else supply), start
    times, values = [0.0], [level]
    for length, high in [*phases, (20e-9, not phases[-1][1])]:
        new = supply if high else 0.0
        assert new != level, "phases must alternate"
        times += [boundary - edge / 2, boundary + edge / 2]
        values += [level, new]
        level, boundary = new, boundary + length
    times.append(boundary)
    values.append(level)
    return np.array(times), np.array(values)


def alternating(lengths, first_high=True):
    return [(length, (index % 2 == 0) == first_high) for index, length in enumerate(lengths)]


def rises_from(periods, start=1e-6):
    return list(np.cumsum([start, *periods]))


def test_crossings_of_a_hand_made_clock():
    times, values = clock_wave(alternating([30e-9, 32e-9, 31e-9]), start=1e-6)
    assert startup.crossings(times, values, SUPPLY / 2) == pytest.approx([1e-6, 1.062e-6], abs=1e-15)
    assert startup.crossings(times, values, SUPPLY / 2, rising=False) == pytest.approx([1.03e-6, 1.093e-6], abs=1e-15)
    found = startup.phases(times, values, SUPPLY / 2)
    lengths = [(round((end - start) * 1e9, 6), high) for start, end, high in found]
    assert lengths == [(30, True), (32, False), (31, True)]


def test_start_is_the_rise_after_the_last_period_outside_the_band():
    periods = [70e-9, 64e-9, 62.4e-9, 63.2e-9, 62.5e-9, 62.6e-9]
    rises = rises_from(periods)
    assert startup.start_time(rises, 62.5e-9) == pytest.approx(rises[4])
    assert startup.start_time(rises_from([62.5e-9, 62.6e-9]), 62.5e-9) == pytest.approx(1e-6)


@pytest.mark.parametrize("error, inside", [(0.0099, True), (0.0101, False), (-0.0099, True), (-0.0101, False)])
def test_band_is_one_percent_either_way(error, inside):
    rises = rises_from([62.5e-9 * (1 + error), 62.5e-9, 62.5e-9])
    assert startup.start_time(rises, 62.5e-9) == pytest.approx(rises[0] if inside else rises[1])


@pytest.mark.parametrize("settled_at, ok", [(4.999e-6, True), (5.001e-6, False)])
def test_start_time_limit(settled_at, ok):
    # the last period outside the band ends at settled_at
    settled, slow = 62.5e-9, 66e-9
    rises = rises_from([slow] * 10, start=settled_at - 10 * slow) + rises_from([settled] * 40, start=settled_at)[1:]
    start = startup.start_time(rises, settled)
    assert start == pytest.approx(settled_at, abs=1e-15)
    assert startup.judged_ok(start * 1e6, 0.0) is ok


def test_clock_still_outside_the_band_at_the_end_has_not_started():
    assert startup.start_time(rises_from([62.5e-9] * 5 + [64e-9]), 62.5e-9) is None
    assert startup.start_time([1e-6], 62.5e-9) is None
    assert startup.judged_ok(None, 0.0) is False


def test_start_needs_a_positive_settled_period():
    with pytest.raises(StartupError):
        startup.start_time(rises_from([62.5e-9] * 3), 0.0)


@pytest.mark.parametrize("error, ok", [(0.499, True), (0.501, False), (-0.499, True), (-0.501, False)])
def test_trim_error_limit(error, ok):
    assert startup.judged_ok(3.0, error) is ok


@pytest.mark.parametrize("fixed, ok", [(0.499, True), (-0.499, True), (0.501, False), (-0.501, False), (None, False)])
def test_corrected_code_can_bring_the_trim_within_the_limit(fixed, ok):
    assert startup.judged_ok(3.0, -1.2, fixed) is ok


@pytest.mark.parametrize("high_shorter", [True, False])
def test_settled_clock_takes_the_shorter_mean_phase(high_shorter):
    # 30 ns against 32 ns, with the high phase the shorter one and then the low phase
    times, values = clock_wave(alternating([30e-9, 32e-9] * 12, high_shorter), start=1e-6)
    rises = startup.crossings(times, values, SUPPLY / 2)
    period, shorter = startup.settled_clock(times, values, SUPPLY / 2, rises[0], rises[-1])
    assert period == pytest.approx(62e-9, rel=1e-9)
    assert shorter == pytest.approx(30e-9, rel=1e-9)


@pytest.mark.parametrize("shortest_high", [True, False])
@pytest.mark.parametrize("shortest, ratio", [(26.97e-9, 0.899), (27.03e-9, 0.901)])
def test_shortest_phase_after_the_load(shortest_high, shortest, ratio):
    # after the load at 1.105 us a high and a low phase are cut short, the high one the shorter and then
    # the low one; the 20 ns phases before the load do not count
    lengths = [20e-9, 20e-9] + [30e-9, 32e-9] * 2
    lengths += [shortest, 28e-9] if shortest_high else [28e-9, shortest]
    lengths += [30e-9, 32e-9] * 3
    times, values = clock_wave(alternating(lengths), start=1.06e-6)
    found = startup.shortest_phase_ratio(times, values, SUPPLY / 2, 1.105e-6, 30e-9)
    assert found == pytest.approx(ratio, abs=1e-9)
    assert (found >= 0.9) is (ratio > 0.9)


def test_no_phase_after_the_load_gives_zero():
    times, values = clock_wave(alternating([30e-9, 32e-9]), start=1e-6)
    assert startup.shortest_phase_ratio(times, values, SUPPLY / 2, 2e-6, 30e-9) == 0.0


# files of the deck and the post script

READING = {"supply": 2.7, "run_end": 8e-6, "load_at": 2.03e-6, "settled": 1, "settled_from": 6.0e-6,
           "settled_to": 7.5e-6, "trim_err_pct": 0.1, "fixed": 0, "fixed_err_pct": 0}


def write_clock(path, times, values, names="time v(clk)"):
    path.write_text(names + "\n" + "".join(f" {time:.12e} {value:.6e}\n" for time, value in zip(times, values)))


def write_run(folder, reading=READING, start_lengths=None):
    """Reading file and clocks: a start-up clock at 12.5 MHz until the load, then 16 MHz, and a settled
    clock at 16 MHz from 6 us."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / startup.READING_FILE).write_text("".join(f"{name} = {value:g}\n" for name, value in reading.items()))
    lengths = start_lengths or [40e-9] * 40 + [31.25e-9] * 300
    write_clock(folder / startup.START_FILE, *clock_wave(alternating(lengths), start=0.6e-6))
    write_clock(folder / startup.SETTLED_FILE, *clock_wave(alternating([31.25e-9] * 60), start=6.0e-6))


def test_figures_of_written_files(tmp_path):
    write_run(tmp_path)
    found = startup.figures(tmp_path)
    # the 40 ns phases end at 2.2 us, and the first 16 MHz period runs from 2.2 us
    assert found["t_start_us"] == pytest.approx(2.2, abs=1e-9)
    assert found["min_phase_ratio"] == pytest.approx(1.0, abs=1e-9)
    assert found["ok"] == 1


def test_dead_sample_prints_a_failing_value_for_every_figure(tmp_path):
    reading = dict(READING, settled=0, settled_from=-1, settled_to=-1, trim_err_pct=0)
    write_run(tmp_path, reading)
    (tmp_path / startup.SETTLED_FILE).unlink()
    assert startup.figures(tmp_path) == {"t_start_us": 8.0, "min_phase_ratio": 0.0, "ok": 0}


def test_main_prints_the_figures(tmp_path, capsys):
    write_run(tmp_path)
    assert startup.main([str(tmp_path)]) == 0
    printed = figures_of(capsys.readouterr().out)
    assert set(printed) == {"t_start_us", "min_phase_ratio", "ok"}


@pytest.mark.parametrize("garble", [
    "no reading", "no start clock", "no settled clock", "empty clock", "wrong columns", "text in clock",
    "time backwards", "missing key", "unknown key", "repeated key", "text value", "nan value", "flag of 2",
    "reversed window", "no edges in window",
])
def test_garbled_input_fails(tmp_path, garble):
    write_run(tmp_path)
    reading_file = tmp_path / startup.READING_FILE
    start_file = tmp_path / startup.START_FILE
    settled_file = tmp_path / startup.SETTLED_FILE
    reading = reading_file.read_text()
    if garble == "no reading":
        reading_file.unlink()
    elif garble == "no start clock":
        start_file.unlink()
    elif garble == "no settled clock":
        settled_file.unlink()
    elif garble == "empty clock":
        start_file.write_text("")
    elif garble == "wrong columns":
        settled_file.write_text(settled_file.read_text().replace("v(clk)", "v(vosc)", 1))
    elif garble == "text in clock":
        start_file.write_text(start_file.read_text() + " 9e-06 high\n")
    elif garble == "time backwards":
        start_file.write_text(start_file.read_text() + " 1e-06 0\n")
    elif garble == "missing key":
        reading_file.write_text(reading.replace("fixed_err_pct = 0\n", ""))
    elif garble == "unknown key":
        reading_file.write_text(reading + "extra = 1\n")
    elif garble == "repeated key":
        reading_file.write_text(reading + "supply = 2.7\n")
    elif garble == "text value":
        reading_file.write_text(reading.replace("trim_err_pct = 0.1", "trim_err_pct = small"))
    elif garble == "nan value":
        reading_file.write_text(reading.replace("trim_err_pct = 0.1", "trim_err_pct = nan"))
    elif garble == "flag of 2":
        reading_file.write_text(reading.replace("settled = 1", "settled = 2"))
    elif garble == "reversed window":
        reading_file.write_text(reading.replace("settled_from = 6e-06", "settled_from = 8e-06"))
    elif garble == "no edges in window":
        reading_file.write_text(reading.replace("settled_from = 6e-06", "settled_from = 7.49e-06"))
    with pytest.raises(StartupError):
        startup.figures(tmp_path)
    assert startup.main([str(tmp_path)]) == 1


def test_main_without_a_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert startup.main([]) == 2


# the bench on the stand-in


def test_start_up_on_the_stand_in(tmp_path):
    figures = run_bench(tmp_path, seed=1)
    reset_mhz, load_mhz = BASE * math.exp(FINE * 31), BASE * math.exp(FINE * 32 + COARSE * 8)
    load_at = expected_load(StandinClock(reset_mhz, load_mhz), 1)
    assert figures["load_us"] == pytest.approx(load_at * 1e6, abs=2e-5)

    clock = StandinClock(reset_mhz, load_mhz, switch=figures["load_us"] * 1e-6 + 0.5e-9)
    start, margin = expected_start(clock, 1e-6 / load_mhz)
    assert margin > 2e-4
    assert figures["t_start_us"] == pytest.approx(start * 1e6, abs=1e-3)
    assert figures["f_trimmed_mhz"] == pytest.approx(load_mhz, rel=1e-5)
    assert figures["trim_err_pct"] == pytest.approx((load_mhz / 16 - 1) * 100, abs=1e-3)
    assert figures["settle_pct"] < 0.03
    assert figures["min_phase_ratio"] == pytest.approx(expected_ratio(clock, load_at, 0.5e-6 / load_mhz), abs=1e-3)
    assert figures["body_forward_mv"] == pytest.approx(0.05 * SUPPLY * 1000, rel=1e-6)
    assert figures["ok"] == 1
    assert "f_fixed_mhz" not in figures


@pytest.mark.parametrize("seed", [40, 60])
def test_load_falls_at_the_sample_share_of_a_period(tmp_path, seed):
    # seed 40 loads on the first rise past 2 us, seed 60 half a period later
    figures = run_bench(tmp_path, seed=seed)
    clock = StandinClock(BASE * math.exp(FINE * 31), BASE * math.exp(FINE * 32 + COARSE * 8))
    assert figures["load_us"] == pytest.approx(expected_load(clock, seed % 40) * 1e6, abs=2e-5)


def test_missed_trim_is_corrected_by_the_model_slope(tmp_path):
    # 1.24 % slow at the loaded code; the model's fine step asks for 8 more codes
    base = 11.47
    figures = run_bench(tmp_path, standin(("base=11.611", f"base={base}")), seed=7)
    load_mhz = base * math.exp(FINE * 32 + COARSE * 8)
    assert figures["trim_err_pct"] == pytest.approx((load_mhz / 16 - 1) * 100, abs=1e-3)
    assert (figures["range_fixed"], figures["trim_fixed"]) == (8, 40)
    # the bench moves VCONT for the new duty cycle, which the stand-in reads as a frequency step that
    # settles through its lag, so the reading is only held to C2's 0.03 %
    assert figures["f_fixed_mhz"] == pytest.approx(base * math.exp(FINE * 40 + COARSE * 8), rel=3e-4)
    assert figures["fixed_settle_pct"] < 0.03
    assert abs(figures["fixed_err_pct"]) < 0.5
    assert figures["ok"] == 1


def test_faster_reset_code_shortens_the_phases_after_the_load(tmp_path):
    # a falling range law makes the reset code 30 % faster than the loaded one
    base, coarse = 19.908, -0.034
    cells = standin(("base=11.611", f"base={base}"), ("coarse=0.034", f"coarse={coarse}"))
    figures = run_bench(tmp_path, cells, seed=1)
    reset_mhz, load_mhz = base * math.exp(FINE * 31), base * math.exp(FINE * 32 + coarse * 8)
    clock = StandinClock(reset_mhz, load_mhz, switch=figures["load_us"] * 1e-6 + 0.5e-9)
    ratio = expected_ratio(clock, figures["load_us"] * 1e-6, 0.5e-6 / load_mhz)
    assert ratio < 0.9
    assert figures["min_phase_ratio"] == pytest.approx(ratio, abs=1e-3)


def test_sample_that_never_starts_counts_and_fails(tmp_path):
    # DR8: the run is kept, with ok = 0 for B6 and a phase ratio of 0 for C1
    figures = run_bench(tmp_path, standin(("alive=1", "alive=0")), seed=1)
    assert figures["ok"] == 0
    assert figures["min_phase_ratio"] == 0
    assert figures["t_start_us"] == pytest.approx(RUN_END * 1e6)
    assert not {"f_trimmed_mhz", "trim_err_pct", "f_reset_mhz"} & set(figures)
    log = (tmp_path / "run.out").read_text()
    failed = {(match[1] or match[2]).lower() for match in map(FAILED_MEASURE.match, log.splitlines()) if match}
    assert failed == MAY_FAIL
    assert not voided(log)


@pytest.mark.parametrize("drop", ["fine_span", "load_trim", "reset_trim"])
def test_missing_parameter_fails(tmp_path, drop):
    with pytest.raises(SimulationError):
        run_bench(tmp_path, params=parameters((drop,)))
