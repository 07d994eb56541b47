#!/usr/bin/env python3
"""Model bench: block benches at one corner, the model's parameters from them, and the model against a transistor read."""

import argparse
import dataclasses
import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import access  # noqa: E402
import plainrun  # noqa: E402
from readback_bench import macro_top  # noqa: E402
from romcode import CodeError, read_code  # noqa: E402
from waves import MeasureError, first_crossing, read_wrdata, vector  # noqa: E402

DECKS = ROOT / "benches" / "model"
MODEL = ROOT / "model" / "humtrim_model.sv"
MODEL_READ = ROOT / "model" / "humtrim_model_read.sv"
TOP = "alternating"
BITS = 16


@dataclasses.dataclass(frozen=True)
class Size:
    """What the benches of one macro size read and where."""
    words: int
    code: pathlib.Path
    # transistor read, CLK rising at 300, 350 and 400 ns, the last two timed
    read_words: tuple
    # bitline bench, reads every 20 ns from 10 ns, the last with no strobe
    bitline_words: tuple
    keepers: int


SIZES = {
    16: Size(16, ROOT / "codes" / "alternating.hex", (15, 14, 15), (15, 14, 14, 14), 16),
    32: Size(32, ROOT / "codes32" / "alternating.hex", (31, 28, 31), (31, 28, 28, 28), 32),
}

# the column mux bench drives 16 bitlines, with their sense inputs behind them and without
MUX_BITS = 16
ONLY_32 = ("colmux",)

# the rail's recovery after the two timed reads lies inside the reads' window
TIMED_READS = 2
WINDOW = 200e-9

BITLINE_FIRST = 10e-9
BITLINE_PERIOD = 20e-9
SENSE_IDLE = 20e-9

# idle windows of the other benches
CONTROL_IDLE = 40e-9
DECODER_IDLE = 40e-9
REPLICA_IDLE = 20e-9
HEADER_WAKE = 1e-6

# the model's parameters, in the order the parameter file lists them
PARAMETERS = (
    "vdd_v", "t_ctrl_ns", "t_dec_ns", "c_rbl_ff", "v_trip_v", "i_cell_ua", "t_det_ns", "t_strobe_ns", "t_out_ns",
    "q_ctrl_fc", "q_dec_fc", "c_bl_ff", "q_bit_fc", "q_rbl_fc", "q_sense_fc", "q_out_fc", "i_on_ua", "i_pd_na",
    "c_vddv_pf", "t_rail_ns", "i_keep_ua", "t_release_ns", "q_margin_fc", "t_mux_ns", "c_mux_ff", "q_select_fc",
)

# the 16-word macro has no column mux
NO_MUX = {"t_mux_ns": 0.0, "c_mux_ff": 0.0, "q_select_fc": 0.0}

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
PLACEHOLDER = re.compile(r"@(\w+)@")
SIZE_TEST = re.compile(r"^\.if\s*\(\s*words\s*==\s*32\s*\)\s*$", re.I)


# ---- deck output -----------------------------------------------------------------------

def read_figures(log, names):
    """{name: value} printed as "name = value" after the log's "figures" line, for every name asked."""
    lines = log.split("\n")
    marks = [index for index, line in enumerate(lines) if line.strip() == "figures"]
    if len(marks) != 1:
        raise MeasureError(f"the log has {len(marks)} 'figures' lines, not one")
    found = {}
    for line in lines[marks[0] + 1:]:
        match = FIGURE.match(line)
        if not match or match.group(1).lower() not in names:
            continue
        name = match.group(1).lower()
        try:
            value = float(match.group(2))
        except ValueError:
            raise MeasureError(f"{name} is not a number: {match.group(2)}") from None
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite: {match.group(2)}")
        if name in found:
            raise MeasureError(f"{name} is printed twice")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"no value for {', '.join(missing)}")
    return found


def select_size(text, words):
    """A template's text with each .if (words == 32) ... [.else ...] .endif block resolved for this size.

    ngspice would resolve them too, but it reads the subcircuits of both branches first, so every cell of both
    macros would have to be in the netlist.
    """
    kept = []
    part = None
    for number, line in enumerate(text.split("\n"), start=1):
        directive = (line.strip().lower().split() or [""])[0]
        if directive == ".if":
            if part is not None:
                raise MeasureError(f"line {number}: .if inside .if")
            if not SIZE_TEST.match(line.strip()):
                raise MeasureError(f"line {number}: only .if (words == 32) is understood: {line.strip()}")
            if words not in SIZES:
                raise MeasureError(f"line {number}: the template needs a macro size, 16 or 32, not {words}")
            part = "if"
        elif directive in (".else", ".elseif"):
            if part != "if" or directive == ".elseif":
                raise MeasureError(f"line {number}: {line.strip()} out of place")
            part = "else"
        elif directive == ".endif":
            if part is None:
                raise MeasureError(f"line {number}: .endif without .if")
            part = None
        elif part is None or (part == "if") == (words == 32):
            kept.append(line)
    if part is not None:
        raise MeasureError("an .if has no .endif")
    return "\n".join(kept)


def fill_deck(text, fields):
    """A template's text with its size blocks resolved and every @name@ replaced; the header and netlist must both
    be included."""
    for needed in ("header", "netlist"):
        if f".include @{needed}@" not in text:
            raise MeasureError(f"the template does not include @{needed}@")
    text = select_size(text, fields.get("words"))

    def value(match):
        if match.group(1) not in fields:
            raise MeasureError(f"no value for @{match.group(1)}@")
        return str(fields[match.group(1)])

    return PLACEHOLDER.sub(value, text)


def run_deck(name, folder, fields, names, run_name=None):
    """Write benches/model/NAME.sp into folder as RUN_NAME.sp, run it, and return the figures asked for."""
    template = DECKS / f"{name}.sp"
    try:
        text = fill_deck(template.read_text(), fields)
    except OSError as error:
        raise MeasureError(f"{template}: cannot be read ({error})") from None
    name = run_name or name
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or plainrun.ERROR.search(log):
        raise MeasureError(f"ngspice failed on the {name} bench, see {folder / (name + '.log')}")
    try:
        return read_figures(log, names)
    except MeasureError as error:
        raise MeasureError(f"{name} bench: {error}") from None


# ---- measurements ------------------------------------------------------------------------

def drawn(charge):
    """Charge drawn from a supply, from ngspice's integral of its source current (negative while it delivers)."""
    return -charge


def per_read(window, idle, reads=1):
    """Charge of one read, from a window of reads less an idle window as long, both as drawn."""
    if reads < 1:
        raise MeasureError("a charge window needs at least one read")
    if window <= 0:
        raise MeasureError(f"a read window drew {window:.4g} C; the supply current has the wrong sign")
    if idle > window:
        raise MeasureError(f"the idle window drew more ({idle:.4g} C) than the reads ({window:.4g} C)")
    return (window - idle) / reads


def positive_delay(name, start, end):
    """end - start in ns; a negative or zero delay is a swapped edge."""
    delay = (end - start) * 1e9
    if not delay > 0:
        raise MeasureError(f"{name} is {delay:.4g} ns; an edge is swapped or missing")
    return delay


def idle_current(charge, length):
    """Mean current of an idle window (A); leakage never flows back into the supply."""
    if charge < 0:
        raise MeasureError(f"an idle window returned {-charge:.4g} C to its supply")
    return charge / length


def trip_parameters(figures):
    trip = figures["trip_v"]
    if not 0 < trip < figures["supply"]:
        raise MeasureError(f"trip point {trip:.4g} V lies outside the supply")
    return {"v_trip_v": trip}


def control_parameters(figures):
    idle = drawn(figures["charge_idle"])
    return {
        "t_ctrl_ns": positive_delay("CLK to WLEN", figures["clock_rise"], figures["enable_rise"]),
        "t_strobe_ns": positive_delay("RDONE to SAE", figures["done_rise"], figures["strobe_rise"]),
        "t_release_ns": positive_delay("RDONE to WLEN falling", figures["done_rise"], figures["enable_fall"]),
        "q_ctrl_fc": per_read(drawn(figures["charge_reads"]), idle, 2) * 1e15,
        "i_control_ua": idle_current(idle, CONTROL_IDLE) * 1e6,
    }


def decoder_parameters(figures):
    idle = drawn(figures["charge_idle"])
    return {
        "t_dec_ns": positive_delay("WLEN to DWL", figures["enable_rise"], figures["dummy_rise"]),
        "q_dec_fc": per_read(drawn(figures["charge_reads"]), idle, 2) * 1e15,
        "i_decoder_ua": idle_current(idle, DECODER_IDLE) * 1e6,
    }


def replica_parameters(figures, words=16):
    """The replica's terms. At 32 words its detector sees RSB behind the mux's always-on gate, and the gate's delay
    at the trip point is a term of its own."""
    supply = figures["supply"]
    swing = supply - figures["bitline_low"]
    if not swing > 0:
        raise MeasureError("the replica bitline never fell")
    restore = per_read(drawn(figures["precharge_read"]), drawn(figures["precharge_idle"]))
    detector = per_read(drawn(figures["replica_read"]), drawn(figures["replica_idle"]))
    idle = drawn(figures["replica_idle"]) + drawn(figures["precharge_idle"])
    found = {
        "c_rbl_ff": restore / swing * 1e15,
        "q_rbl_fc": (restore + detector) * 1e15,
        "i_replica_ua": idle_current(idle, REPLICA_IDLE) * 1e6,
    }
    if words == 32:
        found["t_mux_ns"] = positive_delay("RBL to RSB at the trip point", figures["bitline_trip"],
                                           figures["sense_trip"])
        found["t_det_ns"] = positive_delay("RSB at the trip point to RDONE", figures["sense_trip"],
                                           figures["done_rise"])
    else:
        found["t_det_ns"] = positive_delay("RBL at the trip point to RDONE", figures["bitline_trip"],
                                           figures["done_rise"])
    return found


def margin_control_parameters(normal, margin):
    """The control's extra charge of a margin read (KEEP_N and the keepers' gates), from its bench in both modes."""
    extra = (per_read(drawn(margin["charge_reads"]), drawn(margin["charge_idle"]), 2)
             - per_read(drawn(normal["charge_reads"]), drawn(normal["charge_idle"]), 2))
    if not extra > 0:
        raise MeasureError(f"a margin read cost the control {extra * 1e15:.4g} fC more than a normal read")
    return {"q_margin_fc": extra * 1e15}


def select_control_parameters(held, toggled):
    """The charge of a change of the column select (both select lines and the mux's gates), from the 32-word
    control's bench with A0 held and with A0 toggling at every read."""
    extra = (per_read(drawn(toggled["charge_reads"]), drawn(toggled["charge_idle"]), 2)
             - per_read(drawn(held["charge_reads"]), drawn(held["charge_idle"]), 2))
    if not extra > 0:
        raise MeasureError(f"a change of A0 cost the control {extra * 1e15:.4g} fC")
    return {"q_select_fc": extra * 1e15}


def keeper_parameters(figures, keepers=16):
    """A keeper's current into a discharged bitline, from the precharge row's supply with the keepers on and off."""
    on, off = -figures["current_on"], -figures["current_off"]
    if off < 0 or not on > off:
        raise MeasureError(f"the keepers drew {on:.4g} A on and {off:.4g} A off")
    if not 0 <= figures["bitline_low"] < figures["supply"] / 10:
        raise MeasureError(f"the bitlines sat at {figures['bitline_low']:.4g} V, not discharged")
    return {"i_keep_ua": (on - off) / keepers * 1e6}


def header_parameters(figures):
    supply = figures["supply"]
    on, down = drawn(figures["current_on"]), drawn(figures["current_down"])
    if on < 0 or down < 0:
        raise MeasureError("the header returned current to its supply")
    wake = drawn(figures["charge_wake"]) - on * HEADER_WAKE
    if not wake > 0:
        raise MeasureError("the gated rail drew no charge at release")
    return {
        "i_pd_na": down * 1e9,
        "t_rail_ns": positive_delay("release to the rail within 5%", figures["release"], figures["rail_up"]),
        "c_vddv_pf": wake / supply * 1e12,
        "i_header_ua": on * 1e6,
    }


def zero_bits(word):
    return [bit for bit in range(BITS) if not (word >> bit) & 1]


def read_level(waves, name, at):
    time = vector(waves, "time")
    if not time[0] <= at <= time[-1]:
        raise MeasureError(f"no sample of {name} at {at * 1e9:.1f} ns")
    return float(np.interp(at, time, vector(waves, name)))


def colmux_parameters(figures):
    """The charge behind a selected bitline (the mux's output, its gates' far side and a sense input), from the
    same bitline edges with the mux passing them and holding the other column."""
    supply = figures["supply"]
    if not figures["sense_low"] < supply / 10:
        raise MeasureError(f"the selected sense inputs fell only to {figures['sense_low']:.4g} V")
    if not figures["sense_held"] > supply * 0.9:
        raise MeasureError(f"the unselected sense inputs fell to {figures['sense_held']:.4g} V")
    extra = drawn(figures["charge_selected"]) - drawn(figures["charge_unselected"])
    if not extra > 0:
        raise MeasureError(f"the sense inputs behind the mux took {extra * 1e15:.4g} fC")
    return {"c_mux_ff": extra / MUX_BITS / supply * 1e15}


def array_bitline(size, word, bit):
    """Name in the bitline bench's waves of the array bitline that holds bit `bit` of word `word`."""
    return f"v(bl{bit})" if size.words == 16 else f"v(cl{2 * bit + (word & 1)})"


def bitline_parameters(figures, waves, code, trip, size=SIZES[16], c_mux_ff=0.0):
    """Cell, bitline and sense-stage parameters from the bitline bench.

    BLn in the waves is the sense input of bit n: the bitline itself at 16 words, the mux's output at 32, where
    the array's bitlines are CLn and c_mux_ff of each discharged sense input is taken off the bitlines' restore
    charge. The cell current is timed on the array's bitline, so the mux's delay stays a term of its own.
    """
    supply = figures["supply"]
    half = supply / 2
    time = vector(waves, "time")
    starts = [BITLINE_FIRST + read * BITLINE_PERIOD for read in range(len(size.bitline_words))]
    expected = [code[word] for word in size.bitline_words]

    # every read must latch its word
    for read, (start, word) in enumerate(zip(starts, expected)):
        for bit in range(BITS):
            level = read_level(waves, f"v(d{bit})", start + 15e-9)
            if (level > half) != bool((word >> bit) & 1):
                raise MeasureError(f"read {read + 1} latched D{bit} at {level:.3f} V, expected word {word:04x}")

    # Read 2 toggles every output and discharges the zeros of its row. At 32 words the row's other word
    # discharges its own bitlines, which the mux keeps from the sense stage.
    word, previous = expected[1], expected[0]
    zeros = zero_bits(word)
    bitlines = len(zeros)
    if size.words == 32:
        bitlines += len(zero_bits(code[size.bitline_words[1] ^ 1]))
    toggles = bin(word ^ previous).count("1")
    if not zeros or toggles != BITS:
        raise MeasureError("read 2 must discharge some bitlines and toggle every output")
    start, end = starts[1] - 1e-9, starts[2] - 1e-9

    word_line = first_crossing(time, vector(waves, "v(wl14)"), half, "rise", start, end)
    strobe = first_crossing(time, vector(waves, "v(sae)"), half, "rise", start, end)
    if word_line is None or strobe is None:
        raise MeasureError("no word-line or strobe rise in read 2")
    trips = []
    for bit in zeros:
        name = array_bitline(size, size.bitline_words[1], bit)
        crossing = first_crossing(time, vector(waves, name), trip, "fall", start, end)
        if crossing is None:
            raise MeasureError(f"{name[2:-1].upper()} never falls through the trip point in read 2")
        trips.append(crossing)
    outputs = []
    for bit in range(BITS):
        edge = "rise" if (word >> bit) & 1 else "fall"
        crossing = first_crossing(time, vector(waves, f"v(d{bit})"), half, edge, strobe, end)
        if crossing is None:
            raise MeasureError(f"D{bit} never {edge}s through VDD/2 after the strobe of read 2")
        outputs.append(crossing)

    # read 3 discharges the same bitlines: their swing and restore charge
    keep = (time > starts[2]) & (time < starts[3] - 1e-9)
    lowest = max(float(vector(waves, f"v(bl{bit})")[keep].min()) for bit in zeros)
    swing = supply - lowest
    if not swing > 0:
        raise MeasureError("the bitlines never fell in read 3")
    precharge_idle = drawn(figures["precharge_idle"])
    restore = per_read(drawn(figures["precharge_read"]), precharge_idle)
    c_mux = c_mux_ff * 1e-15
    c_bl = (restore / swing - len(zeros) * c_mux) / bitlines
    if not c_bl > 0:
        raise MeasureError(f"the bitlines took {c_bl * 1e15:.4g} fF each once the mux's outputs were taken off")
    slowest = positive_delay("word line to the slowest bitline", word_line, max(trips)) * 1e-9
    i_cell = (c_bl + c_mux) * (supply - trip) / slowest

    # read 3 strobes and discharges, read 4 only discharges
    sense_idle = drawn(figures["sense_idle"])
    sense_held = drawn(figures["sense_held"])
    q_bit = per_read(drawn(figures["sense_unstrobed"]), sense_idle, len(zeros))
    strobe_charge = per_read(sense_held, sense_idle) - len(zeros) * q_bit
    if not strobe_charge > 0:
        raise MeasureError("the strobe drew no charge of its own")
    return {
        "c_bl_ff": c_bl * 1e15,
        "i_cell_ua": i_cell * 1e6,
        "t_out_ns": positive_delay("SAE to the last D", strobe, max(outputs)),
        "q_bit_fc": q_bit * 1e15,
        "q_out_fc": per_read(drawn(figures["sense_toggled"]), sense_held, toggles) * 1e15,
        "q_sense_fc": strobe_charge * 1e15,
        "i_precharge_ua": idle_current(precharge_idle, SENSE_IDLE) * 1e6,
        "i_sense_ua": idle_current(sense_idle, SENSE_IDLE) * 1e6,
    }


IDLE_PARTS = ("i_control_ua", "i_decoder_ua", "i_precharge_ua", "i_sense_ua", "i_replica_ua", "i_header_ua")


def model_parameters(supply, parts):
    """The model's parameter set from the blocks' figures; powered leakage is the sum of the blocks' idle."""
    found = {"vdd_v": supply, "i_on_ua": sum(parts[name] for name in IDLE_PARTS)}
    for name in PARAMETERS:
        if name in found:
            continue
        if name not in parts:
            raise MeasureError(f"no block bench gave {name}")
        found[name] = parts[name]
    return found


def parameter_text(parameters, corner):
    lines = [f"# humtrim model parameters at {corner}, written by tools/model_bench.py from its block benches"]
    for name in PARAMETERS:
        lines.append(f"{name} {parameters[name]:.6g}")
    return "\n".join(lines) + "\n"


def read_energy_pj(charge_reads, charge_idle, supply, reads):
    """Energy of a read as the power bench takes it: the reads' charge less an idle window as long, times VDD."""
    return per_read(charge_reads, charge_idle, reads) * supply * 1e12


def error_pct(model, reference):
    if not reference > 0:
        raise MeasureError(f"the transistor figure is {reference:.4g}; nothing to compare with")
    return abs(model - reference) / reference * 100


# ---- the two reads -----------------------------------------------------------------------

def run_model(parameters, folder, margin=False, size=SIZES[16]):
    """The model in Icarus on the read pattern: access (ns), energy (pJ) and idle power (uW)."""
    name = "model_read_margin" if margin else "model_read"
    image = folder / f"{name}.vvp"
    image.unlink(missing_ok=True)
    compile_run = subprocess.run(
        ["iverilog", "-g2012", "-o", str(image), f'-DMODEL_CODE_FILE="{size.code}"',
         f'-DMODEL_PARAM_FILE="{parameters}"', f"-DMODEL_MARGIN=1'b{int(margin)}", f"-DMODEL_WORDS={size.words}",
         str(MODEL_READ), str(MODEL)], capture_output=True, text=True)
    (folder / f"{name}_compile.log").write_text(compile_run.stdout + compile_run.stderr)
    if compile_run.returncode != 0 or compile_run.stdout.strip() or compile_run.stderr.strip():
        raise MeasureError(f"iverilog failed or warned, see {folder / (name + '_compile.log')}")
    done = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or re.search(r"FATAL|ERROR", log):
        raise MeasureError(f"the model's read failed, see {folder / (name + '.log')}")
    figures = read_figures(log, ["failures", "access_ns", "supply_v", "charge_reads", "charge_idle"])
    if figures["failures"] != 0:
        raise MeasureError("the model read a wrong word")
    return {
        "access_ns": figures["access_ns"],
        "energy_pj": read_energy_pj(figures["charge_reads"], figures["charge_idle"], figures["supply_v"], TIMED_READS),
        "idle_uw": idle_current(figures["charge_idle"], WINDOW) * figures["supply_v"] * 1e6,
    }


def spice_read(figures, waves, code, size=SIZES[16]):
    """Access (ns), energy (pJ) and idle power (uW) of the transistor read."""
    times = access.access_times(waves, [code[word] for word in size.read_words])
    supply = figures["supply"]
    reads, idle = drawn(figures["charge_reads"]), drawn(figures["charge_idle"])
    return {
        "access_ns": float(times.max()) * 1e9,
        "energy_pj": read_energy_pj(reads, idle, supply, TIMED_READS),
        "idle_uw": idle_current(idle, WINDOW) * supply * 1e6,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--words", type=int, choices=sorted(SIZES), default=16, help="macro size (default 16)")
    size = SIZES[parser.parse_args(argv).words]

    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER"):
        if not os.environ.get(name):
            print(f"model_bench: {name} is not set; run it through signoff sim", file=sys.stderr)
            return 1
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    columns = "" if size.words == 16 else " ".join(f"v(cl{column})" for column in range(2 * BITS))
    fields = {"header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"], "root": ROOT,
              "words": size.words, "sense": "rsb" if size.words == 32 else "rbl", "columns": columns}

    try:
        code = read_code(size.code)
        if len(code) != size.words:
            raise MeasureError(f"{size.code}: {len(code)} words, {size.words} expected")

        # block benches
        trip = run_deck("trip", folder, fields, ["supply", "trip_v"])
        parts = trip_parameters(trip)
        fields["vtrip"] = f"{parts['v_trip_v']:.6g}"
        control_names = ["supply", "clock_rise", "enable_rise", "done_rise", "strobe_rise", "enable_fall",
                         "charge_reads", "charge_idle"]
        # At 32 words A0 is held in the control's main runs, and a third run toggles it.
        held = {"select": "vdrv"}
        control = run_deck("control", folder, fields | held | {"margin": "0"}, control_names)
        parts |= control_parameters(control)
        parts |= margin_control_parameters(control, run_deck("control", folder, fields | held | {"margin": "vdrv"},
                                                             control_names, "control_margin"))
        if size.words == 32:
            toggled = {"select": "a0_in", "margin": "0"}
            parts |= select_control_parameters(control, run_deck("control", folder, fields | toggled, control_names,
                                                                 "control_select"))
        else:
            parts |= NO_MUX
        parts |= decoder_parameters(run_deck("decoder", folder, fields, [
            "supply", "enable_rise", "dummy_rise", "charge_reads", "charge_idle"]))
        if size.words == 32:
            parts |= colmux_parameters(run_deck("colmux", folder, fields, [
                "supply", "charge_selected", "charge_unselected", "sense_low", "sense_held"]))
        bitline = run_deck("bitline", folder, fields, [
            "supply", "precharge_read", "precharge_idle", "sense_toggled", "sense_held", "sense_unstrobed",
            "sense_idle"])
        parts |= bitline_parameters(bitline, read_wrdata(folder / "bitline.txt"), code, parts["v_trip_v"], size,
                                    parts["c_mux_ff"])
        parts |= replica_parameters(run_deck("replica", folder, fields, [
            "supply", "dummy_rise", "bitline_trip", "sense_trip", "done_rise", "bitline_low", "replica_read",
            "replica_idle", "precharge_read", "precharge_idle"]), size.words)
        parts |= header_parameters(run_deck("header", folder, fields, [
            "supply", "current_down", "release", "rail_up", "charge_wake", "current_on"]))
        parts |= keeper_parameters(run_deck("keeper", folder, fields, [
            "supply", "current_off", "current_on", "bitline_low"]), size.keepers)

        parameters = model_parameters(trip["supply"], parts)
        parameter_file = folder / "humtrim_model.params"
        parameter_file.write_text(parameter_text(parameters, os.environ["SIGNOFF_CORNER"]))

        # the model and the transistors on the same reads, normal and margin
        fields["top"] = macro_top(TOP, ROOT / "spice" / "generated", size.words)
        compared = {}
        for mode, margin in (("", False), ("_margin", True)):
            model = run_model(parameter_file, folder, margin, size)
            run_fields = fields | {"margin": "vdrv" if margin else "0", "wave": f"read{mode}"}
            read = run_deck("read", folder, run_fields, ["supply", "charge_reads", "charge_idle"], f"read{mode}")
            spice = spice_read(read, read_wrdata(folder / f"read{mode}.txt"), code, size)
            compared[mode] = (model, spice)
        errors = [(f"{figure}{mode}_err_pct", error_pct(model[f"{figure}_{unit}"], spice[f"{figure}_{unit}"]))
                  for mode, (model, spice) in compared.items() for figure, unit in (("access", "ns"), ("energy", "pj"))]
    except (MeasureError, CodeError, OSError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1

    for name, value in errors:
        print(f"{name} = {value:.3f}")
    for mode, (model, spice) in compared.items():
        for side, figures in (("model", model), ("spice", spice)):
            print(f"{side}_access{mode}_ns = {figures['access_ns']:.4f}")
            print(f"{side}_energy{mode}_pj = {figures['energy_pj']:.4f}")
            print(f"{side}_idle{mode}_uw = {figures['idle_uw']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
