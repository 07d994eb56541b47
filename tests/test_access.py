import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import access  # noqa: E402
import waves  # noqa: E402

VDD = 1.8
STEP = 10e-12


def write_waves(path, columns):
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in table]
    path.write_text("\n".join(lines) + "\n")
    return path


def edge(time, at, start, end, width=100e-12):
    """A ramp from start to end centred on at."""
    share = np.clip((time - at) / width + 0.5, 0, 1)
    return start + (end - start) * share


def read_run(delays, words, rises=(10e-9, 20e-9, 30e-9), dip=0.1):
    """Clock rises and, after each, every bit moving to its word with the given delay (delays[read][bit])."""
    time = np.arange(0, 40e-9, STEP)
    columns = {"time": time, "v(clk)": np.zeros_like(time), "v(vdd)": np.full_like(time, VDD)}
    for rise in rises:
        columns["v(clk)"] = np.maximum(columns["v(clk)"], edge(time, rise, 0, VDD) - edge(time, rise + 5e-9, 0, VDD))
    columns["vddv"] = VDD - dip * np.exp(-((time - 21e-9) / 1e-9) ** 2)
    for bit in range(16):
        level = np.full_like(time, VDD * ((words[0] >> bit) & 1))
        for read, rise in enumerate(rises):
            old, new = (words[read] >> bit) & 1, (words[read + 1] >> bit) & 1
            if old != new:
                level = level + edge(time, rise + delays[read][bit], 0, VDD * (new - old))
        columns[f"v(d{bit})"] = level
    return columns


def test_crossing_known_answer():
    time = np.linspace(0, 10e-9, 1001)
    ramp = np.clip((time - 2e-9) / 4e-9, 0, 1) * VDD
    assert waves.crossings(time, ramp, VDD / 2, "rise") == pytest.approx([4e-9], abs=1e-13)
    assert waves.crossings(time, ramp, VDD / 2, "fall").size == 0
    falling = VDD - ramp
    assert waves.crossings(time, falling, VDD / 4, "fall") == pytest.approx([5e-9], abs=1e-13)
    assert waves.first_crossing(time, falling, VDD / 4, "rise", 0) is None


def test_access_is_the_slowest_edge_of_the_timed_reads(tmp_path):
    words = [0x5555, 0xAAAA, 0x5555, 0xAAAA]
    delays = [[9e-9] * 16, [2e-9 + 0.1e-9 * bit for bit in range(16)], [3e-9] * 16]
    path = write_waves(tmp_path / "read.txt", read_run(delays, words))
    found = access.access_times(waves.read_wrdata(path), words[1:])
    # the first read is not timed, so its 9 ns stays out
    assert found.max() == pytest.approx(3.5e-9, abs=20e-12)
    assert found.min() == pytest.approx(2.0e-9, abs=20e-12)
    assert found.size == 32


@pytest.mark.parametrize("slow_read", [1, 2])
def test_worst_read_found_in_either_order(tmp_path, slow_read):
    words = [0x5555, 0xAAAA, 0x5555, 0xAAAA]
    delays = [[2e-9] * 16, [2e-9] * 16, [2e-9] * 16]
    delays[slow_read][7] = 6e-9
    path = write_waves(tmp_path / "read.txt", read_run(delays, words))
    assert access.access_times(waves.read_wrdata(path), words[1:]).max() == pytest.approx(6e-9, abs=20e-12)


def test_missing_edge_fails(tmp_path):
    words = [0x5555, 0xAAAA, 0x5555, 0xAAAA]
    delays = [[2e-9] * 16, [2e-9] * 16, [2e-9] * 16]
    delays[2][3] = 30e-9  # past the end of the run
    path = write_waves(tmp_path / "read.txt", read_run(delays, words))
    with pytest.raises(waves.MeasureError, match="D3"):
        access.access_times(waves.read_wrdata(path), words[1:])


def test_wrong_word_fails(tmp_path):
    # the macro puts out 0xAAAA where 0x5555 was due, so every edge goes the other way
    words = [0x5555, 0xAAAA, 0x5555, 0xAAAA]
    delays = [[2e-9] * 16] * 3
    path = write_waves(tmp_path / "read.txt", read_run(delays, words))
    with pytest.raises(waves.MeasureError):
        access.access_times(waves.read_wrdata(path), [0x5555, 0xAAAA, 0x5555])


def test_pattern_that_does_not_toggle_is_refused(tmp_path):
    words = [0x5555, 0xAAAA, 0x5555, 0xAAAA]
    path = write_waves(tmp_path / "read.txt", read_run([[2e-9] * 16] * 3, words))
    with pytest.raises(waves.MeasureError, match="does not change"):
        access.access_times(waves.read_wrdata(path), [0xAAAA, 0xAAAA, 0x5555])


def test_rail_dip_known_answer(tmp_path):
    words = [0x5555, 0xAAAA, 0x5555, 0xAAAA]
    path = write_waves(tmp_path / "read.txt", read_run([[2e-9] * 16] * 3, words, dip=0.123))
    assert access.rail_dip(waves.read_wrdata(path), 10e-9) == pytest.approx(0.123, abs=1e-4)


def test_command_prints_figures(tmp_path, monkeypatch, capsys):
    code = tmp_path / "alternating.hex"
    code.write_text("\n".join(["5555", "AAAA"] * 8) + "\n")
    words = [0x5555, 0xAAAA, 0x5555, 0xAAAA]
    delays = [[2e-9] * 16, [2e-9] * 16, [4e-9] * 16]
    write_waves(tmp_path / "read.txt", read_run(delays, words, dip=0.09))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert access.main(["--code", str(code), "--words", "1", "0", "1"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(printed["access_ns"]) == pytest.approx(4.0, abs=0.02)
    assert float(printed["vddv_dip_mv"]) == pytest.approx(90, abs=0.2)
    assert float(printed["vddv_dip_pct"]) == pytest.approx(5.0, abs=0.02)


@pytest.mark.parametrize("text", [
    "",
    "time v(clk)\n",
    "time v(clk)\n0 0\n1e-9 garbled\n",
    "time v(clk)\n0 0\n1e-9 1 2\n",
    "v(clk) time\n0 0\n",
    "time v(clk)\n0 0\n1e-9 nan\n",
    "time v(clk)\n1e-9 0\n0 1\n",
])
def test_garbled_waveform_file_fails(tmp_path, text):
    path = tmp_path / "read.txt"
    path.write_text(text)
    with pytest.raises(waves.MeasureError):
        waves.read_wrdata(path)


def test_missing_waveform_file_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    code = tmp_path / "alternating.hex"
    code.write_text("\n".join(["5555", "AAAA"] * 8) + "\n")
    assert access.main(["--code", str(code), "--words", "1", "0", "1"]) == 1
    assert "cannot be read" in capsys.readouterr().err
