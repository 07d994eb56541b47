import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import logic_bench  # noqa: E402

CASES = ROOT / "tests" / "cases"
TRIM = ROOT / "codes" / "trim.hex"

BENCH_OUTPUT = """FAIL at 1975.000 ns: first wake: shadow word 0 reads 1456, code 8a5c
FAIL at 2025.000 ns: first wake: shadow word 1 reads 8a5c, code 3e71
humtrim_seq_tb: codes/trim.hex, 10 sequences completed, 5 stopped by wake, 1 by reset
checks = 3031
failures = 2
tb/humtrim_seq_tb.sv:391: $finish called at 36025000 (1ps)
"""


def figures(text):
    return dict(re.findall(r"(?m)^(\w+) = (\d+)$", text))


# counts from a testbench's output

def test_counts_known_answer():
    assert logic_bench.read_counts(BENCH_OUTPUT, ("failures", "checks")) == {"failures": 2, "checks": 3031}
    swapped = BENCH_OUTPUT.replace("checks = 3031", "checks = 2").replace("failures = 2", "failures = 3031")
    assert logic_bench.read_counts(swapped, ("failures", "checks")) == {"failures": 3031, "checks": 2}


def test_missing_count_fails():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.read_counts(BENCH_OUTPUT.replace("failures = 2\n", ""), ("failures", "checks"))
    with pytest.raises(logic_bench.BenchError):
        logic_bench.read_counts("", ("x_outputs", "samples"))


@pytest.mark.parametrize("garbled", ["failures = x", "failures = -1", "failures = 2.0", "failures = 2 of 9",
                                     "failures =", "failures = 2\nfailures = 2"])
def test_garbled_count_fails(garbled):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.read_counts(BENCH_OUTPUT.replace("failures = 2", garbled), ("failures", "checks"))


# whole runs in Icarus

def test_clean_sequencer_passes(tmp_path, capsys):
    assert logic_bench.main([str(TRIM), "--out", str(tmp_path)]) == 0
    found = figures(capsys.readouterr().out)
    assert found["failures"] == "0"
    assert found["x_outputs"] == "0"
    assert int(found["checks"]) > 1000


def test_every_code_file_is_run_and_summed(tmp_path, capsys):
    codes = sorted((ROOT / "codes").glob("*.hex"))
    assert len(codes) > 1
    alone = 0
    for code in codes:
        assert logic_bench.main([str(code), "--out", str(tmp_path / code.stem)]) == 0
        alone += int(figures(capsys.readouterr().out)["checks"])
    assert logic_bench.main(["--out", str(tmp_path / "all")]) == 0
    found = figures(capsys.readouterr().out)
    assert {f"failures_{path.stem}" for path in codes} <= set(found)
    assert int(found["checks"]) == alone


def test_unreset_shadow_counts_every_shadow_bit(tmp_path, capsys):
    source = (ROOT / "rtl" / "humtrim_seq.sv").read_text()
    assert source.count("shadow <= '0;") == 1
    variant = tmp_path / "humtrim_seq.sv"
    variant.write_text(source.replace("shadow <= '0;", "shadow <= shadow;"))
    assert logic_bench.main([str(TRIM), "--sequencer", str(variant), "--out", str(tmp_path / "run")]) == 0
    found = figures(capsys.readouterr().out)
    assert found["x_outputs"] == "256"
    assert int(found["failures"]) > 0


@pytest.mark.parametrize("code", [CASES / "short.hex", CASES / "not_hex.hex", CASES / "no_such_code.hex"])
def test_bad_code_file_fails_with_no_figures(code, tmp_path, capsys):
    assert logic_bench.main([str(TRIM), str(code), "--out", str(tmp_path)]) != 0
    assert figures(capsys.readouterr().out) == {}


def test_sequencer_that_does_not_compile_fails(tmp_path, capsys):
    variant = tmp_path / "humtrim_seq.sv"
    variant.write_text((ROOT / "rtl" / "humtrim_seq.sv").read_text().replace("endmodule", ""))
    assert logic_bench.main([str(TRIM), "--sequencer", str(variant), "--out", str(tmp_path / "run")]) != 0
    assert figures(capsys.readouterr().out) == {}


def test_check_word_held_high_fails(tmp_path, capsys):
    source = (ROOT / "rtl" / "humtrim_seq.sv").read_text()
    assert source.count("check_ok <= d == crc;") == 1
    variant = tmp_path / "humtrim_seq.sv"
    variant.write_text(source.replace("check_ok <= d == crc;", "check_ok <= 1'b1;"))
    assert logic_bench.main([str(TRIM), "--sequencer", str(variant), "--out", str(tmp_path / "run")]) == 0
    assert int(figures(capsys.readouterr().out)["failures"]) > 0
    # each output fault has a run of its own, and each one sees the stuck check
    for fault in ("flip", "stuck", "zeros"):
        log = (tmp_path / "run" / "trim" / f"bench_{fault}.log").read_text()
        assert f"outputs faulted ({fault})" in log
        assert int(figures(log)["failures"]) > 0


def test_mr_moving_while_powered_fails(tmp_path, capsys):
    source = (ROOT / "rtl" / "humtrim_seq.sv").read_text()
    held = "            if (!running)\n                mr <= margin_sync;"
    assert source.count(held) == 1
    variant = tmp_path / "humtrim_seq.sv"
    variant.write_text(source.replace(held, "            mr <= margin_sync;"))
    assert logic_bench.main([str(TRIM), "--sequencer", str(variant), "--out", str(tmp_path / "run")]) == 0
    assert int(figures(capsys.readouterr().out)["failures"]) > 0


def test_missing_kit_fails_with_no_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "no_kit"))
    assert logic_bench.main([str(TRIM), "--out", str(tmp_path / "run")]) != 0
    assert figures(capsys.readouterr().out) == {}


# the 32-word sequencer

TRIM32 = ROOT / "codes32" / "trim.hex"


def test_clean_32_word_sequencer_passes(tmp_path, capsys):
    assert logic_bench.main(["--words", "32", str(TRIM32), "--out", str(tmp_path)]) == 0
    found = figures(capsys.readouterr().out)
    assert found["failures"] == "0"
    assert found["x_outputs"] == "0"
    assert int(found["checks"]) > 2000
    compile_log = (tmp_path / "trim" / "bench_compile.log").read_text()
    assert "humtrim_seq_tb.WORDS=32" in compile_log


def test_32_words_run_every_file_of_codes32(tmp_path, capsys):
    assert logic_bench.main(["--words", "32", "--out", str(tmp_path)]) == 0
    found = figures(capsys.readouterr().out)
    names = {path.stem for path in (ROOT / "codes32").glob("*.hex")}
    assert {name.removeprefix("failures_") for name in found if name.startswith("failures_")} == names
    assert found["failures"] == "0"


@pytest.mark.parametrize("words, code", [("32", TRIM), ("16", ROOT / "codes32" / "trim.hex")])
def test_code_of_the_other_size_fails_with_no_figures(words, code, tmp_path, capsys):
    assert logic_bench.main(["--words", words, str(code), "--out", str(tmp_path)]) != 0
    assert figures(capsys.readouterr().out) == {}


def test_empty_code_folder_fails_with_no_figures(tmp_path, capsys):
    (tmp_path / "codes").mkdir()
    assert logic_bench.main(["--words", "32", "--codes", str(tmp_path / "codes"), "--out", str(tmp_path)]) != 0
    assert figures(capsys.readouterr().out) == {}


def test_check_word_taken_at_word_15_fails_at_32_words(tmp_path, capsys):
    source = (ROOT / "rtl" / "humtrim_seq.sv").read_text()
    last = "if (take_word == ADDRESS_BITS'(WORDS - 1))"
    assert source.count(last) == 1
    variant = tmp_path / "humtrim_seq.sv"
    variant.write_text(source.replace(last, "if (take_word == ADDRESS_BITS'(15))"))
    arguments = [str(TRIM32), "--sequencer", str(variant)]
    assert logic_bench.main(["--words", "32", *arguments, "--out", str(tmp_path / "run32")]) == 0
    assert int(figures(capsys.readouterr().out)["failures"]) > 0
    # the same edit is no change at 16 words
    assert logic_bench.main([str(TRIM), "--sequencer", str(variant), "--out", str(tmp_path / "run16")]) == 0
    assert figures(capsys.readouterr().out)["failures"] == "0"


def test_unreset_shadow_counts_all_512_bits(tmp_path, capsys):
    source = (ROOT / "rtl" / "humtrim_seq.sv").read_text()
    variant = tmp_path / "humtrim_seq.sv"
    variant.write_text(source.replace("shadow <= '0;", "shadow <= shadow;"))
    assert logic_bench.main(["--words", "32", str(TRIM32), "--sequencer", str(variant),
                             "--out", str(tmp_path / "run")]) == 0
    assert figures(capsys.readouterr().out)["x_outputs"] == "512"
