#!/usr/bin/env python3
"""Run a bench deck in plain ngspice at one corner of the locked limits, outside sign-off."""

import argparse
import os
import pathlib
import re
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "humtrim.limits.toml"
KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
MODELS = KIT / "libs.tech" / "combined" / "sky130.lib.spice"
CELLS = KIT / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|Timestep too small|Unable to open|failed!", re.I | re.M)


def corner(name):
    for entry in tomllib.loads(LIMITS.read_text())["corner"]:
        if entry["name"] == name:
            return entry
    raise SystemExit(f"plainrun: no corner {name} in {LIMITS}")


def header(name, temp=None):
    found = corner(name)
    return "\n".join([
        f"* plain run at {name}",
        f".lib {MODELS} {found['process']}",
        f".include {CELLS}",
        f".temp {found['temp'] if temp is None else temp}",
        f".param vdd={found['vdd']}",
        "",
    ])


def run(deck, folder):
    """Run ngspice on deck in folder; the log's text, or exit on any error."""
    folder.mkdir(parents=True, exist_ok=True)
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode != 0 or ERROR.search(log):
        print(log[-3000:], file=sys.stderr)
        raise SystemExit(f"plainrun: ngspice failed, see {folder / 'run.log'}")
    return log


def bench(arguments):
    deck = pathlib.Path(arguments.deck).resolve()
    folder = ROOT / "build" / "plain" / f"{deck.stem}-{arguments.corner}"
    wrapper = folder / "deck.sp"
    folder.mkdir(parents=True, exist_ok=True)
    wrapper.write_text(header(arguments.corner, arguments.temp) + f".include {deck}\n.end\n")
    log = run(wrapper, folder)
    print("\n".join(line for line in log.split("\n") if re.match(r"\s*\w+\s+=\s+\S", line)))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    kinds = parser.add_subparsers(dest="kind", required=True)
    one = kinds.add_parser("block", help="a deck of benches/ or benches/blocks/")
    one.add_argument("deck")
    one.add_argument("--corner", default="tt")
    one.add_argument("--temp", type=float, help="another temperature than the corner's")
    arguments = parser.parse_args(argv)
    return bench(arguments)


if __name__ == "__main__":
    sys.exit(main())
