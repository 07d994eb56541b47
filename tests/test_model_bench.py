import pathlib
import re
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))
import model_bench  # noqa: E402
from waves import MeasureError  # noqa: E402

VDD = 1.8
CONTROL_NAMES = ["supply", "clock_rise", "enable_rise", "done_rise", "strobe_rise", "enable_fall", "charge_reads",
                 "charge_idle"]


# ---- deck output -----------------------------------------------------------------------

def test_figures_after_the_marker():
    found = model_bench.read_figures((CASES / "model_bench_control.log").read_text(), CONTROL_NAMES)
    assert found["enable_rise"] == pytest.approx(3.065981e-08)
    assert found["charge_reads"] == pytest.approx(-5.78067e-13)
    assert found["supply"] == 1.8


@pytest.mark.parametrize("case", ["model_bench_control_garbled.log", "model_bench_control_unmarked.log",
                                  "model_bench_control_short.log"])
def test_garbled_unmarked_or_short_log_fails(case):
    with pytest.raises(MeasureError):
        model_bench.read_figures((CASES / case).read_text(), CONTROL_NAMES)


def test_figure_printed_twice_or_not_finite_fails():
    text = (CASES / "model_bench_control.log").read_text()
    with pytest.raises(MeasureError, match="twice"):
        model_bench.read_figures(text + "supply = 1.9\n", CONTROL_NAMES)
    with pytest.raises(MeasureError, match="finite"):
        model_bench.read_figures(text.replace("supply = 1.800000e+00", "supply = nan"), CONTROL_NAMES)


def test_deck_filled_and_incomplete_deck_refused():
    template = "* title\n.include @header@\n.include @netlist@\nmeas tran x when v(rbl)=@vtrip@\n"
    text = model_bench.fill_deck(template, {"header": "h.spice", "netlist": "n.spice", "vtrip": "0.97"})
    assert ".include h.spice" in text and "v(rbl)=0.97" in text and "@" not in text
    with pytest.raises(MeasureError, match="vtrip"):
        model_bench.fill_deck(template, {"header": "h.spice", "netlist": "n.spice"})
    with pytest.raises(MeasureError, match="netlist"):
        model_bench.fill_deck("* title\n.include @header@\n", {"header": "h", "netlist": "n"})


def test_every_template_has_a_title_and_both_includes():
    for deck in sorted((ROOT / "benches" / "model").glob("*.sp")):
        text = deck.read_text()
        assert text.startswith("* humtrim model bench"), deck
        for words in (16, 32):
            filled = model_bench.fill_deck(text, {
                "header": "h", "netlist": "n", "root": ".", "vtrip": "1", "top": "", "margin": "0", "wave": "read",
                "words": words, "select": "vdrv", "sense": "rbl", "columns": ""})
            assert ".if" not in filled and ".endif" not in filled
            if deck.stem not in model_bench.ONLY_32:
                assert ("humtrim32_" in filled) == (words == 32 and "humtrim32_" in text), deck


# ---- the size blocks of the templates ------------------------------------------------------

SIZED = "* t\nA\n.if (words == 32)\nB32\n.else\nB16\n.endif\nC\n.IF (words==32)\nD32\n.ENDIF\n"


def test_size_blocks_resolved_for_each_size():
    assert model_bench.select_size(SIZED, 32).split("\n") == ["* t", "A", "B32", "C", "D32", ""]
    assert model_bench.select_size(SIZED, 16).split("\n") == ["* t", "A", "B16", "C", ""]
    # a template without blocks needs no size
    assert model_bench.select_size("* t\nA\n", None) == "* t\nA\n"


@pytest.mark.parametrize("text", [
    "* t\n.if (words == 32)\nA\n",                                   # no .endif
    "* t\nA\n.endif\n",                                              # .endif alone
    "* t\n.else\nA\n.endif\n",                                      # .else alone
    "* t\n.if (words == 32)\n.if (words == 32)\n.endif\n.endif\n", # nested
    "* t\n.if (words == 32)\n.else\n.else\n.endif\n",              # two .else
    "* t\n.if (words == 16)\nA\n.endif\n",                          # another test
    "* t\n.if (words == 32)\nA\n.elseif (words == 16)\nB\n.endif\n",
])
def test_garbled_size_blocks_fail(text):
    with pytest.raises(MeasureError):
        model_bench.select_size(text, 32)


def test_size_block_without_a_size_fails():
    with pytest.raises(MeasureError, match="size"):
        model_bench.select_size(SIZED, None)


# ---- charges, energy and the comparison --------------------------------------------------

def test_read_charge_less_idle():
    assert model_bench.per_read(5e-13, 1e-13, 2) == pytest.approx(2e-13)
    assert model_bench.per_read(5e-13, 1e-13, 1) == pytest.approx(4e-13)


def test_charge_of_the_wrong_sign_or_idle_above_reads_fails():
    with pytest.raises(MeasureError, match="sign"):
        model_bench.per_read(-5e-13, 1e-13, 2)
    with pytest.raises(MeasureError, match="idle"):
        model_bench.per_read(1e-13, 5e-13, 2)


def test_read_energy_known_answer():
    # two reads of 1.1 pC each over an idle window that drew 0.2 pC, at 1.8 V
    assert model_bench.read_energy_pj(2.4e-12, 0.2e-12, VDD, 2) == pytest.approx(1.98)
    assert model_bench.read_energy_pj(2.4e-12, 0.2e-12, VDD, 1) == pytest.approx(3.96)


def test_ngspice_source_charge_is_drawn_when_negative():
    assert model_bench.drawn(-2e-12) == 2e-12


@pytest.mark.parametrize("model, reference, expected", [(2.2, 2.0, 10.0), (1.8, 2.0, 10.0), (4.0, 2.0, 100.0),
                                                         (1.0, 2.0, 50.0)])
def test_error_pct(model, reference, expected):
    assert model_bench.error_pct(model, reference) == pytest.approx(expected)


def test_error_against_nothing_fails():
    with pytest.raises(MeasureError):
        model_bench.error_pct(1.0, 0.0)


def test_spice_read_energy_and_idle(monkeypatch):
    monkeypatch.setattr(model_bench.access, "access_times", lambda waves, words: np.array([1.2e-9, 1.5e-9]))
    found = model_bench.spice_read({"supply": VDD, "charge_reads": -2.4e-12, "charge_idle": -0.2e-12}, {}, [0] * 16)
    assert found["access_ns"] == pytest.approx(1.5)
    assert found["energy_pj"] == pytest.approx(1.98)
    # 0.2 pC in 200 ns at 1.8 V
    assert found["idle_uw"] == pytest.approx(1.8)


# ---- block parameters -------------------------------------------------------------------

def test_control_parameters():
    found = model_bench.read_figures((CASES / "model_bench_control.log").read_text(), CONTROL_NAMES)
    parameters = model_bench.control_parameters(found)
    assert parameters["t_ctrl_ns"] == pytest.approx(0.46986, abs=1e-5)
    assert parameters["t_strobe_ns"] == pytest.approx(0.06921, abs=1e-5)
    assert parameters["t_release_ns"] == pytest.approx(0.24938, abs=1e-5)
    assert parameters["q_ctrl_fc"] == pytest.approx((5.88029e-13 - 4.53801e-16) / 2 * 1e15)
    assert parameters["i_control_ua"] == pytest.approx(4.53801e-16 / 40e-9 * 1e6)


def test_swapped_edge_fails():
    figures = {"clock_rise": 30.6e-9, "enable_rise": 30.2e-9, "done_rise": 32.7e-9, "strobe_rise": 32.8e-9,
               "enable_fall": 33.2e-9, "charge_reads": -5e-13, "charge_idle": -1e-16}
    with pytest.raises(MeasureError, match="swapped"):
        model_bench.control_parameters(figures)
    figures |= {"clock_rise": 30.0e-9, "enable_fall": 32.6e-9}
    with pytest.raises(MeasureError, match="WLEN falling"):
        model_bench.control_parameters(figures)


def test_margin_control_charge_known_answer():
    normal = {"charge_reads": -500e-15, "charge_idle": -2e-15}
    margin = {"charge_reads": -760e-15, "charge_idle": -2e-15}
    # 260 fC more over two reads
    assert model_bench.margin_control_parameters(normal, margin)["q_margin_fc"] == pytest.approx(130.0)
    with pytest.raises(MeasureError):
        model_bench.margin_control_parameters(margin, normal)


def test_keeper_current_known_answer():
    # 16 keepers drawing 320 uA more when on than the 1 nA of leakage when off
    found = model_bench.keeper_parameters({"supply": VDD, "current_off": -1e-9, "current_on": -320.001e-6,
                                           "bitline_low": 0.01})
    assert found["i_keep_ua"] == pytest.approx(20.0)


@pytest.mark.parametrize("on, off, low", [(-1e-9, -320e-6, 0.01), (-320e-6, 1e-9, 0.01), (-320e-6, -1e-9, 0.9)])
def test_keeper_current_swapped_or_not_discharged_fails(on, off, low):
    with pytest.raises(MeasureError):
        model_bench.keeper_parameters({"supply": VDD, "current_off": off, "current_on": on, "bitline_low": low})


def test_decoder_parameters():
    found = model_bench.decoder_parameters({"enable_rise": 30.1e-9, "dummy_rise": 30.35e-9,
                                            "charge_reads": -3.4e-13, "charge_idle": -0.4e-15})
    assert found["t_dec_ns"] == pytest.approx(0.25)
    assert found["q_dec_fc"] == pytest.approx(169.8)


def test_replica_parameters():
    found = model_bench.replica_parameters({
        "supply": VDD, "dummy_rise": 30.2e-9, "bitline_trip": 30.4e-9, "done_rise": 30.55e-9, "bitline_low": 0.0,
        "replica_read": -3.5e-14, "replica_idle": -1e-16, "precharge_read": -4.51e-14, "precharge_idle": -1e-16})
    # 45 fC over a 1.8 V swing
    assert found["c_rbl_ff"] == pytest.approx(25.0)
    assert found["t_det_ns"] == pytest.approx(0.15)
    assert found["q_rbl_fc"] == pytest.approx(79.9)
    assert found["i_replica_ua"] == pytest.approx(2e-16 / 20e-9 * 1e6)


def test_replica_parameters_32_words():
    figures = {"supply": VDD, "dummy_rise": 30.2e-9, "bitline_trip": 30.4e-9, "sense_trip": 30.43e-9,
               "done_rise": 30.55e-9, "bitline_low": 0.0, "replica_read": -3.5e-14, "replica_idle": -1e-16,
               "precharge_read": -4.51e-14, "precharge_idle": -1e-16}
    found = model_bench.replica_parameters(figures, 32)
    assert found["t_mux_ns"] == pytest.approx(0.03)
    assert found["t_det_ns"] == pytest.approx(0.12)
    # the 16-word replica has no gate, and its detector is timed from the bitline itself
    assert "t_mux_ns" not in model_bench.replica_parameters(figures, 16)
    assert model_bench.replica_parameters(figures, 16)["t_det_ns"] == pytest.approx(0.15)
    figures["sense_trip"] = 30.38e-9
    with pytest.raises(MeasureError, match="swapped"):
        model_bench.replica_parameters(figures, 32)


def test_select_charge_known_answer_and_sign():
    held = {"charge_reads": -5.0e-13, "charge_idle": -1e-16}
    toggled = {"charge_reads": -6.2e-13, "charge_idle": -1e-16}
    assert model_bench.select_control_parameters(held, toggled)["q_select_fc"] == pytest.approx(60.0)
    with pytest.raises(MeasureError, match="A0"):
        model_bench.select_control_parameters(toggled, held)


def test_replica_capacitance_uses_the_swing():
    figures = {"supply": VDD, "dummy_rise": 30.2e-9, "bitline_trip": 30.4e-9, "done_rise": 30.55e-9,
               "bitline_low": 0.9, "replica_read": -3.5e-14, "replica_idle": 0.0, "precharge_read": -2.25e-14,
               "precharge_idle": 0.0}
    assert model_bench.replica_parameters(figures)["c_rbl_ff"] == pytest.approx(25.0)


def test_header_parameters():
    found = model_bench.header_parameters({"supply": VDD, "current_down": -8e-12, "release": 10.0002e-6,
                                           "rail_up": 10.0652e-6, "charge_wake": -18.05e-12, "current_on": -50e-9})
    assert found["i_pd_na"] == pytest.approx(0.008)
    assert found["t_rail_ns"] == pytest.approx(65.0)
    # 18.05 pC less 50 nA for 1 us, over 1.8 V
    assert found["c_vddv_pf"] == pytest.approx(10.0)
    assert found["i_header_ua"] == pytest.approx(0.05)


def test_trip_point_outside_the_supply_fails():
    with pytest.raises(MeasureError):
        model_bench.trip_parameters({"supply": VDD, "trip_v": 2.1})


def test_model_parameters_sum_the_idle_currents():
    parts = {name: 1.0 for name in model_bench.PARAMETERS}
    parts |= {name: 0.01 * (index + 1) for index, name in enumerate(model_bench.IDLE_PARTS)}
    found = model_bench.model_parameters(VDD, parts)
    assert found["i_on_ua"] == pytest.approx(0.21)
    assert found["vdd_v"] == VDD
    del parts["t_out_ns"]
    with pytest.raises(MeasureError, match="t_out_ns"):
        model_bench.model_parameters(VDD, parts)


def test_parameter_names_match_the_model():
    text = (ROOT / "model" / "humtrim_model.sv").read_text()
    listed = re.search(r"parameter_names \[PARAMETERS\] = '\{(.*?)\};", text, re.S).group(1)
    assert tuple(re.findall(r'"(\w+)"', listed)) == model_bench.PARAMETERS
    lines = model_bench.parameter_text({name: 1.5 for name in model_bench.PARAMETERS}, "tt").split("\n")
    assert lines[0].startswith("#")
    assert [line.split()[0] for line in lines[1:] if line] == list(model_bench.PARAMETERS)


# ---- the bitline bench, on synthetic waves -------------------------------------------------

def ramp(time, at, start, end, width=40e-12):
    return start + (end - start) * np.clip((time - at) / width + 0.5, 0, 1)


def bitline_waves(trip_delays=None, output_delays=None, floor=0.0, latch_error=None, words=16, c_mux=3e-15,
                  mux_lag=0.0):
    """Word line 14 rising 0.3 ns into reads 2 to 4, its zero bitlines falling to floor, D following the strobe.

    trip_delays[bit] is the word line to that bitline's crossing of the trip point, output_delays[bit] the strobe
    to that output's crossing of VDD/2 in read 2. At 32 words the bitlines are the sense inputs behind the mux
    (c_mux each), mux_lag behind the array's bitlines CLn, and the row's other word discharges eight more
    bitlines of 10 fF.
    """
    size = model_bench.SIZES[words]
    code = [0xAAAA if word % 2 else 0x5555 for word in range(words)]
    time = np.arange(0, 130e-9, 10e-12)
    starts = [10e-9 + 20e-9 * read for read in range(len(size.bitline_words))]
    words = [code[word] for word in size.bitline_words]
    selected = code[size.bitline_words[1]]
    trip = 0.9
    trip_delays = trip_delays or {}
    output_delays = output_delays or {}
    columns = {"time": time, "v(wl14)": np.zeros_like(time), "v(sae)": np.zeros_like(time)}
    for start in starts[:3]:
        columns["v(sae)"] += ramp(time, start + 1.5e-9, 0, VDD) - ramp(time, start + 2.6e-9, 0, VDD)
    for start in starts[1:]:
        columns["v(wl14)"] += ramp(time, start + 0.3e-9, 0, VDD) - ramp(time, start + 2.5e-9, 0, VDD)
    def bitline(bit, lag):
        level = np.full_like(time, VDD)
        if not (selected >> bit) & 1:
            for start in starts[1:]:
                # a linear fall through the trip point at the given delay after the word line
                cross = start + 0.3e-9 + trip_delays.get(bit, 0.2e-9) + lag
                slope = (VDD - trip) / 0.1e-9
                fall = np.clip(VDD - slope * (time - (cross - 0.1e-9)), floor, VDD)
                fall[time < cross - 0.1e-9] = VDD
                fall[time > start + 3e-9] = VDD
                level = np.minimum(level, fall)
        return level

    for bit in range(16):
        columns[f"v(bl{bit})"] = bitline(bit, mux_lag if size.words == 32 else 0.0)
        if size.words == 32:
            columns[f"v(cl{2 * bit + (size.bitline_words[1] & 1)})"] = bitline(bit, 0.0)
        out = np.full_like(time, VDD * ((words[0] >> bit) & 1))
        for read in range(1, len(words)):
            old, new = (words[read - 1] >> bit) & 1, (words[read] >> bit) & 1
            if old != new:
                delay = output_delays.get(bit, 0.4e-9) if read == 1 else 0.4e-9
                out = out + ramp(time, starts[read] + 1.5e-9 + delay, 0, VDD * (new - old))
        if latch_error == bit:
            out = VDD - out
        columns[f"v(d{bit})"] = out
    figures = {"supply": VDD, "precharge_read": -8 * 10e-15 * VDD - 1e-16, "precharge_idle": -1e-16,
               "sense_toggled": -2.6e-13, "sense_held": -2.2e-13, "sense_unstrobed": -0.2e-13 - 1e-16,
               "sense_idle": -1e-16}
    if size.words == 32:
        figures["precharge_read"] = -(16 * 10e-15 + 8 * c_mux) * VDD - 1e-16
    return figures, columns, code, trip


def test_bitline_known_answers():
    figures, waves, code, trip = bitline_waves()
    found = model_bench.bitline_parameters(figures, waves, code, trip)
    assert found["c_bl_ff"] == pytest.approx(10.0, rel=1e-3)
    # 10 fF over 0.9 V in 0.2 ns
    assert found["i_cell_ua"] == pytest.approx(45.0, rel=0.01)
    assert found["t_out_ns"] == pytest.approx(0.4, abs=0.005)
    assert found["q_bit_fc"] == pytest.approx(2.5)
    assert found["q_out_fc"] == pytest.approx(2.5)
    # read 3 less the idle window and the eight discharges of read 4
    assert found["q_sense_fc"] == pytest.approx(199.9)


@pytest.mark.parametrize("slow_bit", [1, 15])
def test_slowest_bitline_in_either_place(slow_bit):
    figures, waves, code, trip = bitline_waves(trip_delays={slow_bit: 0.4e-9})
    assert model_bench.bitline_parameters(figures, waves, code, trip)["i_cell_ua"] == pytest.approx(22.5, rel=0.01)


@pytest.mark.parametrize("slow_bit", [0, 13])
def test_slowest_output_in_either_place_and_direction(slow_bit):
    figures, waves, code, trip = bitline_waves(output_delays={slow_bit: 0.8e-9})
    assert model_bench.bitline_parameters(figures, waves, code, trip)["t_out_ns"] == pytest.approx(0.8, abs=0.005)


def test_partial_swing_raises_the_capacitance():
    figures, waves, code, trip = bitline_waves(floor=0.9)
    assert model_bench.bitline_parameters(figures, waves, code, trip)["c_bl_ff"] == pytest.approx(20.0, rel=1e-3)


def test_wrong_latched_word_fails():
    figures, waves, code, trip = bitline_waves(latch_error=4)
    with pytest.raises(MeasureError, match="D4"):
        model_bench.bitline_parameters(figures, waves, code, trip)


def test_bitline_known_answers_32_words():
    figures, waves, code, trip = bitline_waves(words=32)
    found = model_bench.bitline_parameters(figures, waves, code, trip, model_bench.SIZES[32], 3.0)
    # sixteen bitlines of the row, once the eight sense inputs behind the mux are taken off
    assert found["c_bl_ff"] == pytest.approx(10.0, rel=1e-3)
    # 13 fF over 0.9 V in 0.2 ns
    assert found["i_cell_ua"] == pytest.approx(58.5, rel=0.01)
    assert found["q_bit_fc"] == pytest.approx(2.5)
    # without the mux's term the eight sense inputs' charge is spread over sixteen bitlines
    unmuxed = model_bench.bitline_parameters(figures, waves, code, trip, model_bench.SIZES[32])
    assert unmuxed["c_bl_ff"] == pytest.approx(11.5, rel=1e-3)


def test_32_word_cell_current_is_timed_on_the_array_bitline():
    figures, waves, code, trip = bitline_waves(words=32, mux_lag=0.1e-9)
    found = model_bench.bitline_parameters(figures, waves, code, trip, model_bench.SIZES[32], 3.0)
    assert found["i_cell_ua"] == pytest.approx(58.5, rel=0.01)
    # the sense inputs, 0.1 ns behind, would have given two thirds of it
    del waves["v(cl2)"]
    with pytest.raises(MeasureError, match=r"v\(cl2\)"):
        model_bench.bitline_parameters(figures, waves, code, trip, model_bench.SIZES[32], 3.0)


def test_mux_above_the_whole_restore_fails():
    figures, waves, code, trip = bitline_waves(words=32)
    with pytest.raises(MeasureError, match="bitlines took"):
        model_bench.bitline_parameters(figures, waves, code, trip, model_bench.SIZES[32], 60.0)


COLMUX = {"supply": VDD, "charge_selected": -(16 * 20e-15 + 16 * 3e-15) * VDD, "charge_unselected": -16 * 20e-15 * VDD,
          "sense_low": 0.01, "sense_held": 1.79}


def test_colmux_known_answer():
    assert model_bench.colmux_parameters(COLMUX)["c_mux_ff"] == pytest.approx(3.0)


@pytest.mark.parametrize("change", [
    {"charge_selected": COLMUX["charge_unselected"], "charge_unselected": COLMUX["charge_selected"]},
    {"sense_low": 0.9},
    {"sense_held": 0.9},
])
def test_colmux_swapped_windows_or_stuck_inputs_fail(change):
    with pytest.raises(MeasureError):
        model_bench.colmux_parameters(COLMUX | change)


def test_bitline_that_never_trips_fails():
    figures, waves, code, trip = bitline_waves()
    waves["v(bl3)"] = np.full_like(waves["time"], VDD)
    with pytest.raises(MeasureError, match="BL3"):
        model_bench.bitline_parameters(figures, waves, code, trip)


def test_outside_signoff_refuses(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert model_bench.main([]) == 1
    assert model_bench.main(["--words", "32"]) == 1
    assert "=" not in capsys.readouterr().out


def test_unknown_size_refused():
    with pytest.raises(SystemExit):
        model_bench.main(["--words", "24"])
