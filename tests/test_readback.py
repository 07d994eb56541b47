import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import readback  # noqa: E402
import romcode  # noqa: E402
import waves  # noqa: E402

TRIM = romcode.read_code(ROOT / "codes" / "trim.hex")


def line(time, done, words, check_ok=1, mr=0):
    shown = " ".join(word if isinstance(word, str) else f"{word:04x}" for word in words)
    return f"humtrim_seq shadow t={time}ns done={done} check_ok={check_ok} mr={mr} {shown}\n"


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


def test_flags_are_read_apart(tmp_path):
    path = tmp_path / "shadow.txt"
    path.write_text(line(1500.0, 1, TRIM, check_ok=1, mr=0) + line(3000.0, 1, TRIM, check_ok=0, mr=1))
    first, second = readback.read_loads(path)
    assert (first.time, first.done, first.check_ok, first.margin) == (1500.0, True, True, False)
    assert (second.time, second.done, second.check_ok, second.margin) == (3000.0, True, False, True)
    assert readback.read_shadow(path) == [(1500.0, True, TRIM), (3000.0, True, TRIM)]


def test_check_ok_of_the_last_completed_sequence(tmp_path):
    path = tmp_path / "shadow.txt"
    path.write_text(line(1500.0, 1, TRIM, check_ok=0) + line(3000.0, 1, TRIM, check_ok=1))
    assert readback.check_ok(readback.read_loads(path))
    path.write_text(line(1500.0, 1, TRIM, check_ok=1) + line(3000.0, 1, TRIM, check_ok=0))
    assert not readback.check_ok(readback.read_loads(path))
    path.write_text(line(1500.0, 1, TRIM, check_ok=1) + line(3000.0, 0, TRIM, check_ok=0))
    assert readback.check_ok(readback.read_loads(path))
    path.write_text(line(900.0, 0, TRIM, check_ok=1))
    assert not readback.check_ok(readback.read_loads(path))
    path.write_text("")
    assert not readback.check_ok(readback.read_loads(path))


WORDS_SHOWN = " ".join(f"{word:04x}" for word in TRIM)


@pytest.mark.parametrize("text", [
    "garbage\n",
    "humtrim_seq shadow t=1ns done=1 check_ok=1 mr=0 1234\n",
    "humtrim_seq shadow t=1ns done=1 check_ok=1 mr=0 " + " ".join(["12345"] * 16) + "\n",
    # the line of a sequencer without the check word
    f"humtrim_seq shadow t=1ns done=1 {WORDS_SHOWN}\n",
    f"humtrim_seq shadow t=1ns done=1 mr=0 {WORDS_SHOWN}\n",
    f"humtrim_seq shadow t=1ns done=1 check_ok= mr=0 {WORDS_SHOWN}\n",
    f"humtrim_seq shadow t=1ns done=1 check_ok=2 mr=0 {WORDS_SHOWN}\n",
    f"humtrim_seq shadow t=1ns done=1 check_ok=10 mr=0 {WORDS_SHOWN}\n",
    f"humtrim_seq shadow t=1ns done=1 check=1 mr=0 {WORDS_SHOWN}\n",
    f"humtrim_seq shadow t=1ns done=1 mr=0 check_ok=1 {WORDS_SHOWN}\n",
    f"humtrim_seq shadow t=1ns done=1 check_ok=1 {WORDS_SHOWN}\n",
    f"humtrim_seq shadow t=1.2.3ns done=1 check_ok=1 mr=0 {WORDS_SHOWN}\n",
])
def test_garbled_file_fails(tmp_path, text):
    path = tmp_path / "shadow.txt"
    path.write_text(text)
    with pytest.raises(waves.MeasureError):
        readback.read_shadow(path)


def test_macro_top_drops_its_include(tmp_path):
    import readback_bench
    (tmp_path / "humtrim_sample.sp").write_text(".include humtrim_array_sample.sp\n.subckt humtrim_sample VDD\n.ends\n")
    text = readback_bench.macro_top("sample", tmp_path)
    assert ".include" not in text
    assert ".subckt humtrim_sample VDD" in text


def test_macro_top_missing_fails(tmp_path):
    import readback_bench
    with pytest.raises(waves.MeasureError, match="romcode"):
        readback_bench.macro_top("absent", tmp_path)


@pytest.mark.parametrize("words", [16, 32])
def test_rig_names_the_sequencer_image_once(tmp_path, monkeypatch, words):
    import readback_bench
    images = {16: tmp_path / "humtrim_seq_cosim.vvp", 32: tmp_path / "humtrim_seq32_cosim.vvp"}
    for image in images.values():
        image.write_text("")
    monkeypatch.setattr(readback_bench, "COSIM", images)
    text = readback_bench.rig_text(tmp_path, words)
    assert text.count('"./sequencer.vvp"') == 1
    assert text.count("$ROOT/build/rtl/") == 1
    other = images[48 - words].name
    assert other in text and images[words].name not in text
    assert (tmp_path / "sequencer.vvp").resolve() == images[words]
    assert f".param words={words}" in text


def test_readback_deck_body_follows_the_word_count():
    import readback_bench
    sixteen = readback_bench.body("trim", 16)
    thirty_two = readback_bench.body("trim", 32)
    assert "pd clk a0 a1 a2 a3 mr d0" in sixteen and "humtrim_trim" in sixteen
    assert "pd clk a0 a1 a2 a3 a4 mr d0" in thirty_two and "humtrim32_trim" in thirty_two
    assert "tran 0.1n 1250n" in sixteen and "tran 0.1n 2050n" in thirty_two


def test_rig_without_sequencer_image_fails(tmp_path, monkeypatch):
    import readback_bench
    monkeypatch.setattr(readback_bench, "COSIM", {16: tmp_path / "absent.vvp", 32: tmp_path / "absent32.vvp"})
    with pytest.raises(waves.MeasureError, match="make rtl"):
        readback_bench.rig_text(tmp_path)
