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


class BenchError(Exception):
    pass


# testbench source and the counts that it must print, the first being the figure
BENCHES = {
    "bench": (ROOT / "tb" / "humtrim_seq_tb.sv", ("failures", "checks")),
    "reset": (ROOT / "tb" / "humtrim_seq_reset_tb.sv", ("x_outputs", "samples")),
}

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


def run_bench(kind, code_path, sequencer, folder):
    """Compile and run one testbench on one code file; its counts."""
    source, names = BENCHES[kind]
    image = folder / f"{kind}.vvp"
    command = ["iverilog", "-g2012", "-o", str(image), f'-DHUMTRIM_CODE_FILE="{code_path}"',
               str(source), str(sequencer), str(MODEL)]
    built = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / f"{kind}_compile.log").write_text(" ".join(command) + "\n" + built.stdout + built.stderr)
    if built.returncode != 0 or not image.exists():
        raise BenchError(f"{source.name} does not compile, see {folder / f'{kind}_compile.log'}")

    ran = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True)
    log = ran.stdout + ran.stderr
    (folder / f"{kind}.log").write_text(log)
    if ran.returncode != 0 or SIMULATOR_TROUBLE.search(log):
        raise BenchError(f"{source.name} failed to run on {code_path.name}, see {folder / f'{kind}.log'}")

    try:
        counts = read_counts(ran.stdout, names)
    except BenchError as error:
        raise BenchError(f"{folder / f'{kind}.log'}: {error}") from None
    # a second count that stays at zero means the bench judged nothing
    if counts[names[1]] == 0:
        raise BenchError(f"{folder / f'{kind}.log'}: {names[1]} = 0")
    return counts


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("codes", nargs="*", help="code files (default: every codes/*.hex)")
    parser.add_argument("--sequencer", default=str(SEQUENCER), help="sequencer source")
    parser.add_argument("--out", help="run folder (default: $SIGNOFF_DIR, else build/logic)")
    arguments = parser.parse_args(argv)

    out = arguments.out or os.environ.get("SIGNOFF_DIR") or str(ROOT / "build" / "logic")
    folder = pathlib.Path(out).resolve()
    codes = [pathlib.Path(path).resolve() for path in arguments.codes] or sorted((ROOT / "codes").glob("*.hex"))
    sequencer = pathlib.Path(arguments.sequencer).resolve()

    totals = {"failures": 0, "checks": 0, "x_outputs": 0}
    lines = []
    try:
        if not codes:
            raise BenchError("no code files")
        if not sequencer.exists():
            raise BenchError(f"{sequencer}: missing")
        for code_path in codes:
            name = code_name(code_path)
            read_code(code_path)
            code_folder = folder / name
            code_folder.mkdir(parents=True, exist_ok=True)
            bench = run_bench("bench", code_path, sequencer, code_folder)
            reset = run_bench("reset", code_path, sequencer, code_folder)
            totals["failures"] += bench["failures"]
            totals["checks"] += bench["checks"]
            totals["x_outputs"] += reset["x_outputs"]
            lines.append(f"failures_{name} = {bench['failures']}")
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
