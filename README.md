# humtrim

humtrim is a 16-word by 16-bit mask-programmed NOR ROM on SKY130 (sky130A, sky130_fd_pr devices) that holds the
factory trim and configuration codes of a power-management chip. A power-up sequencer reads the 16 words once at
20 MHz into a shadow register, then the macro sits powered down behind its pfet header.
The bit pattern comes from a code file and is programmed by the drain contacts of the array, so a new derivative
changes one drawn array and one generated netlist and nothing in the periphery.

For production test the macro has a margin read (pin MR), in which every programmed cell must prove a current
against a keeper, and the last word of a trim code is a CRC-16 check word that the sequencer compares on every load.

humtrim32 is the same macro with 32 words, for derivatives that need more trim. Its array keeps the 16 rows and has
32 columns: word w lies in row w >> 1 and bit i of word w in column 2i + (w & 1), so a 2:1 column mux of
transmission gates, selected by a fifth address flop on A0, passes one column of each pair to the sense stage. Each
bitline still carries 16 cells. The replica bitline reaches its detector through one always-on gate of the same
size, so the strobe waits for what a data bit sees. The decoder, sense stage, header and sequencer RTL are shared,
and both macros are held to every row of the same locked limits.

The read is self-timed. A CLK rise latches the address, ends precharge and opens one word line together with a
dummy row. A replica column, one array cell against about twice a data bitline's capacitance, discharges alongside
the selected word, and a twin of the sense inverter turns it into RDONE. RDONE fires the sense strobe, clears the
read, and the next precharge follows once the dummy word line has fallen. No delay in the bench tells the macro when
to look.

```
             VDD (always on)
              |
   PD ---[header + clamps]--- VDDV (gated rail, 10 pF MOS decap) ------------------ to every block

   CLK ---[control: address and MR flops, RD flop, WLEN, PRE_N, SAE, KEEP_N]<--- RDONE, DWL
   A[3:0], MR ^     | AT, AB  | WLEN         | PRE_N, KEEP_N | SAE                     |
                    v         v              v               |                         |
              [decoder: predecode NAND + 16 NAND2/INV drivers + dummy-row driver]      |
                    | WL[15:0]                      | DWL                              |
                    v                               v                                  |
              [array_CODE: 16 x 16 nfet_01v8]   [replica column, 2x bitline load] -----+
                    | BL[15:0]  ^ PRE_N, KEEP_N      ^ PRE_N
                    |        [precharge: 16 + 2 pfet, 16 keepers]
                    v
              [sense: skewed inverter + latch + output driver] x16 --- D[15:0] (clamped low in power-down)
```

## The drawn core

The array, the precharge row and the replica column with its dummy row and detector are drawn by
`layout/humtrim_core.tcl`, one Magic script on the kit's nfet_01v8 and pfet_01v8 generators. The cells are
generated without guard rings, the array has its own substrate taps, and a cell that reads 1 loses its drain
contact, so LVS sees its floating drain. The replica column repeats a data column's cell, pitch and bitline wire,
and its dummy row lies on the far side from the word-line drivers. `make layout` draws every code's array and the
fixed cells into `build/layout/`, and sign-off extracts them (C only) and simulates the extraction in every macro
bench. The decoder and the header are drawn as well (below), and the control, the sense row and humtrim32's column
mux stay schematic, with estimated wire loads.

![The drawn core: array of the trim code, precharge row and replica column](doc/layout.png)

The drawn cells' areas, as `signoff run` printed them for both core configurations in the CI run below, with
their bounding boxes from the same GDS. The replica's box spans the array's width because its dummy row runs across
the array below word 0, so the three cells overlap in their boxes and the core as placed is smaller than their sum.
Every bitline has a metal 2 shield half a pitch to each side, tied to VSS (to VDDV in the precharge row), so a
bitline that reads 1 is not pulled down by two discharging neighbours. In humtrim32 a substrate strap takes one
column's place between columns 15 and 16 of all three cells, and a metal 3 strap runs along every word line and the
dummy row, contacted at the near end, beside the middle substrate strap and just before the replica pair, so the
far columns turn on and off with the near ones (about 150 ps of lag at half rail unstrapped). Its contacts take two
more column places, so humtrim32's core grew by 27 um².

| cell | humtrim size | humtrim area | humtrim32 size | humtrim32 area |
|---|---|---|---|---|
| array of any code (16 x 16 or 16 x 32 cells, taps, shields) | 16.435 x 11.85 um | 194.75 um² | 33.45 x 11.85 um | 396.4 um² |
| precharge row (pfets, keepers and replica pfets) | 17.635 x 2.185 um | 38.53 um² | 34.735 x 2.185 um | 75.9 um² |
| replica column, dummy row and detector | 23.41 x 13.43 um | 314.4 um² | 40.51 x 13.43 um | 544.0 um² |
| core as placed (`doc/layout.png`, `doc/layout32.png`) | 24.0 x 15.3 um | 367 um² | 41.1 x 15.3 um | 628 um² |

![The drawn humtrim32 core: 32-column array of the trim code, precharge row and replica column](doc/layout32.png)

### The drawn periphery

The row decoder and the header with its decap are drawn as leaf cells too, each by a short Magic script in
`layout/` on the kit's device generators, with straight wires and no router: `humtrim_decoder.tcl` (one decoder for
both macros) and `humtrim_header.tcl`, with the helpers all scripts share in `drawing.tcl`. The decoder is drawn in
the core's coordinates: its word-line drivers sit at the row pitch, a row's NAND2 and driver in one of four
staggered slices, and every word line and the dummy row leave on the same metal 2 run at their rows' heights, ready
for a straight wire to the array. Wires between blocks (KEEP_N to the precharge row, the selects to the mux) stay
in the generated tops with their estimates until the macro is assembled. Each drawn cell has zero DRC errors in
Magic and KLayout, an LVS match and one row of its own on the block alone, in both core configurations. A row's
limit is the block's figure on the schematic before drawing plus 20%, the header's half the sequencer's 200 ns wait.

| block | size | area | row (ss) | humtrim | humtrim32 |
|---|---|---|---|---|---|
| decoder (`humtrim_decoder`) | 22.6 x 32.0 um | 721 um² | WLEN to the far end of a word line at 90%, at most 0.595 ns (1.0 for 32 columns) | 0.566 ns | 0.907 ns |
| header and decap (`humtrim_header`) | 85.1 x 24.8 um | 2,105 um² | VDDV within 5% of VDD after PD falls, -40 C and 85 C, at most 100 ns | 90.7 ns (85 C) | 90.7 ns (85 C) |

The figures are from the core configurations in the CI run below (extracted). The header's bench carries
humtrim32's gated domain as its load, 0.83 pF besides its own decap, taken from the charge a whole-macro wake run
draws before the first clock, so one row covers both macros.

![The drawn decoder at the core's left and the header with its decap below it](doc/periphery.png)

The picture places the cells only to show them together; the assembly will place them. The header's 13 decap
fingers of 20 x 5 um take most of its 2,105 um². The control is not drawn yet. Its first drawing met its row
(0.798 ns against 0.806 ns from CLK to WLEN at ss), but at sf its address and select lines settled after WLEN, so
the word line opened late against a dummy row that did not wait for them, and it doubled the read energy; it was
withdrawn. A second drawing (1,478 um², DRC and LVS clean) kept the address at least 0.11 ns ahead of WLEN at
every corner and met its row (0.788 ns), but its wire and the devices that wire forced raised a humtrim read at tt
from 2.27 to 3.43 pJ, over the product's 3 pJ, so it was not adopted either (design notes and review N7; it stays
in the history, merged without its changes in 3bce9a1). The control, the sense row, the column mux and the macro tops stand in `signoff/pending`.
humtrim32 shares the decoder and the header (`doc/periphery32.png`).

## Results

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives every row with its margin, the main curves and the
model. The table below is the short form for both macros. Each figure is the worst value over the corners of its
row, from `signoff run` in the `.ci/run` of commit fd1158d in a fresh clone (2026-12-26), with the corner where
it fell. The array, precharge row, replica column, decoder and header were simulated from their extraction (C only)
in every macro bench, and the control, column mux and sense row from their schematics with estimated wire loads.
signoff labels such a row "met on the schematic", because part of the circuit is schematic; the table says
"extracted core" for it. signoff's verdict was SIGNOFF PASS on all four configurations (`signoff/humtrim_core.toml`,
`signoff/humtrim.toml`, `signoff/humtrim32_core.toml` and `signoff/humtrim32.toml`), and `signoff/pending` held the
blocks not yet drawn. On both core configurations every drawn cell had zero DRC errors in Magic and KLayout, an LVS
match, and its own rows met.

The corners are tt (1.80 V, 27 C), ss (1.62 V, -40 C), ff (1.98 V, 85 C), sf (fast nfet, slow pfet, 1.62 V, -40 C)
and fs (slow nfet, fast pfet, 1.98 V, 85 C). Rows that ask for the worst temperature also run at 85 C and -40 C.
The R and C corner names of the kit act only on its passive devices, and the macro has none, so they do not act on
this design. The wiring spread is covered by the wire crossings below.

| row | limit | unit | humtrim (where) | humtrim32 (where) | status |
| --- | --- | --- | --- | --- | --- |
| Access time, CLK rise to latched data | at most 25 | ns | 2.72 (ss, -40 C) | 2.95 (ss, -40 C) | met, extracted core |
| Sense margin at the strobe, mean - 3 sigma of 30 samples | at least 150 | mV | 600 (sf) | 581 (sf) | met, extracted core |
| Droop of an undischarged bitline, 15 programmed cells on it, both neighbours discharging | at most 250 | mV | 63 (ff) | 47.1 (fs) | met, extracted core |
| Average supply power, one read a microsecond | at most 6 | uW | 2.35 (tt) | 3.00 (tt) | met, extracted core |
| Power-down supply current, header and clamps included | at most 50 | nA | 0.0215 (fs) | 0.0216 (fs) | met, extracted core |
| Power-down release to the first correct word | at most 1000 | ns | 203 (ss, -40 C) | 203 (ss, -40 C) | met, extracted core |
| Trim code and complement read back, typical corner | 0 errors | bits | 0 (tt) | 0 (tt) | met, extracted core |
| Trim code and complement read back, every corner | 0 errors | bits | 0 (all five) | 0 (all five) | met, extracted core |
| Stretch: access time at ss | at most 12 | ns | 2.72 (ss, -40 C) | 2.95 (ss, -40 C) | met, extracted core (stretch) |
| Stretch: power-down current at tt | at most 10 | nA | 0.0124 (tt) | 0.0124 (tt) | met, extracted core (stretch) |
| Stretch: energy per word read | at most 3 | pJ | 2.27 (tt) | 2.92 (tt) | met, extracted core (stretch) |
| Model against transistors, access time | at most 15 | % | 1.99 (ff) | 3.24 (ss) | met, model against extracted core |
| Model against transistors, read energy | at most 15 | % | 4.61 (ff) | 4.76 (fs) | met, model against extracted core |
| Sequencer bench around the model, every code file | 0 failures |  | 0 (Icarus) | 0 (Icarus) | met, RTL |
| Sequencer outputs unknown after reset | 0 |  | 0 (Icarus) | 0 (Icarus) | met, RTL |
| Sequencer routed by the stock flow | 0 violations |  | 0 (sky130hd) | 0 (sky130hd) | met, routed sequencer |
| Sequencer setup slack, 5% derate | at least 0 | ns | 18.5 (slow Liberty) | 18.3 (slow Liberty) | met, routed sequencer |
| Sequencer hold slack, 5% derate | at least 0 | ns | 0.208 (fast Liberty) | 0.212 (fast Liberty) | met, routed sequencer |
| Own row: VDDV dip through 19 reads at 20 MHz | at most 10 | % | 5.71 (ff, 85 C) | 6.95 (ff, 85 C) | met, extracted core |
| Own row: words read wrong after power-down release | 0 | words | 0 (all, -40 C and 85 C) | 0 (all, -40 C and 85 C) | met, extracted core |
| Own row: sense margin at tt without mismatch | at least 150 | mV | 853 (tt) | 851 (tt) | met, extracted core |
| Own row: margin in margin read where the latch closes, mean - 3 sigma of 30 samples, fs and ss | at least 150 | mV | 402 (ss) | 425 (ss) | met, extracted core |
| Own row: trim code and complement read back in margin read, fs and ss | 0 errors | bits | 0 (fs and ss) | 0 (fs and ss) | met, extracted core |
| Own row: screen, smallest drain resistance the margin read fails, tt | at most 35 (R_s) | kOhm | 26.9 (tt) | 27.6 (tt) | met, extracted core |
| Own row: guard, smallest drain resistance the normal read fails, tt | at least 70 (2 R_s) | kOhm | 151 (tt) | 117 (tt) | met, extracted core |
| Own row: guard, the same at ff, -40 C and 85 C | at least 70 (2 R_s) | kOhm | 111 (ff, -40 C) | 88.2 (ff, -40 C) | met, extracted core |
| Own row: model against transistors in margin read, access time | at most 15 | % | 1.68 (ss) | 4.89 (ss) | met, model against extracted core |
| Own row: model against transistors in margin read, read energy | at most 15 | % | 3.95 (ff) | 5.40 (ff) | met, model against extracted core |
| Drawn array, bitline discharge (core configuration) | at most 1.5 | ns | 0.156 (ss, 85 C) | 0.201 (ss, 85 C) | met, extracted |
| Drawn precharge, bitline restore (core configuration) | at most 10 | ns | 0.993 (sf, -40 C) | 1.42 (sf, -40 C) | met, extracted |
| Drawn replica, dummy word line to RDONE (core configuration) | at most 3 | ns | 0.528 (ss, -40 C) | 0.684 (ss, 85 C) | met, extracted |

The seven planted faults were caught (7 of 7 fault checks passed). The strobe taken from the word line instead of RDONE
(`tests/faults/strobe_from_word_line.patch`) gave a margin of -354 mV at tt. The header drawn at the minimum channel length
(`tests/faults/header_minimum_length.patch`, now in the header's layout script as well as its schematic, rebuilt by
`make layout`) gave 284 nA of power-down current at ff. The keepers gated by the wrong polarity of MR
(`tests/faults/keeper_wrong_polarity.patch`) let the margin read pass drain resistances up to 151 kOhm at tt against
the 35 kOhm screen. A sequence started on wake's level alone (`tests/faults/start_on_wake_level.patch`) gave 361
failures in the sequencer's bench. The code's bit order mirrored in the layout script
(`tests/faults/mirrored_bit_order.patch`) failed LVS of the drawn trim array, and two low-predecode address bits
crossed in the decoder's layout script alone (`tests/faults/decoder_address_bits_swapped.patch`), a slip in the
drawing, failed LVS of the drawn decoder. In humtrim32 the column flop's outputs on the wrong select lines
(`tests/faults/colmux_select_swapped.patch`) passed word 30's column to the sense bit that reads word 31's 0, so
its bitline never fell and the column bench's margin row failed without a value at tt.

The drawn decoder and header move the power figures (power and standby benches of the same run, decoder, header
and core extracted). A read at tt costs 2.27 pJ in humtrim and 2.92 pJ in humtrim32, against 2.09 and 2.71 pJ
with the decoder and header schematic (CI run of 35df386), and one read a microsecond draws 2.35 and 3.00 uW
against 2.16 and 2.78 uW. The decoder's drawn predecode, WLEN and word-line runs, and the upsized predrivers and
NAND2 nfets that its row needed, carry the extra charge. The power-down current at ff and fs is 21.5 pA and
21.6 pA against 19.9 and 20 pA: the header is drawn as four fingers of 4/0.5, whose edges leak more than
one 16 um device in the kit's model, and its drawn junctions are smaller than the schematic's estimate, which
takes part of that back.

The column bench also prints how much slower the replica bitline reaches the trip point than the slowest data
bitline (replica_ratio). On the extracted core it was 1.87 (fs) to 2.38 (sf) for humtrim at the five corners of
this run. For humtrim32 both edges are taken behind the mux (the sense input and RSB), and it was 1.45 to 1.53.
The drawn replica still strobes after every drawn bitline has crossed.

### humtrim32

humtrim32 reads as humtrim does, with A0 choosing the column of each pair. The column flop's select lines settle
0.69 ns after CLK and 0.27 ns before the word line opens at ss, -40 C (column mux block bench, schematic, run by
hand), and every read of the sequencer's load follows a change of A0, so the readback rows read all 32 words behind
a select edge. The slowest access is 2.95 ns against humtrim's 2.72 ns at ss, -40 C (CI run of fd1158d), the mux and
the longer word line taking the difference, and a read discharges the zeros of both words of its row, so a read of
the alternating code costs 2.92 pJ against 2.27 pJ in the same run (the datasheet gives the split, from an earlier
run).
A 32-word code the project had not used, `tests/cases/readback32.hex` (random words and their CRC), read back with
0 errors and check_ok = 1 through `make readback` at tt on commit 35df386 (its own array drawn and extracted).

### Margin read

Production test needs to find a programmed cell that reads right today but is weak, such as a resistive drain
contact, because it can fail later at -40 C and 1.62 V. With MR high every data bitline carries a keeper, a
pfet_01v8 of 0.42/0.35 from VDDV of about 29 uA at tt with its bitline at the trip point, so a 0 reads right only if
its cell sinks more than that. The keepers are on while the dummy word line is up (KEEP_N = NAND(MR, DWL)), so they
hold until the word line has fallen and the margin is taken where the latch closes. MR is taken by a flop on the
CLK rise, with A's 5 ns setup and hold. The replica has no keeper, so the strobe's timing does not change with MR.

The screen bench places a weak 0 on the single-column bench's selected bitline, a cell with a series drain
resistance R, and finds by bisection the smallest R that each read gets wrong. The screen level is R_s = 35 kOhm at
tt, 27 C and 1.80 V: the margin read fails every R from 27.6 kOhm up, and the normal read reads every R up to
147 kOhm at tt and 99.5 kOhm at ff, -40 C, where it tolerates the least, so the guard band of 2 holds with room.
humtrim32 gives 29.6, 111 and 79.2 kOhm, less at ff because its weak bitline also drives the mux and the sense input
behind it.
A test program loads the trim once normally and once with the sequencer's margin input set, and rejects a part
whose check_ok is low in either load or whose two shadow registers differ. The screen must run at the typical
corner, because the margin read's level moves with the corner (35.7 kOhm at ss and 43.1 kOhm at sf, both -40 C,
from `signoff sim` of the screen bench on commit 35df386, run by hand, extracted core).

No good cell fails the margin read. The margin where the latch closes was 446 mV or more (mean - 3 sigma of
30 samples) at fs and ss in the CI run, and 484 mV or more at tt, ff and sf in `make margin-corners` on the design
before the bitline shields and the held read clear. The trim code and its complement read back with 0 errors in
margin read at fs and ss in the CI run, and at tt, ff and sf in `make margin-corners`. A margin read costs 2.62 pJ
at tt against 2.09 pJ for a normal read (power bench in the CI run, extracted core), the keepers' current into the
discharged bitlines while the word line is open and the swing of KEEP_N.

### Check word

The last word of the trim code is the CRC-16 of the others, declared in the code file (see Code files). The
sequencer clears its CRC at the start of every sequence, updates it with each word it takes, and raises check_ok
with done when word 15 matches. A bit stuck in every word, a dead sense bit, a flipped bit or a macro that never
leaves power-down (all zeros) gives check_ok low, which the sequencer's bench checks for every code file. On the
transistors the readback bench prints check_ok for each macro: 1 for the trim code and 0 for its complement, which
declares no check word (`signoff sim` of the readback bench at tt, extracted core).

### Wake-up

The sequencer waits WAKE_CYCLES = 4 cycles (200 ns) after the release, and wake_ns reads 201 to 203 ns at every
corner. The wake bench prints two figures of our own beside it, from the same runs of the CI run above (extracted
core). The rail settling time runs from PD falling at the macro to VDDV within 5% of VDD for good, and the inrush
is the peak current drawn from VDD.

| figure | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| rail settling, -40 C / 85 C (ns) | 57 / 68 | 85 / 91 | 41 / 53 | 83 / 86 | 44 / 57 |
| inrush peak, -40 C / 85 C (mA) | 0.54 / 0.51 | 0.30 / 0.34 | 0.84 / 0.72 | 0.28 / 0.34 | 0.83 / 0.70 |

The wait's margin over the rail is least at ss, 85 C, 109 ns of the 200 ns, so the wait keeps a factor of two over
the slowest settling. At the crossings (`make crossings-wake`, record in `doc/records/crossings_wake.rst`, extracted
core) it was 108 ns or more (sf, 85 C, rail settling 91.9 ns), with no word read wrong, and the largest inrush
anywhere was 0.80 mA (ff, -40 C).

### Power-down

The power-down figure sits at the simulator's floor rather than at a device's leakage. At fs, -40 C it was
0.0134 nA (`make crossings`, extracted core): 7.5 pA of gate-induced drain leakage (6.3 pA in the header, 1.2 pA in
the PD buffer's pfet, with no temperature term in the kit's model) and 5.9 pA of ngspice's default gmin (1 pS)
across three junctions at the full supply. At fs, 85 C the header's drain junction adds about 4.5 pA and the
channels 0.5 pA, giving 0.019 nA, and with `.option gmin=1e-15` the same run gives 0.013 nA, the GIDL and the
junction alone. The row keeps ngspice's default, which reads high by a third.

Entering power-down from a powered rail was run once at fs, 85 C by `make standby-long` (record in
`doc/records/standby_long.rst`, extracted core). The entry draws a peak of 57.9 uA from VDD while the clamps
overcome the output drivers and the decap drains. D stays below 0.005 mV from 1 us after PD rises, and the current
settles to 0.0190 nA, at the standby bench's 0.0194 nA, so the standby bench's start from a discharged rail is the
worse case.

### Crossings

`make crossings` ran each block's shortest benches once through `signoff sim`, outside CI, on commit 93d2c41, before
the margin read's keepers and flop and the bitline shields were added, for humtrim only, at fs -40 C, sf 85 C, ff
1.62 V 85 C, ss 1.98 V, and at the two wire crossings (ss devices with the drawn cells' extracted capacitors scaled
by 0.81, ff devices with them scaled by 1.19). Every row was met at every crossing on the extracted core, and every
drawn cell met its row in the core configuration. The slowest access was 2.53 ns (ss on low C, -40 C), the least
margin without mismatch 687 mV (ss on low C), and the largest droop 193 mV (ff on high C). The generated record,
with every figure and the command of each run, is `doc/crossings.rst`.

The extreme codes, every cell programmed and none, read back with 0 errors at ss and fs on their drawn arrays
(`make readback-extremes`, record in `doc/records/readback_extremes.rst`, also from before the margin read). Of the
crossings only the wake bench has been run again since (see Wake-up).

## Set-up

The project needs these tools on PATH, none of which it installs: ngspice 45 with XSPICE and d_cosim, Icarus Verilog
13, Magic, Netgen and KLayout with the sky130A kit under `PDK_ROOT`, OpenROAD and Yosys with OpenROAD-flow-scripts
under `FLOW_HOME`, and `signoff`, the sign-off command of this machine. `signoff` judges every row against the locked limits, and only its last line SIGNOFF PASS means signed off.
SIGNOFF OPEN means that everything that failed stands in `signoff/pending`. Python 3.11 with numpy and pytest runs
the measurements and their tests, matplotlib draws the datasheet's plots, and `$PYTHON_EXE` with its klayout
module draws the layout picture.

| command | what it does |
|---|---|
| `make check` | the test command: builds the netlists, the co-simulation sequencer and every drawn cell, runs pytest, the control's power-up run and the model's smoke test, then `signoff run` on every configuration in `signoff/`, printing `signoff/pending` |
| `make readback CODE=codes/NAME.hex CORNER=ss` | generates the netlists for any code file of 16 or 32 words, draws and extracts its array, runs the whole macro (humtrim or humtrim32, by the code's size) with its sequencer at the corner, and prints the shadow register beside the code file and `errors = N` |
| `make layout` | draws every code's array, the precharge row and the replica column of both macros into `build/layout/` |
| `make layout-png` | redraws `doc/layout.png` and `doc/layout32.png` from the GDS |
| `make crossings` | the crossings above, writing `doc/crossings.rst` |
| `make standby-long` | the power-down entry from a powered rail at fs, 85 C, writing `doc/records/standby_long.rst` |
| `make margin-corners` | the screen at ss, sf, fs and ff, and the margin read's column bench and readback at tt, ff and sf, writing `doc/records/margin_corners.rst` |
| `make crossings-wake` | the wake bench alone at the crossings, writing `doc/records/crossings_wake.rst` |
| `make readback-extremes` | the extreme codes at ss and fs, writing `doc/records/readback_extremes.rst` |
| `make datasheet-runs` | the runs behind the datasheet's curves, writing `doc/records/datasheet_runs.rst` and the plots in `doc/plots/` |
| `make logic` | the sequencer's self-checking testbench and reset test around the model, for every code file of both sizes |
| `make model-check` | compiles the model and runs its smoke test in Icarus |
| `make flow` | the sequencer through the stock OpenROAD flow for sky130hd into `build/flow/`, printing routing violations and slack (`FLOW_WORDS=32`: humtrim32's sequencer, into `build/flow32/`) |

`bash .ci/run` installs what the checks use (Python packages into its own virtual environment, `.venv`, with
Debian's python3-venv where that is missing) and runs `make check`. `make signoff` runs the two macros side by side,
each after its core configuration, with `JOBS` cores between them (all of the machine's by default).

### CI time by bench

CI has 120 minutes and a machine may have only two cores, so its CPU time is what counts. The whole `.ci/run` of
commit fd1158d in a fresh clone with an empty HOME took 298 CPU minutes (user 294, system 4) and 42.7 minutes on
8 cores, exit status 0, against 322 CPU minutes for a8c8039 before the step limit and the shared run below (a run of
46be178, with the same benches, took 275). That is still over the 180 CPU minutes and 35 minutes the budget allows,
and the row `ci_time` in `signoff/pending` says so.

The table gives each bench's minutes at all its corners, samples and temperatures, summed over its runs from the
run folders of that CI run (each run from its deck to its last output; ngspice runs on one thread, and nothing else
ran on the machine). The core configurations' benches are shown, not their DRC, LVS and extraction; pytest took 0.5
minutes.

| bench | humtrim | humtrim32 | runs a macro |
|---|---|---|---|
| column (mismatch: 30 samples at five corners, 30 more at fs and ss in margin read) | 33.4 | 56.9 | 215 |
| wake (with the co-simulated sequencer) | 12.3 | 35.7 | 10 |
| readback (two macros with the co-simulated sequencer) | 6.8 | 20.1 | 10, of which 4 taken from the wake bench |
| readback in margin read | 5.6 | 12.2 | 4 |
| read | 10.6 | 17.3 | 10 |
| model | 12.1 | 24.1 | 5 |
| screen | 6.3 | 8.9 | 3 |
| power | 3.4 | 4.9 | 1 |
| standby | 2.7 | 4.1 | 5 |
| flow (sequencer through OpenROAD) | 2.3 | 3.9 | 1 |
| logic | 0.1 | 0.1 | 1 |
| core configuration benches (`humtrim_core`, `humtrim32_core`) | 2.3 | 4.5 | |
| total | 97.9 | 192.7 | |

Each change to a bench was run before and after at one corner, and kept only where its figures moved by no more than
the simulator's tolerance (design notes, "CI grew past its time"). The sequencer benches start 100 ns sooner, stop
50 ns after the last word, keep ngspice's default trtol (which it otherwise cuts to 1 in any deck with XSPICE
devices) and take a 3 ns step limit; the read bench starts at 250 ns and the column bench's trip sweep takes a 1 ns
step. The wake and readback benches run one deck, so the trim code read at ss, ff, sf and fs at the corner's own
temperature is simulated once for both (`tools/runcache.py`): the readback bench fell from 13.4 and 37.8 minutes to
6.8 and 20.1. What is left is the cost of the reads themselves. A run spends about 2.5 s reading its deck and the
rest in Newton iterations of about 4 ms each for a whole macro, about five a time point and about 100 time points a
50 ns read, and every row runs whole-macro reads at every corner. The levers we measured and did not keep (a longer
step limit, slower edges, device bypass, Gear integration, shorter trip sweeps) are listed in the design notes
with what each cost.

## Code files

A code file (`codes/NAME.hex`) holds 16 lines of four hex digits, word 0 first, with `//` comments, so Python and
`$readmemh` read the same file. A line `// check word: crc16` before the first word declares word 15 a check word,
the CRC-16 of words 0 to 14 (polynomial 0x1021, initial value 0xFFFF, words in address order, most significant bit
first, no reflection and no final XOR). The generator refuses a file whose check word is wrong, with its line and
the CRC it expected, so a trim code with a bad check word never reaches the mask. Bit i of word w is D[i] when A = w. A 0 gets its drain contact and pulls the
bitline low, and a 1 keeps its transistor with a floating drain. `tools/romcode.py` checks the file and writes
`spice/generated/humtrim_array_NAME.sp` and the macro top `spice/generated/humtrim_NAME.sp`, and the layout script
draws `humtrim_array_NAME` from the same file. The generated netlists are committed beside the generator, and a test
checks that they match it. A bad file stops the generator with its line and the reason, and nothing is written.

A file of 32 words is a humtrim32 code. Its check word, where declared, is word 31, the CRC-16 of words 0 to 30, and
the generator writes `humtrim32_array_NAME.sp` and `humtrim32_NAME.sp`. Any other word count is refused. `codes32/`
holds the same six codes at 32 words. Its `alternating` puts 0x5555 and 0xAAAA in the two words of every row, so
each read discharges 16 bitlines, and its `column` code makes word 30 the complement of word 31 in bits 0 and 1, so a
select that takes the wrong column of a pair reads both bits of the column bench wrong. Word 30 also discharges both
neighbours of the column that word 31 reads as 1.

| code | use |
|---|---|
| `trim` | a trim set (bandgap, LDOs, oscillator, current limits, protection thresholds, derivative ID) with its CRC check word |
| `trim_complement` | its complement, every word including the check word, for the readback of every bit in both states; it declares no check word |
| `alternating` | words alternate 0x5555 and 0xAAAA, for access time and read power |
| `column` | bit 0 programmed in every word, bit 1 in every word but 15 and bit 2 in word 15 only, for the column bench: word 15 reads 1 on BL1 with both of its neighbours discharging |
| `all_programmed` | every cell programmed, every bitline at its heaviest |
| `none_programmed` | no cell programmed, only the replica discharges |

## Layout of the project

| folder | contents |
|---|---|
| `spice/` | one hand-written block a file, and `generated/` for the arrays and macro tops |
| `layout/` | the Magic script of the drawn core |
| `benches/` | the ngspice benches that sign-off runs, `core/` for the drawn blocks alone and `blocks/` for the block benches used while designing |
| `rtl/` | the sequencer and its co-simulation wrapper |
| `model/` | the real-number model of the macro, its read bench and smoke test |
| `tb/` | the sequencer's self-checking testbench and reset test |
| `flow/` | the sequencer's settings, constraints and script for the stock OpenROAD flow |
| `tools/` | the code-file generator, the measurements and the record writers |
| `tests/` | pytest, `cases/` for our own inputs, `faults/` for the planted faults |
| `codes32/` | the code files of humtrim32 |
| `signoff/` | the four configurations (each macro and its drawn core), the locked limits copies and the pending list |
| `doc/` | the datasheet, the design review, design notes, crossings, `records/` of the make targets, the plots and the layout picture |
