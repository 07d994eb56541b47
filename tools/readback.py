#!/usr/bin/env python3
"""Shadow-register errors of a readback run: bits that differ from the code file."""

import argparse
import os
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from romcode import WORDS, BITS, CodeError, read_code  # noqa: E402
from waves import MeasureError  # noqa: E402

LINE = re.compile(r"humtrim_seq shadow t=(\S+)ns done=([01xz]) ((?:[0-9a-fxz]{4} ){15}[0-9a-fxz]{4})\s*$", re.I)


def read_shadow(path):
    """(time in ns, done, words) of every line the sequencer wrote when it set PD again.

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
        words = [int(word, 16) if re.fullmatch(r"[0-9a-f]{4}", word, re.I) else None for word in match[3].split()]
        found.append((float(match[1]), match[2] == "1", words))
    return found


def errors(shadow, code):
    """Bits of the last completed sequence that differ from the code; all of them if done never rose."""
    completed = [words for _, done, words in shadow if done]
    if not completed:
        return WORDS * BITS
    last = completed[-1]
    return sum(BITS if read is None else bin(read ^ want).count("1") for read, want in zip(last, code))


def table(shadow, code):
    completed = [words for _, done, words in shadow if done]
    last = completed[-1] if completed else [None] * WORDS
    lines = ["word  code  shadow"]
    for word, (want, read) in enumerate(zip(code, last)):
        shown = "----" if read is None else f"{read:04X}"
        lines.append(f"{word:4d}  {want:04X}  {shown}" + "  wrong" * (read != want))
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("pairs", nargs="+", help="CODE=SHADOW_FILE for each macro of the run")
    parser.add_argument("--show", action="store_true", help="print each shadow register beside its code")
    arguments = parser.parse_args(argv)

    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    total = 0
    try:
        for pair in arguments.pairs:
            code_path, separator, shadow_path = pair.partition("=")
            if not separator:
                raise MeasureError(f"'{pair}' is not CODE=SHADOW_FILE")
            code = read_code(code_path)
            shadow = read_shadow(folder / shadow_path)
            count = errors(shadow, code)
            total += count
            if arguments.show:
                print(f"{code_path}:")
                print(table(shadow, code))
            print(f"errors_{pathlib.Path(code_path).stem} = {count}")
    except (MeasureError, CodeError) as error:
        print(f"readback: {error}", file=sys.stderr)
        return 1
    print(f"errors = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
