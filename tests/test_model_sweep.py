"""Model sweep record tests."""

from dataclasses import replace
from pathlib import Path

import pytest

from kustra import model, model_sweep, sweep

RUNS = Path(__file__).resolve().parent / "cases" / "model_runs"
MODEL_RUNS = RUNS / "model"
SPOT_RUNS = RUNS / "model_spot_3k2"

# Full-wave rectifier behind 100 + 20 ohm into a constant rail at 1.5 V and 5.5 kOhm,
# from the closed form of the model's tests
IDEAL_RAIL_V = 1.34729
IDEAL_PCE_PCT = 98.5134
IDEAL_OUTPUT_RATIO_PCT = 89.8196
LARGE_C = 1e-3


def ideal_parameters():
    return model_sweep.corner_parameters(MODEL_RUNS, "tt")[1]


# Model bench runs

def test_parameters_of_a_good_run_are_read():
    print("tt run with the ideal 20 ohm parameter set")
    text, parameters = model_sweep.corner_parameters(MODEL_RUNS, "tt")
    assert text.startswith('corner = "tt"')
    assert parameters.r_pass(1.3) == pytest.approx(20.0)
    assert parameters.v_on == 0.0


@pytest.mark.parametrize("corner, message", [
    ("ss_cold", "model bench failed: PG never switched"),
    ("ff_hot", "not TOML"),
    ("ss_hot", "wrote no model_parameters.toml"),
    ("sf_hot", "no run of the model bench at sf_hot"),
])
def test_a_failed_or_garbled_run_fails(corner, message):
    print(f"{corner}: expecting '{message}'")
    with pytest.raises(sweep.SweepError, match=message):
        model_sweep.corner_parameters(MODEL_RUNS, corner)


def test_extracted_cells_are_named():
    signoff_note = "Schematic of bias, trim"
    note = model_sweep.netlist_note(signoff_note, [MODEL_RUNS / "spec" / "model" / "tt"])
    assert note == "Schematic of bias, trim; nvc, comparator extracted by Magic"
    note = model_sweep.netlist_note(signoff_note, [SPOT_RUNS / "spec" / "pce" / "tt"])
    assert "extracted cells unknown" in note


# Model arithmetic

def test_grid_covers_the_box_and_the_loads_once():
    points = model_sweep.grid()
    assert len(points) == 7 * 5 + 2 * 4
    assert len(set(points)) == len(points)
    assert (1.8, 12.8e3, 5.5e3, 2e-6) in points
    assert (1.2, 3.2e3, 500.0, 2e-6) in points
    assert (1.5, 3.2e3, 15.5e3, 2e-6) in points


def test_model_row_has_the_known_answer():
    print("ideal switch behind 20 ohm at 1.5 V, 3.2 kHz, 5.5 kOhm, 1 mF")
    row = model_sweep.model_row("tt", ideal_parameters(), (1.5, 3.2e3, 5.5e3, LARGE_C))
    assert row["status"] == "ok"
    assert row["rail_v"] == pytest.approx(IDEAL_RAIL_V, abs=1e-3)
    assert row["pce_pct"] == pytest.approx(IDEAL_PCE_PCT, abs=0.02)
    assert row["output_ratio_pct"] == pytest.approx(IDEAL_OUTPUT_RATIO_PCT, abs=0.1)
    assert row["pulses"] == 1
    assert set(model_sweep.RESULT_FIELDS) <= set(row)


def test_a_failing_model_point_is_recorded():
    print("turn-on threshold of 2 V, which a 1.5 V source never reaches")
    parameters = replace(ideal_parameters(), v_on=2.0)
    row = model_sweep.model_row("tt", parameters, (1.5, 3.2e3, 5.5e3, 2e-6))
    assert row["status"].startswith("model failed: no steady state")
    assert "pce_pct" not in row
    line = model_sweep.csv_text("header", model_sweep.SWEEP_COLUMNS, [row]).splitlines()[2]
    assert line.startswith("tt,1.5,3200,5500,2e-06,none,")
    assert line.endswith(",model failed: no steady state between a tenth of the amplitude "
                         "and the amplitude")


# Spot checks

def spots(parameters):
    return {row["run"]: row for row in model_sweep.spot_rows(SPOT_RUNS, "spot", parameters)}


def test_spot_difference_is_model_minus_transistor():
    print("transistor run at 90% PCE and 80% output against the ideal model")
    row = spots(ideal_parameters())["spot/tt"]
    assert row["status"] == "ok"
    assert (row["amplitude_v"], row["frequency_hz"], row["rload_ohm"]) == (1.5, 3200.0, 5500.0)
    assert row["transistor_pce_pct"] == 90.0
    assert row["model_pce_pct"] == pytest.approx(IDEAL_PCE_PCT, abs=0.02)
    assert row["pce_difference_pts"] == pytest.approx(IDEAL_PCE_PCT - 90.0, abs=0.02)
    assert row["output_ratio_difference_pts"] == pytest.approx(IDEAL_OUTPUT_RATIO_PCT - 80.0,
                                                               abs=0.1)


def test_spot_misses_stay_in():
    rows = spots(ideal_parameters())
    assert sorted(rows) == ["spot/tt", "spot/tt_vdd_1.2", "spot/tt_vdd_1.8"]
    assert rows["spot/tt_vdd_1.2"]["status"] == "no figures: the rail drifts 12 mV"
    assert rows["spot/tt_vdd_1.2"]["amplitude_v"] == 1.2
    assert rows["spot/tt_vdd_1.8"]["status"].startswith("no conditions: cannot read")
    assert "model_pce_pct" not in rows["spot/tt_vdd_1.8"]


def test_spots_without_parameters_or_model_fail():
    row = spots("the model bench at tt failed")["spot/tt"]
    assert row["status"] == "no tt parameters: the model bench at tt failed"
    assert row["transistor_pce_pct"] == 90.0
    row = spots(replace(ideal_parameters(), v_on=2.0))["spot/tt"]
    assert row["status"].startswith("model failed")


def test_a_spot_group_without_runs_fails(tmp_path):
    rows = model_sweep.spot_rows(tmp_path, "spot", ideal_parameters())
    assert rows == [{"run": "spot", "status": f"no run of pce under {tmp_path}"}]


# Records, with signoff stubbed out

def test_records_keep_failures_and_exit_non_zero(tmp_path, monkeypatch):
    print("records from the test runs: tt good, ss_cold failed, ff_hot garbled")

    def simulate(config, bench, corners, sweeps, out, cores, schematic):
        command = f"signoff sim {config} {bench} --corner {corners}"
        return command + "".join(f" --at {setting}" for setting in sweeps), "Schematic of bias"

    monkeypatch.setattr(sweep, "simulate", simulate)
    monkeypatch.setattr(model_sweep, "OUT", RUNS)
    monkeypatch.setattr(model_sweep, "SPOTS", (("model_spot_3k2", []),))
    monkeypatch.setattr(model_sweep, "grid", lambda: [(1.5, 3.2e3, 5.5e3, LARGE_C)])
    status = model_sweep.main(["--corner", "tt,ss_cold,ff_hot", "--records", str(tmp_path)])
    assert status == 1

    tt = (tmp_path / "model_parameters_tt.toml").read_text().splitlines()
    assert tt[0].startswith("# Generated by python3 -m kustra.model_sweep")
    assert "signoff sim signoff/kustra.toml model --corner tt,ss_cold,ff_hot" in tt[0]
    assert "nvc, comparator extracted by Magic" in tt[0]
    assert tt[1] == 'corner = "tt"'
    failed = (tmp_path / "model_parameters_ss_cold.toml").read_text()
    assert "holds no parameters: model bench failed" in failed
    with pytest.raises(model.ModelError):
        model.parse_parameters(failed)

    lines = (tmp_path / "model_sweep.csv").read_text().splitlines()
    assert lines[0].startswith("# Model figures, generated by")
    assert lines[1] == ",".join(model_sweep.SWEEP_COLUMNS)
    assert [line.split(",")[0] for line in lines[2:]] == ["tt", "ss_cold", "ff_hot"]
    assert lines[2].endswith(",ok")
    assert ",model bench failed: PG never switched" in lines[3]
    assert "not TOML" in lines[4]

    lines = (tmp_path / "model_spot_tt.csv").read_text().splitlines()
    assert lines[0].startswith("# Generated by")
    assert [line.split(",")[0] for line in lines[2:]] == [
        "model_spot_3k2/tt", "model_spot_3k2/tt_vdd_1.2", "model_spot_3k2/tt_vdd_1.8"]
    assert lines[2].endswith(",ok")
