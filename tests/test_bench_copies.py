"""Device sets that benches write out by hand must keep the sizes of the blocks they copy."""

import pathlib
import re

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
DEVICE = re.compile(r"^(X\w+)\s.*?(sky130_fd_pr__\w+)\s.*?\bw=(\S+)\s+l=(\S+)", re.I)


def devices(path, subckt=None):
    """name -> (model, w, l) of the transistors in a file, or in one of its subcircuits."""
    found = {}
    inside = subckt is None
    for line in (ROOT / path).read_text().splitlines():
        words = line.split()
        if subckt is not None and words[:2] == [".subckt", subckt]:
            inside = True
        elif subckt is not None and words[:1] == [".ends"]:
            inside = False
        elif inside and (match := DEVICE.match(line)):
            found[match[1].upper()] = (match[2], float(match[3]), float(match[4]))
    if not found:
        raise AssertionError(f"no device found in {path} {subckt or ''}")
    return found


def same(copy, source):
    missing = set(copy) - set(source)
    assert not missing, f"copied devices not in the block: {sorted(missing)}"
    for name, sizes in copy.items():
        assert sizes == source[name], f"{name}: {sizes} in the bench, {source[name]} in the block"


@pytest.mark.parametrize("bench", ["benches/core/array.sp", "benches/core/precharge.sp", "benches/core/array32.sp",
                                   "benches/core/precharge32.sp"])
def test_bitline_load_is_the_sense_inverter(bench):
    same(devices(bench, "bitline_sense"), devices("spice/humtrim_sense_inv.sp", "humtrim_sense_inv"))


def test_column_strobe_load_is_the_sense_bit():
    same(devices("benches/column_parts.sp", "column_strobe_load"), devices("spice/humtrim_sense.sp", "humtrim_sense_bit"))


def test_column_strobe_driver_is_the_sense_stage():
    copy = {name: sizes for name, sizes in devices("benches/column_read.sp").items() if name.startswith("XS")
            and name[2] in "12"}
    assert len(copy) == 4
    same(copy, devices("spice/humtrim_sense.sp", "humtrim_sense"))


def test_a_resized_copy_is_caught(tmp_path):
    source = devices("spice/humtrim_sense_inv.sp", "humtrim_sense_inv")
    resized = dict(source)
    resized["XP"] = (source["XP"][0], source["XP"][1] * 2, source["XP"][2])
    with pytest.raises(AssertionError):
        same(resized, source)
