#!/usr/bin/env python3
"""Drawn cells' extracted wire capacitance scaled to the kit's low or high corner, as a configuration for signoff sim.

The res and cap corner names move only the kit's passive devices, and a C-only extraction's wires are plain
capacitors, so a wiring corner has to be made by scaling those capacitors.
"""

import argparse
import pathlib
import re
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]

# field-oxide capacitance factor of the kit's cap_low and cap_high corners
CAP_LOW = 0.81
CAP_HIGH = 1.19

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"^(?P<mantissa>[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?P<suffix>[fpnum]?)[fF]?$")


class WireError(Exception):
    pass


def farads(text):
    found = NUMBER.match(text)
    if not found:
        raise WireError(f"'{text}' is not a capacitance")
    return float(found["mantissa"]) * SUFFIX[found["suffix"].lower()]


def scale_netlist(text, factor):
    """The netlist with every capacitor element's value multiplied by factor; (text, capacitors scaled)."""
    lines = []
    count = 0
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0][0] in "Cc" and not line.startswith("*"):
            if len(fields) != 4:
                raise WireError(f"capacitor line not of the form 'C a b value': {line!r}")
            value = farads(fields[3]) * factor
            lines.append(f"{fields[0]} {fields[1]} {fields[2]} {value:.6g}")
            count += 1
        else:
            lines.append(line)
    return "\n".join(lines) + "\n", count


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + "}"
    raise WireError(f"cannot write {value!r} as TOML")


def toml_text(config):
    """A configuration as TOML: scalars first, then tables, then arrays of tables."""
    lines = []
    for key, value in config.items():
        if not isinstance(value, dict) and not (isinstance(value, list) and value and isinstance(value[0], dict)):
            lines.append(f"{key} = {toml_value(value)}")
    for key, value in config.items():
        if isinstance(value, dict):
            lines += ["", f"[{key}]"] + [f"{name} = {toml_value(item)}" for name, item in value.items()]
    for key, value in config.items():
        if isinstance(value, list) and value and isinstance(value[0], dict):
            for table in value:
                lines += ["", f"[[{key}]]"] + [f"{name} = {toml_value(item)}" for name, item in table.items()]
    return "\n".join(lines) + "\n"


def variant_config(config, factor, extracted):
    """A copy of a configuration whose drawn cells read the scaled netlists, with its planted faults left out."""
    copy = {key: value for key, value in config.items() if key != "fault"}
    copy["name"] = f"{config.get('name', 'humtrim')}_wires"
    cells = {entry["name"]: dict(entry) for entry in config.get("cell", [])}
    for name, path in sorted(extracted.items()):
        cells.setdefault(name, {"name": name})["extracted"] = path
    copy["cell"] = list(cells.values())
    return copy


def variant(config_path, factor, folder, cores=2):
    """Extract the drawn cells, scale their capacitors and write the configuration; returns its path."""
    folder = pathlib.Path(folder)
    nominal = folder / "nominal"
    scaled = folder / f"x{factor}"
    scaled.mkdir(parents=True, exist_ok=True)
    done = subprocess.run(["signoff", "extract", config_path, "--to", str(nominal), "--out", str(folder / "extract"),
                           "-j", str(cores)], cwd=ROOT, capture_output=True, text=True)
    (folder / "extract.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise WireError(f"signoff extract exited {done.returncode}, see {folder / 'extract.log'}")
    netlists = sorted(nominal.glob("*.spice"))
    if not netlists:
        raise WireError(f"signoff extract wrote no netlist into {nominal}")

    extracted = {}
    for path in netlists:
        text, count = scale_netlist(path.read_text(), factor)
        if count == 0:
            raise WireError(f"{path} has no capacitor to scale")
        (scaled / path.name).write_text(text)
        extracted[path.stem] = (scaled / path.name).resolve().relative_to(ROOT).as_posix()

    with open(ROOT / config_path, "rb") as handle:
        config = tomllib.load(handle)
    target = folder / f"{pathlib.Path(config_path).stem}_wires.toml"
    target.write_text(f"# made by tools/wires.py from {config_path}, drawn wires x{factor}\n"
                      + toml_text(variant_config(config, factor, extracted)))
    return target.resolve().relative_to(ROOT).as_posix()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("config", help="configuration whose drawn cells are scaled")
    parser.add_argument("factor", type=float, help="capacitance factor, e.g. 0.81 or 1.19")
    parser.add_argument("--out", required=True, help="folder for the netlists and the configuration")
    arguments = parser.parse_args(argv)
    try:
        print(variant(arguments.config, arguments.factor, arguments.out))
    except WireError as error:
        print(f"wires: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
