#!/usr/bin/env python3
"""Screen bench: the smallest series drain resistance of a 0 that the normal read and the margin read get wrong."""

import argparse
import math
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import plainrun  # noqa: E402
from model_bench import fill_deck, select_size  # noqa: E402
from waves import MeasureError  # noqa: E402

TEMPLATE = ROOT / "benches" / "screen.sp"

# bracket on log10(R / ohm), 1 kOhm to 1 MOhm, and the bisection steps inside it
LOW = 3.0
HIGH = 6.0
STEPS = 9

# a D level this close to a rail counts as decided
DECIDED = 0.1

TRIAL = re.compile(r"^trial mr=(\S+) log_r=(\S+) strobe=(\S+) close=(\S+) d0=(\S+) d1=(\S+)\s*$")


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{what} is not a number: {text}") from None
    if not math.isfinite(value):
        raise MeasureError(f"{what} is not finite: {text}")
    return value


def trials(log):
    """[(mr, log_r, strobe, close, d0, d1)] from the deck's trial lines, in run order."""
    found = []
    for line in log.split("\n"):
        line = line.strip()
        if not line.startswith("trial "):
            continue
        match = TRIAL.match(line)
        if not match:
            raise MeasureError(f"garbled trial line: {line}")
        names = ("mr", "log_r", "strobe", "close", "d0", "d1")
        found.append(tuple(number(text, name) for text, name in zip(match.groups(), names)))
    return found


def wrong(trial, vdd):
    """Whether a read got the weak 0 wrong (D1 latched high); refuses a read that went astray."""
    _, log_r, strobe, close, d0, d1 = trial
    if not strobe < close:
        raise MeasureError(f"at log10(R) {log_r:g} SAE did not rise and fall in order")
    if d0 > DECIDED * vdd:
        raise MeasureError(f"at log10(R) {log_r:g} D0 read 1 ({d0:.3g} V), so the read itself failed")
    if DECIDED * vdd < d1 < (1 - DECIDED) * vdd:
        raise MeasureError(f"at log10(R) {log_r:g} D1 is undecided at {d1:.3g} V")
    return d1 > vdd / 2


def bisection(outcomes, low=LOW, high=HIGH, steps=STEPS):
    """The points a bisection visits, given each point's outcome (True: wrong): both ends, then each middle."""
    points = [low, high]
    for outcome in outcomes[2:2 + steps]:
        middle = (low + high) / 2
        points.append(middle)
        if outcome:
            high = middle
        else:
            low = middle
    return points


def r_fail_kohm(mode_trials, vdd, low=LOW, high=HIGH, steps=STEPS):
    """The smallest R found wrong by one mode's trials, in kOhm, after checking the bracket and the steps."""
    if len(mode_trials) != steps + 2:
        raise MeasureError(f"{len(mode_trials)} trials, not {steps + 2}")
    outcomes = [wrong(trial, vdd) for trial in mode_trials]
    if outcomes[0]:
        raise MeasureError(f"the read is already wrong at the bracket's low end, {10 ** low / 1e3:g} kOhm")
    if not outcomes[1]:
        raise MeasureError(f"the read is still right at the bracket's high end, {10 ** high / 1e3:g} kOhm")
    expected = bisection(outcomes, low, high, steps)
    visited = [trial[1] for trial in mode_trials]
    if any(abs(seen - meant) > 1e-4 for seen, meant in zip(visited, expected)):
        raise MeasureError(f"the deck visited {visited}, not the bisection's {expected}")
    failing = [log_r for log_r, outcome in zip(visited, outcomes) if outcome]
    passing = [log_r for log_r, outcome in zip(visited, outcomes) if not outcome]
    if max(passing) >= min(failing):
        raise MeasureError("a larger R read right than one read wrong")
    return 10 ** min(failing) / 1e3


def figures(log, vdd, steps=STEPS):
    """{r_fail_normal_kohm, r_fail_margin_kohm} from the log of one run, normal read first."""
    found = trials(log)
    modes = list(dict.fromkeys(trial[0] for trial in found))
    if len(modes) != 2 or modes[0] != 0 or abs(modes[1] - vdd) > 1e-6:
        raise MeasureError(f"the trials ran with MR at {modes}, not at 0 and then {vdd:g} V")
    result = {}
    for mode, name in zip(modes, ("r_fail_normal_kohm", "r_fail_margin_kohm")):
        mode_trials = [trial for trial in found if trial[0] == mode]
        try:
            result[name] = r_fail_kohm(mode_trials, vdd, steps=steps)
        except MeasureError as error:
            raise MeasureError(f"{name.split('_')[2]} read: {error}") from None
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--words", type=int, choices=(16, 32), default=16, help="word count of the macro")
    arguments = parser.parse_args(argv)
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        if not os.environ.get(name):
            print(f"screen_bench: {name} is not set; run it through signoff sim", file=sys.stderr)
            return 1
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    vdd = float(os.environ["SIGNOFF_VDD"])
    fields = {
        "header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"], "root": ROOT,
        "vdd": f"{vdd:g}", "half": f"{vdd / 2:g}", "low": LOW, "high": HIGH, "trials": STEPS + 2,
        "words": arguments.words,
    }
    try:
        deck = folder / "screen.sp"
        deck.write_text(fill_deck(TEMPLATE.read_text(), fields))
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
        log = done.stdout + done.stderr
        (folder / "screen.log").write_text(log)
        if done.returncode != 0 or plainrun.ERROR.search(log):
            raise MeasureError(f"ngspice failed, see {folder / 'screen.log'}")
        result = figures(log, vdd)
    except (OSError, MeasureError) as error:
        print(f"screen_bench: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
