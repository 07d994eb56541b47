import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import screen_bench  # noqa: E402
from waves import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases"
TRIALS = (CASES / "screen_trials.log").read_text()
VDD = 1.8


def synthetic(threshold, vdd=VDD, modes=(0.0, VDD), steps=screen_bench.STEPS):
    """Trial lines of a bisection against a sharp threshold in log10(R), for each MR level."""
    lines = []
    for mode, limit in zip(modes, threshold):
        low, high = screen_bench.LOW, screen_bench.HIGH
        points = [low, high]
        for _ in range(steps):
            middle = (low + high) / 2
            points.append(middle)
            if middle >= limit:
                high = middle
            else:
                low = middle
        for point in points:
            d1 = vdd if point >= limit else 0.0
            lines.append(f"trial mr={mode:g} log_r={point:.6g} strobe=5.2e-09 close=5.9e-09 d0=0.0001 d1={d1:g}")
    return "\n".join(lines) + "\n"


def test_recorded_run():
    found = screen_bench.figures(TRIALS, VDD)
    assert found["r_fail_normal_kohm"] == pytest.approx(10 ** 5.12696 / 1e3, rel=1e-4)
    assert found["r_fail_margin_kohm"] == pytest.approx(10 ** 4.89844 / 1e3, rel=1e-4)


@pytest.mark.parametrize("normal, margin", [(5.3, 4.6), (4.6, 5.3)])
def test_known_thresholds_in_both_orders(normal, margin):
    found = screen_bench.figures(synthetic((normal, margin)), VDD)
    resolution = (screen_bench.HIGH - screen_bench.LOW) / 2 ** screen_bench.STEPS
    assert 0 <= math.log10(found["r_fail_normal_kohm"] * 1e3) - normal <= resolution
    assert 0 <= math.log10(found["r_fail_margin_kohm"] * 1e3) - margin <= resolution


def test_factor_two_is_resolved():
    low = screen_bench.figures(synthetic((5.0, 4.7)), VDD)
    high = screen_bench.figures(synthetic((5.0 + math.log10(2), 4.7)), VDD)
    assert high["r_fail_normal_kohm"] / low["r_fail_normal_kohm"] == pytest.approx(2, rel=0.03)


def test_low_end_already_wrong():
    text = TRIALS.replace("trial mr=0 log_r=3 strobe=5.2852E-09 close=5.87854E-09 d0=7.5809E-05 d1=7.28911E-05",
                          "trial mr=0 log_r=3 strobe=5.2852E-09 close=5.87854E-09 d0=7.5809E-05 d1=1.8")
    with pytest.raises(MeasureError, match="low end"):
        screen_bench.figures(text, VDD)


def test_high_end_still_right():
    text = TRIALS.replace("log_r=6 strobe=5.24312E-09 close=5.88958E-09 d0=-0.00018506 d1=1.79998",
                          "log_r=6 strobe=5.24312E-09 close=5.88958E-09 d0=-0.00018506 d1=0.0001")
    with pytest.raises(MeasureError, match="high end"):
        screen_bench.figures(text, VDD)


def test_undecided_output():
    text = TRIALS.replace("d1=-9.40327E-05", "d1=0.9")
    with pytest.raises(MeasureError, match="undecided"):
        screen_bench.figures(text, VDD)


def test_failed_read_of_the_good_bit():
    text = TRIALS.replace("d0=0.00025805", "d0=1.8")
    with pytest.raises(MeasureError, match="D0"):
        screen_bench.figures(text, VDD)


def test_strobe_order():
    text = TRIALS.replace("strobe=5.28103E-09 close=5.88132E-09", "strobe=5.88132E-09 close=5.28103E-09")
    with pytest.raises(MeasureError, match="SAE"):
        screen_bench.figures(text, VDD)


def test_outcome_that_does_not_match_the_steps():
    text = TRIALS.replace("log_r=5.0625 strobe=5.28026E-09 close=5.88296E-09 d0=0.000155864 d1=-9.40327E-05",
                          "log_r=5.0625 strobe=5.28026E-09 close=5.88296E-09 d0=0.000155864 d1=1.8")
    with pytest.raises(MeasureError, match="visited"):
        screen_bench.figures(text, VDD)


def test_missing_trial():
    lines = TRIALS.strip().split("\n")
    with pytest.raises(MeasureError, match="trials"):
        screen_bench.figures("\n".join(lines[:5] + lines[6:]), VDD)


def test_missing_mode():
    lines = TRIALS.strip().split("\n")
    with pytest.raises(MeasureError, match="MR"):
        screen_bench.figures("\n".join(lines[:11]), VDD)


def test_modes_in_the_wrong_order():
    lines = TRIALS.strip().split("\n")
    with pytest.raises(MeasureError, match="MR"):
        screen_bench.figures("\n".join(lines[11:] + lines[:11]), VDD)


def test_garbled_line():
    with pytest.raises(MeasureError, match="garbled"):
        screen_bench.figures(TRIALS.replace("d1=1.8\n", "d1=\n", 1), VDD)


def test_not_a_number():
    with pytest.raises(MeasureError, match="not a number"):
        screen_bench.figures(TRIALS.replace("d1=1.8\n", "d1=nope\n", 1), VDD)


def test_empty_log():
    with pytest.raises(MeasureError):
        screen_bench.figures("", VDD)


def block(text, start, end):
    return text[text.index(start):text.index(end, text.index(start))]


@pytest.mark.parametrize("words, deck", [(16, "column.sp"), (32, "column32.sp")])
def test_screen_circuit_is_the_column_bench(words, deck):
    column = (ROOT / "benches" / deck).read_text()
    read = (ROOT / "benches" / "column_read.sp").read_text()
    screen = screen_bench.select_size(screen_bench.TEMPLATE.read_text(), words)
    assert block(screen, "Xctrl", "* weak 0 on bit 1") == block(column, "Xctrl", ".include column_read.sp")
    start = "* wire between the control and the precharge row"
    assert block(screen, start, "* strobe line") == block(read, start, "* strobe line")
    assert ".include column_parts.sp" in column
    assert ".include @root@/benches/column_parts.sp" in screen


@pytest.mark.parametrize("words, flaw", [(16, "Rflaw bl1 flaw"), (32, "Rflaw col3 flaw")])
def test_template_fills(words, flaw):
    fields = {"header": "h.spice", "netlist": "n.spice", "root": ".", "vdd": 1.8, "half": 0.9, "low": 3.0,
              "high": 6.0, "trials": 11, "words": words}
    text = screen_bench.fill_deck(screen_bench.TEMPLATE.read_text(), fields)
    assert "@" not in text.replace("alter @vmargin[dc]", "")
    assert "repeat 11" in text and "foreach mode 0 1.8" in text
    assert text.count("Rflaw ") == 1 and flaw in text
    assert ".if" not in text and ".endif" not in text
