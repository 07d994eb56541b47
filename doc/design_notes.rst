Design notes
============

Each note is a failure met while building humtrim, with its cause and the fix. Figures name the run that showed
them.

Replica detector could not reach the sense inverter
---------------------------------------------------

The replica's detector is the sense stage's own skewed inverter. With ``humtrim_sense_inv`` defined inside the sense
file, sign-off could not build the replica's schematic, because it looks for a subcircuit of another file only among
the listed cells. The inverter now has a file of its own (``spice/humtrim_sense_inv.sp``) and is a listed cell, so
the sense stage and the replica use one definition and cannot drift apart.

One Icarus instance per ngspice run
-----------------------------------

The readback has to read the trim code and its complement, each with its own sequencer. A second d_cosim instance
of Icarus in the same ngspice run stops with "This VVP simulation has already run and can not be reused" and then
crashes, and renamed copies of the Icarus libraries fail an assertion. The readback bench is therefore a command
bench (``tools/readback_bench.py``) that runs one ngspice deck for each code file, through the same sign-off header
and netlist, and adds the errors. The wake bench needs one macro only and stays a plain deck.

The Icarus shim of d_cosim also carries each port in one 32-bit word, and a wider port hangs ngspice without a
message. The 256 shadow bits therefore leave the co-simulation as a line that the wrapper writes when PD rises
again, not as d_cosim outputs.

PD glitched low at the start of every sequencer run
---------------------------------------------------

d_cosim drives 0 on each output until the first Verilog event, 0.1 ns into the run, so a PD taken straight from the
sequencer was low for the first few hundred picoseconds and the header started to charge VDDV before the reset had
set PD. The co-simulation wrapper now puts PD out inverted and the rig drives the macro's PD through a kit
inverter, so the start-up 0 reads as powered down.

Sense margin bench was too slow for thirty samples at every corner
------------------------------------------------------------------

The first column bench took 60 s a run without mismatch and about 300 s with it (``signoff sim ... column --corner
tt``, 30 samples on 8 cores). Two causes: ``tran 5p`` caps ngspice's step at 5 ps, and the trip point was found with
two 2 mV sweeps over the whole read path. The bench now makes two reads instead of four, caps the step at 1 ns and
lets the truncation error set it (margin moved by 2.6 mV at tt), and finds each trip point with a 40 mV sweep
followed by a 2 mV sweep over 80 mV around the first estimate.

Replica load left out did not cost margin
-----------------------------------------

The first planted fault was to be the slip that the plan warns about, the replica's second column left out so that
the replica ratio falls to about 0.85. In a plain run of the column bench at ss (schematic, no mismatch) the margin
stayed at 679 mV against 686 mV without the slip. The cause is the strobe chain after RDONE: the detector's buffer,
the SAE gate and the sense stage's SAE line driver take 0.3 to 0.4 ns, while a programmed cell takes its bitline to
80% of the rail in about 0.07 ns at tt (plain run of the column bench, schematic), so the data bitline is already at
ground when the strobe rises whatever the ratio. The replica
ratio still sets how the strobe tracks a slow cell at the cold corners, and it is printed by the column bench
(``replica_ratio``, 1.46 to 2.09 over 30 samples at tt in ``signoff sim`` of the column bench, schematic). The
planted fault instead takes the strobe gate's input from WLEN, which removes the self-timing, and a plain run of the
column bench then gave -316 mV at tt (schematic, whole read path). On today's single-column bench with the core
extracted it gives -221 mV at tt (``signoff sim`` of the column bench on a patched copy).

Sense trip point stops short of 0.6 VDD
---------------------------------------

A trip point of 0.6 VDD at tt would need a pfet of about 8 um in the sense inverter and about 10 fF on each
bitline. The inverter stops at 1.68/0.15 against a 0.42/0.5 nfet, which puts the trip at 0.535 VDD at tt, 0.47 VDD
at ss and 0.43 VDD at sf, -40 C (DC sweep of ``benches/blocks/sense_trip.sp``, schematic). Because the replica
runs at about twice a data bitline's capacitance, the margin is close to the trip point itself, and the lowest,
626 mV at sf in a plain run of the column bench, is four times the limit.

Column bench cut to one column
------------------------------

The column bench simulated the whole read path, all 16 sense bits and every predecoder, and its 30 mismatch samples
at five corners took most of CI, repeated by the planted fault. It now holds the control, the replica column with
its dummy-row chain, one word-line chain with the full row's load, the two bitlines that the rows need with their
precharge and sense bits, and the strobe line with the strobe gates of all 16 bits. Against the whole-path bench at
tt and ss without mismatch it moved the margin by under 1 mV and the droop by under 1.5 mV, and a run fell from 14.7
s to 6.8 s of ngspice time (``signoff sim`` of both benches, schematic with the estimated wires).

Crossing taken from the wrong read
----------------------------------

Once the drawn cells lost their estimated wires, BL0 and RBL fell before their word lines reached half rail in a
schematic run. A ``meas`` that searched from the word-line crossing then found the next read's edge, and
``replica_ratio`` read 1844. Every crossing of the column bench is now searched inside its own read, so a missing or
early edge fails the run. Only runs with the core extracted mean anything for this bench now.

Sense-inverter load held the core rows to the schematic
-------------------------------------------------------

The core benches first loaded each bitline with an instance of ``humtrim_sense_inv``. That cell has no layout of its
own (it is listed only for the replica's LVS), so sign-off refused the array and precharge rows as "no layout yet".
The two benches now write the inverter's two devices out, and ``tests/test_bench_copies.py`` fails if they drift
from the cell.

Array pitch set by the replica's poly cuts
------------------------------------------

The array cell is an nfet_01v8 0.42/0.15 turned so that its gate runs across as the word line, two rows sharing a
source contact (0.72 um a row). The diffusion alone allows a 0.69 um column pitch, but the replica's load cells have
their gates on VSS right beside column 15, so the word-line poly must be cut there with two gate extensions and a
poly space. One pitch for the data and replica columns then needs at least 0.89 um, and the array is drawn at 0.90
um.

Implant gap between the drawn cells
-----------------------------------

The three drawn cells share one origin and abut. Magic grows each cell's implant from its own diffusion, so the gap
between the array's n+ implant and the replica's or the dummy row's came out under the implant spacing rule. The
array carries a mask hint that takes its n+ implant up to its neighbours' edges. A tap in the array's top gap was
dropped for the same reason, because its p+ implant came too close to the precharge row's.

Replica ratio on the drawn core
-------------------------------

RBL carries two columns of contacted drains, but only one detector input, as a data bitline carries one sense
input. On the extracted cells the capacitance ratio is therefore about 1.7 at tt, against 1.95 on the schematic
with estimated wires (a scratch deck with 10 uA discharges, not committed). The column bench's replica_ratio on the
extracted core is 1.59 to 1.80 at tt, ss and ff, and the margin there is 686 mV at ss (``signoff sim`` of the column
bench without mismatch). Because the strobe chain after RDONE outlasts a bitline's fall, the ratio hardly moves the
margin, so no load was added to RBL.

Supply current rang after power-down entry
------------------------------------------

In the first long power-down run the VDD current alternated from one time step to the next after PD rose, by 12 uA
at first and still 0.3 nA after 180 us against an average of 0.019 nA, and the entry peak read 65.5 uA (plain copy
of the long power-down deck at fs, schematic). This is the trapezoidal rule ringing on the stiff rail. With Gear
integration the peak is 58.0 uA and the settled figure moves by 0.03%, so the deck uses Gear.

Clamps fight the output drivers at power-down entry
---------------------------------------------------

When PD rises after a read, the output driver of each bit read as 1 still drives D high from the full gated rail
against its clamp. VDDV falls from 1.98 V to 1.08 V in 10 ns and to about 0.3 V by 1 us, and D is under 41 mV 20 ns
after PD (long power-down deck at fs, schematic). The charge, about 30 pJ an entry, comes from the decap and not
from VDD, so it is harmless once per power-up. ``d_high_mv`` of ``make standby-long`` is taken from 1 us after PD
rises for this reason.

Rail settling judged over the wait
----------------------------------

The rail's settling time was first taken as the last entry of VDDV into the 5% band before the end of the run. It
then failed at every corner, because the reads dip VDDV out of the band (to 1.6995 V at tt, 85 C, a 5.6% dip) and
PD rising after word 15 drains the rail. The band is now judged only over the sequencer's wait, from the release to
the first CLK rise.


Model's idle power depended on the word held
--------------------------------------------

The model bench first took the sense stage's charge from windows that held different words (0x5555 against
0xFFFF). At ff, 85 C an output held low leaks through its output pfet, so the model's idle power came out at
11.7 uW against 12.7 uW on the transistors (``signoff sim`` of the model bench at ff, extracted core). The bitline
bench now reads word 15 and then word 14 three times, the last without a strobe, so every window it compares holds
the same word, and the idle power agrees within 0.6% at ff.

Model energy missed the sense inverters
---------------------------------------

With the read energy taken as the plan's sum, a discharged bitline cost only C_bl VDD. Its sense inverter switches
with it and draws crowbar current on the way down and back, about 4.4 fC a bitline at tt and 11 fC at ff (bitline
bench of the model bench), which the sum left out. The model has a term Q_bit for it beside each discharged
bitline's C_bl VDD, set by the same bench.

Idle windows returned charge to the supply
------------------------------------------

The model bench's first decks used ngspice's trapezoidal rule, and an idle window after a read integrated to a
charge flowing back into VDD, the same ringing on the stiff rail met in the long power-down run. Every model deck
now uses Gear integration.

Idle window held the rail's recovery
------------------------------------

The transistor read of the model bench showed an idle power of 0.089 uW at ss against the model's 0.013 uW. The
rail was not still settling from the power-on start, as first guessed: VDDV sat within 2 uV of its final value
before the first timed read. After the last read, though, the header refills the decap for tens of nanoseconds at
the slow corners, and VDDV rose by 0.44 mV through the 100 ns idle window (a plain run of the bench's read deck at
ss, schematic). On about 10 pF that is 4.4 fC of the window's 5.5 fC, charge that belongs to the reads. We fixed
the bench's window, not the model: the reads' window now runs 200 ns from 1 ns before the second timed read, so it
holds the recovery, and the idle window is as long after it. The idle power at ss came down to 0.004 uW against the
model's 0.013 uW, and the energy error at ss moved from 4.2% to 3.6% (``signoff sim`` of the model bench at tt and
ss, schematic).

Margin read's energy is mostly the KEEP_N line
----------------------------------------------

The model's first margin-read term was the keepers' current over the time they conduct, 11.6 uA for about 0.5 ns
on each of the eight discharging bitlines, 0.08 pJ a read at tt. The transistors spent 0.22 pJ more on a margin read
than on a normal one (model bench at tt, schematic). The rest is KEEP_N itself, which stays high through a normal
read but swings once a margin read across the sixteen keeper gates of 0.42 x 1 um and their wire. The control's
bench now runs in both modes and gives the model the difference as Q_margin, and the model's margin-read energy
came within 4.3% at tt and 3.9% at ss of the transistors (same runs).

Keepers let go before the word line
-----------------------------------

The keepers were first gated by KEEP_N = NAND(MR, WLEN), as planned, so that they would be off before the word line
fell. They were, by about 0.25 ns, and that was the trouble: a weak cell kept pulling with nothing against it while
the latch was still open. In a single read at tt with a 60 kOhm drain resistance in margin read, BL1 fell from
1.295 V at SAE rising to 0.877 V at SAE falling, below the 0.96 V trip point, so the weak 0 read right (plain
ngspice run of a copy of the screen deck, schematic). The margin read failed only from 79 kOhm at L 1 and 67 kOhm
at L 0.6, set by that race rather than by current. KEEP_N now follows the far end of the dummy row,
NAND(MR, DWL), so the keepers stay on until just after the word line has fallen. BL1 then stays at 1.26 V to the
latch's close, and the margin read fails from 43 kOhm at L 0.6. The cost is a small lift of a good 0 before the
latch closes, which the column bench measures at SAE falling in margin read.

Keeper too weak for a guard band of 2
-------------------------------------

The first keeper, 0.42/1, gave 11 uA at tt with its bitline at the trip point, not the planned 18 uA. The margin
read then failed from 79 kOhm at tt while the normal read failed from 101 kOhm at ff, -40 C (screen bench,
schematic), so no screen level had a guard band of 2. At L 0.5 the screen level of 40 kOhm held on the schematic
(35 kOhm at tt), but on the extracted core the margin read failed from 38.7 kOhm at tt and the normal read from
89 kOhm at ff, -40 C, a few percent inside each bar. The keeper is now 0.42/0.35 (29 uA at tt), and on the
extracted core the margin read fails from 28.4 kOhm at tt and the normal read from 90.6 kOhm at ff, -40 C. The
screen level is 35 kOhm, with about 20% of room on the screen side and 30% on the guard side. The margin in margin
read stays above 480 mV (mean - 3 sigma, 30 samples at fs and ss, extracted core), so the stronger keeper costs no
good cell.

Well taps too close to a short keeper's gate
--------------------------------------------

The precharge row's well taps sat at the keepers' drain height. At L 0.35 that brought the left tap within 0.04 um
of the KEEP_N poly line, under the kit's poly-to-tap spacing (poly.5, 0.055 um), and Magic's DRC counted one error.
The taps now sit no lower than 0.335 um above the gate line's centre, and the row stays clean from L 0.35 to 2.

Flow removed the clock driver
-----------------------------

The first flow run with the kit's clock gate lost the buf_2 behind it: the floorplan's buffer removal took it out and
the flow's own output buffer drove the macro's CLK instead. ``flow/keep.tcl`` now marks that buffer don't-touch
before the floorplan. Marking the clock gate itself don't-touch as well stopped clock-tree synthesis with
ODB-0370, so only the buffer is kept. The gating check's slack was also first printed in ns twice converted, about
1e9 too large, and is now taken as the report gives it.

A conditional in a signed-off deck lost the kit's resistor parameters
---------------------------------------------------------------------

The first humtrim32 benches shared one deck per bench and chose the macro with ``.if (words == 32)`` around its
include and instance lines. Every run of such a deck failed. With any ``.if`` in the deck, ngspice keeps all of the
kit's model sections, and the kit's resistor parameters (``rrdl``, ``cp1f`` and others) come out undefined. sign-off
also hands a bench only the library cells its deck visibly instantiates, so the cells of the other branch were
missing too. Each shared bench is now a body without its macro (``benches/read.sp``, ``power.sp``, ``standby.sp``,
``standby_long.sp``, ``wake.sp``), and a thin deck for each size (``read16.sp``, ``read32.sp`` and so on) includes
the size's blocks, the body and the generated top, and places the macro. The column bench does the same with
``column.sp`` and ``column32.sp`` around ``column_read.sp``. Decks that our Python fills (the model and screen
benches) keep the ``.if (words == 32)`` blocks, which the filler resolves before ngspice sees the deck.

Latch-up tap reach across the 32-column array
---------------------------------------------

The 16-word array's taps sit at its two sides. Drawn 32 columns wide, the middle columns were out of the kit's
latch-up tap reach (LU.2), with 384 errors in the DRC of the 32-word array. A tap strap now takes the place of
one column pitch between columns 15 and 16 in the array, the dummy row and the precharge row, so the columns stay
aligned from row to row. The 16-word cells are drawn as before, and KLayout finds no difference between their
old and new GDS.

Magic dropped half of a two-rectangle implant hint
--------------------------------------------------

The 32-word replica first carried an n-implant hint of two rectangles. Magic 8.3.629 dropped the second one, and
DRC then found a gap in the implant. The hint is now one rectangle per cell, with a 0.02 um strip in the
replica where the two met.

Droop from two discharging neighbours
-------------------------------------

The column code first discharged only one neighbour of the bitline that reads 1. With both neighbours discharging,
as any code may do, the droop at ff reached 270 mV for humtrim and 242 mV for humtrim32 on the extracted core,
against 250 mV. Converting the array's bitline-to-bitline capacitors to ground in a copy of the extracted netlist
gave 43 mV, halving them gave 159 mV, and 1 fF more to ground on every bitline gave 259 mV, so the coupling had to
go rather than be diluted. Every bitline now has a metal 2 shield half a pitch to each side, tied to the VSS source
rows (to VDDV in the precharge row), and the droop at ff is 64 mV and 51 mV (column bench at ff, extracted core).
Each data bitline carries about a quarter more capacitance, so the drawn array discharges and the precharge row
restores 8 to 16% slower, well inside their rows. The shield between the last data column and the replica pair is
drawn in both cells, because sign-off extracts each cell alone.

Guard band at ff lost with the neighbours' help
-----------------------------------------------

With the shields in, the first CI run on the new core failed one row of our own: at ff, -40 C the normal read got a
weak 0 wrong from 68.2 kOhm, under the guard band of 2 R_s (70 kOhm). Before, a discharging neighbour had coupled
about 100 mV of help onto the weak bitline, so the 90.6 kOhm of the earlier runs flattered the normal read. At ff
the strobe comes soonest and the latch closes about 0.5 ns after it, and a weak 0 must reach the trip point by
then.

The fix holds the word line open longer without moving the strobe. Two long-channel inverters (0.42/0.5) were
first put after the clear gate, on the RD flop's clear input. That moved the 16-word guard to 81.3 kOhm but left
humtrim32 at 67.3 kOhm, and at L 1 or with four inverters it did not move at all (screen bench at ff, -40 C,
extracted core). A probe of the 32-word screen deck at 70 kOhm showed why. The RD flop also clears through its
master on the undelayed clear_bar while CLK is high, and RD fell 0.09 ns before the delayed clear arrived. The two
inverters now delay RDONE into the clear gate instead, so both paths wait. RD then falls 0.14 ns later, the latch
closes 0.13 ns later, and the weak column is at 0.92 V instead of 1.02 V when it closes. The strobe still takes
RDONE directly, so the access time and the sense margin at the strobe are unchanged.

CI grew past its time
---------------------

Once humtrim32 landed, a clean-clone CI took 362 CPU minutes, and a two-core machine would have needed about three
hours. Most of it is device evaluation at every time step of a whole-macro transient, so each bench was cut to the
simulated time its figures need, and each change was run before and after at one corner (``signoff sim``, extracted
core). The sequencer benches start their reset and wake 100 ns sooner and stop 50 ns after the last word is taken
instead of 400 ns: the wake and readback figures at tt were the same to the last digit, with 11% fewer time points.
The column bench's trip-point sweep takes a 1 ns step instead of 0.5 ns: 20% fewer time points, and the margin at tt
moved by 0.27 mV. The read bench starts its reads at 250 ns instead of 500 ns, once the rail has long settled: the
access time at ss moved by 5 ps, inside the 16 ps that shifting the same bench's clock by 0.1 ns alone gives.

Two cuts went back. A 10 ns step in the power bench's idle microseconds moved the idle power by 4% (69.5 to
66.7 nW) where a 0.1 ns shift moves it by nothing, and a 0.2 ns step in the model's block benches moved the model's
parameters by 1 to 7% (the strobe delay from 68 to 63 ps). Running fewer simulations side by side saves less than
we hoped: with the first drawn control, 62 runs of the column bench at tt took 740 CPU seconds on six cores and 691 on
three.

With the decoder and header drawn, a clean clone of a8c8039 took 322 CPU minutes. Its run folders give the split:
the column bench 83 minutes (215 runs a macro, 8.7 s each for humtrim and 14.5 s for humtrim32), the sequencer
benches 124 (a humtrim32 run of 2,050 ns takes about 230 s), the read bench 32, the model 27. Profiling one run of
each (``rusage all``) shows where a run goes. Reading the deck costs about 2.5 s, because signoff sets the kit's
``ngbehavior=hsa`` (without it the kit's binned models cost time that grows with the square of the device count, 17 s
for 1,000 transistors). The rest is Newton iterations, about 4 ms each for a whole macro of some 1,100 transistors
and 6,300 equations, five of them a time point, and about 100 time points for each 50 ns read. So a run costs what
its reads and its devices cost, and the idle parts of a cycle are cheap: in a wake run at ss the 1 ns steps are 39%
of the time points but only a tenth of the iterations.

We tried the remaining levers on one run each (humtrim wake and read at ss, -40 C; humtrim32 column at ss, one
mismatch sample; core, decoder and header extracted, control and sense row schematic), against the figures they
touch:

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - change
     - run time
     - figures
   * - wake and readback: 3 ns step limit instead of 1 ns
     - -9%
     - wake_ns +0.11 ns (0.05%), same shadow register; rail settling unchanged at -40 C and 0.65 ns later at 85 C
       (0.7%, about 1.7 mV of the rail's slope there, inside the simulator's relative tolerance); kept
   * - wake: 5 ns step limit
     - -10%
     - rail settling -0.23 ns (0.27%); not kept
   * - read: 3 ns step limit
     - -1%
     - access +40 ps (1.5%); not kept
   * - wake: 0.5 ns edges on the rig's clock and bridges instead of 0.1 to 0.2 ns
     - none
     - not kept
   * - wake: device bypass (``.options bypass=1``)
     - -3%
     - not kept
   * - column: Gear integration
     - +27%
     - margin moved 3 mV; not kept
   * - column: trip sweep on 5 or 10 ns ramps instead of 20 ns
     - -16%, -2%
     - trip point moved 13 and 6 mV; not kept

The one change kept saves about 10 of the 124 sequencer minutes. That leaves CI well over its 180 CPU minutes, and
the figures above say why: every bench row runs whole-macro reads at every corner, and each read costs what its
devices and time points cost. What is left is to run fewer of them.

The wake and readback benches simulated the same thing four times a macro: the trim code read by the sequencer at
ss, ff, sf and fs, at the corner's own temperature, which is also one of the wake bench's two. The wake bench is now
a command bench (``tools/wake_bench.py``) that writes the readback bench's deck for the trim code, and both run it
through ``tools/runcache.py``. That keeps each run under a hash of the circuit it simulates (the deck and every file
it includes, without comment lines, since signoff titles each bench's files; the sequencer image, ngspice and the
``.spiceinit`` signoff gives it), and a second bench with the same hash takes the first one's shadow register and
waveforms instead of running again, waiting on a lock if the first is still running. In a run at ss the readback's
trim came from the wake bench's run at -40 C and read the same shadow register. That is 16 runs a macro instead of
20. In the clean-clone CI of 46be178 the readback bench took 5.4 and 18.4 minutes against 13.4 and 37.8 in
the run of a8c8039, and the whole run 275 CPU minutes against 322.

Drawn decoder missed its row on the first extraction
----------------------------------------------------

The first extraction of the drawn decoder took 0.614 ns from WLEN to the far end of a 16-column word line at 90% of
VDD (ss, -40 C), against its row of 0.595 ns, 20% over the schematic's 0.496 ns. Taking the extracted capacitors
off one group at a time showed where it went: the word line's own metal run to the array edge (about 4.7 fF the
schematic never had) cost 55 ps, the low predecode lines (8.3 fF against the 6 fF estimate) 85 ps, and the WLEN
wire (about 12 fF) 39 ps through WLEN's own edge. Moving the low predecoders next to the drivers lengthened every
WLEN drop and made it worse (0.619 ns), and spreading a pair's word-line runs apart changed nothing. The
predrivers went from 1.68/0.84 to 2.52/1.26 and every decoder NAND2 nfet from 0.84 to 1.26, and the drawn decoder
now takes 0.566 ns (``signoff sim signoff/humtrim_core.toml decoder --corner ss``, extracted).

Metal 3 address lines shorted in the decoder
--------------------------------------------

The decoder's script first drew one metal 3 line for each slot, from its lowest via to its highest. Where an address
line above and a HIGH line below share a slot, that one line joined them, and LVS found AT2, AT3, AB2 and AB3
shorted to the high predecode lines. The script now keeps a slot's lines apart by net, each from its own first
via to its own last.

humtrim32's word lines strapped in metal 3
------------------------------------------

The word lines and the dummy row are poly at about 290 Ohm a column. Across humtrim32's 32 columns the far end lags
the near end by about 150 ps at half rail (154 ps in the 32-column decoder bench at ss), three times the 50 ps we
allow before a strap, while humtrim's 16 columns lag by about 40 ps. Every humtrim32 word line and its dummy row
now has a metal 3 strap, contacted at the near end, in the middle beside the substrate strap and just before the
replica pair, so no point is more than about eight columns of poly from a contact. The contacts needed room: the
middle strap takes two column places and one more sits before the replica, so columns 16 to 31 moved 0.9 um to the
right and the replica pair 1.8 um. The first place for the middle contacts, right of the substrate strap, left
column 31 more than 15 um from a tap (LU.2), so the two places were swapped.

Header generator drew no contacts, and a finger offset guessed wrong
--------------------------------------------------------------------

The header's first drawing used the generator with its via options at 0, as the core does for its single-finger
cells, and the generator then drew no local interconnect contacts on any source or drain, so LVS found every
diffusion a net of its own. With the defaults kept, the multi-finger header pfet sat offset from its origin by an
amount that changes with the finger count, and a guessed offset left its metal 1 0.135 um from the VDDV rail. The
header is now four single-finger pfets of 4/0.5 that overlap to share their diffusions, with a poly bar of the
script's own, so the drawing is clean at any gate length. That also let the planted fault at L 0.15 build: at short
lengths the multi-finger generator had forced a gate contact onto the VDDV rail.

Drawn header settled too slowly
-------------------------------

With humtrim32's gated domain as its load (0.83 pF besides the header's own decap, taken from the charge a
whole-macro wake run draws before the first clock), the drawn header brought VDDV within 5% of VDD 103.5 ns after
PD fell at ss, 85 C, against 98.0 ns on the schematic and the 100 ns row. The extracted wiring on the header's gate
and on VDDV slows the soft start's gate ramp. The soft-start nfet went from 16 um to 13 um long, and the drawn
header now settles in 90.7 ns (83.8 ns at -40 C), with about 5 to 8% more inrush at every corner (0.861 mA at ff,
-40 C against 0.816 mA).

Drawn control was twice as slow as its schematic
------------------------------------------------

The first drawing of the control took 1.55 ns from CLK to WLEN at ss, -40 C, against 0.672 ns on the schematic.
About 40 fF of shared clock wire, 20 fF on CLK and 5 to 14 fF on each read-path net came with the drawing, which
routes every terminal in a metal 2 lane of its own. Every flop now has its own clock pair, the RD flop's slave
nfet takes CLK one stage ahead of its clock, the read path is two to six times its first cut, and the cell is
folded into two rows. Faster private clocks then made the address lines lose to WLEN, so the address flops' data
path grew too (the lines settle 0.15 ns before WLEN). Wider clear gates slowed the read clear from 0.91 to 1.8 ns
(RDONE to WLEN falling), which would have moved the screen, so the hold inverters went from L 0.5 to L 0.3 and the
clear was retuned to 0.97 ns. The price was area (3,182 um2) and energy, and the drawing was withdrawn (below).

Drawing script slips in the control
-----------------------------------

Devices landed in the wrong cell, because the helper that makes a kit device loads a scratch cell, so every device
is now made before the control's own cell is loaded. Vias drawn at cut size failed DRC (Magic's via1 and via2 are
drawn at cut plus enclosure, 0.26 and 0.28 um). Splitting a wide nfet into fingers also split its small pfet
partner below 0.42 um, and rounded finger widths (4.5 against 4.2 um) failed LVS, so the two halves of a gate now
split apart and widths keep two decimals.

Drawn decoder slowed the control's WLEN
---------------------------------------

In the control's withdrawn drawing, with the drawn decoder as its load, the control's CLK to WLEN rose from 0.793 ns to 0.818 ns at ss, over its row
of 0.806 ns, because WLEN now also charges about 14 fF of wire inside the decoder. A wider WLEN driver made it
worse (0.824 ns with 3.6/7.2): the enable NAND then drives more gate while WLEN's rise waits on the NAND's fall. The
NAND went from 1.68 to 2.52 and the driver's pfet from 4.8 to 7.2, with its nfet kept at 2.4, since only WLEN's
rise is on the read path. The control now takes 0.798 ns (humtrim) and 0.827 ns (humtrim32, row 0.836 ns), from
``signoff sim signoff/humtrim_core.toml control --corner ss`` and the same on humtrim32_core.

Sequencer benches ran at a tighter truncation tolerance
-------------------------------------------------------

The readback and wake runs took about twice the time steps of a read of the same macro driven by plain sources
(4,324 against 2,214 accepted points for the trim readback at tt). A bisection of the sequencer rig showed that a
single XSPICE device of any kind, even a digital source and inverter tied to nothing, doubled the count: ngspice
cuts trtol from 7 to 1 whenever a deck holds an XSPICE device, and says so in the log ("Reducing trtol to 1 for
xspice 'A' devices"). Both benches now set ``xtrtol=7``, the trtol of every other transistor bench. The trim
readback took 2,620 points and 51 s against 87 s with the same shadow register, and the wake bench at tt moved by
0.08 ns (wake_ns 201.62 to 201.70 ns), with the rail's settling time 0.9 ns later at -40 C (``signoff sim
signoff/humtrim.toml wake --corner tt`` on commit b27e48f with and without the setting).

Drawn control lost the address race at sf
-----------------------------------------

The first clean-clone CI with the drawn control (commit 4c8e8c2) failed one row: humtrim32's sense margin at sf was
-177 mV as mean - 3 sigma, with one sample at -752 mV and the run without mismatch at 239 mV against about 600 mV
before. A probe of that run showed the order of events in the full-rail read at sf: WLEN at 0.43 ns after CLK, AT1
at 0.63 ns and SEL1 at 0.86 ns. The decoder opens the selected row only once its predecode lines have settled, but
the dummy row waits for WLEN alone, so the strobe came on time for a word line that had opened 0.3 ns late. At ss
the address still led WLEN by 0.15 ns, which is where the control's bench looked. At sf the pfets are slow and the
nfets fast, and the drawing had sped up WLEN's path (nfet-heavy) more than the address flops' rising outputs
(pfet-driven), and left the column flop on its minimum clock pair. The same run showed a read costing 4.17 pJ
against 2.09 pJ, the control alone taking 1.38 pC against 0.31 pC. The drawing was withdrawn, and with the
control's schematic back the 32-word column bench's margin at sf without mismatch is 620 mV (``signoff sim
signoff/humtrim32.toml column --corner sf --samples 0``, decoder and header extracted).

Second drawing of the control: the race won, the energy lost
------------------------------------------------------------

A second drawing (1,520 um2, two device rows, every flop on one shared clock pair, metal 3 tracks packed over the
devices) first took 1.54 ns from CLK to WLEN at ss against its 0.806 ns row, because about 400 fF of wire came with
it, 35 to 45 fF each on ck and ckb across both rows. Resizing won the row back: a clock pair of 2.52/5.04 and
3.78/7.56, the RD flop's slave pfet moved next to Q (0.04 ns alone), and wider PRE_N and WLEN paths. Widening the
address flops' output inverters loaded their slave nodes and cut the address's lead over WLEN at ff to 0.06 ns, and
widening the slave pass gates and master inverters instead gave 0.11 ns. A separate pair for the margin flop, or CLK
itself as the true clock phase, loaded the bench's CLK buffer and slowed CLK, and the humtrim32 column flop on a pair
of its own missed the row (0.86 to 0.90 ns), so every flop went on the shared pair. The address now leads WLEN by
at least 0.11 ns at every corner (control bench, new row control_address_lead) and the 32-word margin at sf is back
at 620 mV, but the control's charge a read rose from 0.35 to 1.03 pC and a humtrim read from 2.27 to 3.43 pJ at tt
(``signoff sim signoff/humtrim.toml power --corner tt``, control and core extracted). The wire and the sizes it
forced are the cause, so the control was not merged in that state; a 3 um pfet drawn as two fingers also extracted
as 1 um fingers, which LVS caught, and 3.36 um was used instead.

Where the drawn control's charge goes: a net-by-net count on that drawing (its extraction with every terminal
labelled, in the control bench at tt, each net's wire capacitance times its rises times VDD) put about 0.49 pC in
wire, led by ck (45.9 fF, of which 11 fF to the A2 and A3 input tracks running beside it on metal 3 for up to
63 um) and ckb (44.4 fF), then clear_bar, rd, PRE_N and clear at 12 to 16 fF each. With every wire capacitor taken
out of the extraction the control still drew 0.58 pC, and in an all-schematic run putting the WLEN path back to its
earlier sizes cut the charge from 0.53 to 0.39 pC. So the wire and the device sizes it forced share the excess, and
neither a halved clock pair (0.025 pC less, CLK to WLEN 0.884 ns at ss) nor closer lane pitch (0.4% less) helps
much. The control stays schematic until a drawing in the decoder's style (devices sharing diffusion, local wiring in
li and metal 1, the clock kept short and away from the input tracks) lets its devices go back to their schematic
sizes.
