import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import crossings  # noqa: E402

OUTPUT = """standby ff temp=85.0 vdd=1.62: ipd_na=0.011493
row powerdown_current, met on the schematic: 0.0114932 nA (at most 50) at ff temp=85.0 vdd=1.62
row readback, missed after extraction: 3 (at most 0) at ss vdd=1.98
Not a sign-off. Schematic of humtrim_ctrl, humtrim_header; runs in build/x/spec
"""


def test_rows_are_read_with_value_unit_and_place():
    rows = crossings.parse_rows(OUTPUT)
    assert [row["name"] for row in rows] == ["powerdown_current", "readback"]
    assert rows[0]["value"] == "0.0114932" and rows[0]["unit"] == "nA"
    assert rows[0]["limit"] == "at most 50" and rows[0]["where"] == "ff temp=85.0 vdd=1.62"
    assert rows[1]["status"] == "missed after extraction" and rows[1]["unit"] is None


def test_a_garbled_row_line_fails():
    with pytest.raises(crossings.CrossingError):
        crossings.parse_rows("row access_time met 2.7 ns\n")


def test_views_names_the_schematic_cells():
    assert crossings.views(OUTPUT) == "Schematic of humtrim_ctrl, humtrim_header"
    assert crossings.views("Not a sign-off. Extracted netlists; runs in x\n") == "Extracted netlists"
    with pytest.raises(crossings.CrossingError):
        crossings.views("row a, met: 1 ns (at most 2) at tt\n")


def test_a_failed_run_is_recorded_as_failed():
    entry = crossings.record("x", "about", "c.toml", ["signoff"], 1, OUTPUT)
    assert "exited 1" in entry["error"]
    entry = crossings.record("x", "about", "c.toml", ["signoff"], 0, "nothing\n")
    assert entry["error"] == "signoff did not say which netlists it simulated"
    entry = crossings.record("x", "about", "c.toml", ["signoff"], 0, OUTPUT)
    assert entry["error"] == "" and len(entry["rows"]) == 2
    entry = crossings.record("x", "about", "c.toml", ["signoff"], 0, OUTPUT.replace("Not a sign-off.", "Done."))
    assert "did not say" in entry["error"]


def test_run_folders_are_named_from_the_project():
    assert crossings.project_path(ROOT / "build" / "crossings" / "fs_cold") == "build/crossings/fs_cold"
    with pytest.raises(crossings.CrossingError):
        crossings.project_path("/")
