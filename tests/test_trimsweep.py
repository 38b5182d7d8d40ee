import pytest

from iguana_tick.trimsweep import SweepError, evenness, read_ranges, summary, write_ranges


def test_evenness_of_equal_steps():
    rising, least, greatest = evenness([10.0, 11.0, 12.1, 13.31])
    assert rising and least == pytest.approx(1.0) and greatest == pytest.approx(1.0)


def test_evenness_finds_a_falling_step_in_either_place():
    # a step down, first at the start and then at the end
    for frequencies in ([10.0, 9.9, 11.0, 12.0], [10.0, 11.0, 12.0, 11.9]):
        rising, least, _ = evenness(frequencies)
        assert not rising and least < 0


def test_evenness_greatest_and_least_in_both_orders():
    # steps of 1 %, 4 % and 1 %: the mean is 2 %, so the greatest is 2 of it and the least 0.5
    frequencies = [100.0, 101.0, 101.0 * 1.04, 101.0 * 1.04 * 1.01]
    _, least, greatest = evenness(frequencies)
    assert greatest == pytest.approx(2.0, rel=1e-6) and least == pytest.approx(0.5, rel=1e-6)
    _, least_back, greatest_back = evenness([1e4 / value for value in reversed(frequencies)])
    assert greatest_back == pytest.approx(2.0, rel=1e-3) and least_back == pytest.approx(0.5, rel=1e-3)


def test_evenness_needs_rising_codes_and_three_of_them():
    with pytest.raises(SweepError):
        evenness([10.0, 11.0])
    with pytest.raises(SweepError):
        evenness([12.0, 11.0, 10.0])


def table(frequencies):
    return {code: (value, 0.01) for code, value in enumerate(frequencies)}


def test_summary_judges_range_steps_just_past_the_limits():
    fine = table([15.0 + 0.02 * code for code in range(64)])
    # three steps whose mean is 4 %: the greatest 1.52 of it (past the limit) or 1.48 (within)
    def sweep(ratios):
        values = [10.0]
        for ratio in ratios:
            values.append(values[-1] * (1 + ratio / 100))
        return table(values)
    mean = 4.0
    past = sweep([mean * 1.52, mean * 0.74, mean * 0.74])
    within = sweep([mean * 1.48, mean * 0.76, mean * 0.76])
    text = summary(fine, {"past": past, "within": within}, "test")
    lines = {line.split("|")[1].strip(): line for line in text.splitlines() if line.startswith("| ")}
    assert lines["range codes, past, fine code 32"].rstrip(" |").endswith("misses")
    assert lines["range codes, within, fine code 32"].rstrip(" |").endswith("holds")
    assert lines["fine codes, tt, range code 8"].rstrip(" |").endswith("holds")


def test_range_file_round_trip_and_garbled_rows(tmp_path):
    path = tmp_path / "range_sweep.csv"
    write_ranges({"ss_cold": table([10.0, 11.0, 12.0])}, 12.0, 2, path)
    assert read_ranges(path) == {"ss_cold": table([10.0, 11.0, 12.0])}
    path.write_text(path.read_text().replace("11.000000", "eleven"))
    with pytest.raises(SweepError):
        read_ranges(path)
    path.write_text("# generated\ncorner,code,f_mhz,drift_pct\n")
    with pytest.raises(SweepError):
        read_ranges(path)
