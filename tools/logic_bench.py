#!/usr/bin/env python3
"""The sequencer's self-checking bench and reset test in Icarus around the macro model, once for every code file."""

import argparse
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
from romcode import CodeError, code_name, read_code  # noqa: E402

SEQUENCER = ROOT / "rtl" / "humtrim_seq.sv"
MODEL = ROOT / "model" / "humtrim_model.sv"

# code folder of each macro size
CODE_FOLDERS = {16: ROOT / "codes", 32: ROOT / "codes32"}

# The sequencer instantiates the kit's clock gate, so Icarus reads the kit's own Verilog, as the Makefile's rtl
# target does. UNIT_DELAY is left empty, so a kit cell adds no 1 ns step.
KIT_DEFINES = ["-DFUNCTIONAL", "-DUNIT_DELAY="]
KIT_FILES = ("primitives.v", "sky130_fd_sc_hd.v")


class BenchError(Exception):
    pass


# testbench source, top module and the counts that it must print, the first being the figure
BENCHES = {
    "bench": (ROOT / "tb" / "humtrim_seq_tb.sv", "humtrim_seq_tb", ("failures", "checks")),
    "reset": (ROOT / "tb" / "humtrim_seq_reset_tb.sv", "humtrim_seq_reset_tb", ("x_outputs", "samples")),
}

# runs of the self-checking bench: the clean macro, then its outputs faulted between the model and the sequencer
FAULTS = ("none", "flip", "stuck", "zeros")

FIGURE = re.compile(r"^(\w+)\s*=(.*)$")
SIMULATOR_TROUBLE = re.compile(r"^\s*(error|fatal|warning|sorry|vvp error)\b|\$fatal", re.I | re.M)


def read_counts(text, names):
    """The counts NAMES from a testbench's output, each printed exactly once as 'name = N'."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match or match.group(1) not in names:
            continue
        name, value = match.group(1), match.group(2).strip()
        if name in found:
            raise BenchError(f"{name} printed twice")
        if not re.fullmatch(r"[0-9]+", value):
            raise BenchError(f"{name}: '{value}' is not a count")
        found[name] = int(value)

    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"no line for {', '.join(missing)}")
    return found


def kit_files():
    if "PDK_ROOT" not in os.environ:
        raise BenchError("PDK_ROOT is not set, so the kit's Verilog cannot be found")
    folder = pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    files = [folder / name for name in KIT_FILES]
    for path in files:
        if not path.exists():
            raise BenchError(f"{path}: missing")
    return [str(path) for path in files]


def build_bench(kind, code_path, sequencer, folder, words=16):
    """Compile one testbench on one code file for a macro of `words` words; its image."""
    source, top, _ = BENCHES[kind]
    image = folder / f"{kind}.vvp"
    command = ["iverilog", "-g2012", "-s", top, "-P", f"{top}.WORDS={words}", "-o", str(image),
               f'-DHUMTRIM_CODE_FILE="{code_path}"', *KIT_DEFINES, *kit_files(), str(source), str(sequencer),
               str(MODEL)]
    image.unlink(missing_ok=True)
    built = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / f"{kind}_compile.log").write_text(" ".join(command) + "\n" + built.stdout + built.stderr)
    if built.returncode != 0 or not image.exists():
        raise BenchError(f"{source.name} does not compile, see {folder / f'{kind}_compile.log'}")
    return image


def run_bench(kind, image, code_path, folder, run="", plusargs=()):
    """Run one compiled testbench; its counts."""
    source, _, names = BENCHES[kind]
    log_path = folder / f"{kind}{run}.log"
    ran = subprocess.run(["vvp", "-n", str(image), *plusargs], cwd=folder, capture_output=True, text=True)
    log = ran.stdout + ran.stderr
    log_path.write_text(log)
    if ran.returncode != 0 or SIMULATOR_TROUBLE.search(log):
        raise BenchError(f"{source.name} failed to run on {code_path.name}, see {log_path}")

    try:
        counts = read_counts(ran.stdout, names)
    except BenchError as error:
        raise BenchError(f"{log_path}: {error}") from None
    # a second count that stays at zero means the bench judged nothing
    if counts[names[1]] == 0:
        raise BenchError(f"{log_path}: {names[1]} = 0")
    return counts


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("codes", nargs="*", help="code files (default: every .hex file of the code folder)")
    parser.add_argument("--words", type=int, choices=sorted(CODE_FOLDERS), default=16,
                        help="macro size, the sequencer's WORDS (default 16)")
    parser.add_argument("--codes", dest="code_folder",
                        help="code folder (default: codes for 16 words, codes32 for 32)")
    parser.add_argument("--sequencer", default=str(SEQUENCER), help="sequencer source")
    parser.add_argument("--out", help="run folder (default: $SIGNOFF_DIR, else build/logic)")
    arguments = parser.parse_args(argv)

    words = arguments.words
    default_out = ROOT / "build" / ("logic" if words == 16 else f"logic{words}")
    out = arguments.out or os.environ.get("SIGNOFF_DIR") or str(default_out)
    folder = pathlib.Path(out).resolve()
    code_folder = pathlib.Path(arguments.code_folder or CODE_FOLDERS[words])
    if not code_folder.is_absolute():
        code_folder = ROOT / code_folder
    codes = [pathlib.Path(path).resolve() for path in arguments.codes] or sorted(code_folder.glob("*.hex"))
    sequencer = pathlib.Path(arguments.sequencer).resolve()

    totals = {"failures": 0, "checks": 0, "x_outputs": 0}
    lines = []
    try:
        if not codes:
            raise BenchError(f"no code files in {code_folder}")
        if not sequencer.exists():
            raise BenchError(f"{sequencer}: missing")
        for code_path in codes:
            name = code_name(code_path)
            count = len(read_code(code_path))
            if count != words:
                raise BenchError(f"{code_path}: {count} words, but the bench runs a {words}-word sequencer")
            run_folder = folder / name
            run_folder.mkdir(parents=True, exist_ok=True)
            image = build_bench("bench", code_path, sequencer, run_folder, words)
            failures = 0
            for fault in FAULTS:
                run = "" if fault == "none" else f"_{fault}"
                bench = run_bench("bench", image, code_path, run_folder, run, [f"+corrupt={fault}"])
                failures += bench["failures"]
                totals["checks"] += bench["checks"]
            reset = run_bench("reset", build_bench("reset", code_path, sequencer, run_folder, words), code_path,
                              run_folder)
            totals["failures"] += failures
            totals["x_outputs"] += reset["x_outputs"]
            lines.append(f"failures_{name} = {failures}")
            lines.append(f"x_outputs_{name} = {reset['x_outputs']}")
    except (BenchError, CodeError) as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1

    # Figures go out only once every run has been read, so a failed run leaves stdout empty.
    for line in lines:
        print(line)
    for name, value in totals.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
