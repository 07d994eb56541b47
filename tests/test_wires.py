import pathlib
import sys
import tomllib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import wires  # noqa: E402

CASES = ROOT / "tests" / "cases"


def test_farads_reads_suffixes():
    assert wires.farads("2.0f") == pytest.approx(2e-15)
    assert wires.farads("1.5p") == pytest.approx(1.5e-12)
    assert wires.farads("3e-15") == pytest.approx(3e-15)
    assert wires.farads("0.5fF") == pytest.approx(0.5e-15)


@pytest.mark.parametrize("text", ["", "abc", "2.0q", "f"])
def test_farads_refuses_garbage(text):
    with pytest.raises(wires.WireError):
        wires.farads(text)


def test_scale_multiplies_only_capacitors():
    text, count = wires.scale_netlist((CASES / "extracted_caps.spice").read_text(), wires.CAP_HIGH)
    assert count == 2
    values = {line.split()[0]: float(line.split()[3]) for line in text.splitlines() if line.startswith("C")}
    assert values["C0"] == pytest.approx(2.0e-15 * 1.19)
    assert values["C1"] == pytest.approx(0.5e-15 * 1.19)
    assert "w=0.42 l=0.15" in text


def test_scale_down_is_not_up():
    low, _ = wires.scale_netlist("C0 a b 1f\n", wires.CAP_LOW)
    high, _ = wires.scale_netlist("C0 a b 1f\n", wires.CAP_HIGH)
    assert float(low.split()[3]) == pytest.approx(0.81e-15)
    assert float(high.split()[3]) == pytest.approx(1.19e-15)


def test_scale_refuses_a_garbled_capacitor():
    with pytest.raises(wires.WireError):
        wires.scale_netlist("C0 a b\n", 1.19)
    with pytest.raises(wires.WireError):
        wires.scale_netlist("C0 a b tenfemto\n", 1.19)


def test_variant_points_drawn_cells_at_scaled_netlists_and_drops_faults():
    config = {
        "include": "signoff/humtrim.limits.toml",
        "library": {"cells": ["a", "b"], "schematic": "spice/{cell}.sp"},
        "cell": [{"name": "a", "schematic": "x.sp"}],
        "bench": [{"name": "read", "deck": "benches/read.sp"}],
        "fault": [{"name": "f", "patch": "p", "fails": "spec:x"}],
    }
    copy = wires.variant_config(config, 1.19, {"a": "build/w/a.spice", "b": "build/w/b.spice"})
    assert "fault" not in copy
    cells = {entry["name"]: entry for entry in copy["cell"]}
    assert cells["a"] == {"name": "a", "schematic": "x.sp", "extracted": "build/w/a.spice"}
    assert cells["b"]["extracted"] == "build/w/b.spice"
    assert config["cell"] == [{"name": "a", "schematic": "x.sp"}]
    again = tomllib.loads(wires.toml_text(copy))
    assert again == copy
