import math

import numpy as np
import pytest

from iguana_tick.analysis import phase_noise
from iguana_tick.analysis.noise import fit_text
from iguana_tick.analysis.phase_noise import (DRIFT_LIMIT_PCT, SHARED_LIMIT_PCT, SOURCES, VCONT_LIMIT_V,
                                              PhaseNoiseError, band_level, dbc, densities, jitter_post,
                                              period_jitter, periods_after, phase_noise_from_periods, post,
                                              quasi_static, read_waveform, rising_edges)

FIT = {"noise_inv_white": 6e-16, "noise_inv_flicker": 4e-9, "noise_current_white": 1.7e-25,
       "noise_fraction_flicker": 1.5e-12, "noise_int_white": 2.6e-14, "noise_int_flicker": 2.5e-10,
       "noise_string_white": 2e-15, "noise_string_flicker": 2.8e-13, "noise_rosc_ohm": 99e3,
       "noise_rosc_bias": 2.0, "noise_vcont": 1.377, "noise_ltv": 2.214, "noise_vref_dc": 2.135}


def figures(**changes):
    values = {"f_closed_mhz": 15.977, "f_open_mhz": 16.081, "vcont_v": 1.3724, "settle_pct": 0.01,
              "sens_closed_inv": 1.62e6, "sens_closed_current": 5.75e11, "sens_closed_fraction": -1.36e7,
              "sens_closed_vref": -4.59e6, "sens_open_inv": 5.2e6, "sens_open_current": 4.9e11,
              "sens_open_fraction": -1.45e7, "sens_open_vref": 0.0}
    values.update(changes)
    return values


# quasi-static

def test_level_by_hand():
    # S_f of 2e6 Hz2/Hz at 1 kHz: L = 10 log10(2e6 / 2e6) = 0 dBc/Hz
    assert dbc(2e6, 1e3) == pytest.approx(0.0)


def test_single_source_by_hand():
    values = figures(sens_open_current=0, sens_open_fraction=0, sens_closed_current=0, sens_closed_fraction=0,
                     sens_closed_vref=0, sens_closed_inv=1e6)
    result = quasi_static(values, FIT)
    inv = FIT["noise_inv_white"] + FIT["noise_inv_flicker"] / 1e3
    assert result.l_open == pytest.approx(10 * math.log10(5.2e6 ** 2 * inv / 2e6))
    assert result.suppression == pytest.approx(20 * math.log10(5.2))


def test_vref_density_sums_integrator_and_string():
    density = densities(FIT, 1e3)["vref"]
    assert density == pytest.approx(2.6e-14 + 2.5e-13 + 2e-15 + 2.8e-16)


def test_suppression_on_either_side_of_four_db():
    # the INV1 sensitivity closed that puts the suppression at 4 dB, then a little either side
    def suppression(closed_inv):
        return quasi_static(figures(sens_closed_inv=closed_inv), FIT).suppression

    low, high = 0.0, 5.2e6
    for _ in range(80):
        middle = (low + high) / 2
        low, high = (middle, high) if suppression(middle) > 4 else (low, middle)
    assert suppression(low * 0.99) > 4
    assert suppression(high * 1.01) < 4


@pytest.mark.parametrize("order", [("inv", "vref"), ("vref", "inv")])
def test_largest_source_in_both_orders(order):
    big, small = order
    values = figures(**{f"sens_closed_{source}": 0 for source in SOURCES})
    values[f"sens_closed_{big}"] = 1e8
    values[f"sens_closed_{small}"] = 1e5
    assert quasi_static(values, FIT).largest("closed") == big


def test_drift_just_past_the_limit_fails():
    quasi_static(figures(settle_pct=DRIFT_LIMIT_PCT * 0.99), FIT)
    with pytest.raises(PhaseNoiseError, match="drifted"):
        quasi_static(figures(settle_pct=DRIFT_LIMIT_PCT * 1.01), FIT)


@pytest.mark.parametrize("sign", [1, -1])
def test_shared_operating_point_just_past_the_limit_fails(sign):
    inside = 15.977 * (1 + sign * SHARED_LIMIT_PCT * 0.99 / 100)
    outside = 15.977 * (1 + sign * SHARED_LIMIT_PCT * 1.01 / 100)
    quasi_static(figures(f_open_mhz=inside), FIT)
    with pytest.raises(PhaseNoiseError, match="operating point"):
        quasi_static(figures(f_open_mhz=outside), FIT)


@pytest.mark.parametrize("sign", [1, -1])
def test_stale_fit_just_past_the_limit_fails(sign):
    quasi_static(figures(vcont_v=FIT["noise_vcont"] + sign * VCONT_LIMIT_V * 0.99), FIT)
    with pytest.raises(PhaseNoiseError, match="noise-fit"):
        quasi_static(figures(vcont_v=FIT["noise_vcont"] + sign * VCONT_LIMIT_V * 1.01), FIT)


def test_missing_sensitivity_fails():
    values = figures()
    del values["sens_open_fraction"]
    with pytest.raises(PhaseNoiseError, match="sens_open_fraction"):
        quasi_static(values, FIT)


def test_missing_run_figure_fails():
    values = figures()
    del values["settle_pct"]
    with pytest.raises(PhaseNoiseError, match="settle_pct"):
        quasi_static(values, FIT)


def test_zero_noise_fails():
    values = figures(**{f"sens_open_{source}": 0 for source in SOURCES})
    with pytest.raises(PhaseNoiseError, match="not positive"):
        quasi_static(values, FIT)


# post script

def pn_folder(tmp_path, log):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "run.log").write_text(log)
    fit = tmp_path / "noise_fit.sp"
    fit.write_text(fit_text(FIT, {}))
    return folder, fit


def test_post_prints_the_figures(tmp_path):
    log = "".join(f"{name} = {value:.10e}\n" for name, value in figures().items())
    folder, fit = pn_folder(tmp_path, log)
    text = post(folder, fit)
    printed = dict(line.split(" = ") for line in text.splitlines())
    expected = quasi_static(figures(), FIT)
    assert float(printed["suppression_1k_db"]) == pytest.approx(expected.suppression, abs=1e-4)
    assert float(printed["l_open_1k_dbc"]) == pytest.approx(expected.l_open, abs=1e-4)


def test_post_with_garbled_log_fails(tmp_path):
    log = "".join(f"{name} = {value:.10e}\n" for name, value in figures().items())
    folder, fit = pn_folder(tmp_path, log.replace("sens_open_inv = ", "sens_open_inv = x"))
    with pytest.raises(PhaseNoiseError, match="sens_open_inv"):
        post(folder, fit)


def test_post_without_log_fails(tmp_path):
    folder, fit = pn_folder(tmp_path, "")
    (folder / "run.log").unlink()
    with pytest.raises(PhaseNoiseError, match="no log"):
        post(folder, fit)


def test_main_needs_a_run_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert phase_noise.main(["pn"]) == 2


# period sequences

def clock(edges, step=0.05e-9, supply=3.3):
    """A CLK waveform with rising edges at the given times."""
    time = np.arange(0, edges[-1] + 30e-9, step)
    value = np.zeros_like(time)
    for edge in edges:
        value += supply * ((time >= edge - 1e-9) & (time < edge + 20e-9)) * np.clip((time - edge + 1e-9) / 2e-9, 0, 1)
    return time, np.clip(value, 0, supply)


def test_edges_by_interpolation():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 1.0, 3.0, 0.0])
    assert rising_edges(time, value, 2.0) == pytest.approx([1.5])


def test_period_jitter_removes_a_straight_drift():
    random = np.random.default_rng(4)
    periods = 62.5e-9 + np.linspace(0, 20e-12, 400) + random.normal(0, 5e-12, 400)
    assert period_jitter(periods) == pytest.approx(5e-12, rel=0.1)


def test_too_few_periods_fail():
    with pytest.raises(PhaseNoiseError, match="fewer than 16"):
        period_jitter(np.full(15, 62.5e-9))
    with pytest.raises(PhaseNoiseError, match="edges after"):
        periods_after(np.arange(10) * 62.5e-9, 0, 16)


def test_white_frequency_noise_reads_its_level():
    # white period noise of rms s gives S_f = 2 s^2 f0^3 single-sided, so L = s^2 f0^3 / f^2
    random = np.random.default_rng(7)
    period = 62.5e-9
    rms = 10e-12
    periods = period + random.normal(0, rms, 200000)
    offsets, levels = phase_noise_from_periods(periods, segments=32)
    f0 = 1 / period
    expected = 10 * np.log10(rms ** 2 * f0 ** 3 / offsets ** 2)
    inside = (offsets > 1e4) & (offsets < 1e6)
    assert np.mean(levels[inside] - expected[inside]) == pytest.approx(0, abs=0.3)


def test_band_level_is_a_power_mean():
    level, bins = band_level(np.array([1.0, 2.0, 3.0]), np.array([-10.0, -20.0, -30.0]), 1.5, 3.5)
    assert bins == 2
    assert level == pytest.approx(10 * math.log10((0.01 + 0.001) / 2))
    with pytest.raises(PhaseNoiseError, match="no bin"):
        band_level(np.array([1.0]), np.array([0.0]), 5, 6)


def test_jitter_post_from_a_clock(tmp_path):
    random = np.random.default_rng(3)
    periods = 62.5e-9 + random.normal(0, 8e-12, 300)
    edges = 100e-9 + np.concatenate([[0], np.cumsum(periods)])
    time, value = clock(edges)
    np.savetxt(tmp_path / "clk.data", np.column_stack([time, value]))
    (tmp_path / "run.log").write_text("supply = 3.3\njitter_start_s = 1e-9\n")
    printed = dict(line.split(" = ") for line in jitter_post(tmp_path).splitlines())
    assert float(printed["period_jitter_ps"]) == pytest.approx(period_jitter(periods) * 1e12, rel=0.02)


def test_jitter_post_without_waveform_fails(tmp_path):
    (tmp_path / "run.log").write_text("supply = 3.3\njitter_start_s = 1e-9\n")
    with pytest.raises(PhaseNoiseError, match="no waveform"):
        jitter_post(tmp_path)


def test_garbled_waveform_fails(tmp_path):
    (tmp_path / "clk.data").write_text("0 0\n1e-9 x\n2e-9 3.3\n")
    with pytest.raises(PhaseNoiseError, match="not a table"):
        read_waveform(tmp_path / "clk.data")
