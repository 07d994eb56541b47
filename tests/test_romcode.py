import pathlib
import re
import shutil
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import romcode  # noqa: E402

CASES = ROOT / "tests" / "cases"


def cells(netlist):
    """{(word, bit): drain net} of an array netlist."""
    found = {}
    for word, bit, drain in re.findall(r"(?m)^Xcell_(\d+)_(\d+) (\S+) ", netlist):
        found[int(word), int(bit)] = drain
    return found


def test_commented_file_reads_in_order():
    assert romcode.read_code(CASES / "commented.hex") == [word * 0x1111 for word in range(16)]


def test_shipped_codes_read():
    for path in (ROOT / "codes").glob("*.hex"):
        assert len(romcode.read_code(path)) == 16
    names = sorted(path.name for path in (ROOT / "codes32").glob("*.hex"))
    assert names == sorted(path.name for path in (ROOT / "codes").glob("*.hex"))
    for name in names:
        assert len(romcode.read_code(ROOT / "codes32" / name)) == 32


def test_complement_is_the_complement_of_trim():
    trim = romcode.read_code(ROOT / "codes" / "trim.hex")
    complement = romcode.read_code(ROOT / "codes" / "trim_complement.hex")
    assert [word ^ 0xFFFF for word in trim] == complement
    assert len(set(trim)) > 8


def test_trim_declares_its_check_word():
    trim, declared = romcode.read_code_file(ROOT / "codes" / "trim.hex")
    assert declared
    assert trim[15] == romcode.crc16(trim[:15]) == 0x33BB


def test_complement_declares_no_check_word():
    # the complement of a CRC is no CRC, and the file exists to read every bit in both states
    _, declared = romcode.read_code_file(ROOT / "codes" / "trim_complement.hex")
    assert not declared


# CRC-16, polynomial 0x1021, initial 0xFFFF, MSB first, no reflection or final XOR

def test_crc_of_bytes_is_the_ccitt_false_check_value():
    assert romcode.crc16(b"123456789", width=8) == 0x29B1


def test_crc_of_words_known_answers():
    # two zero bytes from 0xFFFF give 0x1D0F
    assert romcode.crc16([0x0000]) == 0x1D0F
    # a word is its two bytes, high byte first
    assert romcode.crc16([0x3132, 0x3334, 0x3536, 0x3738]) == romcode.crc16(b"12345678", width=8) == 0xA12B
    assert romcode.crc16([0x3738, 0x3536, 0x3334, 0x3132]) != 0xA12B
    assert romcode.crc16([]) == 0xFFFF


def test_crc_sees_the_failures_an_xor_misses():
    trim = romcode.read_code(ROOT / "codes" / "trim.hex")
    stuck = [word | 0x0004 for word in trim]
    zeros = [0] * 16
    for words in (stuck, zeros):
        assert romcode.crc16(words[:15]) != words[15]


def test_declared_right_check_word_reads():
    words, declared = romcode.read_code_file(CASES / "check_word_right.hex")
    assert declared and words == romcode.read_code(ROOT / "codes" / "trim.hex")


@pytest.mark.parametrize("case, line, reason", [
    ("check_word_wrong.hex", 17, "check word 33BA is wrong, the CRC-16 of words 0 to 14 is 33BB"),
    ("check_word_stale.hex", 17, "the CRC-16 of words 0 to 14 is "),
    ("check_word_misspelt.hex", 1, "not a check-word declaration"),
    ("check_word_no_colon.hex", 1, "not a check-word declaration"),
    ("check_word_late.hex", 4, "before the first word"),
    ("check_word_twice.hex", 2, "a second check-word declaration"),
    ("check_word_inline.hex", 1, "a comment line of its own"),
])
def test_bad_check_word_names_its_line_and_writes_nothing(tmp_path, capsys, case, line, reason):
    code = tmp_path / "sample.hex"
    shutil.copy(CASES / case, code)
    out = tmp_path / "out"
    assert romcode.main([str(code), "--out", str(out)]) == 1
    message = capsys.readouterr().err
    assert f"{code}:{line}: " in message
    assert reason in message
    assert not out.exists()


def test_stale_check_word_gives_the_crc_it_expected():
    words = romcode.read_code(ROOT / "codes" / "trim.hex")
    words[4] ^= 0x0001
    with pytest.raises(romcode.CodeError, match=f"is {romcode.crc16(words[:15]):04X}$"):
        romcode.read_code(CASES / "check_word_stale.hex")


def test_file_without_declaration_reads_any_last_word():
    words, declared = romcode.read_code_file(CASES / "commented.hex")
    assert not declared
    assert words[15] == 0xFFFF != romcode.crc16(words[:15])


@pytest.mark.parametrize("case, line, words", [
    ("short.hex", None, "15 words"),
    ("long.hex", None, "17 words, 16 or 32 needed"),
    ("words31.hex", None, "31 words, 16 or 32 needed"),
    ("long32.hex", 34, "more than 32"),
    ("five_digits.hex", 4, "12345"),
    ("not_hex.hex", 6, "12G4"),
    ("two_on_line.hex", 2, "0000 1111"),
])
def test_bad_code_file_names_its_line_and_writes_nothing(tmp_path, case, line, words):
    code = tmp_path / case.replace("_", "")
    shutil.copy(CASES / case, code)
    out = tmp_path / "out"
    with pytest.raises(romcode.CodeError) as error:
        romcode.generate(code, out)
    message = str(error.value)
    assert words in message
    if line is not None:
        assert f":{line}:" in message
    assert not out.exists() or not any(out.iterdir())


def test_missing_file_fails(tmp_path):
    with pytest.raises(romcode.CodeError, match="cannot be read"):
        romcode.read_code(tmp_path / "absent.hex")


def test_bad_name_refused(tmp_path):
    code = tmp_path / "Trim-A.hex"
    shutil.copy(ROOT / "codes" / "trim.hex", code)
    with pytest.raises(romcode.CodeError, match="name"):
        romcode.generate(code, tmp_path / "out")
    assert not (tmp_path / "out").exists()


def test_command_line_fails_on_bad_file(tmp_path, capsys):
    code = tmp_path / "short.hex"
    shutil.copy(CASES / "short.hex", code)
    assert romcode.main([str(code), "--out", str(tmp_path / "out")]) == 1
    assert "15 words" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_contacts_follow_the_code(tmp_path):
    code = tmp_path / "sample.hex"
    words = [0x0001, 0x8000] + [0xFFFF] * 13 + [0x0000]
    code.write_text("\n".join(f"{word:04X}" for word in words) + "\n")
    array, top = romcode.generate(code, tmp_path)
    found = cells(array.read_text())
    assert len(found) == 256

    # a 0 is contacted to its bitline, a 1 floats
    assert found[0, 0].startswith("open")
    assert found[0, 1] == "BL1"
    assert found[1, 15].startswith("open")
    assert found[1, 0] == "BL0"
    assert all(found[15, bit] == f"BL{bit}" for bit in range(16))
    assert all(found[5, bit].startswith("open") for bit in range(16))

    # each word's cells sit on its own word line
    assert re.search(r"(?m)^Xcell_7_3 \S+ WL7 VSS VSS ", array.read_text())


def test_array_carries_no_wire_loads(tmp_path):
    # LVS of the drawn array refuses ideal capacitors; its wiring comes from the extraction
    array, _ = romcode.generate(ROOT / "codes" / "trim.hex", tmp_path)
    text = array.read_text()
    assert not re.search(r"(?mi)^c", text)
    assert len(re.findall(r"(?m)^Xcell_", text)) == 256


def test_files_say_they_are_generated(tmp_path):
    for path in romcode.generate(ROOT / "codes" / "alternating.hex", tmp_path):
        assert "generated by tools/romcode.py" in path.read_text().split("\n")[0]


def test_top_uses_its_own_array(tmp_path):
    code = tmp_path / "other.hex"
    shutil.copy(ROOT / "codes" / "trim.hex", code)
    _, top = romcode.generate(code, tmp_path)
    text = top.read_text()
    assert ".subckt humtrim_other VDD VSS PD CLK A0 A1 A2 A3 MR D0 " in text
    assert re.search(r"(?m)^Xarray .* humtrim_array_other$", text)
    assert ".include humtrim_array_other.sp" in text


def test_committed_netlists_match_the_generator(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    for code in pathlib.Path("codes").glob("*.hex"):
        for path in romcode.generate(code, tmp_path):
            committed = ROOT / "spice" / "generated" / path.name
            assert committed.read_text() == path.read_text(), f"{committed} is stale"


# 32 words: word w in row w >> 1, bit i in column 2i + (w & 1)

def test_32_word_array_places_each_word_in_its_row_and_column(tmp_path):
    # word w programs bit w mod 16 alone, so each word has exactly one drain contact
    words = [0xFFFF ^ (1 << (word % 16)) for word in range(32)]
    code = tmp_path / "single.hex"
    code.write_text("\n".join(f"{word:04X}" for word in words) + "\n")
    romcode.generate(code, tmp_path / "out")
    netlist = (tmp_path / "out" / "humtrim32_array_single.sp").read_text()
    found = cells(netlist)
    assert len(found) == 16 * 32
    contacted = {place for place, drain in found.items() if drain.startswith("BL")}
    assert contacted == {(word >> 1, 2 * (word % 16) + (word & 1)) for word in range(32)}
    for (row, column), drain in found.items():
        assert drain in (f"BL{column}", f"open_{row}_{column}")


def test_32_word_top_has_a4_and_the_mux(tmp_path):
    romcode.generate(ROOT / "codes32" / "alternating.hex", tmp_path)
    top = (tmp_path / "humtrim32_alternating.sp").read_text()
    assert re.search(r"(?m)^\.subckt humtrim32_alternating VDD VSS PD CLK A0 A1 A2 A3 A4 MR D0 ", top)
    assert re.search(r"(?m)^Xmux SEL0 SEL1 BL0 .* BL31 RBL SB0 .* SB15 RSB VDDV VSS humtrim32_colmux$", top)
    assert re.search(r"(?m)^Xsense SB0 .* SB15 SAE D0 ", top)
    assert not (tmp_path / "humtrim_alternating.sp").exists()


def test_32_word_trim_check_word_covers_words_0_to_30():
    trim, declared = romcode.read_code_file(ROOT / "codes32" / "trim.hex")
    assert declared
    assert trim[31] == romcode.crc16(trim[:31])
    assert trim[31] != romcode.crc16(trim[:15])


def test_32_word_complement_is_the_complement_of_trim():
    trim = romcode.read_code(ROOT / "codes32" / "trim.hex")
    complement, declared = romcode.read_code_file(ROOT / "codes32" / "trim_complement.hex")
    assert [word ^ 0xFFFF for word in trim] == complement
    assert not declared
