import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import readback  # noqa: E402
import romcode  # noqa: E402
import wake  # noqa: E402
import waves  # noqa: E402
from test_access import edge, write_waves  # noqa: E402

VDD = 1.8
TRIM = romcode.read_code(ROOT / "codes" / "trim.hex")
RELEASE = 300e-9
FIRST = 700e-9


def wake_run(pins, delays, rises=16, release=RELEASE):
    """PD released, then clock rises every 50 ns, each read putting pins[k] on D after delays[k]."""
    time = np.arange(0, 1600e-9, 50e-12)
    columns = {"time": time, "v(vdd)": np.full_like(time, VDD)}
    columns["v(pd)"] = VDD - edge(time, release, 0, VDD) if release else np.full_like(time, VDD)
    clock = np.zeros_like(time)
    for read in range(rises):
        start = FIRST + 50e-9 * read
        clock = clock + edge(time, start, 0, VDD) - edge(time, start + 25e-9, 0, VDD)
    columns["v(clk)"] = clock
    for bit in range(16):
        level = np.zeros_like(time)
        before = 0
        for read in range(rises):
            now = (pins[read] >> bit) & 1
            if now != before:
                level = level + edge(time, FIRST + 50e-9 * read + delays[read], 0, VDD * (now - before))
            before = now
        columns[f"v(d{bit})"] = level
    return columns


def shadow(words, done=1):
    return [(1500.0, bool(done), list(words))]


def test_known_wake_time():
    seconds, wrong, first_clock = wake.wake(wake_run(TRIM, [3e-9] * 16), shadow(TRIM), TRIM)
    assert seconds == pytest.approx(FIRST + 3e-9 - RELEASE, abs=0.1e-9)
    assert wrong == 0
    assert first_clock == pytest.approx(FIRST - RELEASE, abs=0.1e-9)



@pytest.mark.parametrize("bad, first", [(0, 1), (3, 4)])
def test_wrong_word_moves_the_start(bad, first):
    pins = list(TRIM)
    pins[bad] ^= 0x0010
    seconds, wrong, _ = wake.wake(wake_run(pins, [3e-9] * 16), shadow(TRIM), TRIM)
    assert seconds == pytest.approx(FIRST + 50e-9 * first + 3e-9 - RELEASE, abs=0.1e-9)
    assert wrong == 1


def test_slow_first_word_counts():
    delays = [20e-9] + [3e-9] * 15
    seconds, _, _ = wake.wake(wake_run(TRIM, delays), shadow(TRIM), TRIM)
    assert seconds == pytest.approx(FIRST + 20e-9 - RELEASE, abs=0.1e-9)


def test_wrong_shadow_word_counts_as_wrong():
    taken = list(TRIM)
    taken[2] ^= 0x8000
    seconds, wrong, _ = wake.wake(wake_run(TRIM, [3e-9] * 16), shadow(taken), TRIM)
    assert wrong == 1
    assert seconds == pytest.approx(FIRST + 150e-9 + 3e-9 - RELEASE, abs=0.1e-9)


def test_last_word_wrong_fails():
    pins = list(TRIM)
    pins[15] ^= 0x0001
    with pytest.raises(waves.MeasureError, match="last word"):
        wake.wake(wake_run(pins, [3e-9] * 16), shadow(TRIM), TRIM)


def test_done_never_raised_fails():
    with pytest.raises(waves.MeasureError, match="done"):
        wake.wake(wake_run(TRIM, [3e-9] * 16), shadow(TRIM, done=0), TRIM)


def test_missing_reads_fail():
    with pytest.raises(waves.MeasureError, match="15 clock rises"):
        wake.wake(wake_run(TRIM, [3e-9] * 16, rises=15), shadow(TRIM), TRIM)


def test_no_release_fails():
    with pytest.raises(waves.MeasureError, match="never released"):
        wake.wake(wake_run(TRIM, [3e-9] * 16, release=None), shadow(TRIM), TRIM)


def test_command_reads_its_files(tmp_path, monkeypatch, capsys):
    write_waves(tmp_path / "wake.txt", wake_run(TRIM, [4e-9] * 16))
    (tmp_path / "shadow.txt").write_text(
        "humtrim_seq shadow t=1500.0ns done=1 " + " ".join(f"{word:04x}" for word in TRIM) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert wake.main(["--code", str(ROOT / "codes" / "trim.hex")]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(printed["wake_ns"]) == pytest.approx((FIRST + 4e-9 - RELEASE) * 1e9, abs=0.1)
    assert float(printed["first_clock_ns"]) == pytest.approx((FIRST - RELEASE) * 1e9, abs=0.1)
    assert printed["wrong_words"] == "0"


def test_command_fails_without_shadow(tmp_path, monkeypatch, capsys):
    write_waves(tmp_path / "wake.txt", wake_run(TRIM, [4e-9] * 16))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert wake.main(["--code", str(ROOT / "codes" / "trim.hex")]) == 1
    assert "wake_ns" not in capsys.readouterr().out
