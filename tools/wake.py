#!/usr/bin/env python3
"""Wake-up time of the wake bench: power-down release to the first word after which every word read is right."""

import argparse
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import readback  # noqa: E402
from romcode import BITS, WORDS, CodeError, read_code  # noqa: E402
from waves import MeasureError, crossings, read_wrdata, vector  # noqa: E402


def reads(waves):
    """(release, [(clock rise, capture time)] for the 16 reads after it)."""
    time = vector(waves, "time")
    half = vector(waves, "v(vdd)").max() / 2
    falls = crossings(time, vector(waves, "v(pd)"), half, "fall")
    if not falls.size:
        raise MeasureError("PD is never released")
    release = falls[0]
    rises = crossings(time, vector(waves, "v(clk)"), half, "rise")
    rises = rises[rises > release]
    if rises.size != WORDS:
        raise MeasureError(f"{rises.size} clock rises after the release, {WORDS} expected")
    period = float(np.median(np.diff(rises)))
    captures = list(rises[1:]) + [rises[-1] + period]
    if captures[-1] > time[-1]:
        raise MeasureError("the run ends before the last word is taken")
    return release, list(zip(rises, captures))


def word_on_pins(waves, at):
    time = vector(waves, "time")
    half = vector(waves, "v(vdd)").max() / 2
    word = 0
    for bit in range(BITS):
        if np.interp(at, time, vector(waves, f"v(d{bit})")) > half:
            word |= 1 << bit
    return word


def settled(waves, start, end):
    """The last crossing of VDD/2 by any output between start and end, or start if none moves."""
    time = vector(waves, "time")
    half = vector(waves, "v(vdd)").max() / 2
    last = start
    for bit in range(BITS):
        found = crossings(time, vector(waves, f"v(d{bit})"), half)
        found = found[(found > start) & (found < end)]
        if found.size:
            last = max(last, found[-1])
    return last


def wake(waves, shadow, code):
    """(wake time, wrong words, first clock time), times in s from the release.

    The wake time runs to the first read after which every read is right, on the pins and in the shadow register.
    """
    release, windows = reads(waves)
    completed = [words for _, done, words in shadow if done]
    if not completed:
        raise MeasureError("the sequencer never raised done")
    taken = completed[-1]
    right = [word_on_pins(waves, capture) == code[index] and taken[index] == code[index]
             for index, (_, capture) in enumerate(windows)]
    if not right[-1]:
        raise MeasureError("the last word read is wrong, so no word is followed only by right ones")
    first = len(right) - 1
    while first > 0 and right[first - 1]:
        first -= 1
    rise, capture = windows[first]
    return settled(waves, rise, capture) - release, right.count(False), windows[0][0] - release


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--code", required=True, help="code file of the macro")
    parser.add_argument("--file", default="wake.txt", help="waveform file, in SIGNOFF_DIR if set")
    parser.add_argument("--shadow", default="shadow.txt", help="shadow-register file, in SIGNOFF_DIR if set")
    arguments = parser.parse_args(argv)

    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        code = read_code(arguments.code)
        waves = read_wrdata(folder / arguments.file)
        seconds, wrong, first_clock = wake(waves, readback.read_shadow(folder / arguments.shadow), code)
    except (MeasureError, CodeError) as error:
        print(f"wake: {error}", file=sys.stderr)
        return 1
    print(f"wake_ns = {seconds * 1e9:.3f}")
    print(f"first_clock_ns = {first_clock * 1e9:.3f}")
    print(f"wrong_words = {wrong}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
