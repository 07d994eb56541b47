"""Shadow-register errors of a readback run: bits that differ from the code file."""

import pathlib
import re
import sys
from typing import NamedTuple

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from romcode import BITS, SIZES  # noqa: E402
from waves import MeasureError  # noqa: E402

LINE = re.compile(r"humtrim_seq shadow t=(\S+)ns done=([01xz]) check_ok=([01xz]) mr=([01xz]) "
                  r"((?:[0-9a-fxz]{4} )*[0-9a-fxz]{4})\s*$", re.I)


class Load(NamedTuple):
    """One line of the sequencer: when PD rose again, its flags, and the 16 or 32 shadow words (None if unknown)."""
    time: float
    done: bool
    check_ok: bool
    margin: bool
    words: list


def read_loads(path):
    """Every line the sequencer wrote when it set PD again.

    The sequencer opens the file when the run starts, so an empty file means that PD never rose again, and a
    missing one that the sequencer never ran.
    """
    path = pathlib.Path(path)
    if not path.exists():
        raise MeasureError(f"{path}: missing, so the sequencer never ran")
    found = []
    for number, line in enumerate(path.read_text().split("\n"), start=1):
        if not line.strip():
            continue
        match = LINE.search(line)
        if not match:
            raise MeasureError(f"{path}:{number}: not a shadow-register line")
        try:
            time = float(match[1])
        except ValueError:
            raise MeasureError(f"{path}:{number}: time '{match[1]}' is not a number") from None
        shown = match[5].split()
        if len(shown) not in SIZES:
            raise MeasureError(f"{path}:{number}: {len(shown)} shadow words, 16 or 32 expected")
        words = [int(word, 16) if re.fullmatch(r"[0-9a-f]{4}", word, re.I) else None for word in shown]
        found.append(Load(time, match[2] == "1", match[3] == "1", match[4] == "1", words))
    return found


def read_shadow(path):
    """(time in ns, done, words) of every line the sequencer wrote when it set PD again."""
    return [(load.time, load.done, load.words) for load in read_loads(path)]


def check_ok(loads):
    """check_ok of the last completed sequence, False if none completed."""
    completed = [load for load in loads if load.done]
    return bool(completed) and completed[-1].check_ok


def errors(shadow, code):
    """Bits of the last completed sequence that differ from the code; all of them if done never rose."""
    completed = [words for _, done, words in shadow if done]
    if not completed:
        return len(code) * BITS
    last = completed[-1]
    if len(last) != len(code):
        raise MeasureError(f"{len(last)} shadow words against a code of {len(code)}")
    return sum(BITS if read is None else bin(read ^ want).count("1") for read, want in zip(last, code))


def table(shadow, code):
    completed = [words for _, done, words in shadow if done]
    last = completed[-1] if completed else [None] * len(code)
    lines = ["word  code  shadow"]
    for word, (want, read) in enumerate(zip(code, last)):
        shown = "----" if read is None else f"{read:04X}"
        lines.append(f"{word:4d}  {want:04X}  {shown}" + "  wrong" * (read != want))
    return "\n".join(lines)
