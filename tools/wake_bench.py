#!/usr/bin/env python3
"""Wake bench: the sequencer releases power-down and reads the macro, then the wake figures from its waveforms.

It runs the readback bench's deck for the code, so at a corner and temperature that both benches run the macro is
simulated once.
"""

import argparse
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import readback_bench  # noqa: E402
import wake  # noqa: E402
from romcode import CodeError, code_name  # noqa: E402
from waves import MeasureError  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("code", help="code file of the macro")
    parser.add_argument("--netlists", default=str(ROOT / "spice" / "generated"), help="folder of the generated netlists")
    arguments = parser.parse_args(argv)

    inputs = readback_bench.signoff_inputs("wake_bench")
    if inputs is None:
        return 1
    header, netlist, folder = inputs
    try:
        readback_bench.run_one(arguments.code, header, netlist, pathlib.Path(arguments.netlists).resolve(), folder)
    except (MeasureError, CodeError) as error:
        print(f"wake_bench: {error}", file=sys.stderr)
        return 1
    name = code_name(arguments.code)
    return wake.main(["--code", arguments.code, "--file", f"{name}/wake.txt", "--shadow", f"{name}/shadow.txt"])


if __name__ == "__main__":
    sys.exit(main())
