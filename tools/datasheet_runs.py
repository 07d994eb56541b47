#!/usr/bin/env python3
"""Runs made for the datasheet's curves, their record in doc/records/datasheet_runs.rst and the plots."""

import argparse
import datetime
import json
import re
import pathlib
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
from record import RecordError, parse, table  # noqa: E402
from waves import MeasureError, read_wrdata, vector  # noqa: E402

CONFIG = "signoff/humtrim.toml"
CORNERS = ["tt", "ss", "ff", "sf", "fs"]
TEMPERATURES = [-40, 27, 85]
MARGIN_CORNER = "sf"
SAMPLES = 30
MARGIN_LIMIT_MV = 150

# name, bench, corners, extra arguments
RUNS = [
    ("standby", "standby", ["tt", "fs"], ["--at", "temp=" + ",".join(map(str, TEMPERATURES))]),
    ("power", "power", CORNERS, []),
    ("read", "read", CORNERS, ["--at", "temp=" + ",".join(map(str, TEMPERATURES))]),
    ("margin", "column", [MARGIN_CORNER], ["--samples", str(SAMPLES)]),
    ("wake", "wake", ["tt"], ["--at", "temp=27"]),
]


class DatasheetError(Exception):
    pass


def project_path(path):
    """A folder as the record names it, relative to the project, since the runs start in its root."""
    try:
        return pathlib.Path(path).resolve().relative_to(ROOT).as_posix()
    except ValueError:
        raise DatasheetError(f"{path} lies outside the project, so the record could not name it") from None


def command(name, bench, corners, extra, out):
    return (["signoff", "sim", CONFIG, bench, "--corner", ",".join(corners)] + extra
            + ["-j", "4", "--out", project_path(out / name)])


def run_all(out):
    """Run every bench once and keep, beside its output, the command, date and exit status."""
    out.mkdir(parents=True, exist_ok=True)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    for name, bench, corners, extra in RUNS:
        line = command(name, bench, corners, extra, out)
        print(" ".join(line), flush=True)
        result = subprocess.run(line, cwd=ROOT, capture_output=True, text=True)
        (out / f"{name}.log").write_text(result.stdout + result.stderr)
        stamp = {"command": " ".join(line), "status": result.returncode, "date": datetime.date.today().isoformat(),
                 "commit": commit.stdout.strip() or "unknown"}
        (out / f"{name}.json").write_text(json.dumps(stamp))


def load(out, name):
    """(runs, rows, netlists, stamp) of one run."""
    try:
        stamp = json.loads((out / f"{name}.json").read_text())
        runs, rows, netlists = parse((out / f"{name}.log").read_text())
    except (OSError, ValueError, RecordError) as error:
        raise DatasheetError(f"{name}: {error}") from None
    return runs, rows, netlists, stamp


def where(corner, temperature=None):
    return corner if temperature is None else f"{corner} temp={float(temperature)}"


def value(runs, bench, place, name):
    result = runs.get((bench, place))
    if result is None:
        raise DatasheetError(f"{bench} did not run at {place}")
    if isinstance(result, str):
        raise DatasheetError(f"{bench} at {place}: {result}")
    if name not in result:
        raise DatasheetError(f"{bench} printed no {name} at {place}")
    return result[name]


def sweep(runs, bench, corners, name, temperatures=TEMPERATURES):
    """{corner: [figure at each temperature]}."""
    return {corner: [value(runs, bench, where(corner, temperature), name) for temperature in temperatures]
            for corner in corners}


MEASURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def sample_figures(folder, corner, name, count):
    """The figure of every mismatch sample at one corner, from each sample's ngspice log, in sample order."""
    values = []
    for number in range(1, count + 1):
        log = folder / f"{corner}_sample_{number}" / "run.log"
        try:
            lines = log.read_text().split("\n")
        except (OSError, UnicodeDecodeError) as error:
            raise DatasheetError(f"sample {number} at {corner}: {error}") from None
        found = [MEASURE.match(line.strip()) for line in lines]
        found = [match[2] for match in found if match and match[1] == name]
        if len(found) != 1:
            raise DatasheetError(f"sample {number} at {corner}: {len(found)} lines of {name} in {log}")
        try:
            figure = float(found[0])
        except ValueError:
            figure = np.nan
        if not np.isfinite(figure):
            raise DatasheetError(f"sample {number} at {corner}: {name} is {found[0]!r}")
        values.append(figure)
    extra = folder / f"{corner}_sample_{count + 1}"
    if extra.exists():
        raise DatasheetError(f"more than {count} samples at {corner} in {folder}")
    return np.array(values)


def spread(values):
    """(mean, sigma, mean - 3 sigma), sigma over the samples with n - 1."""
    if len(values) < 2:
        raise DatasheetError("a spread needs at least two samples")
    mean = float(np.mean(values))
    sigma = float(np.std(values, ddof=1))
    return mean, sigma, mean - 3 * sigma


def find_wave(out):
    """The wake bench's waveform file at tt, 27 C."""
    found = sorted((out / "wake" / "spec" / "wake").glob("tt_temp_27*/trim/wake.txt"))
    if len(found) != 1:
        raise DatasheetError(f"expected one wake waveform at tt, 27 C under {out / 'wake'}, found {len(found)}")
    return found[0]


def plots(data, wave, folder):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder.mkdir(parents=True, exist_ok=True)
    style = {"figsize": (5.0, 3.2), "dpi": 110}

    figure, axes = plt.subplots(**style)
    for corner, values in data["access"].items():
        axes.plot(TEMPERATURES, values, marker="o", label=corner)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("access time (ns)")
    axes.set_ylim(bottom=0)
    axes.legend(ncol=5, fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(folder / "access_temperature.png")
    plt.close(figure)

    figure, (energy, power) = plt.subplots(1, 2, figsize=(6.4, 3.0), dpi=110)
    energy.bar(CORNERS, [data["energy"][corner] for corner in CORNERS], color="tab:blue")
    energy.set_ylabel("energy per read (pJ)")
    power.bar(CORNERS, [data["power"][corner] for corner in CORNERS], color="tab:orange")
    power.set_ylabel("average power, 1 read/us (uW)")
    for axes in (energy, power):
        axes.grid(alpha=0.3, axis="y")
    figure.tight_layout()
    figure.savefig(folder / "energy_power.png")
    plt.close(figure)

    figure, axes = plt.subplots(**style)
    for corner, values in data["standby"].items():
        axes.plot(TEMPERATURES, [1000 * current for current in values], marker="o", label=corner)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("power-down current (pA)")
    axes.set_ylim(bottom=0)
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(folder / "powerdown_temperature.png")
    plt.close(figure)

    figure, axes = plt.subplots(**style)
    margins = data["margins"]
    mean, sigma, low = spread(margins)
    axes.hist(margins, bins=10, color="tab:green", alpha=0.8)
    axes.axvline(low, color="black", linestyle="--", label=f"mean - 3 sigma, {low:.0f} mV")
    axes.axvline(MARGIN_LIMIT_MV, color="tab:red", label=f"limit, {MARGIN_LIMIT_MV} mV")
    axes.set_xlabel(f"sense margin at {MARGIN_CORNER} (mV)")
    axes.set_ylabel("samples")
    axes.set_xlim(left=0)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(folder / "margin_mismatch.png")
    plt.close(figure)

    time = vector(wave, "time") * 1e9
    figure, (levels, current) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.2), dpi=110)
    levels.plot(time, vector(wave, "v(pd)"), label="PD")
    levels.plot(time, vector(wave, "v(xdut.vddv)"), label="VDDV")
    levels.plot(time, vector(wave, "v(clk)"), label="CLK", linewidth=0.7)
    levels.plot(time, vector(wave, "v(d0)"), label="D0", linewidth=0.7)
    levels.set_ylabel("V")
    levels.legend(ncol=4, fontsize=8, loc="upper right")
    levels.grid(alpha=0.3)
    current.plot(time, -1000 * vector(wave, "i(vmacro)"), color="tab:red")
    current.set_ylabel("VDD current (mA)")
    current.set_xlabel("time (ns)")
    current.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(folder / "wake.png")
    plt.close(figure)


def collect(out):
    """Every figure the datasheet takes from these runs, with the stamps of the runs."""
    loaded = {name: load(out, name) for name, *_ in RUNS}
    data = {
        "standby": sweep(loaded["standby"][0], "standby", ["tt", "fs"], "ipd_na"),
        "access": sweep(loaded["read"][0], "read", CORNERS, "access_ns"),
        "energy": {corner: value(loaded["power"][0], "power", corner, "energy_pj") for corner in CORNERS},
        "power": {corner: value(loaded["power"][0], "power", corner, "avg_uw") for corner in CORNERS},
        "idle": {corner: value(loaded["power"][0], "power", corner, "idle_nw") for corner in CORNERS},
        "margins": sample_figures(out / "margin" / "spec" / "column", MARGIN_CORNER, "margin_mv", SAMPLES),
        "wake": {name: value(loaded["wake"][0], "wake", where("tt", 27), name)
                 for name in ("wake_ns", "rail_settle_ns", "inrush_ma", "wait_margin_ns")},
    }
    return data, loaded


def record(data, loaded):
    mean, sigma, low = spread(data["margins"])
    sections = [
        (".. Generated by tools/datasheet_runs.py from the output of make datasheet-runs; do not edit.\n\n"
         "Runs for the datasheet's curves\n"
         "===============================\n\n"
         "The sign-off values mix process, supply and temperature, so the datasheet's curves come from runs made\n"
         "for them. Each run below went through ``signoff sim``, so every drawn cell came from its extraction and\n"
         "the others, which each run's list of netlists names, from schematics with estimated wire loads. A row\n"
         "judged outside the corners the specification gives it can be missed here without meaning anything\n"
         "(average power, say, is a typical-corner row), and signoff's exit status then is 1.\n"),
    ]

    def heading(name, title):
        runs, rows, netlists, stamp = loaded[name]
        text = [title, "-" * len(title), "", f"Run on {stamp['date']} at commit {stamp['commit']} with::", "",
                f"    {stamp['command']}", "", f"Netlists, as signoff printed them: {netlists}.",
                f"signoff sim exited with {stamp['status']}.", ""]
        return "\n".join(text)

    lines = [(corner,) + tuple(f"{1000 * current:.2f}" for current in values)
             for corner, values in data["standby"].items()]
    sections.append(heading("standby", "Power-down current against temperature") + "\n"
                    + table(("corner",) + tuple(f"{t} C (pA)" for t in TEMPERATURES), lines) + "\n")

    lines = [(corner, f"{data['energy'][corner]:.3f}", f"{data['power'][corner]:.3f}",
              f"{data['idle'][corner] / 1000:.4g}") for corner in CORNERS]
    sections.append(heading("power", "Read energy and average power at each corner") + "\n"
                    + table(("corner", "energy a read (pJ)", "average power (uW)", "idle power (uW)"), lines)
                    + "\n\nEach corner runs at its own supply and temperature. The energy of a read leaves out the idle "
                    "power\nof the same run, and the average power includes it.\n")

    lines = [(corner,) + tuple(f"{access:.3f}" for access in values) for corner, values in data["access"].items()]
    sections.append(heading("read", "Access time against temperature") + "\n"
                    + table(("corner",) + tuple(f"{t} C (ns)" for t in TEMPERATURES), lines) + "\n")

    sections.append(heading("margin", f"Sense margin under mismatch at {MARGIN_CORNER}") + "\n"
                    + table(("samples", "mean (mV)", "sigma (mV)", "mean - 3 sigma (mV)", "least (mV)"),
                            [(len(data["margins"]), f"{mean:.1f}", f"{sigma:.1f}", f"{low:.1f}",
                              f"{data['margins'].min():.1f}")]) + "\n")

    wake = data["wake"]
    sections.append(heading("wake", "Wake-up at tt, 27 C") + "\n"
                    + table(("wake (ns)", "rail settling (ns)", "inrush peak (mA)", "wait margin (ns)"),
                            [(f"{wake['wake_ns']:.1f}", f"{wake['rail_settle_ns']:.1f}", f"{wake['inrush_ma']:.3f}",
                              f"{wake['wait_margin_ns']:.1f}")]) + "\n")

    for name, *_ in RUNS:
        rows = loaded[name][1]
        if rows:
            sections.append(f"Rows that signoff judged in the {name} run:\n\n"
                            + "\n".join(f"- {row}" for row in rows) + "\n")
    return "\n".join(sections)


def failed(out, error):
    """The record of runs that did not give every figure, with what each run was and how it ended."""
    text = [".. Generated by tools/datasheet_runs.py from the output of make datasheet-runs; do not edit.", "",
            "Runs for the datasheet's curves", "===============================", "",
            f"The runs did not give every figure the datasheet needs: {error}", ""]
    for name, *_ in RUNS:
        try:
            stamp = json.loads((out / f"{name}.json").read_text())
            text.append(f"- {name}: ``{stamp['command']}`` on {stamp['date']}, exit status {stamp['status']}")
        except (OSError, ValueError, KeyError):
            text.append(f"- {name}: no record of the run")
    return "\n".join(text) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/datasheet", help="folder for the runs")
    parser.add_argument("--record", default="doc/records/datasheet_runs.rst")
    parser.add_argument("--plots", default="doc/plots")
    parser.add_argument("--render", action="store_true", help="only write the record and plots from the runs in --out")
    arguments = parser.parse_args(argv)

    out = ROOT / arguments.out
    if not arguments.render:
        run_all(out)
    try:
        data, loaded = collect(out)
        wave = read_wrdata(find_wave(out))
    except (DatasheetError, MeasureError, OSError) as error:
        (ROOT / arguments.record).write_text(failed(out, error))
        print(f"datasheet_runs: {error}", file=sys.stderr)
        return 1
    text = record(data, loaded)
    (ROOT / arguments.record).write_text(text)
    plots(data, wave, ROOT / arguments.plots)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
