import pytest

from iguana_tick.analysis import dac
from iguana_tick.analysis.dac import DacError, figures, linearity, read_levels


def string_levels(units):
    """Tap voltages of a resistor string from 1 V to 0 V, top first."""
    total = sum(units)
    levels, below = [], total
    for unit in units:
        levels.append(below / total)
        below -= unit
    return levels + [0.0]


def ideal(codes=64, top=2.2, lsb=0.004):
    return [top - code * lsb for code in range(codes)]


def write(path, levels):
    path.write_text("\n" + "".join(f"{code} {level:.9g}\n" for code, level in enumerate(levels)))
    return path


def test_four_unit_string_with_one_unit_ten_percent_high_matches_the_hand_calculation():
    # by hand: taps 1, 3.1/4.1, 2/4.1, 1/4.1 and 0; the LSB is 1/4, so a plain step is 4/4.1 - 1 LSB
    # off and the high one 4.4/4.1 - 1, and the INL runs -0.1/4.1, 0.2/4.1, 0.1/4.1 and 0
    found = linearity(string_levels([1.0, 1.1, 1.0, 1.0]))
    assert found.lsb == pytest.approx(0.25, rel=1e-12)
    assert found.dnl == pytest.approx((-0.1 / 4.1, 0.3 / 4.1, -0.1 / 4.1, -0.1 / 4.1), abs=1e-12)
    assert found.inl == pytest.approx((0.0, -0.1 / 4.1, 0.2 / 4.1, 0.1 / 4.1, 0.0), abs=1e-12)
    assert found.dnl_max == pytest.approx(0.0731707, abs=1e-6)
    assert found.inl_max == pytest.approx(0.0487805, abs=1e-6)
    assert found.monotonic


def test_hand_calculation_fails_at_twice_or_at_the_opposite_sign():
    found = linearity(string_levels([1.0, 1.1, 1.0, 1.0]))
    assert found.dnl[1] != pytest.approx(2 * 0.3 / 4.1, abs=0.01)
    assert found.dnl[1] != pytest.approx(-0.3 / 4.1, abs=0.01)
    assert found.inl[2] != pytest.approx(-0.2 / 4.1, abs=0.01)


def test_high_unit_lower_in_the_string_moves_the_inl_the_other_way():
    upper = linearity(string_levels([1.0, 1.1, 1.0, 1.0]))
    lower = linearity(string_levels([1.0, 1.0, 1.1, 1.0]))
    assert upper.inl[2] > 0 > lower.inl[2]


def levels_of(steps, top=2.2, size=0.004):
    levels = [top]
    for step in steps:
        levels.append(levels[-1] - step * size)
    return levels


@pytest.mark.parametrize("target, caught", [(0.5 - 1e-4, False), (0.5 + 1e-4, True), (-0.5 - 1e-4, True)])
def test_dnl_just_past_half_an_lsb(target, caught):
    # one step of s among 62 of 1 gives an LSB of (62 + s) / 63, so s = 62 (1 + d) / (62 - d)
    steps = [1.0] * 63
    steps[10] = 62 * (1 + target) / (62 - target)
    found = linearity(levels_of(steps))
    assert found.dnl[10] == pytest.approx(target, abs=1e-9)
    assert (found.dnl_max > 0.5) == caught


@pytest.mark.parametrize("order", ["small first", "large first"])
def test_worst_dnl_is_picked_in_either_order(order):
    steps = [1.0] * 63
    first, second = (12, 40) if order == "small first" else (40, 12)
    steps[first] = 1.2
    steps[second] = 1.45
    found = linearity(levels_of(steps))
    lsb = (61 + 1.2 + 1.45) / 63
    assert found.dnl_max == pytest.approx(1.45 / lsb - 1, rel=1e-9)
    assert found.dnl.index(max(found.dnl)) == second


@pytest.mark.parametrize("sign", [1, -1])
def test_inl_just_past_one_lsb_is_seen_at_either_sign(sign):
    levels = ideal()
    bent = [level + sign * 0.004 * 1.0001 * (1 if 20 <= code <= 30 else 0) for code, level in enumerate(levels)]
    assert linearity(bent).inl_max > 1.0
    held = [level + sign * 0.004 * 0.9999 * (1 if 20 <= code <= 30 else 0) for code, level in enumerate(levels)]
    assert linearity(held).inl_max < 1.0


def test_reversed_step_is_not_monotonic():
    levels = ideal()
    levels[31], levels[32] = levels[32], levels[31]
    found = linearity(levels)
    assert not found.monotonic
    assert min(found.dnl) < -1


def test_flat_step_is_not_monotonic():
    levels = ideal()
    levels[32] = levels[31]
    assert not linearity(levels).monotonic


def test_rising_string_fails():
    with pytest.raises(DacError, match="falling span"):
        linearity(list(reversed(ideal())))


def test_too_few_or_non_finite_levels_fail():
    with pytest.raises(DacError):
        linearity([1.0, 0.5])
    with pytest.raises(DacError):
        linearity([1.0, float("nan"), 0.0])


def test_bench_file_gives_the_figures(tmp_path):
    write(tmp_path / "dac_levels.txt", ideal())
    found = figures(tmp_path)
    assert found["dnl_max_lsb"] == pytest.approx(0, abs=1e-6)
    assert found["monotonic"] == 1
    assert found["lsb_mv"] == pytest.approx(4.0, rel=1e-6)


def test_missing_file_fails(tmp_path, capsys):
    assert dac.main([str(tmp_path)]) == 1
    assert "no file" in capsys.readouterr().err


def test_missing_folder_argument_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert dac.main([]) == 2


@pytest.mark.parametrize("text", ["0 2.2\n1 2.196\nx 2.19\n", "0 2.2\n1\n", "0 2.2\n2 2.19\n", "0 2.2 7\n", "0 nan\n",
                                  "0 2.2\n1.5 2.19\n", "0 2.2\ninf 2.19\n"])
def test_garbled_lines_fail(tmp_path, text):
    (tmp_path / "dac_levels.txt").write_text(text)
    with pytest.raises(DacError):
        read_levels(tmp_path / "dac_levels.txt")


def test_codes_written_as_whole_floats_are_read(tmp_path):
    (tmp_path / "dac_levels.txt").write_text("".join(f"{code:.1f} {2.2 - 0.004 * code}\n" for code in range(64)))
    assert len(read_levels(tmp_path / "dac_levels.txt")) == 64


def test_short_file_fails(tmp_path):
    write(tmp_path / "dac_levels.txt", ideal()[:63])
    with pytest.raises(DacError, match="63 codes"):
        read_levels(tmp_path / "dac_levels.txt")


def test_main_prints_the_figures(tmp_path, capsys):
    write(tmp_path / "dac_levels.txt", ideal())
    assert dac.main([str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    for name in ("dnl_max_lsb", "inl_max_lsb", "monotonic", "lsb_mv"):
        assert f"{name} = " in printed
