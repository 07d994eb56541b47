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
TAU = 50e-9
# a rail charging with time constant tau enters the 5% band after tau ln 20
SETTLE = TAU * np.log(20)
BAND_SHARE = 0.05


def charge(time, start=RELEASE, tau=TAU):
    """A rail charging from 0 V towards VDD from start."""
    return VDD * (1 - np.exp(-np.clip(time - start, 0, None) / tau))


def pulse(time, at, height, width=10e-9):
    """A current drawn from VDD (negative through the source), a triangle of the given peak."""
    return -height * np.clip(1 - np.abs(time - at) / width, 0, None)


def wake_run(pins, delays, rises=16, release=RELEASE, rail=None, current=None):
    """PD released, then clock rises every 50 ns, each read putting pins[k] on D after delays[k].

    The rail charges with TAU from the release and draws one 2 mA pulse 20 ns after it, unless given.
    """
    time = np.arange(0, 1600e-9, 50e-12)
    columns = {"time": time, "v(vdd)": np.full_like(time, VDD)}
    columns["v(pd)"] = VDD - edge(time, release, 0, VDD) if release else np.full_like(time, VDD)
    columns["v(xdut.vddv)"] = charge(time, release or RELEASE) if rail is None else rail(time)
    columns["i(vmacro)"] = pulse(time, (release or RELEASE) + 20e-9, 2e-3) if current is None else current(time)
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
        "humtrim_seq shadow t=1500.0ns done=1 check_ok=1 mr=0 " + " ".join(f"{word:04x}" for word in TRIM) + "\n")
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


def test_known_rail_figures():
    settle, peak, margin = wake.rail(wake_run(TRIM, [3e-9] * 16), 16)
    assert settle == pytest.approx(SETTLE, abs=0.1e-9)
    assert peak == pytest.approx(2e-3, rel=1e-3)
    assert margin == pytest.approx(FIRST - RELEASE - SETTLE, abs=0.1e-9)


def test_slower_rail_settles_twice_as_late():
    settle, _, margin = wake.rail(wake_run(TRIM, [3e-9] * 16, rail=lambda time: charge(time, tau=2 * TAU)), 16)
    assert settle == pytest.approx(2 * SETTLE, abs=0.1e-9)
    assert margin == pytest.approx(FIRST - RELEASE - 2 * SETTLE, abs=0.1e-9)


def test_rail_after_the_first_clock_gives_a_negative_margin():
    late = lambda time: charge(time, tau=(FIRST - RELEASE + 50e-9) / np.log(20))
    settle, _, margin = wake.rail(wake_run(TRIM, [3e-9] * 16, rail=late), 16)
    assert settle == pytest.approx(FIRST - RELEASE + 50e-9, abs=0.1e-9)
    assert margin == pytest.approx(-50e-9, abs=0.1e-9)


@pytest.mark.parametrize("depths", [(0.2, 0.08), (0.08, 0.2)])
def test_last_entry_into_the_band_counts(depths):
    """Two dips out of the band during the wait: the rail settles when it is back from the later one."""
    def rail(time):
        level = charge(time, tau=20e-9)
        for at, depth in zip((500e-9, 600e-9), depths):
            level = level - VDD * depth * np.clip(1 - np.abs(time - at) / 20e-9, 0, None)
        return level
    settle, _, _ = wake.rail(wake_run(TRIM, [3e-9] * 16, rail=rail), 16)
    # the later dip is out of the band while depth (1 - |t - 600 ns| / 20 ns) > 0.05
    leaves = 20e-9 * (1 - BAND_SHARE / depths[1])
    assert settle == pytest.approx(600e-9 + leaves - RELEASE, abs=0.1e-9)


def test_read_dips_and_power_down_leave_the_settling_time():
    """Reads dip the rail and PD drains it at the end; neither is settling."""
    def rail(time):
        level = charge(time) - VDD * 0.08 * np.clip(1 - np.abs(time - (FIRST + 5e-9)) / 3e-9, 0, None)
        return np.where(time > 1500e-9, 0.5 * VDD, level)
    settle, _, _ = wake.rail(wake_run(TRIM, [3e-9] * 16, rail=rail), 16)
    assert settle == pytest.approx(SETTLE, abs=0.1e-9)


def test_rail_overshoot_counts_as_outside():
    overshoot = lambda time: charge(time, tau=20e-9) + VDD * 0.1 * np.clip(1 - np.abs(time - 600e-9) / 20e-9, 0, None)
    settle, _, _ = wake.rail(wake_run(TRIM, [3e-9] * 16, rail=overshoot), 16)
    assert settle == pytest.approx(600e-9 + 10e-9 - RELEASE, abs=0.1e-9)


def test_rail_timed_from_the_fall_of_pd():
    """A PD that rises before it falls: the rail is timed from the fall."""
    run = wake_run(TRIM, [3e-9] * 16)
    time = run["time"]
    run["v(pd)"] = edge(time, 100e-9, 0, VDD) - edge(time, RELEASE, 0, VDD)
    settle, _, _ = wake.rail(run, 16)
    assert settle == pytest.approx(SETTLE, abs=0.1e-9)


@pytest.mark.parametrize("heights", [(3e-3, 1e-3), (1e-3, 3e-3)])
def test_highest_inrush_peak_is_taken(heights):
    current = lambda time: pulse(time, RELEASE + 20e-9, heights[0]) + pulse(time, RELEASE + 200e-9, heights[1])
    _, peak, _ = wake.rail(wake_run(TRIM, [3e-9] * 16, current=current), 16)
    assert peak == pytest.approx(3e-3, rel=1e-3)


def test_inrush_before_the_release_is_left_out():
    current = lambda time: pulse(time, 100e-9, 5e-3) + pulse(time, RELEASE + 20e-9, 2e-3)
    _, peak, _ = wake.rail(wake_run(TRIM, [3e-9] * 16, current=current), 16)
    assert peak == pytest.approx(2e-3, rel=1e-3)


def test_current_into_the_source_fails():
    """ngspice gives the current drawn from a source as negative, so a positive pulse alone is a swapped sign."""
    current = lambda time: -pulse(time, RELEASE + 20e-9, 2e-3)
    with pytest.raises(waves.MeasureError, match="no current"):
        wake.rail(wake_run(TRIM, [3e-9] * 16, current=current), 16)


def test_rail_that_never_settles_fails():
    """A rail that charges to 90% of VDD stays outside the band."""
    with pytest.raises(waves.MeasureError, match="never settles"):
        wake.rail(wake_run(TRIM, [3e-9] * 16, rail=lambda time: 0.9 * charge(time)), 16)


def test_rail_charged_before_the_release_fails():
    with pytest.raises(waves.MeasureError, match="already within"):
        wake.rail(wake_run(TRIM, [3e-9] * 16, rail=lambda time: np.full_like(time, VDD)), 16)


@pytest.mark.parametrize("name", ["v(xdut.vddv)", "i(vmacro)"])
def test_missing_rail_vector_fails(name):
    run = wake_run(TRIM, [3e-9] * 16)
    del run[name]
    with pytest.raises(waves.MeasureError, match="no vector"):
        wake.rail(run, 16)


def test_command_prints_rail_figures(tmp_path, monkeypatch, capsys):
    write_waves(tmp_path / "wake.txt", wake_run(TRIM, [4e-9] * 16))
    (tmp_path / "shadow.txt").write_text(
        "humtrim_seq shadow t=1500.0ns done=1 check_ok=1 mr=0 " + " ".join(f"{word:04x}" for word in TRIM) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert wake.main(["--code", str(ROOT / "codes" / "trim.hex")]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(printed["rail_settle_ns"]) == pytest.approx(SETTLE * 1e9, abs=0.1)
    assert float(printed["inrush_ma"]) == pytest.approx(2.0, rel=1e-3)
    assert float(printed["wait_margin_ns"]) == pytest.approx((FIRST - RELEASE - SETTLE) * 1e9, abs=0.1)


def test_command_fails_on_a_garbled_rail(tmp_path, monkeypatch, capsys):
    path = write_waves(tmp_path / "wake.txt", wake_run(TRIM, [4e-9] * 16))
    lines = path.read_text().split("\n")
    names = lines[0].split()
    row = lines[5000].split()
    row[names.index("v(xdut.vddv)")] = "1.7x"
    lines[5000] = " ".join(row)
    path.write_text("\n".join(lines))
    (tmp_path / "shadow.txt").write_text(
        "humtrim_seq shadow t=1500.0ns done=1 check_ok=1 mr=0 " + " ".join(f"{word:04x}" for word in TRIM) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert wake.main(["--code", str(ROOT / "codes" / "trim.hex")]) == 1
    assert "rail_settle_ns" not in capsys.readouterr().out
