# humtrim

humtrim is a 16-word by 16-bit mask-programmed NOR ROM on SKY130 (sky130A, sky130_fd_pr devices) that holds the
factory trim and configuration codes of a power-management chip. A power-up sequencer reads the 16 words once at
20 MHz into a shadow register, then the macro sits powered down behind its pfet header.
The bit pattern comes from a code file and is programmed by the drain contacts of the array, so a new derivative
changes one generated netlist and nothing in the periphery.

The read is self-timed. A CLK rise latches the address, ends precharge and opens one word line together with a
dummy row. A replica column, one array cell against about twice a data bitline's capacitance, discharges alongside
the selected word, and a twin of the sense inverter turns it into RDONE. RDONE fires the sense strobe, clears the
read, and the next precharge follows once the dummy word line has fallen. No delay in the bench tells the macro when
to look.

```
             VDD (always on)
              |
   PD ---[header + clamps]--- VDDV (gated rail, 10 pF MOS decap) ------------------ to every block

   CLK ---[control: address flops, RD flop, WLEN, PRE_N, SAE]<--- RDONE, DWL ----------+
   A[3:0] ---^      | AT, AB  | WLEN         | PRE_N         | SAE                     |
                    v         v              v               |                         |
              [decoder: predecode NAND + 16 NAND2/INV drivers + dummy-row driver]      |
                    | WL[15:0]                      | DWL                              |
                    v                               v                                  |
              [array_CODE: 16 x 16 nfet_01v8]   [replica column, 2x bitline load] -----+
                    | BL[15:0]  ^ PRE_N              ^ PRE_N
                    |        [precharge: 16 + 2 pfet]
                    v
              [sense: skewed inverter + latch + output driver] x16 --- D[15:0] (clamped low in power-down)
```

## Results

Worst value over the corners of each row, from `signoff run signoff/humtrim.toml` in the `.ci/run` of commit ed286f1
in a fresh clone, all on the schematic with estimated wire loads (nothing is drawn yet, so the rows that ask for an
extracted core are met on the schematic only). Its verdict was SIGNOFF OPEN: every row with a bench was met, and the
open items are the parts not built yet, listed in `signoff/pending`. The planted fault was caught.

The corners are tt (1.80 V, 27 C), ss (1.62 V, -40 C, high R and C), ff (1.98 V, 85 C, low R and C), sf (fast
nfet, slow pfet, 1.62 V, -40 C) and fs (slow nfet, fast pfet, 1.98 V, 85 C). Rows that ask for the worst
temperature also run at 85 C and -40 C.

| row | limit | worst | unit | where | status |
|---|---|---|---|---|---|
| Access time, CLK rise to latched data | at most 25 | 2.71 | ns | ss, -40 C | met, schematic |
| Sense margin at the strobe, mean - 3 sigma of 30 samples | at least 150 | 592 | mV | sf | met, schematic |
| Droop of an undischarged bitline, 15 programmed cells beside it | at most 250 | 110 | mV | ff | met, schematic |
| Average supply power, one read a microsecond | at most 6 | 2.36 | uW | tt | met, schematic |
| Power-down supply current, header and clamps included | at most 50 | 0.020 | nA | ff | met, schematic |
| Power-down release to the first correct word | at most 1000 | 403 | ns | ss, -40 C | met, schematic |
| Trim code and complement read back, typical corner | 0 errors | 0 | bits | tt | met, schematic |
| Trim code and complement read back, every corner | 0 errors | 0 | bits | all five | met, schematic |
| Stretch: access time at ss | at most 12 | 2.71 | ns | ss, -40 C | met, schematic |
| Stretch: power-down current at tt | at most 10 | 0.0079 | nA | tt | met, schematic |
| Stretch: energy per word read | at most 3 | 2.30 | pJ | tt | met, schematic |
| Model against transistors, access time and read energy | at most 15 | | % | | not built (pending) |
| Sequencer bench, reset test, routing and slack | | | | | not built (pending) |
| Own row: VDDV dip through 19 reads at 20 MHz | at most 10 | 6.05 | % | ff, 85 C | met, schematic |
| Own row: words read wrong after power-down release | 0 | 0 | words | all | met, schematic |

## Set-up

The project needs these tools on PATH, none of which it installs: ngspice 45 with XSPICE and d_cosim, Icarus Verilog
13, and `signoff`, the sign-off command of this machine. `signoff` judges every row against the locked limits, and
only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed stands in
`signoff/pending`. Python 3.11 with numpy and pytest runs the measurements and their tests.

Two commands cover normal use:

| command | what it does |
|---|---|
| `make readback` | generates the netlists for `CODE` (default `codes/trim.hex`, any code file works), runs the whole macro with the sequencer in ngspice at `CORNER` (default tt), and prints the shadow register beside the code file and `errors = N` |
| `make check` | the tests: pytest, the control's power-up run, then `signoff run` on every configuration in `signoff/`, printing `signoff/pending` |

`bash .ci/run` installs the Python packages and runs `make check`. It took 38.4 minutes on 8 cores (275 CPU
minutes) in the run above, over the 30-minute aim; most of it is the 150 mismatch runs of the column bench, which
the planted fault repeats.

## Code files

A code file (`codes/NAME.hex`) holds 16 lines of four hex digits, word 0 first, with `//` comments, so Python and
`$readmemh` read the same file. Bit i of word w is D[i] when A = w. A 0 gets its drain contact and pulls the
bitline low, and a 1 keeps its transistor with a floating drain. `tools/romcode.py` checks the file and writes
`spice/generated/humtrim_array_NAME.sp` and the macro top `spice/generated/humtrim_NAME.sp`. The generated files are
committed beside the generator, and a test checks that they match it. A bad file stops the generator with its line
and the reason, and nothing is written.

| code | use |
|---|---|
| `trim` | a trim set (bandgap, LDOs, oscillator, current limits, protection thresholds, derivative ID, XOR check word) |
| `trim_complement` | its complement, for the readback of every bit in both states |
| `alternating` | words alternate 0x5555 and 0xAAAA, for access time and read power |
| `column` | bit 0 programmed in every word, bit 1 in every word but 15, for the column bench |

## Layout of the project

| folder | contents |
|---|---|
| `spice/` | one hand-written block a file, and `generated/` for the arrays and macro tops |
| `benches/` | the ngspice benches that sign-off runs, and `blocks/` for the block benches used while designing |
| `rtl/` | the sequencer and its co-simulation wrapper |
| `tools/` | the code-file generator and the measurements |
| `tests/` | pytest, `cases/` for our own inputs, `faults/` for the planted faults |
| `signoff/` | the configuration, the locked limits copy and the pending list |
| `doc/` | the design review and design notes |
