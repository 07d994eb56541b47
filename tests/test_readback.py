import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import readback  # noqa: E402
import romcode  # noqa: E402
import waves  # noqa: E402

TRIM = romcode.read_code(ROOT / "codes" / "trim.hex")


def line(time, done, words):
    shown = " ".join(word if isinstance(word, str) else f"{word:04x}" for word in words)
    return f"humtrim_seq shadow t={time}ns done={done} {shown}\n"


def test_right_readback_has_no_errors(tmp_path):
    path = tmp_path / "shadow.txt"
    path.write_text(line(1500.0, 1, TRIM))
    assert readback.errors(readback.read_shadow(path), TRIM) == 0


def test_each_wrong_bit_counts(tmp_path):
    words = list(TRIM)
    words[0] ^= 0x0001
    words[15] ^= 0x8003
    path = tmp_path / "shadow.txt"
    path.write_text(line(1500.0, 1, words))
    assert readback.errors(readback.read_shadow(path), TRIM) == 4


def test_done_never_rising_counts_every_bit(tmp_path):
    path = tmp_path / "shadow.txt"
    path.write_text("")
    assert readback.errors(readback.read_shadow(path), TRIM) == 256
    path.write_text(line(900.0, 0, TRIM))
    assert readback.errors(readback.read_shadow(path), TRIM) == 256


def test_last_completed_sequence_is_judged(tmp_path):
    wrong = [word ^ 0xFFFF for word in TRIM]
    path = tmp_path / "shadow.txt"
    path.write_text(line(1500.0, 1, wrong) + line(3000.0, 1, TRIM))
    assert readback.errors(readback.read_shadow(path), TRIM) == 0
    path.write_text(line(1500.0, 1, TRIM) + line(3000.0, 1, wrong))
    assert readback.errors(readback.read_shadow(path), TRIM) == 256


def test_unknown_word_counts_all_its_bits(tmp_path):
    words = [f"{word:04x}" for word in TRIM]
    words[3] = "xxxx"
    path = tmp_path / "shadow.txt"
    path.write_text(line(1500.0, 1, words))
    assert readback.errors(readback.read_shadow(path), TRIM) == 16


def test_missing_file_fails(tmp_path):
    with pytest.raises(waves.MeasureError, match="never ran"):
        readback.read_shadow(tmp_path / "absent.txt")


@pytest.mark.parametrize("text", [
    "garbage\n",
    "humtrim_seq shadow t=1ns done=1 1234\n",
    "humtrim_seq shadow t=1ns done=1 " + " ".join(["12345"] * 16) + "\n",
])
def test_garbled_file_fails(tmp_path, text):
    path = tmp_path / "shadow.txt"
    path.write_text(text)
    with pytest.raises(waves.MeasureError):
        readback.read_shadow(path)


def test_command_adds_both_macros(tmp_path, monkeypatch, capsys):
    complement = [word ^ 0xFFFF for word in TRIM]
    (tmp_path / "trim.txt").write_text(line(1500.0, 1, TRIM))
    broken = list(complement)
    broken[7] ^= 0x0100
    (tmp_path / "trim_complement.txt").write_text(line(1500.0, 1, broken))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    arguments = [f"{ROOT}/codes/trim.hex=trim.txt", f"{ROOT}/codes/trim_complement.hex=trim_complement.txt"]
    assert readback.main(arguments) == 0
    printed = capsys.readouterr().out
    assert "errors_trim = 0" in printed
    assert "errors_trim_complement = 1" in printed
    assert printed.strip().endswith("errors = 1")


def test_command_fails_on_missing_shadow(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert readback.main([f"{ROOT}/codes/trim.hex=trim.txt"]) == 1
    assert "errors =" not in capsys.readouterr().out
