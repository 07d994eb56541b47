import json
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import datasheet_runs  # noqa: E402
from record import parse  # noqa: E402

STANDBY = (ROOT / "tests" / "cases" / "signoff_datasheet_standby.txt").read_text()


def write_samples(folder, margins, corner="sf"):
    for number, margin in enumerate(margins, start=1):
        run = folder / f"{corner}_sample_{number}"
        run.mkdir(parents=True)
        (run / "run.log").write_text(f"droop_mv = 1.2e+02\nmargin_mv = {margin}\nreplica_ratio = 1.8\n")


def test_sweep_takes_each_temperature_in_order():
    runs, _, _ = parse(STANDBY)
    found = datasheet_runs.sweep(runs, "standby", ["tt", "fs"], "ipd_na")
    assert found["tt"] == pytest.approx([0.0078747, 0.0079007, 0.013517])
    assert found["fs"] == pytest.approx([0.013417, 0.013453, 0.019392])


def test_sweep_missing_temperature_fails():
    runs, _, _ = parse(STANDBY.replace("standby fs temp=27.0", "standby fs temp=28.0"))
    with pytest.raises(datasheet_runs.DatasheetError, match="did not run at fs temp=27.0"):
        datasheet_runs.sweep(runs, "standby", ["fs"], "ipd_na")


def test_missing_figure_fails():
    runs, _, _ = parse(STANDBY)
    with pytest.raises(datasheet_runs.DatasheetError, match="printed no access_ns"):
        datasheet_runs.value(runs, "standby", "tt temp=27.0", "access_ns")


def test_failed_run_text_fails():
    runs, _, _ = parse("standby tt temp=27.0: ngspice stopped with an error\nNot a sign-off. Extracted; runs in x\n")
    with pytest.raises(datasheet_runs.DatasheetError, match="ngspice stopped"):
        datasheet_runs.value(runs, "standby", "tt temp=27.0", "ipd_na")


def test_spread_known_answer():
    mean, sigma, low = datasheet_runs.spread(np.array([600.0, 620.0, 640.0, 660.0, 680.0]))
    assert mean == pytest.approx(640.0)
    assert sigma == pytest.approx(31.6228, rel=1e-4)
    assert low == pytest.approx(640.0 - 3 * 31.6228, rel=1e-5)


def test_spread_needs_two_samples():
    with pytest.raises(datasheet_runs.DatasheetError):
        datasheet_runs.spread(np.array([600.0]))


def test_samples_in_number_order(tmp_path):
    margins = [600.0 + number for number in range(12)]
    write_samples(tmp_path, margins)
    found = datasheet_runs.sample_figures(tmp_path, "sf", "margin_mv", 12)
    assert found == pytest.approx(margins)
    assert found.min() == pytest.approx(600.0)


@pytest.mark.parametrize("margins", [[700.0, 650.0], [650.0, 700.0]])
def test_least_sample_either_order(tmp_path, margins):
    write_samples(tmp_path, margins)
    assert datasheet_runs.sample_figures(tmp_path, "sf", "margin_mv", 2).min() == pytest.approx(650.0)


def test_missing_sample_fails(tmp_path):
    write_samples(tmp_path, [600.0, 610.0])
    with pytest.raises(datasheet_runs.DatasheetError, match="sample 3"):
        datasheet_runs.sample_figures(tmp_path, "sf", "margin_mv", 3)


def test_extra_sample_fails(tmp_path):
    write_samples(tmp_path, [600.0, 610.0, 620.0])
    with pytest.raises(datasheet_runs.DatasheetError, match="more than 2"):
        datasheet_runs.sample_figures(tmp_path, "sf", "margin_mv", 2)


@pytest.mark.parametrize("body", ["droop_mv = 1\n", "margin_mv = 1\nmargin_mv = 2\n", "margin_mv = nan-ish\n", "margin_mv = nan\n"])
def test_garbled_sample_fails(tmp_path, body):
    run = tmp_path / "sf_sample_1"
    run.mkdir()
    (run / "run.log").write_text(body)
    with pytest.raises(datasheet_runs.DatasheetError):
        datasheet_runs.sample_figures(tmp_path, "sf", "margin_mv", 1)


def test_load_needs_the_stamp(tmp_path):
    (tmp_path / "standby.log").write_text(STANDBY)
    with pytest.raises(datasheet_runs.DatasheetError, match="standby"):
        datasheet_runs.load(tmp_path, "standby")
    (tmp_path / "standby.json").write_text(json.dumps({"command": "c", "status": 0, "date": "d", "commit": "x"}))
    runs, _, netlists, stamp = datasheet_runs.load(tmp_path, "standby")
    assert stamp["status"] == 0
    assert netlists.startswith("Schematic of")


def test_commands_name_the_bench_and_corners():
    line = datasheet_runs.command("margin", "column", ["sf"], ["--samples", "30"], datasheet_runs.ROOT / "build" / "x")
    assert line[:4] == ["signoff", "sim", "signoff/humtrim.toml", "column"]
    assert line[line.index("--corner") + 1] == "sf"
    assert line[line.index("--samples") + 1] == "30"
    assert line[line.index("--out") + 1] == "build/x/margin"


def test_commands_outside_the_project_fail(tmp_path):
    with pytest.raises(datasheet_runs.DatasheetError):
        datasheet_runs.command("margin", "column", ["sf"], [], tmp_path)
