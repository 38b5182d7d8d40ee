import numpy as np
import pytest

from iguana_tick.analysis.noise import (FIT_LIMIT_DB, HEADER, NoiseError, fit_density, fit_run, fit_text,
                                        read_fit_file, read_spectrum)

FREQUENCY = np.logspace(0, 8, 81)


def write_spectrum(path, density, columns=1):
    rows = [" ".join([f"{f:.10e}"] + [f"{np.sqrt(s):.10e}"] * columns) for f, s in zip(FREQUENCY, density)]
    path.write_text("\n".join(rows) + "\n")
    return path


# fit

def test_fit_recovers_white_and_flicker():
    fit = fit_density(FREQUENCY, 4e-16 + 3e-9 / FREQUENCY, (100, 1e7))
    assert fit.white == pytest.approx(4e-16, rel=1e-6)
    assert fit.flicker == pytest.approx(3e-9, rel=1e-6)
    assert fit.error_db < 1e-6
    assert fit.corner_hz() == pytest.approx(7.5e6, rel=1e-6)


def test_fit_reports_its_worst_miss():
    density = 1e-16 + 1e-10 / FREQUENCY ** 1.2
    fit = fit_density(FREQUENCY, density, (100, 1e7))
    model = fit.density(FREQUENCY[(FREQUENCY >= 100) & (FREQUENCY <= 1e7)])
    measured = density[(FREQUENCY >= 100) & (FREQUENCY <= 1e7)]
    assert fit.error_db == pytest.approx(np.max(np.abs(10 * np.log10(model / measured))))


def test_fit_needs_three_points():
    with pytest.raises(NoiseError, match="fewer than three"):
        fit_density(FREQUENCY, np.ones_like(FREQUENCY), (2e8, 3e8))


# spectra

def test_spectrum_is_squared(tmp_path):
    frequency, density = read_spectrum(write_spectrum(tmp_path / "a.data", 1e-14 + 0 * FREQUENCY))
    assert density == pytest.approx(1e-14 + 0 * FREQUENCY)


def test_missing_spectrum_fails(tmp_path):
    with pytest.raises(NoiseError, match="no spectrum"):
        read_spectrum(tmp_path / "none.data")


def test_garbled_spectrum_fails(tmp_path):
    path = write_spectrum(tmp_path / "a.data", 1e-14 + 0 * FREQUENCY)
    path.write_text(path.read_text().replace("e-07", "e-0x", 1))
    with pytest.raises(NoiseError, match="not a row of numbers"):
        read_spectrum(path)


def test_nan_spectrum_fails(tmp_path):
    density = 1e-14 + 0 * FREQUENCY
    density[5] = np.nan
    with pytest.raises(NoiseError, match="positive and finite"):
        read_spectrum(write_spectrum(tmp_path / "a.data", density))


# run folder

def run_folder(path, inv_exponent=1.0, body=0.1):
    path.mkdir(exist_ok=True)
    (path / "run.log").write_text(f"ltv_v = 2.2\nvcont_int_v = 1.377\nrosc_kohm = 100\nvref_dac_v = 2.13\n"
                                  f"body_v = {body}\n")
    write_spectrum(path / "noise_inv1.data", 5e-16 + 4e-9 / FREQUENCY ** inv_exponent, columns=2)
    write_spectrum(path / "noise_rosc.data", 1.6e-25 + 4e-22 / FREQUENCY)
    write_spectrum(path / "noise_integrator.data", 2.5e-14 + 2.5e-10 / FREQUENCY)
    write_spectrum(path / "noise_vref.data", 2e-15 + 3e-13 / FREQUENCY)
    return path


def exponent_for_miss(miss_db):
    """The 1/f exponent of INV1 whose fit misses by about miss_db."""
    low, high = 1.0, 1.5
    for _ in range(60):
        middle = (low + high) / 2
        density = 5e-16 + 4e-9 / FREQUENCY ** middle
        error = fit_density(FREQUENCY, density, (100, 1e7)).error_db
        low, high = (middle, high) if error < miss_db else (low, middle)
    return (low + high) / 2


def test_fraction_of_rosc_from_current(tmp_path):
    point, fits, resistance, current = fit_run(run_folder(tmp_path / "run"), 2.0)
    assert resistance == 1e5
    assert current == pytest.approx(2e-5)
    assert fits["rosc"].flicker / current ** 2 == pytest.approx(1e-12, rel=1e-6)


def test_fit_just_inside_the_limit_passes(tmp_path):
    fit_run(run_folder(tmp_path / "run", exponent_for_miss(FIT_LIMIT_DB - 0.02)), 2.0)


def test_fit_just_past_the_limit_fails(tmp_path):
    with pytest.raises(NoiseError, match="misses the density"):
        fit_run(run_folder(tmp_path / "run", exponent_for_miss(FIT_LIMIT_DB + 0.02)), 2.0)


def test_body_in_its_second_state_fails(tmp_path):
    with pytest.raises(NoiseError, match="second state"):
        fit_run(run_folder(tmp_path / "run", body=-4.8), 2.0)


def test_missing_operating_point_fails(tmp_path):
    folder = run_folder(tmp_path / "run")
    (folder / "run.log").write_text("ltv_v = 2.2\n")
    with pytest.raises(NoiseError, match="no vcont_int_v"):
        fit_run(folder, 2.0)


# fit file

def fit_file(tmp_path, values=None):
    values = values or {name: 1.0 for name in (
        "noise_inv_white", "noise_inv_flicker", "noise_current_white", "noise_fraction_flicker",
        "noise_int_white", "noise_int_flicker", "noise_string_white", "noise_string_flicker",
        "noise_rosc_ohm", "noise_rosc_bias", "noise_vcont", "noise_ltv", "noise_vref_dc")}
    path = tmp_path / "noise_fit.sp"
    path.write_text(fit_text(values, {}))
    return path


def test_fit_file_round_trip(tmp_path):
    assert read_fit_file(fit_file(tmp_path))["noise_vcont"] == 1.0


def test_fit_file_without_header_fails(tmp_path):
    path = fit_file(tmp_path)
    path.write_text(path.read_text().replace(HEADER, "* by hand"))
    with pytest.raises(NoiseError, match="generator"):
        read_fit_file(path)


def test_fit_file_missing_a_value_fails(tmp_path):
    path = fit_file(tmp_path)
    path.write_text("\n".join(line for line in path.read_text().splitlines() if "noise_ltv" not in line))
    with pytest.raises(NoiseError, match="no noise_ltv"):
        read_fit_file(path)


def test_fit_file_garbled_value_fails(tmp_path):
    path = fit_file(tmp_path)
    path.write_text(path.read_text().replace("noise_ltv=1.000000e+00", "noise_ltv=one"))
    with pytest.raises(NoiseError, match="not a number"):
        read_fit_file(path)


def test_missing_fit_file_fails(tmp_path):
    with pytest.raises(NoiseError, match="no fit file"):
        read_fit_file(tmp_path / "none.sp")
