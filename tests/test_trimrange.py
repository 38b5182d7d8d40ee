import re

import pytest

import ngspice_runner
from iguana_tick import ROOT
from iguana_tick import trimrange
from iguana_tick.trimrange import Point, Reach, Sweep, TrimRangeError

LIMIT = 0.03

# a fine sweep rising by one unit a code and range codes an octave apart, so that only range code 8
# can reach 16 MHz near the middle frequency
OCTAVES = Sweep(tuple(100.0 + code for code in range(64)), tuple(2.0 ** (code - 8) for code in range(16)), "test")
# the same fine sweep with range codes 1/18 apart, so that neighbouring range codes overlap
OVERLAP = Sweep(OCTAVES.fine, tuple(10.0 + code for code in range(16)), "test")


def untrimmed_for(position):
    """The middle code's frequency of a die whose range code 8 crosses 16 MHz at fine code position."""
    return 16.0 * 132.0 / (100.0 + position)


# the limits, two codes to spare at each end

@pytest.mark.parametrize("position, holds", [(2, True), (1, False), (61, True), (62, False)])
def test_spare_limit(position, holds):
    found = trimrange.reach(OCTAVES, untrimmed_for(position))
    assert found.range_code == 8
    assert found.position == pytest.approx(position, abs=1e-9)
    assert found.reached is holds
    assert found.margin == pytest.approx(min(position, 63 - position), abs=1e-9)


def test_beyond_every_code():
    # 16 MHz would need fine code 80 at range 8 and -10 at range 9, and code 61 at range 8 falls short
    # of it by 1 - 161 / 180
    found = trimrange.reach(OCTAVES, untrimmed_for(80))
    assert found.position is None and not found.reached
    assert found.range_code == 8
    assert found.gap_pct == pytest.approx((1 - 161 / 180) * 100)


# the reach against hand values

def test_reach_by_hand():
    # at range 8, 16 = 16 * (100 + c) / 132 gives c = 32, with 32 below and 31 above
    found = trimrange.reach(OVERLAP, 16.0)
    assert (found.range_code, found.fine_code) == (8, 32)
    assert found.below == pytest.approx(32.0) and found.above == pytest.approx(31.0)

    # a slower die needs a faster code. At range 8, 16 = 15 * (100 + c) / 132 gives c = 40.8 (22.2
    # above), at range 9 c = 140.8 * 18 / 19 - 100 = 33.389 (29.61 above), at range 10 c = 26.72
    found = trimrange.reach(OVERLAP, 15.0)
    assert found.range_code == 9
    assert found.position == pytest.approx(140.8 * 18 / 19 - 100, abs=1e-6)
    assert found.fine_code == 33
    assert found.margin == pytest.approx(63 - (140.8 * 18 / 19 - 100), abs=1e-6)


def test_curve_rises_from_code_zero():
    frequencies = trimrange.curve(OVERLAP, 16.0, 8)
    assert frequencies[0] == pytest.approx(16.0 * 100 / 132)
    assert frequencies[63] == pytest.approx(16.0 * 163 / 132)
    assert trimrange.curve(OVERLAP, 16.0, 9)[32] == pytest.approx(16.0 * 19 / 18)


def test_committed_sweep_middle():
    sweep = trimrange.read_sweep(limit=LIMIT)
    assert sweep.fine[0] < sweep.fine[32] < sweep.fine[63]
    found = trimrange.reach(sweep, sweep.fine[32])
    assert found.range_code == 8
    assert sweep.fine[found.fine_code] == pytest.approx(16.0, rel=0.002)


def test_reachable_spans():
    # each range code r holds 16 MHz within codes 2 to 61 for 16 * 132 / 161 to 16 * 132 / 102 over
    # 2 ** (r - 8), and the spans come slowest first, range 15 to range 0
    spans = trimrange.reachable(OCTAVES)
    assert len(spans) == 16
    assert spans[7] == (pytest.approx(16 * 132 / 161), pytest.approx(16 * 132 / 102))
    assert trimrange.reachable(OVERLAP)[0][1] == pytest.approx(16 * 132 / 102 * 18 / 10)


# the worst point, in both orders

def point(name, position=None, gap=0.0, problem=None):
    reach = None if problem else Reach(8, position, gap)
    return Point(name, "log", {"f_untrimmed_mhz": 16.0}, problem, reach)


@pytest.mark.parametrize("first, second", [((5.0, "a"), (20.0, "b")), ((20.0, "b"), (5.0, "a"))])
def test_worst_margin(first, second):
    points = [point(first[1], first[0]), point(second[1], second[0])]
    assert trimrange.worst(points).name == "a"
    assert trimrange.worst(points[::-1]).name == "a"


def test_worst_upper_end():
    # 58 leaves 5 above, 10 leaves 10 below
    assert trimrange.worst([point("high", 58.0), point("low", 10.0)]).name == "high"
    assert trimrange.worst([point("low", 10.0), point("high", 58.0)]).name == "high"


def test_worst_miss_and_failure():
    points = [point("near", 1.0), point("beyond", None, 0.5), point("further", None, 1.5), point("dead", problem="no log")]
    for order in (points, points[::-1]):
        assert trimrange.worst(order).name == "dead"
        assert trimrange.worst([one for one in order if one.name != "dead"]).name == "further"


# missing or garbled input

GOOD_LOG = """f_untrimmed_mhz = 1.5982563024e+01
settle_pct = 7.8314558937e-03
settle_us = 2.0000000000e+00
tries = 1.0000000000e+00
simulated_us = 3.5000000000e+00
range_code = 8.0000000000e+00
fine_code = 3.2000000000e+01
"""


def test_log_reads(tmp_path):
    (tmp_path / "run.log").write_text(GOOD_LOG)
    figures, problem = trimrange.read_log(tmp_path / "run.log", LIMIT)
    assert problem is None and figures["f_untrimmed_mhz"] == pytest.approx(15.982563024)


@pytest.mark.parametrize("log", [
    GOOD_LOG.replace("settle_pct = 7.8314558937e-03\n", ""),
    GOOD_LOG.replace("1.5982563024e+01", "1.59825x3024e+01"),
    GOOD_LOG.replace("1.5982563024e+01", "nan"),
    GOOD_LOG.replace("1.5982563024e+01", ""),
    GOOD_LOG + "f_untrimmed_mhz = 1.6e+01\n",
    GOOD_LOG.replace("7.8314558937e-03", "3.1e-02"),
    GOOD_LOG.replace("3.2000000000e+01", "3.1000000000e+01"),
    "",
])
def test_log_fails(tmp_path, log):
    (tmp_path / "run.log").write_text(log)
    figures, problem = trimrange.read_log(tmp_path / "run.log", LIMIT)
    assert problem
    assert not trimrange.point("tt", tmp_path / "run.log", OVERLAP, LIMIT).passed


def test_missing_corner(tmp_path):
    for name in ("tt", "ss_cold"):
        folder = trimrange.folder_of(tmp_path / "corners", name)
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(GOOD_LOG)
    points = trimrange.collect(["tt", "ss_cold", "ff_hot"], OVERLAP, LIMIT, tmp_path)
    assert [one.passed for one in points[:3]] == [True, True, False]
    assert "no log" in points[2].problem
    assert len(points) == 3 + trimrange.SAMPLES and not any(one.passed for one in points[3:])
    records = {"corners": {"returncode": 0}, "samples": {"returncode": 0}}
    assert trimrange.failed(points, records)
    assert trimrange.failed(points[:2], {"corners": {"returncode": 1}})
    assert not trimrange.failed(points[:2], records)


def test_mixed_cells(tmp_path):
    for name, text in (("tt", "cells a"), ("ss_cold", "cells a"), ("ff_hot", "cells b")):
        folder = trimrange.folder_of(tmp_path, name)
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(GOOD_LOG)
        (folder / "cells.spice").write_text(text)
    points = [trimrange.point(name, trimrange.folder_of(tmp_path, name) / "run.log", OVERLAP, LIMIT)
              for name in ("tt", "ss_cold", "ff_hot")]
    records = {"corners": {"returncode": 0}}
    assert all(one.passed for one in points)
    assert not trimrange.failed(points[:2], records, trimrange.cell_sets(points[:2]))
    assert trimrange.failed(points, records, trimrange.cell_sets(points))
    (trimrange.folder_of(tmp_path, "ff_hot") / "cells.spice").unlink()
    assert trimrange.failed(points[1:], records, trimrange.cell_sets(points[1:]))


def sweep_text(change=None):
    lines = ["# generated by hand", "kind,code,f_mhz,drift_pct"]
    lines += [f"fine,{code},{100 + code:.6f},0.01000" for code in range(64)]
    lines += [f"range,{code},{10 + code:.6f},0.01000" for code in range(16)]
    if change:
        change(lines)
    return "\n".join(lines) + "\n"


def test_sweep_reads(tmp_path):
    (tmp_path / "sweep.csv").write_text(sweep_text())
    sweep = trimrange.read_sweep(tmp_path / "sweep.csv", LIMIT)
    assert sweep.fine == OVERLAP.fine and sweep.range == OVERLAP.range


@pytest.mark.parametrize("change", [
    lambda lines: lines.__setitem__(7, "fine,5,15.3x,0.01000"),
    lambda lines: lines.__setitem__(7, "fine,5,105.0"),
    lambda lines: lines.__setitem__(7, "fine,5,105.0,0.01000,1"),
    lambda lines: lines.__setitem__(7, "fin,5,105.0,0.01000"),
    lambda lines: lines.__delitem__(7),
    lambda lines: lines.__setitem__(7, "fine,4,105.0,0.01000"),
    lambda lines: lines.__setitem__(7, "fine,5,105.0,0.04000"),
    lambda lines: lines.__setitem__(7, "fine,5,-105.0,0.01000"),
    lambda lines: lines.pop(),
    lambda lines: lines.__delitem__(0),
    lambda lines: lines.__delitem__(1),
    # fine code 0 must be the slowest
    lambda lines: lines[2:66].reverse() or lines.__setitem__(slice(2, 66), [
        f"fine,{code},{163 - code:.6f},0.01000" for code in range(64)]),
])
def test_sweep_fails(tmp_path, change):
    (tmp_path / "sweep.csv").write_text(sweep_text(change))
    with pytest.raises(TrimRangeError):
        trimrange.read_sweep(tmp_path / "sweep.csv", LIMIT)


def test_missing_sweep(tmp_path):
    with pytest.raises(TrimRangeError):
        trimrange.read_sweep(tmp_path / "none.csv", LIMIT)


# the report lists every miss with its figure

def test_report_lists_misses():
    points = [Point("tt", "log", {"f_untrimmed_mhz": 16.0, "settle_pct": 0.01}, None, trimrange.reach(OCTAVES, 16.0)),
              Point("ss_cold", "log", {"f_untrimmed_mhz": untrimmed_for(1), "settle_pct": 0.01}, None,
                    trimrange.reach(OCTAVES, untrimmed_for(1))),
              Point("ff_hot", "log", None, "no log", None)]
    records = {"corners": {"command": "signoff sim", "wall": 10.0, "cpu": 60.0, "returncode": 0}}
    text = trimrange.report(OCTAVES, points, records, ["tt", "ss_cold", "ff_hot"])
    assert text.startswith("Generated by `iguana-tick trim-range`")
    assert "build/trim_range" in text.splitlines()[0]
    assert "1 of 3 points hold" in text
    assert "| ss_cold | misses, 1.0 codes to spare |" in text
    assert "| ff_hot | fails: no log |" in text
    assert "assumption" in text


# the deck on ideal stand-in cells, whose frequency at range 8 and fine 32 is base

STANDIN = (ROOT / "tests" / "cases" / "osc_standin.sp").read_text().partition("\n")[2]
PARAMETERS = ".param frequency=16e6 clk_load=5e-13 control_ratio=0.4169 ratio_mid=0.665692 kick=0.263077"


def standin_run(tmp_path, **values):
    head, top, body = STANDIN.partition(".subckt iguana_tick")
    for name, value in values.items():
        body, count = re.subn(rf"\b{name}=\S+", f"{name}={value}", body, count=1)
        assert count == 1
    bench = (ROOT / "benches" / "untrimmed.sp").read_text()
    assert bench.count(".include $ROOT/netlist/bench_params.spice") == 1
    ngspice_runner.run(tmp_path, bench.replace(".include $ROOT/netlist/bench_params.spice", PARAMETERS),
                       head + top + body)
    return trimrange.read_log(tmp_path / "run.out", LIMIT)


def test_deck_reads_base(tmp_path):
    figures, problem = standin_run(tmp_path, base=14.5)
    assert problem is None
    assert figures["f_untrimmed_mhz"] == pytest.approx(14.5, rel=1e-4)
    assert figures["tries"] == 1


def test_deck_settles_longer(tmp_path):
    # VCONT starts far from its goal and pulls the frequency, so the first reading drifts
    figures, problem = standin_run(tmp_path, base=16, pull=0.5, lag="1.5u", goal=0.3)
    assert problem is None
    assert figures["tries"] >= 2 and figures["settle_us"] >= 4
    assert figures["settle_pct"] <= LIMIT
