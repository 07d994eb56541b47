#!/usr/bin/env python3
"""Readback of whole macros by the sequencer: one ngspice run for each code file, then the shadow-register errors.

One ngspice run can hold only one Icarus instance, so each macro gets a run of its own. It is a command bench of
signoff (SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR are set), so the drawn cells come from their extraction.
The wake bench runs the same deck, so a macro at a corner and temperature both benches run is simulated once.
"""

import argparse
import os
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import plainrun  # noqa: E402
import readback  # noqa: E402
import runcache  # noqa: E402
from romcode import CodeError, code_name, macro, read_code  # noqa: E402
from waves import MeasureError  # noqa: E402

# sequencer images by word count, as benches/sequencer_rig.sp names them
COSIM = {
    16: ROOT / "build" / "rtl" / "humtrim_seq_cosim.vvp",
    32: ROOT / "build" / "rtl" / "humtrim_seq32_cosim.vvp",
}
DATA = " ".join(f"d{bit}" for bit in range(16))
WAVES = "v(vdd) v(pd) v(clk) v(xdut.vddv) i(vmacro) " + " ".join(f"v(d{bit})" for bit in range(16))

# the sequencer reads a word every 50 ns after its wait
BODY = f"""
* supplies
Vmacro vdd 0 {{vdd}}
Vdriver vdrv 0 {{vdd}}

Xrig vdrv 0 pd clk a0 a1 a2 a3 a4 mr {DATA} sequencer_rig
Xdut vdd 0 pd clk @address@ mr {DATA} @top@

* power-on: the gated rail starts discharged
.ic v(xdut.vddv)=0

* ngspice cuts trtol from 7 to 1 in any deck with XSPICE devices, which doubles the macro's time steps; the
* sequencer's events are timed by its bridges, so the run keeps the trtol of the other transistor benches.
.control
set num_threads=1
set xtrtol=7
save {WAVES}
* A 3 ns step limit is enough for the idle half of each cycle: against 1 ns the wake time moved 0.11 ns and the
* rail's settling not at all, for 9% less run time.
tran 0.1n @stop@ 0 3n
set wr_singlescale
set wr_vecnames
wrdata wake.txt {WAVES}
.endc
"""


def body(name, words):
    return (BODY.replace("@top@", f"{macro(words)}_{name}")
            .replace("@address@", "a0 a1 a2 a3" + " a4" * (words == 32))
            .replace("@stop@", f"{450 + 50 * words}n"))


def macro_top(name, folder, words=16):
    """The generated top of one code, without its include of the array, which the netlist already holds."""
    path = folder / f"{macro(words)}_{name}.sp"
    if not path.exists():
        raise MeasureError(f"{path}: missing; run tools/romcode.py first")
    return "\n".join(line for line in path.read_text().split("\n") if not line.lower().startswith(".include"))


def rig_text(run_folder, words=16):
    """The bench rigs for a macro of this many words, with its sequencer image linked into the run folder.

    ngspice lowers the case of a path in sim_args, so the image is given by a short relative name.
    """
    image = COSIM[words]
    if not image.exists():
        raise MeasureError(f"{image}: missing; run make rtl first")
    link = run_folder / "sequencer.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(image)
    rig = (ROOT / "benches" / "sequencer_rig.sp").read_text()
    rig, count = re.subn(rf"\$ROOT/build/rtl/{re.escape(image.name)}", "./sequencer.vvp", rig)
    if count != 1:
        raise MeasureError(f"benches/sequencer_rig.sp no longer names {image.name} once")
    return (ROOT / "benches" / "rig.sp").read_text() + "\n" + rig + f"\n.param words={words}\n"


def margin_text(rig):
    """The line that sets the rig's margin input high, once the rig is known to use it."""
    if not re.search(r"(?im)^\.param\s+margin\s*=", rig) or not re.search(r"\{margin\s*\*\s*vdd\}", rig):
        raise MeasureError("benches/sequencer_rig.sp has no margin parameter driving its margin input")
    return ".param margin=1"


def checked(folder):
    """ngspice on the folder's deck, failing on any error it logs."""
    log = runcache.ngspice(folder)
    if plainrun.ERROR.search(log):
        (folder / "run.log").write_text(log)
        raise runcache.RunError(f"ngspice failed in {folder}, see {folder / 'run.log'}")
    return log


def signoff_inputs(bench):
    """(header line, netlist line, run folder) that signoff gives a command bench, or None outside sign-off."""
    if "SIGNOFF_NETLIST" not in os.environ:
        # Outside sign-off the drawn cells would have no wires at all, so the bench refuses to run.
        print(f"{bench}: run through signoff sim, which supplies the extracted core", file=sys.stderr)
        return None
    return (f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}",
            pathlib.Path(os.environ["SIGNOFF_DIR"]))


def run_one(code_path, header, netlist, tops, folder, margin=False):
    name = code_name(code_path)
    words = len(read_code(code_path))
    run_folder = folder / name
    run_folder.mkdir(parents=True, exist_ok=True)
    rig = rig_text(run_folder, words)
    deck_text = "\n".join([
        f"* humtrim readback of {name}" + " in margin read" * margin,
        header,
        netlist,
        macro_top(name, tops, words),
        rig,
        margin_text(rig) if margin else "",
        body(name, words),
        ".end",
    ]) + "\n"
    try:
        runcache.simulate(deck_text, run_folder, ["shadow.txt", "wake.txt"], [run_folder / "sequencer.vvp"], checked)
    except runcache.RunError as error:
        raise MeasureError(str(error)) from error
    loads = readback.read_loads(run_folder / "shadow.txt")
    if margin and not all(load.margin for load in loads if load.done):
        raise MeasureError(f"the sequencer of {name} did not set MR for its sequence")
    return loads


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("codes", nargs="+", help="code files, one macro each")
    parser.add_argument("--netlists", default=str(ROOT / "spice" / "generated"), help="folder of the generated netlists")
    parser.add_argument("--margin", action="store_true", help="have the sequencer read in margin read (MR high)")
    arguments = parser.parse_args(argv)

    tops = pathlib.Path(arguments.netlists).resolve()
    inputs = signoff_inputs("readback_bench")
    if inputs is None:
        return 1
    header, netlist, folder = inputs

    total = 0
    try:
        for code_path in arguments.codes:
            loads = run_one(code_path, header, netlist, tops, folder, arguments.margin)
            shadow = [(load.time, load.done, load.words) for load in loads]
            code = read_code(code_path)
            count = readback.errors(shadow, code)
            total += count
            table = f"{code_path}:\n{readback.table(shadow, code)}\n"
            (folder / code_name(code_path) / "table.txt").write_text(table)
            print(f"errors_{code_name(code_path)} = {count}")
            print(f"check_ok_{code_name(code_path)} = {int(readback.check_ok(loads))}")
    except (MeasureError, CodeError) as error:
        print(f"readback_bench: {error}", file=sys.stderr)
        return 1
    print(f"errors = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
