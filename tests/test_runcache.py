import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tools"))
import runcache  # noqa: E402


def bench_folder(root, bench, header_value="1.62"):
    """A run folder as signoff gives a bench: its own titled header, included by path."""
    folder = root / bench
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text(f"* the header of bench {bench}\n.param vdd={header_value}\n.temp -40\n")
    return folder


def deck(folder, title="a read"):
    return f"* {title}\n.include {folder / 'header.spice'}\nV1 vdd 0 {{vdd}}\n\n.end\n"


def test_same_circuit_in_two_benches_has_one_key(tmp_path):
    wake = bench_folder(tmp_path, "wake")
    readback = bench_folder(tmp_path, "readback")
    assert runcache.key(deck(wake, "wake"), wake) == runcache.key(deck(readback, "readback"), readback)


def test_included_content_changes_the_key(tmp_path):
    low = bench_folder(tmp_path, "low", "1.62")
    high = bench_folder(tmp_path, "high", "1.98")
    assert runcache.key(deck(low), low) != runcache.key(deck(high), high)


def test_deck_line_changes_the_key(tmp_path):
    folder = bench_folder(tmp_path, "wake")
    assert runcache.key(deck(folder), folder) != runcache.key(deck(folder).replace("V1", "V2"), folder)


def test_binary_changes_the_key(tmp_path):
    folder = bench_folder(tmp_path, "wake")
    image = tmp_path / "sequencer.vvp"
    image.write_bytes(b"one")
    first = runcache.key(deck(folder), folder, [image])
    image.write_bytes(b"two")
    assert runcache.key(deck(folder), folder, [image]) != first


def test_missing_include_fails(tmp_path):
    folder = tmp_path / "bare"
    folder.mkdir()
    with pytest.raises(runcache.RunError, match="missing"):
        runcache.key(deck(folder), folder)


def test_missing_binary_fails(tmp_path):
    folder = bench_folder(tmp_path, "wake")
    with pytest.raises(runcache.RunError, match="missing"):
        runcache.key(deck(folder), folder, [tmp_path / "sequencer.vvp"])


def writer(calls):
    def run(folder):
        calls.append(folder)
        (folder / "shadow.txt").write_text(f"shadow from {folder.name}\n")
        return "log\n"
    return run


def test_second_bench_takes_the_first_run(tmp_path):
    cache = tmp_path / "cache"
    calls = []
    wake = bench_folder(tmp_path, "wake")
    readback = bench_folder(tmp_path, "readback")
    runcache.simulate(deck(wake), wake / "trim", ["shadow.txt"], run=writer(calls), cache=cache)
    runcache.simulate(deck(readback), readback / "trim", ["shadow.txt"], run=writer(calls), cache=cache)
    assert calls == [wake / "trim"]
    assert (readback / "trim" / "shadow.txt").read_text() == "shadow from trim\n"
    assert str(wake / "trim") in (readback / "trim" / "cached_run.txt").read_text()


def test_other_circuit_runs_again(tmp_path):
    cache = tmp_path / "cache"
    calls = []
    low = bench_folder(tmp_path, "low", "1.62")
    high = bench_folder(tmp_path, "high", "1.98")
    runcache.simulate(deck(low), low / "trim", ["shadow.txt"], run=writer(calls), cache=cache)
    runcache.simulate(deck(high), high / "trim", ["shadow.txt"], run=writer(calls), cache=cache)
    assert calls == [low / "trim", high / "trim"]


def test_run_without_its_output_fails_and_is_not_kept(tmp_path):
    cache = tmp_path / "cache"
    folder = bench_folder(tmp_path, "wake")
    with pytest.raises(runcache.RunError, match="shadow.txt"):
        runcache.simulate(deck(folder), folder / "trim", ["shadow.txt"], run=lambda run_folder: "log\n", cache=cache)
    calls = []
    runcache.simulate(deck(folder), folder / "again", ["shadow.txt"], run=writer(calls), cache=cache)
    assert calls == [folder / "again"]


def test_stale_output_is_not_taken_for_a_new_one(tmp_path):
    cache = tmp_path / "cache"
    folder = bench_folder(tmp_path, "wake")
    (folder / "trim").mkdir()
    (folder / "trim" / "shadow.txt").write_text("from an earlier run\n")
    with pytest.raises(runcache.RunError, match="shadow.txt"):
        runcache.simulate(deck(folder), folder / "trim", ["shadow.txt"], run=lambda run_folder: "log\n", cache=cache)


def test_simulator_settings_count(tmp_path, monkeypatch):
    folder = bench_folder(tmp_path, "wake")
    keys = []
    for line in ["set ngbehavior=hsa", "set ngbehavior=ps"]:
        init = tmp_path / line.split("=")[1]
        init.mkdir()
        (init / ".spiceinit").write_text(line + "\n")
        monkeypatch.setenv("SPICE_USERINIT_DIR", str(init))
        keys.append(runcache.key(deck(folder) + runcache.settings(), folder))
    assert keys[0] != keys[1]
