"""Sweep record tests."""

import pytest

from kustra import sweep


def make_run(root, bench, name, post=None, log=None):
    folder = root / "spec" / bench / name
    folder.mkdir(parents=True)
    if post is not None:
        (folder / "post.log").write_text(post)
    if log is not None:
        (folder / "run.log").write_text(log)
    return folder


def test_figures_are_read_and_other_lines_skipped():
    text = "post-processing bench pce\npce_pct = 97.5\nnote: x=1\ngate_pulses = 20\n"
    assert sweep.read_figures(text) == {"pce_pct": 97.5, "gate_pulses": 20.0}


def test_a_garbled_figure_fails():
    with pytest.raises(sweep.SweepError):
        sweep.read_figures("pce_pct = nan%\n")


def test_runs_keep_their_failures(tmp_path):
    make_run(tmp_path, "pce", "tt", post="pce_pct = 97\n")
    make_run(tmp_path, "pce", "ff_hot", post="no figures: the rail drifts 12 mV\n")
    make_run(tmp_path, "pce", "ss_cold")
    make_run(tmp_path, "low_rail", "ss_cold", log="bias_na = 6.9e+01\n")
    command = make_run(tmp_path, "trim", "tt")
    (command / "command.log").write_text("trim search: 16 codes\nresidual_mv = 0.4\n")
    rows = sweep.collect(tmp_path, "pce")
    assert [(run, status) for run, _, status in rows] == [
        ("ff_hot", "no figures: the rail drifts 12 mV"), ("ss_cold", "no log"), ("tt", "ok")]
    assert sweep.collect(tmp_path, "low_rail")[0][1] == {"bias_na": 69.0}
    assert sweep.collect(tmp_path, "trim")[0][1] == {"residual_mv": 0.4}


def test_a_failed_model_bench_keeps_its_reason(tmp_path):
    command = make_run(tmp_path, "model", "tt")
    (command / "command.log").write_text("running nvc\nmodel bench failed: PG never switched\n")
    assert sweep.collect(tmp_path, "model")[0][2] == "model bench failed: PG never switched"


def test_a_bench_without_runs_fails(tmp_path):
    with pytest.raises(sweep.SweepError):
        sweep.collect(tmp_path, "pce")


def test_table_lists_every_figure_in_every_row():
    rows = [("tt", {"pce_pct": 97.0}, "ok"),
            ("ff_hot", {"pce_pct": 96.0, "gate_pulses": 21.0}, "ok"),
            ("ss_cold", {}, "no figures: a, b")]
    lines = sweep.table(rows, "header").splitlines()
    assert lines[1] == "run,pce_pct,gate_pulses,status"
    assert lines[2] == "tt,97,none,ok"
    assert lines[3] == "ff_hot,96,21,ok"
    assert lines[4] == "ss_cold,none,none,no figures: a; b"
