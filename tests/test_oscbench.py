import pytest

from iguana_tick.oscbench import FIGURES, OscError, misses, read_log, trim_table, with_trim
from iguana_tick.spec import load_spec
from iguana_tick.trimsweep import FINE, SweepError, readings, steps

GOOD = {"f_trimmed_mhz": 16.0003, "code": 33, "range_code": 8, "trim_err_pct": 0.002, "sens_pct_per_100mv": 0.41,
        "drift_pct": 0.8, "idd_max_ua": 150.0, "vox_max_v": 3.5, "f_reset_mhz": 12.9, "settle_pct": 0.012,
        "clk_edge_ns": 0.8}


def log_text(values=GOOD, extra=""):
    return "noise line\n" + "".join(f"{name} = {value:.10e}\n" for name, value in values.items()) + extra


def test_log_gives_every_figure(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(log_text())
    assert read_log(path) == pytest.approx(GOOD)


@pytest.mark.parametrize("change", ["drop", "twice", "garbled"])
def test_log_with_a_missing_repeated_or_garbled_figure_fails(tmp_path, change):
    path = tmp_path / "run.log"
    values = dict(GOOD)
    extra = ""
    if change == "drop":
        values.pop("drift_pct")
    if change == "twice":
        extra = "settle_pct = 0.01\n"
    if change == "garbled":
        values.pop("clk_edge_ns")
        extra = "clk_edge_ns = nan-ish\n"
    path.write_text(log_text(values, extra))
    with pytest.raises(OscError):
        read_log(path)


def test_no_log_fails(tmp_path):
    with pytest.raises(OscError, match="no log"):
        read_log(tmp_path / "run.log")


def test_rows_just_inside_and_just_past_their_limits():
    spec = load_spec()
    inside = dict(GOOD, f_trimmed_mhz=16.0799, sens_pct_per_100mv=0.4999, drift_pct=2.4999, vox_max_v=3.6999,
                  f_reset_mhz=16.0799, settle_pct=0.0299, clk_edge_ns=1.9999, idd_max_ua=199.9)
    assert misses(spec, {"tt": inside, "ff_hot": inside}) == []
    past = dict(GOOD, f_trimmed_mhz=16.0801, sens_pct_per_100mv=0.5001, drift_pct=2.5001, vox_max_v=3.7001,
                f_reset_mhz=16.0801, settle_pct=0.0301, clk_edge_ns=2.0001, idd_max_ua=200.1)
    rows = {row for row, _, _, _ in misses(spec, {"ff_hot": past})}
    assert rows == {"T1_trim_reaches_target", "B2_supply_sensitivity", "B3_temperature_drift", "B4_supply_current",
                    "R1_gate_oxide_voltage", "C1_reset_frequency", "C2_settled_reading", "C4_clk_edge"}
    # B1 is judged at tt alone and B4 at ff_hot alone
    assert {row for row, _, _, _ in misses(spec, {"tt": past})} >= {"B1_trimmed_freq"}
    assert "B4_supply_current" not in {row for row, _, _, _ in misses(spec, {"tt": past})}
    low = dict(GOOD, f_trimmed_mhz=15.9199)
    assert {row for row, _, _, _ in misses(spec, {"tt": low})} == {"B1_trimmed_freq", "T1_trim_reaches_target"}


def test_a_corner_without_figures_is_left_to_its_error():
    assert misses(load_spec(), {"tt": OscError("dead"), "ss_cold": GOOD}) == []


def test_trim_table_replaces_the_last_table_only():
    table = trim_table({"tt": GOOD, "ss_cold": dict(GOOD, range_code=9, code=38), "ff_hot": OscError("dead")})
    assert "tt = [8, 33]" in table and "ss_cold = [9, 38]" in table and "ff_hot" not in table
    design = "[codes]\nreset_trim = 31\n"
    once = with_trim(design, table)
    assert once.startswith(design) and once.endswith(table)
    assert with_trim(once, table) == once
    with pytest.raises(OscError):
        trim_table({"tt": OscError("dead")})


def sweep_log(values):
    return "".join(f"f_code_{code}_mhz = {f}\ndrift_code_{code}_pct = {drift}\n" for code, (f, drift) in values.items())


def test_sweep_readings_of_a_chunk():
    values = {4: (15.9, 0.01), 5: (15.93, 0.02), 6: (15.95, 0.0299)}
    assert readings(sweep_log(values), FINE, 4, 3) == values


@pytest.mark.parametrize("log", [
    sweep_log({4: (15.9, 0.01), 5: (15.93, 0.02)}),
    sweep_log({4: (15.9, 0.01), 5: (15.93, 0.02), 6: (15.95, 0.0301)}),
    sweep_log({4: (15.9, 0.01), 5: (15.93, 0.02), 6: (0.0, 0.01)}),
    sweep_log({4: (15.9, 0.01), 5: (15.93, 0.02), 6: (15.95, 0.01)}) + "f_code_6_mhz = 15.95\n",
    sweep_log({4: (15.9, 0.01), 5: (15.93, 0.02)}) + "f_code_6_mhz = x\ndrift_code_6_pct = 0.01\n",
])
def test_sweep_chunk_missing_unsettled_zero_repeated_or_garbled_fails(log):
    with pytest.raises(SweepError):
        readings(log, FINE, 4, 3)


def test_sweep_steps_pick_the_largest_and_smallest_in_either_order():
    rising = steps([10.0, 10.1, 10.3, 10.35])
    assert rising[0] == pytest.approx(100 * 0.2 / 10.1) and rising[1] == pytest.approx(100 * 0.05 / 10.3)
    assert rising[2] is True
    falling_first = steps([10.0, 10.3, 10.35, 10.4])
    assert falling_first[0] == pytest.approx(3.0)
    assert steps([10.0, 10.1, 10.05])[2] is False
    with pytest.raises(SweepError):
        steps([10.0])


def test_sizing_an_unchanged_design_keeps_the_committed_file():
    from dataclasses import replace

    from iguana_tick.design import DESIGN_FILE, load
    from iguana_tick.oscbench import kept_trim
    from iguana_tick.sizing.report import design_text

    committed = DESIGN_FILE.read_text()
    assert "\n[trim]\n" in committed
    # the sizing's own design carries no trim codes, as `iguana-tick size` writes it
    written = design_text(replace(load(), trim=None))
    assert kept_trim(written, committed) == committed


def test_sizing_a_changed_design_drops_the_trim_codes():
    from iguana_tick.design import DESIGN_FILE
    from iguana_tick.oscbench import kept_trim

    committed = DESIGN_FILE.read_text()
    body = committed[:committed.index("\n[trim]\n") + 1]
    changed = body.replace("r_ref_units = 4", "r_ref_units = 5")
    assert changed != body
    assert kept_trim(changed, committed) == changed
    assert kept_trim(body, body) == body
