import pytest

from iguana_tick.sizing.loopbench import (HEADING, LoopError, figure_names, kept_section, merge, read_log,
                                          section)
from iguana_tick.spec import load_spec

SPEC = load_spec()


def log_text(values=None, drop=(), extra=""):
    values = values or {}
    lines = ["Circuit: * loop bench", "edge_a              =  2.0e-06"]
    for name in figure_names():
        if name not in drop:
            lines.append(f"{name} = {values.get(name, 1.0 if name == 'reach_ok' else 0.5):g}")
    return "\n".join(lines) + "\n" + extra


def write(tmp_path, text, corner="tt"):
    path = tmp_path / "spec" / "loop" / corner / "run.log"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def test_every_figure_is_read(tmp_path):
    found = read_log(write(tmp_path, log_text({"f_pred_mhz": 16.01, "t_f_hot_ns": 0.73})))
    assert found["f_pred_mhz"] == pytest.approx(16.01)
    assert found["t_f_hot_ns"] == pytest.approx(0.73)


def test_missing_log_fails(tmp_path):
    with pytest.raises(LoopError, match="no log"):
        read_log(tmp_path / "absent.log")


def test_missing_summary_figure_fails(tmp_path):
    with pytest.raises(LoopError, match="settle_pct"):
        read_log(write(tmp_path, log_text(drop=("settle_pct",))))


def test_empty_log_fails(tmp_path):
    with pytest.raises(LoopError, match="no figures"):
        read_log(write(tmp_path, ""))


def test_garbled_figure_fails(tmp_path):
    with pytest.raises(LoopError, match="not a figure"):
        read_log(write(tmp_path, log_text(drop=("f_mid_mhz",), extra="f_mid_mhz = 16.0x\n")))


def good(**changes):
    values = {name: 0.5 for name in figure_names()}
    values.update(reach_ok=1.0, f_pred_mhz=16.0, f_reset_mhz=13.0, vosc_peak_v=3.5, clk_edge_ns=1.0, settle_pct=0.01,
                  dead=[])
    values.update(changes)
    return values


def test_section_names_every_corner_and_run():
    text = section(SPEC, {"tt": good(), "ff_hot": good()}, 12.0, "signoff sim", "build/loop", "abc")
    assert "digest abc" in text and "| ff_hot hot |" in text and "| tt mid |" in text
    assert "Every corner locked" in text


@pytest.mark.parametrize("change, words", [
    ({"f_reset_mhz": 16.081}, "reset code runs"), ({"vosc_peak_v": 3.701}, "VOSC peaks"),
    ({"clk_edge_ns": 2.001}, "CLK edge"), ({"settle_pct": 0.0301}, "drifts by"), ({"reach_ok": 0.0}, "reaches the target")])
def test_section_lists_a_figure_just_past_its_limit(change, words):
    text = section(SPEC, {"tt": good(**change)}, 1.0, "signoff sim", "build/loop", "abc")
    assert "Misses on this run" in text and words in text
    at_limit = {"f_reset_mhz": 16.08, "vosc_peak_v": 3.7, "clk_edge_ns": 2.0, "settle_pct": 0.03, "reach_ok": 1.0}
    assert "Misses" not in section(SPEC, {"tt": good(**{key: at_limit[key] for key in change})}, 1.0, "s", "b", "abc")


def test_failed_corner_is_written():
    text = section(SPEC, {"tt": good(), "slow_rc": LoopError("no log x")}, 1.0, "signoff sim", "build/loop", "abc")
    assert "The run at slow_rc gave no figures: no log x" in text
    assert "Every corner locked" not in text and "Misses on this run: the run at slow_rc gave no figures" in text


def test_merge_replaces_only_the_loop_section():
    report = f"head\n\n## Step 7\n\nseven\n\n{HEADING}\n\nold\n\n## After\n\nkept\n"
    merged = merge(report, f"{HEADING}\n\nnew\n")
    assert "old" not in merged and "new" in merged and "## After\n\nkept" in merged and "seven" in merged
    assert merge("head\n", f"{HEADING}\n\nnew\n").endswith(f"{HEADING}\n\nnew\n")


def test_section_of_another_design_is_not_kept(tmp_path):
    design = tmp_path / "design.toml"
    design.write_text("a = 1\n")
    from iguana_tick.sizing.loopbench import digest
    report = tmp_path / "sizing.md"
    report.write_text(f"head\n\n{HEADING}\n\nfor the design of digest {digest(design)}.\n")
    assert f"digest {digest(design)}" in kept_section(report, design)
    design.write_text("a = 2\n")
    assert "has not been run on this design" in kept_section(report, design)
    assert "has not been run on this design" in kept_section(tmp_path / "absent.md", design)


def test_zero_frequency_fails(tmp_path):
    with pytest.raises(LoopError, match="no frequency for the run reset"):
        read_log(write(tmp_path, log_text({"f_reset_mhz": 0.0})))


def test_dead_run_is_listed_and_fails(tmp_path):
    from iguana_tick.sizing.loopbench import failed, run_figures
    found = read_log(write(tmp_path, log_text(drop=tuple(run_figures("cold")))))
    assert found["dead"] == ["cold"]
    values = {key: value for key, value in good().items() if key not in run_figures("cold")}
    values["dead"] = ["cold"]
    text = section(SPEC, {"ff_hot": values}, 1.0, "signoff sim", "build/loop", "abc")
    assert "| ff_hot cold | no clock |" in text and "the cold run at ff_hot gave fewer than 25" in text
    assert failed({"ff_hot": values}) and not failed({"tt": good()})


def test_dead_middle_run_fails(tmp_path):
    from iguana_tick.sizing.loopbench import run_figures
    with pytest.raises(LoopError, match="middle code"):
        read_log(write(tmp_path, log_text(drop=tuple(run_figures("mid")))))


def test_run_with_one_figure_missing_is_garbled(tmp_path):
    with pytest.raises(LoopError, match="t_f_hot_ns"):
        read_log(write(tmp_path, log_text(drop=("t_f_hot_ns",))))


def test_reread_needs_a_finished_run(tmp_path):
    from iguana_tick.sizing.loopbench import reread
    with pytest.raises(LoopError, match="no finished run"):
        reread(tmp_path)
    write(tmp_path, log_text())
    (tmp_path / "wall_seconds").write_text("12.5\nsignoff sim x\n")
    results, seconds, command = reread(tmp_path, ("tt",))
    assert seconds == 12.5 and command == "signoff sim x" and results["tt"]["dead"] == []
