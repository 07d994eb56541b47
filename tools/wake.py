#!/usr/bin/env python3
"""Wake bench figures: release to the first word after which every word read is right, and the gated rail's charge."""

import argparse
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import readback  # noqa: E402
from romcode import BITS, CodeError, read_code  # noqa: E402
from waves import MeasureError, crossings, read_wrdata, vector  # noqa: E402

RAIL = "v(xdut.vddv)"
SUPPLY_CURRENT = "i(vmacro)"
BAND = 0.05


def reads(waves, count):
    """(release, [(clock rise, capture time)] for the count reads after it)."""
    time = vector(waves, "time")
    half = vector(waves, "v(vdd)").max() / 2
    falls = crossings(time, vector(waves, "v(pd)"), half, "fall")
    if not falls.size:
        raise MeasureError("PD is never released")
    release = falls[0]
    rises = crossings(time, vector(waves, "v(clk)"), half, "rise")
    rises = rises[rises > release]
    if rises.size != count:
        raise MeasureError(f"{rises.size} clock rises after the release, {count} expected")
    period = float(np.median(np.diff(rises)))
    captures = list(rises[1:]) + [rises[-1] + period]
    if captures[-1] > time[-1]:
        raise MeasureError("the run ends before the last word is taken")
    return release, list(zip(rises, captures))


def rail_settle(waves, release, first_clock):
    """Time after release at which VDDV enters the band of BAND x VDD around VDD for good.

    Each read dips VDDV by up to 6% of VDD, so the band is judged over the wait before the first clock rise, and
    the settling time is the last entry into it there. A rail still outside the band at the first clock rise is
    timed to its first entry after it.
    """
    time = vector(waves, "time")
    supply = vector(waves, "v(vdd)")
    outside = np.abs(vector(waves, RAIL) - supply) - BAND * supply
    wait = np.nonzero((time >= release) & (time <= first_clock))[0]
    if not wait.size:
        raise MeasureError("no sample between the release and the first clock rise")
    out = wait[outside[wait] > 0]
    if not out.size:
        raise MeasureError("VDDV is already within the band at the release, so the rail never charged")
    last = out[-1]
    if last == wait[-1]:
        back = np.nonzero((time > first_clock) & (outside <= 0))[0]
        if not back.size:
            raise MeasureError("VDDV never enters the band after the release, so it never settles")
        last = back[0] - 1
    share = outside[last] / (outside[last] - outside[last + 1])
    return time[last] + share * (time[last + 1] - time[last]) - release


def inrush(waves, release):
    """The highest current drawn from the macro's VDD source after release."""
    time = vector(waves, "time")
    drawn = -vector(waves, SUPPLY_CURRENT)[time >= release]
    if not drawn.size or drawn.max() <= 0:
        raise MeasureError("no current is drawn from VDD after the release")
    return drawn.max()


def rail(waves, count):
    """(settling time, inrush peak, wait margin) of a sequence of count reads, times in s from the release and the
    current in A.

    The margin is the first clock rise after the release less the rail's settling time.
    """
    release, windows = reads(waves, count)
    first_clock = windows[0][0]
    settle = rail_settle(waves, release, first_clock)
    return settle, inrush(waves, release), first_clock - release - settle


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
    release, windows = reads(waves, len(code))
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
        settle, peak, margin = rail(waves, len(code))
    except (MeasureError, CodeError) as error:
        print(f"wake: {error}", file=sys.stderr)
        return 1
    print(f"wake_ns = {seconds * 1e9:.3f}")
    print(f"first_clock_ns = {first_clock * 1e9:.3f}")
    print(f"wrong_words = {wrong}")
    print(f"rail_settle_ns = {settle * 1e9:.3f}")
    print(f"inrush_ma = {peak * 1e3:.4f}")
    print(f"wait_margin_ns = {margin * 1e9:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
