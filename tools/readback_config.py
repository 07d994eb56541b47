#!/usr/bin/env python3
"""A configuration for make readback: the macro's, with the given code's array drawn and a readback bench for it."""

import argparse
import pathlib
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
from romcode import CodeError, code_name, macro, read_code  # noqa: E402
from wires import WireError, toml_text  # noqa: E402

# by word count: the macro's configuration, its drawn cells and the cells of its readback
CONFIG = {16: "signoff/humtrim.toml", 32: "signoff/humtrim32.toml"}
DRAWN = {
    16: ("humtrim_precharge", "humtrim_replica"),
    32: ("humtrim32_precharge", "humtrim32_replica"),
}
PERIPHERY = {
    16: ["humtrim_header", "humtrim_ctrl", "humtrim_decoder", "humtrim_precharge", "humtrim_replica",
         "humtrim_sense", "humtrim_sense_inv", "sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__inv_2"],
    32: ["humtrim_header", "humtrim32_ctrl", "humtrim_decoder", "humtrim32_precharge", "humtrim32_replica",
         "humtrim32_colmux", "humtrim_sense", "humtrim_sense_inv", "sky130_fd_sc_hd__buf_2",
         "sky130_fd_sc_hd__inv_2"],
}


def readback_config(config, code_path, netlists, layouts):
    """A copy of config whose drawn cells and the code's array come from the given folders, faults left out."""
    name = code_name(code_path)
    words = len(read_code(code_path))
    array = f"{macro(words)}_array_{name}"
    copy = {key: value for key, value in config.items() if key != "fault"}
    copy["name"] = "humtrim_readback"
    library = dict(config["library"])
    library["cells"] = [cell for cell in library["cells"] if cell != array] + [array]
    copy["library"] = library

    cells = {entry["name"]: dict(entry) for entry in config.get("cell", [])}
    cells[array] = {"name": array, "schematic": f"{netlists}/{array}.sp", "layout": f"{layouts}/{array}.gds"}
    for cell in DRAWN[words]:
        cells.setdefault(cell, {"name": cell})["layout"] = f"{layouts}/{cell}.gds"
    copy["cell"] = list(cells.values())

    copy["bench"] = list(config.get("bench", [])) + [{
        "name": "readback_code",
        "command": f"python3 tools/readback_bench.py {pathlib.Path(code_path).as_posix()} --netlists {netlists}",
        "cell": PERIPHERY[words] + [array],
    }]
    return copy


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("code", help="code file")
    parser.add_argument("--config", help="the macro's configuration (by default the one of the code's word count)")
    parser.add_argument("--netlists", default="build/readback/netlists", help="folder of the code's netlists")
    parser.add_argument("--layouts", default="build/readback/layout", help="folder of the drawn cells")
    parser.add_argument("--out", default="build/readback/readback.toml", help="configuration to write")
    arguments = parser.parse_args(argv)
    try:
        config_path = arguments.config or CONFIG[len(read_code(arguments.code))]
        with open(ROOT / config_path, "rb") as handle:
            config = tomllib.load(handle)
        text = toml_text(readback_config(config, arguments.code, arguments.netlists, arguments.layouts))
    except (CodeError, WireError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"readback_config: {error}", file=sys.stderr)
        return 1
    out = pathlib.Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(f"# made by tools/readback_config.py for {arguments.code}\n" + text)
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
