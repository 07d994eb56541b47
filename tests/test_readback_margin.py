import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import readback_bench  # noqa: E402
from waves import MeasureError  # noqa: E402

RIG = (ROOT / "benches" / "sequencer_rig.sp").read_text()


def test_margin_line_for_the_rig():
    assert readback_bench.margin_text(RIG) == ".param margin=1"


def test_rig_without_the_parameter_is_refused():
    stripped = "\n".join(line for line in RIG.split("\n") if not line.lower().startswith(".param margin"))
    with pytest.raises(MeasureError, match="margin"):
        readback_bench.margin_text(stripped)


def test_rig_that_never_uses_the_parameter_is_refused():
    with pytest.raises(MeasureError, match="margin"):
        readback_bench.margin_text(RIG.replace("{margin*vdd}", "0"))


def test_margin_option_needs_signoff(capsys):
    assert readback_bench.main(["codes/trim.hex", "--margin"]) == 1
    assert "signoff" in capsys.readouterr().err
