humtrim datasheet
=================

humtrim is a 16-word by 16-bit mask-programmed NOR ROM for the trim and configuration codes of a power-management
chip, on sky130A with the kit's sky130_fd_pr devices. The power-up sequencer of the chip reads the 16 words once at
20 MHz into a shadow register, and the macro then sits powered down behind its own pfet header. Its read is
self-timed: a replica column with a dummy row discharges alongside the selected word and fires the sense strobe, so
the macro needs no timing input other than the rising edge of CLK. The code is programmed by the drain contacts of
the array, and a new derivative changes the drawn array and nothing else. humtrim32, the same macro with 32 words
and a column mux for derivatives that need more trim, is described in its own section below, side by side with
humtrim.

Every figure below says whether it comes from the schematic, from the extracted core or from the model, and names
the run that made it. "Extracted core" means that the array, precharge row and replica column were simulated from
their extraction (capacitance only) and the decoder, control, sense and header from their schematics with
estimated wire loads.

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - function
   * - VDD, VSS
     - supply
     - 1.62 V to 1.98 V, always on. The macro makes its gated rail VDDV itself.
   * - PD
     - input
     - 1 turns the header off and clamps D[15:0] to 0, 0 powers the macro.
   * - CLK
     - input
     - A rising edge reads the word at A[3:0].
   * - A[3:0]
     - input
     - Word address, held from 5 ns before to 5 ns after the CLK rise.
   * - MR
     - input
     - 1 selects the margin read for production test. It is taken on the CLK rise like A, with the same setup and
       hold, and enters the gated domain through a gate.
   * - D[15:0]
     - output
     - The word read, latched and held until the next read's strobe. Bit i of word w in the code file is D[i]
       when A = w.

A cell with its drain contact pulls its bitline low and reads 0, and a cell without one reads 1.

Operation
---------

The macro is used in one way: a release, a fixed wait, sixteen reads and power-down again. The sequencer drives PD
low, waits 4 cycles of its 20 MHz clock (200 ns) for VDDV, then reads words 0 to 15, one a cycle. It changes A on
the falling edge of its clock, so the address is set up 25 ns before CLK rises, and it takes D into the shadow
register on its next rising clock edge, 50 ns after CLK. After word 15 it raises PD again.

Not to scale, one sequence from the release:

::

                   |<------ 200 ns wait, 4 cycles ------->|
    PD     ‾‾‾‾‾‾‾‾\___________________________________________________________________.....______________________/‾‾‾‾‾‾‾
    VDDV   ________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾.....‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_____
    A      ========================================X== 0 ==========X== 1 ==============.....==X== 15 =========X===========
    CLK    ________________________________________________/‾‾‾\___________/‾‾‾\_______.....__________/‾‾‾\_______________
    D      _ 0 _____X//////// undefined //////////////////////X== word 0 =====X== word 1 ...=============X== word 15 =====
                                                           |<>| tACC

A read begins at the CLK rise. The control latches the address, turns precharge off and raises the word line
together with the dummy row. When the replica bitline crosses the trip point of its detector, RDONE raises the
sense strobe, the latches take the bitlines, the read flop clears, and precharge follows once the dummy word line
has fallen. The access time tACC runs from the CLK rise to the last D bit crossing VDD/2. D is undefined from the
release of the clamps until the first strobe. When PD rises again the clamps pull D back to 0.

Operating range
---------------

.. list-table::
   :header-rows: 1

   * - quantity
     - range
   * - supply VDD
     - 1.62 V to 1.98 V
   * - temperature
     - -40 C to 85 C
   * - read clock
     - 20 MHz from the sequencer, one read a cycle. The macro itself needs about 3 ns a read at the slow corner.
   * - D load
     - the input of a sky130_fd_sc_hd__buf_2 and 5 fF of wire, as in every bench

The corners are tt (1.80 V, 27 C), ss (1.62 V, -40 C), ff (1.98 V, 85 C), sf (fast nfet, slow pfet, 1.62 V,
-40 C) and fs (slow nfet, fast pfet, 1.98 V, 85 C). Rows that ask for the worst temperature also run at -40 C and
85 C at every corner. The kit's high and low R and C corners act only on its passive devices, and the macro has
none, so they do not act on this design. The spread of the drawn wires is covered by the wire crossings instead,
which scale the extracted capacitors by 0.81 on ss devices and by 1.19 on ff devices.

Characteristics
---------------

Each row is the worst value over the corners that sign-off runs for it, from ``signoff run`` in the ``.ci/run`` of
commit fd1158d in a fresh clone (2026-12-26). Rows marked own are the project's, each with its reason in
``signoff/humtrim.toml``. The margin is the distance from the worst value to the limit. Rows on
the transistors were run with the core, the decoder and the header extracted, which signoff labels "met on the
schematic" because the control and the sense row are schematic, and the drawn cells' own rows come from the core
configuration. A stretch row is a goal
of the specification that gates nothing.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - worst
     - where
     - margin
     - figure from
     - status
   * - Access time, clock rise to latched data, core extracted, worst temperature
     - at most 25 ns
     - 2.72 ns
     - ss, -40 C
     - 22.3 ns
     - extracted core
     - met
   * - Sense margin at the strobe, slowest discharging bitline to trip point, mean - 3 sigma
     - at least 150 mV
     - 600 mV
     - sf, 30 samples
     - 450 mV
     - extracted core
     - met
   * - Droop of an undischarged bitline with 15 programmed cells and both neighbours discharging, word-line rise to strobe
     - at most 250 mV
     - 63 mV
     - ff
     - 187 mV
     - extracted core
     - met
   * - Average supply power, one word per microsecond, alternating patterns
     - at most 6 uW
     - 2.35 uW
     - tt
     - 3.65 uW
     - extracted core
     - met
   * - Whole-macro supply current in power-down, header and clamps included
     - at most 50 nA
     - 0.0215 nA
     - fs
     - 50 nA
     - extracted core
     - met
   * - Power-down release to the first correct word, worst temperature
     - at most 1000 ns
     - 203 ns
     - ss, -40 C
     - 797 ns
     - extracted core
     - met
   * - Stretch: access time at the slow corner, core extracted
     - at most 12 ns
     - 2.72 ns
     - ss, -40 C
     - 9.28 ns
     - extracted core
     - met (stretch)
   * - Stretch: power-down current at the typical corner
     - at most 10 nA
     - 0.0124 nA
     - tt
     - 9.99 nA
     - extracted core
     - met (stretch)
   * - Main figure: energy per word read
     - at most 3 pJ
     - 2.27 pJ
     - tt
     - 0.731 pJ
     - extracted core
     - met (stretch)
   * - Trim code and complement read back by the sequencer, typical corner
     - at most 0
     - 0
     - tt
     - 0
     - extracted core
     - met
   * - Trim code and complement read back by the sequencer, every corner
     - at most 0
     - 0
     - all five corners
     - 0
     - extracted core
     - met
   * - Real-number model against transistors: access time
     - at most 15 %
     - 1.99 %
     - ff
     - 13 %
     - model against extracted core
     - met
   * - Real-number model against transistors: read energy
     - at most 15 %
     - 4.61 %
     - ff
     - 10.4 %
     - model against extracted core
     - met
   * - Sequencer bench failures around the macro model
     - at most 0
     - 0
     - Icarus, no corner
     - 0
     - RTL with the model (Icarus)
     - met
   * - Unknown sequencer outputs after reset
     - at most 0
     - 0
     - Icarus, no corner
     - 0
     - RTL with the model (Icarus)
     - met
   * - Sequencer routed with no violation
     - at most 0
     - 0
     - slow and fast Liberty
     - 0
     - routed sequencer (OpenROAD)
     - met
   * - Sequencer setup slack, slow and fast corners
     - at least 0 ns
     - 18.5 ns
     - slow Liberty
     - 18.5 ns
     - routed sequencer (OpenROAD)
     - met
   * - Sequencer hold slack, slow and fast corners
     - at least 0 ns
     - 0.208 ns
     - fast Liberty
     - 0.208 ns
     - routed sequencer (OpenROAD)
     - met
   * - Own row: lowest VDDV below VDD through 19 reads at 20 MHz, share of VDD
     - at most 10 %
     - 5.71 %
     - ff, 85 C
     - 4.29 %
     - extracted core
     - met
   * - Own row: words read wrong by the sequencer after power-down release
     - at most 0
     - 0
     - every corner, -40 C and 85 C
     - 0
     - extracted core
     - met
   * - Own row: sense margin at the strobe, typical corner, no mismatch
     - at least 150 mV
     - 853 mV
     - tt
     - 703 mV
     - extracted core
     - met
   * - Own row: sense margin in margin read where the latch closes (SAE falling), mean - 3 sigma
     - at least 150 mV
     - 402 mV
     - ss, 30 samples
     - 252 mV
     - extracted core
     - met
   * - Own row: trim code and complement read back in margin read
     - at most 0
     - 0
     - fs and ss
     - 0
     - extracted core
     - met
   * - Own row: smallest drain resistance failed by the margin read, at most the screen level R_s
     - at most 35 kOhm
     - 26.9 kOhm
     - tt
     - 8.10 kOhm
     - extracted core
     - met
   * - Own row: smallest drain resistance failed by the normal read, at least 2 R_s, typical corner
     - at least 70 kOhm
     - 151 kOhm
     - tt
     - 81.2 kOhm
     - extracted core
     - met
   * - Own row: smallest drain resistance failed by the normal read, at least 2 R_s, fast corner, both temperatures
     - at least 70 kOhm
     - 111 kOhm
     - ff, -40 C
     - 40.9 kOhm
     - extracted core
     - met
   * - Own row: model against transistors in margin read, access time
     - at most 15 %
     - 1.68 %
     - ss
     - 13.3 %
     - model against extracted core
     - met
   * - Own row: model against transistors in margin read, read energy
     - at most 15 %
     - 3.95 %
     - ff
     - 11 %
     - model against extracted core
     - met
   * - Array: word line at half VDD at its far end to a fully contacted bitline at half VDD, last cell of the column, extracted
     - at most 1.5 ns
     - 0.156 ns
     - ss, 85 C
     - 1.34 ns
     - extracted
     - met
   * - Precharge: PRE_N at half VDD to every discharged bitline and the replica bitline back within 50 mV of VDDV, extracted
     - at most 10 ns
     - 0.993 ns
     - sf, -40 C
     - 9.01 ns
     - extracted
     - met
   * - Replica column: dummy word line at half VDD at its far end to RDONE at half VDD, extracted
     - at most 3 ns
     - 0.528 ns
     - ss, -40 C
     - 2.47 ns
     - extracted
     - met

The five planted faults were caught in that run. The strobe taken from the word line gave a margin of -154 mV at
tt, the header drawn at the minimum channel length gave 288 nA of power-down current at ff, the code's bit order
mirrored in the layout script failed LVS of the drawn array, a sequence started on wake's level alone gave 361
failures in the sequencer's bench, and the keepers gated by the wrong polarity of MR let the margin read pass drain
resistances up to 141 kOhm at tt.

Margin read and production test
--------------------------------

A programmed cell with a resistive drain contact can read right at the tester and fail later, cold and at low
supply. With MR high every data bitline carries a keeper, a pfet_01v8 of 0.42/0.35 from VDDV (about 29 uA at tt
with its bitline at the trip point, 0.17 of a cell's current there), so a 0 reads right only if its cell sinks more
than that. KEEP_N = NAND(MR, DWL) turns the keepers on while the dummy word line is up, so they hold until the word
line has fallen and a weak cell cannot slip through the trip point with the latch still open. The replica column
has no keeper, so the strobe's timing and the access time do not change with MR. MR is taken on the CLK rise with
A's setup and hold, and the sequencer changes it only while PD is high.

The screen is characterised by a weak cell placed on the selected bitline of the single-column bench, a cell with
a series drain resistance R, and by the smallest R that each read gets wrong (screen bench, bisection over
1 kOhm to 1 MOhm). The tt and ff rows are from the CI run above, and the ss, sf and fs rows from ``signoff sim``
of the screen bench on the same commit, the screen runs of ``make margin-corners`` made by hand and not recorded
(extracted core):

.. list-table::
   :header-rows: 1

   * - corner
     - normal read fails from (kOhm)
     - margin read fails from (kOhm)
   * - tt, 27 C
     - 147
     - 27.6
   * - ff, -40 C
     - 99.5
     - 21.1
   * - ff, 85 C
     - 143
     - 25.1
   * - ss, -40 C
     - 151
     - 35.7
   * - sf, -40 C
     - 141
     - 43.1
   * - fs, 85 C
     - 162
     - 26.5

The screen level is R_s = 35 kOhm at 1.80 V and 27 C: the margin read fails every drain resistance from R_s up, and
the normal read reads every resistance up to 2 R_s right at every corner, least at ff, -40 C, where its strobe
comes soonest. The screen must be run at that condition, because the margin read's level moves with the corner.
The test flow is:

1. Load the trim normally (the sequencer's ``margin`` input low) and keep the shadow register.
2. Load it again with ``margin`` high, so MR is high for the whole sequence.
3. Reject the part if ``check_ok`` is low after either load or the two shadow registers differ.

No good cell fails the margin read. Taken where the latch closes (SAE falling), the margin in margin read was
446 mV or more as mean - 3 sigma of 30 mismatch samples at fs and ss in the CI run, and 484 mV or more at tt, ff
and sf in ``make margin-corners`` on the design before the bitline shields and the held read clear
(``records/margin_corners.rst``). The trim code and its complement read back with 0 errors in margin read at fs
and ss in the CI run and at tt, ff and sf in that record (extracted core). A margin read costs 2.62 pJ at tt against
2.09 pJ for a normal read (power bench, CI run, extracted core), about 0.1 pJ of it for KEEP_N's swing across the
keepers' gates and the rest for the keepers' current into the discharged bitlines while the word line is open.

Check word
----------

A code file may declare its last word a check word with a comment line ``// check word: crc16`` before the first
word. Word 15 is then the CRC-16 of words 0 to 14 (polynomial 0x1021, initial value 0xFFFF, words in address order,
most significant bit first, no reflection, no final XOR), and the generator refuses a file whose word 15 is not.
The trim code carries one (0x33BB). The sequencer clears its CRC at each start, updates it with every word taken,
and raises ``check_ok`` with ``done`` when word 15 matches, so a stuck or dead bit, a flipped bit or a macro that
never left power-down (all zeros) gives ``check_ok`` low.

Timing
------

The access time is longest at ss, -40 C and shortest at ff, -40 C. At 1.62 V (ss and sf) the threshold voltage
sets the drive and the read is slowest cold, while at 1.98 V (ff and fs) the carriers' mobility sets it and the read
is slowest hot. At 1.80 V (tt) the two nearly cancel.

.. image:: plots/access_temperature.png
   :alt: access time against temperature at each corner

Access time from ``make datasheet-runs`` (read bench at every corner and at -40, 27 and 85 C, extracted core,
record in ``records/datasheet_runs.rst``, at commit 7b14119 with the decoder and header drawn and the control and
sense row schematic). The CI run above gives the same 2.72 ns at ss, -40 C.

.. list-table::
   :header-rows: 1

   * - corner
     - -40 C (ns)
     - 27 C (ns)
     - 85 C (ns)
   * - tt
     - 1.68
     - 1.68
     - 1.70
   * - ss
     - 2.72
     - 2.60
     - 2.57
   * - ff
     - 1.20
     - 1.22
     - 1.28
   * - sf
     - 2.23
     - 2.12
     - 2.05
   * - fs
     - 1.44
     - 1.49
     - 1.53

The fastest CLK-to-D time of any bit, which the sequencer's hold check uses as D's earliest arrival, was 1.085 ns at
ff, -40 C on the design before the margin read (read bench in ``make datasheet-runs`` at commit 91a71e7, extracted
core). The slowest access at ff has since grown by 0.04 ns, and the flow keeps 1.085 ns.

Power
-----

A read costs about 2.3 pJ at tt. At one read a microsecond the average power is 2.35 uW at tt in the CI run above,
and at the fast hot corners the powered leakage of the idle macro dominates, 13.6 of the 16.6 uW at ff and 85 C. That is why the
sequencer powers the macro down as soon as the last word is taken. The specification sets average power at the
typical corner only, and the other corners are given here for the chip's power budget.

.. image:: plots/energy_power.png
   :alt: energy per read and average power at each corner

.. list-table::
   :header-rows: 1

   * - corner
     - energy a read (pJ)
     - average power, 1 read/us (uW)
     - idle power (uW)
   * - tt
     - 2.27
     - 2.35
     - 0.080
   * - ss
     - 1.75
     - 1.76
     - 0.0132
   * - ff
     - 2.99
     - 16.62
     - 13.6
   * - sf
     - 1.72
     - 1.73
     - 0.0117
   * - fs
     - 2.95
     - 9.52
     - 6.57

From ``make datasheet-runs`` (power bench at every corner, record in ``records/datasheet_runs.rst``) at commit
7b14119, with the core, decoder and header extracted and the control and sense row schematic. The same runs at
commit 5a26ba1, before the bitline shields and the drawn decoder and header, gave 2.03 pJ at tt: the shields add
about 3%, and the drawn decoder's predecode, WLEN and word-line runs and its larger predrivers the rest.

Power-down current, with the header, its PD buffer and the output clamps, from the same runs:

.. image:: plots/powerdown_temperature.png
   :alt: power-down current against temperature at tt and fs

.. list-table::
   :header-rows: 1

   * - corner
     - -40 C (pA)
     - 27 C (pA)
     - 85 C (pA)
   * - tt
     - 12.4
     - 12.4
     - 16.4
   * - fs
     - 17.0
     - 17.1
     - 21.5

From ``make datasheet-runs`` (standby bench at tt and fs, commit 7b14119, core, decoder and header extracted).
The figures are higher than at commit 5a26ba1 (13.4 pA at fs, -40 C). Between the two the header was drawn as four
fingers of 4/0.5, whose edges leak more in the kit's model than the schematic's single 16 um device; we have not
split the difference further.

These figures sit at the simulator's floor rather than at a device's leakage. A breakdown of the schematic header's
figure at commit 5a26ba1 shows it: at fs, -40 C the 13.4 pA was 7.5 pA of
gate-induced drain leakage (6.3 pA in the header and 1.2 pA in the PD buffer's pfet, with no temperature term in
the kit's model) and 5.9 pA of ngspice's default gmin (1 pS) across three junctions at the full supply. At 85 C the
header's drain junction added about 4.5 pA and the channels 0.5 pA. With ``.option gmin=1e-15`` the fs, 85 C figure
was 13 pA, so the default reads high by about a third. The row keeps ngspice's default.

Entering power-down after a read (``make standby-long``, fs, 85 C, extracted core, record in
``records/standby_long.rst``) draws a peak of 57.9 uA from VDD while the clamps pull D down and the decap drains.
D is below 0.005 mV from 1 us after PD rises, and the current settles to 0.0190 nA, at the standby figure of
0.0194 nA.

Sense margin
------------

The margin is the trip point of the sample's own sense inverter less the level of the slowest discharging bitline
at the strobe. It is least at sf (fast nfet, slow pfet, 1.62 V, -40 C). Its spread over 30 fixed-seed mismatch
samples (``make datasheet-runs`` at commit 7b14119, core, decoder and header extracted) is below, and the CI run
above gives the same 600 mV as mean - 3 sigma at sf.

.. image:: plots/margin_mismatch.png
   :alt: sense margin of 30 mismatch samples at sf

.. list-table::
   :header-rows: 1

   * - samples
     - mean (mV)
     - sigma (mV)
     - mean - 3 sigma (mV)
     - least sample (mV)
     - limit (mV)
   * - 30
     - 626
     - 8.5
     - 600
     - 612
     - 150

Wake-up
-------

After PD falls the header's slowed gate brings VDDV and its decap up in tens of nanoseconds, and the sequencer's
fixed wait of 200 ns (4 cycles) covers the rail with a factor of two at every corner. The waveform below is the wake bench at tt, 27 C
with the sequencer acting (``make datasheet-runs``, extracted core). The current spike at the release is the
decap's charge, and the smaller ones are the sixteen reads.

.. image:: plots/wake.png
   :alt: PD, VDDV, CLK and D0 from the release, with the supply current

Rail settling runs from PD falling at the macro to VDDV within 5% of VDD for good, and the inrush is the peak
current from VDD. From the CI run above (wake bench, extracted core):

.. list-table::
   :header-rows: 1

   * - -40 C / 85 C
     - tt
     - ss
     - ff
     - sf
     - fs
   * - wake time (ns)
     - 201.8 / 201.8
     - 203.0 / 202.7
     - 201.3 / 201.3
     - 202.4 / 202.2
     - 201.5 / 201.6
   * - rail settling (ns)
     - 56.7 / 67.9
     - 84.9 / 91.1
     - 41.4 / 53.4
     - 83.1 / 86.0
     - 44.1 / 56.5
   * - inrush peak (mA)
     - 0.54 / 0.51
     - 0.30 / 0.34
     - 0.84 / 0.72
     - 0.28 / 0.34
     - 0.83 / 0.70
   * - wait margin (ns)
     - 143 / 132
     - 115 / 109
     - 159 / 147
     - 117 / 114
     - 156 / 144

The wait's margin over the rail is least at ss, 85 C, 109 ns of the 200 ns. At the crossings it was 108 ns or
more, with no word read wrong (``make crossings-wake``, recorded in ``records/crossings_wake.rst``, extracted
core).

Model
-----

``model/humtrim_model.sv`` is a real-number model of the macro with its ports, for the chip's top-level
simulations. A read takes t_ctrl + t_dec + C_rbl (VDD - V_trip) / I_cell + t_det + t_strobe + t_out and costs
VDD (Q_ctrl + Q_dec + n_zero (C_bl VDD + Q_bit) + Q_rbl + Q_sense + n_toggle Q_out), the powered macro leaks I_on,
power-down draws I_pd, and each release charges C_vddv to VDD. A margin read adds Q_margin, the swing of KEEP_N
across the keepers' gates, and I_k t_keep for each discharged bitline, where t_keep is the time the keepers hold
a discharged bitline: the replica's time and the release of WLEN, less half the bitline's fall. A discharging
bitline is pulled down by I_cell - I_k in margin read, and a bit whose bitline would not reach the trip point before
the strobe is driven unknown. For humtrim32 (WORDS = 32) the model adds three terms of the column mux: its delay
t_mux at the replica's trip point, the charge c_mux VDD behind each sensed bitline that discharges, and q_select
when A0 changes, and it restores the discharged bitlines of both words of the row. The model bench sets every
parameter from short
block benches at the corner under test and compares the model with a transistor read of the same words. Its
figures from the CI run above (model against extracted core):

.. list-table::
   :header-rows: 1

   * - corner
     - access, model / transistors (ns)
     - error (%)
     - read energy, model / transistors (pJ)
     - error (%)
     - margin read's energy, model / transistors (pJ)
     - error (%)
     - idle power, model / transistors (uW)
   * - tt
     - 1.558 / 1.544
     - 0.9
     - 2.15 / 2.09
     - 3.0
     - 2.65 / 2.59
     - 2.4
     - 0.070 / 0.059
   * - ss
     - 2.419 / 2.426
     - 0.3
     - 1.65 / 1.61
     - 2.6
     - 2.02 / 1.98
     - 1.9
     - 0.013 / 0.004
   * - ff
     - 1.177 / 1.148
     - 2.5
     - 2.89 / 2.77
     - 4.6
     - 3.53 / 3.40
     - 3.8
     - 13.1 / 13.0
   * - sf
     - 2.012 / 2.042
     - 1.5
     - 1.62 / 1.58
     - 2.7
     - 1.91 / 1.87
     - 2.3
     - 0.013 / 0.004
   * - fs
     - 1.420 / 1.399
     - 1.5
     - 2.87 / 2.75
     - 4.5
     - 3.63 / 3.48
     - 4.1
     - 5.7 / 5.6

Both sides take the read energy as the energy of the reads less the idle energy of the same run, and give the idle
power apart. The transistor read's window holds the rail's recovery after the reads, because the header refills the
decap for tens of nanoseconds after each read. In margin read the access errors were 0.6% to 2.2%, since the
strobe does not wait for the keepers.

Sequencer
---------

``rtl/humtrim_seq.sv`` runs from the chip's 20 MHz always-on clock. It releases PD when a synchronised wake is high
and no sequence has completed since reset, waits 4 cycles, reads the 16 words into ``shadow`` and raises ``done``,
which stays high, and sets PD again. After ``done`` only a new rising edge of wake starts another sequence, and wake
falling during a sequence sets PD at the next capture edge and leaves ``done`` as it was. The input ``margin`` is
synchronised like wake and taken at the start of a sequence, and ``mr`` holds it for the whole sequence, changing
only while PD is high. The CRC of the words is cleared at every start and updated with each word taken, and
``check_ok`` rises with ``done`` when word 15 equals the CRC of words 0 to 14. A sequence stopped by wake leaves
``check_ok`` low, so a test program reads ``check_ok`` only after a sequence that completed. The macro's CLK comes
from the kit's integrated clock gate (sky130_fd_sc_hd__dlclkp_1) and a buf_2, with the enable from a flop on the
falling edge. The flow times the gate's enable as a clock-gating check. The figures below come from the CI run
above.

.. list-table::
   :header-rows: 1

   * - check
     - figure
     - from
   * - self-checking bench, every code file
     - 0 failures in 42078 checks
     - RTL with the model (Icarus)
   * - reset test
     - 0 unknown outputs
     - RTL (Icarus)
   * - route violations
     - 0
     - routed sequencer (OpenROAD, sky130hd)
   * - setup slack, slow / fast Liberty, 5% derate
     - 18.45 / 19.44 ns
     - routed sequencer
   * - hold slack, slow / fast Liberty, 5% derate
     - 0.678 / 0.208 ns
     - routed sequencer
   * - clock gate's enable, setup / hold slack, slow Liberty
     - 23.24 / 26.36 ns
     - routed sequencer
   * - clock gate's enable, setup / hold slack, fast Liberty
     - 24.39 / 25.47 ns
     - routed sequencer

Layout
------

.. image:: layout.png
   :alt: the drawn core, array of the trim code with its precharge row and replica column

The array, precharge row and replica column are drawn from the kit's nfet_01v8 and pfet_01v8 generators. Every
bitline has a metal 2 shield half a pitch to each side, tied to VSS in the array and the replica and to VDDV in the
precharge row, so that a bitline reading 1 between two discharging neighbours droops by tens of mV rather than by
270 mV (design notes). Each drawn cell has zero DRC errors in Magic and KLayout and an LVS match in the CI run above.

.. list-table::
   :header-rows: 1

   * - cell
     - size (um)
     - area (um²)
   * - array of any code, 16 x 16 cells with substrate taps and shields
     - 16.435 x 11.85
     - 194.75
   * - precharge row, 16 + 2 pfets and 16 keepers
     - 17.635 x 2.185
     - 38.53
   * - replica column with its dummy row and detector
     - 23.41 x 13.43
     - 314.4
   * - core as placed
     - 24.0 x 15.3
     - 367

The row decoder and the header with its decap are drawn as leaf cells by their own scripts in ``layout/``, each
with zero DRC errors in Magic and KLayout, an LVS match and one row on the block alone in the core configuration
(extracted, CI run above). A block's limit is its figure on the schematic before drawing plus 20%, and the header's
is half the sequencer's 200 ns wait. The control and the sense row are still schematic, and the macro is not yet
assembled, so the wires between blocks are estimates in the generated tops.

.. image:: periphery.png
   :alt: the drawn decoder at the core's left and the header with its decap below

.. list-table::
   :header-rows: 1

   * - block
     - size (um)
     - area (um²)
     - row at ss
     - figure
   * - decoder
     - 22.6 x 32.0
     - 721
     - WLEN to the far end of a word line at 90%, at most 0.595 ns
     - 0.566 ns
   * - header and decap
     - 85.1 x 24.8
     - 2,105
     - VDDV within 5% of VDD after PD falls, -40 C and 85 C, at most 100 ns
     - 90.7 ns (85 C)

The decap's 13 fingers of 20 x 5 um take most of the header's area, which comes down when the macro is assembled
and part of the decap's job moves to a wider header.

humtrim32
---------

humtrim32 is the same macro with 32 words, for derivatives that need more trim. The array keeps its 16 rows and has
twice the columns. Word w lies in row w >> 1, and bit i of word w in column 2i + (w & 1), so the two words of a row
interleave bit by bit. A 2:1 column mux of CMOS transmission gates (``spice/humtrim32_colmux.sp``) passes one column
of each pair to its sense bit, selected by a fifth address flop on A0 in the control (``spice/humtrim32_ctrl.sp``).
Every bitline still carries 16 cells, so the droop, the sense margin and the margin read face the same cases as in
humtrim. The decoder, sense stage and header are humtrim's own files, and the sequencer is the same RTL with
WORDS = 32. The replica bitline reaches its detector through one gate of the mux's size that is always on, so the
strobe still waits for what a data bit's inverter sees.

The pins are humtrim's, with A[4:0] in place of A[3:0]. A[4:1] selects the row and A0 the column of each pair, with
the same 5 ns setup and hold. Bit i of word w in the code file is D[i] when A = w, as in humtrim.

Column select
~~~~~~~~~~~~~

The column flop drives SEL1 (A0 high) and SEL0 across the 32 columns. A new A0 must reach the mux before a cell
turns on, and it does. In the column mux's block bench at ss, -40 C (``benches/blocks/colmux_read.sp``, schematic
with estimated wires, run by hand), both select lines settled 0.69 ns after CLK and 0.27 ns before the word line
began to open, and their edges dipped a precharged sense input by 16.4 mV and a bitline by 8.5 mV. Behind the mux the
sense input crosses half rail 104 ps after its bitline, and the replica's gate adds 126 ps to RDONE, so the strobe
still comes 0.42 ns after the slowest sense input has crossed half rail. Every read of the sequencer's load changes
A0, so the readback rows read all 32 words behind a select edge at every corner.

The 16-word decoder drives the 32-column word line unchanged. Its far end reaches 90% of VDD 0.84 ns after WLEN at
ss, -40 C, with the poly at the kit's high sheet resistance (``benches/blocks/decoder32_wordline.sp``, schematic, run
by hand), well inside the 2.5 ns we allowed before the drivers would have to grow.

Side by side
~~~~~~~~~~~~

Both macros are held to every row of the same locked limits and to the same rows of our own. Each figure is the
worst over the corners of its row, from ``signoff run`` in the ``.ci/run`` of commit 35df386 in a fresh clone,
on the extracted core unless the row says otherwise.

.. list-table::
   :header-rows: 1

   * - row
     - humtrim
     - humtrim32
     - where (humtrim / humtrim32)
   * - Drawn core as placed (array, precharge row, replica)
     - 367 um²
     - 601 um²
     - GDS, core configurations
   * - Access time, CLK rise to latched data (at most 25 ns)
     - 2.62 ns
     - 2.76 ns
     - ss, -40 C
   * - Energy per word read, tt (at most 3 pJ)
     - 2.09 pJ
     - 2.71 pJ
     - tt
   * - Average power, one read a microsecond, tt (at most 6 uW)
     - 2.16 uW
     - 2.78 uW
     - tt
   * - Power-down current (at most 50 nA)
     - 0.0199 nA
     - 0.02 nA
     - ff
   * - Release to the first correct word (at most 1000 ns)
     - 203 ns
     - 203 ns
     - ss, -40 C
   * - Sense margin at the strobe, mean - 3 sigma (at least 150 mV)
     - 599 mV
     - 596 mV
     - sf
   * - Bitline droop, both neighbours discharging (at most 250 mV)
     - 64 mV
     - 50.9 mV
     - ff
   * - VDDV dip through 19 reads (own, at most 10%)
     - 5.54 %
     - 6.7 %
     - ff, 85 C
   * - Margin in margin read, mean - 3 sigma, fs and ss (own, at least 150 mV)
     - 446 mV
     - 482 mV
     - ss
   * - Screen: smallest R the margin read fails, tt (own, at most 35 kOhm)
     - 27.6 kOhm
     - 29.6 kOhm
     - tt
   * - Guard: smallest R the normal read fails, ff (own, at least 70 kOhm)
     - 99.5 kOhm
     - 79.2 kOhm
     - ff, -40 C
   * - Model against transistors, access (at most 15%)
     - 2.51 %
     - 4.4 %
     - ff / ss
   * - Model against transistors, energy (at most 15%)
     - 4.57 %
     - 4.42 %
     - ff

Energy split
~~~~~~~~~~~~

A row holds two words, so a humtrim32 read discharges the zeros of both words of the row, although only one is
sensed. The alternating code puts 0x5555 and 0xAAAA in every row, so each read discharges 16 bitlines, where humtrim
discharges 8. The split below takes the model's parameters from the model bench at tt in the CI run above (model
against extracted core) for a read of the alternating code with every output toggling and A0 changing.

.. list-table::
   :header-rows: 1

   * - part of a read
     - humtrim (pJ)
     - humtrim32 (pJ)
   * - control: CLK buffer, flops, PRE_N, WLEN, SAE
     - 0.553
     - 0.603
   * - column select lines and the mux's gates (A0 changes)
     - none
     - 0.104
   * - decoder: predecode, one word line and the dummy row
     - 0.319
     - 0.385
   * - bitlines restored (8 in humtrim, 16 in humtrim32)
     - 0.292
     - 0.609
   * - sense inputs of the 8 zeros (behind the mux in humtrim32)
     - 0.065
     - 0.219
   * - replica bitline and detector
     - 0.146
     - 0.158
   * - strobe and the 16 latches
     - 0.357
     - 0.355
   * - 16 outputs toggling
     - 0.420
     - 0.420
   * - total, model
     - 2.15
     - 2.85
   * - total, transistor read of the model bench
     - 2.09
     - 2.78

Of the 0.70 pJ that humtrim32 adds, the second word's bitlines take 0.32 pJ, the mux 0.26 pJ (the select lines and
the charge behind each sensed bitline that discharges) and the longer word line, the 34 precharge gates on PRE_N and the
column flop the rest. Reading words in address order changes A0 at every read, so the select charge is paid on
every word of the sequencer's load.

Layout
~~~~~~

.. image:: layout32.png
   :alt: the drawn humtrim32 core, 32-column array of the trim code with its precharge row and replica column

The layout script draws humtrim32's array, precharge row and replica from a 32-word code file. A tap strap takes the
place of one column between columns 15 and 16 in all three cells, to keep every device within the kit's latch-up
tap reach. Every word line and the dummy row carry a metal 3 strap, contacted at the near end, beside the tap strap
and before the replica pair, because 32 columns of poly would make the far end lag by about 150 ps at half rail. The core configuration ``signoff/humtrim32_core.toml`` holds them to DRC, LVS and the three block rows.

.. list-table::
   :header-rows: 1

   * - cell
     - size (um)
     - area (um²)
   * - array of any 32-word code, 16 x 32 cells with taps, straps and shields
     - 33.45 x 11.85
     - 396.4
   * - precharge row, 32 + 2 pfets and 32 keepers
     - 34.735 x 2.185
     - 75.9
   * - replica column with its dummy row across 32 columns and the detector
     - 40.51 x 13.43
     - 544.0
   * - core as placed
     - 41.1 x 15.3
     - 628

The drawn rows of the core configuration (extracted, worst over the corners of the CI run above): bitline discharge
0.201 ns (ss, 85 C, at most 1.5 ns), precharge restore 1.42 ns (sf, -40 C, at most 10 ns) and dummy word line to
RDONE 0.684 ns (ss, 85 C, at most 3 ns), against 0.156, 0.993 and 0.528 ns for humtrim. The shared decoder reaches
the far end of a 32-column word line at 90% in 0.907 ns, against 1.0 ns.

.. image:: periphery32.png
   :alt: humtrim32's drawn control, decoder and header beside its core

Corners outside sign-off
------------------------

``make crossings`` ran each block's shortest benches at fs, -40 C, sf, 85 C, ff, 1.62 V, 85 C, ss, 1.98 V and at the
two wire crossings, on the extracted core of commit 93d2c41, before the margin read was added. Every row was met at
every crossing (``crossings.rst``). The extreme codes, every cell programmed and none, read back with 0 errors at ss
and fs on their drawn arrays of the same design (``records/readback_extremes.rst``). Since the margin read, the wake
bench has run again at the crossings (``records/crossings_wake.rst``) and the margin read at the corners that
sign-off leaves out (``records/margin_corners.rst``). Every bar held in both.
