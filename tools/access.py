#!/usr/bin/env python3
"""Access time and rail dip of the read bench, from its waveform file."""

import argparse
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from romcode import CodeError, read_code  # noqa: E402
from waves import MeasureError, crossings, first_crossing, read_wrdata, vector  # noqa: E402

BITS = 16


def clock_rises(waves):
    return list(crossings(vector(waves, "time"), vector(waves, "v(clk)"), vector(waves, "v(vdd)").max() / 2, "rise"))


def access_times(waves, words):
    """Clock rise to each output's crossing of VDD/2 in the last reads of the run.

    words are the last words read, in order; every read but the first of them is timed. Each bit must change in
    every timed read, so a timed read has 16 edges, and a missing one is an error.
    """
    time = vector(waves, "time")
    half = vector(waves, "v(vdd)").max() / 2
    timed = len(words) - 1
    rises = clock_rises(waves)
    if timed < 1 or len(rises) < timed + 1:
        raise MeasureError(f"{len(rises)} clock rises and {len(words)} words; the timed reads need more")
    reads = rises[-timed:]
    ends = reads[1:] + [time[-1]]

    found = []
    for read, (start, end) in enumerate(zip(reads, ends)):
        before, after = words[read], words[read + 1]
        for bit in range(BITS):
            old, new = (before >> bit) & 1, (after >> bit) & 1
            if old == new:
                raise MeasureError(f"bit {bit} does not change in timed read {read}; the pattern must toggle every bit")
            edge = "rise" if new else "fall"
            crossing = first_crossing(time, vector(waves, f"v(d{bit})"), half, edge, start, end)
            if crossing is None:
                raise MeasureError(f"D{bit} never {edge}s through VDD/2 in the read at {start * 1e9:.2f} ns")
            found.append(crossing - start)
    return np.array(found)


def rail_dip(waves, after):
    """Lowest VDDV below VDD from `after` to the end, in volts."""
    time = vector(waves, "time")
    keep = time >= after
    if not np.any(keep):
        raise MeasureError("no samples after the first read")
    return float(np.max(vector(waves, "v(vdd)")[keep] - vector(waves, "vddv")[keep]))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--code", required=True, help="code file of the macro read")
    parser.add_argument("--words", required=True, type=int, nargs="+", help="the last addresses read, in order")
    parser.add_argument("--file", default="read.txt", help="waveform file, in SIGNOFF_DIR if set")
    arguments = parser.parse_args(argv)

    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        code = read_code(arguments.code)
        expected = [code[word] for word in arguments.words]
        waves = read_wrdata(folder / arguments.file)
        times = access_times(waves, expected)
        dip = rail_dip(waves, clock_rises(waves)[0])
    except (MeasureError, CodeError) as error:
        print(f"access: {error}", file=sys.stderr)
        return 1

    vdd = vector(waves, "v(vdd)").max()
    print(f"access_ns = {times.max() * 1e9:.4f}")
    print(f"access_fastest_ns = {times.min() * 1e9:.4f}")
    print(f"vddv_dip_mv = {dip * 1e3:.2f}")
    print(f"vddv_dip_pct = {100 * dip / vdd:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
