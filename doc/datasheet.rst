humtrim datasheet
=================

humtrim is a 16-word by 16-bit mask-programmed NOR ROM for the trim and configuration codes of a power-management
chip, on sky130A with the kit's sky130_fd_pr devices. The power-up sequencer of the chip reads the 16 words once at
20 MHz into a shadow register, and the macro then sits powered down behind its own pfet header. Its read is
self-timed: a replica column with a dummy row discharges alongside the selected word and fires the sense strobe, so
the macro needs no timing input other than the rising edge of CLK. The code is programmed by the drain contacts of
the array, and a new derivative changes the drawn array and nothing else.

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
commit f4afc3b in a fresh clone (2026-12-25). Rows marked own are the project's, each with its reason in
``signoff/humtrim.toml``. The margin is the distance from the worst value to the limit. Rows on
the transistors were run on the extracted core, which signoff labels "met on the schematic" because the
periphery is schematic, and the drawn cells' own rows come from the core configuration. A stretch row is a goal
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
     - 2.62 ns
     - ss, -40 C
     - 22.4 ns
     - extracted core
     - met
   * - Sense margin at the strobe, slowest discharging bitline to trip point, mean - 3 sigma
     - at least 150 mV
     - 592 mV
     - sf, 30 samples
     - 442 mV
     - extracted core
     - met
   * - Droop of an undischarged bitline with 15 programmed cells, word-line rise to strobe
     - at most 250 mV
     - 176 mV
     - ff
     - 73.6 mV
     - extracted core
     - met
   * - Average supply power, one word per microsecond, alternating patterns
     - at most 6 uW
     - 2.09 uW
     - tt
     - 3.91 uW
     - extracted core
     - met
   * - Whole-macro supply current in power-down, header and clamps included
     - at most 50 nA
     - 0.0199 nA
     - ff
     - 50.0 nA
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
     - 2.62 ns
     - ss, -40 C
     - 9.38 ns
     - extracted core
     - met (stretch)
   * - Stretch: power-down current at the typical corner
     - at most 10 nA
     - 0.0079 nA
     - tt
     - 9.99 nA
     - extracted core
     - met (stretch)
   * - Main figure: energy per word read
     - at most 3 pJ
     - 2.02 pJ
     - tt
     - 0.975 pJ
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
     - 1.90 %
     - ff
     - 13.1 %
     - model against extracted core
     - met
   * - Real-number model against transistors: read energy
     - at most 15 %
     - 8.03 %
     - ff
     - 6.97 %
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
     - 5.58 %
     - ff, 85 C
     - 4.42 %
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
     - 844 mV
     - tt
     - 694 mV
     - extracted core
     - met
   * - Own row: sense margin in margin read where the latch closes (SAE falling), mean - 3 sigma
     - at least 150 mV
     - 484 mV
     - ss (fs and ss), 30 samples
     - 334 mV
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
     - 28.4 kOhm
     - tt
     - 6.6 kOhm
     - extracted core
     - met
   * - Own row: smallest drain resistance failed by the normal read, at least 2 R_s, typical corner
     - at least 70 kOhm
     - 147 kOhm
     - tt
     - 77 kOhm
     - extracted core
     - met
   * - Own row: smallest drain resistance failed by the normal read, at least 2 R_s, fast corner, both temperatures
     - at least 70 kOhm
     - 90.6 kOhm
     - ff, -40 C
     - 20.6 kOhm
     - extracted core
     - met
   * - Own row: model against transistors in margin read, access time
     - at most 15 %
     - 2.09 %
     - ff
     - 12.9 %
     - model against extracted core
     - met
   * - Own row: model against transistors in margin read, read energy
     - at most 15 %
     - 7.23 %
     - ff
     - 7.77 %
     - model against extracted core
     - met
   * - Array: word line at half VDD at its far end to a fully contacted bitline at half VDD, last cell of the column, extracted
     - at most 1.5 ns
     - 0.132 ns
     - ss, 85 C
     - 1.37 ns
     - extracted
     - met
   * - Precharge: PRE_N at half VDD to every discharged bitline and the replica bitline back within 50 mV of VDDV, extracted
     - at most 10 ns
     - 0.858 ns
     - sf, -40 C
     - 9.14 ns
     - extracted
     - met
   * - Replica column: dummy word line at half VDD at its far end to RDONE at half VDD, extracted
     - at most 3 ns
     - 0.480 ns
     - ss, -40 C
     - 2.52 ns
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
1 kOhm to 1 MOhm). From the CI run above and ``make margin-corners`` (``records/margin_corners.rst``), extracted
core:

.. list-table::
   :header-rows: 1

   * - corner
     - normal read fails from (kOhm)
     - margin read fails from (kOhm)
   * - tt, 27 C
     - 147
     - 28.4
   * - ff, -40 C
     - 90.6
     - 19.2
   * - ff, 85 C
     - 125
     - 22.6
   * - ss, -40 C
     - 119
     - 48.0
   * - sf, -40 C
     - 111
     - 50.0
   * - fs, 85 C
     - 178
     - 20.3

The screen level is R_s = 35 kOhm at 1.80 V and 27 C: the margin read fails every drain resistance from R_s up, and
the normal read reads every resistance up to 2 R_s right at every corner, least at ff, -40 C, where its strobe
comes soonest. The screen must be run at that condition, because the margin read's level moves with the corner.
The test flow is:

1. Load the trim normally (the sequencer's ``margin`` input low) and keep the shadow register.
2. Load it again with ``margin`` high, so MR is high for the whole sequence.
3. Reject the part if ``check_ok`` is low after either load or the two shadow registers differ.

No good cell fails the margin read. Taken where the latch closes (SAE falling), the margin in margin read was
484 mV or more as mean - 3 sigma of 30 mismatch samples at every corner, and the trim code and its complement read
back with 0 errors in margin read at every corner (CI run and ``make margin-corners``, extracted core). A margin
read costs 2.41 pJ at tt against 2.02 pJ for a normal read (power bench, CI run, extracted core), about 0.1 pJ of
it for KEEP_N's swing across the keepers' gates and the rest for the keepers' current into the discharged
bitlines.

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
record in ``records/datasheet_runs.rst``):

.. list-table::
   :header-rows: 1

   * - corner
     - -40 C (ns)
     - 27 C (ns)
     - 85 C (ns)
   * - tt
     - 1.60
     - 1.61
     - 1.65
   * - ss
     - 2.62
     - 2.54
     - 2.47
   * - ff
     - 1.16
     - 1.19
     - 1.22
   * - sf
     - 2.11
     - 1.97
     - 1.90
   * - fs
     - 1.35
     - 1.41
     - 1.47

The fastest CLK-to-D time of any bit, which the sequencer's hold check uses as D's earliest arrival, was 1.085 ns at
ff, -40 C on the design before the margin read (read bench in ``make datasheet-runs`` at commit 91a71e7, extracted
core). The slowest access at ff has since grown by 0.04 ns, and the flow keeps 1.085 ns.

Power
-----

A read costs about 2 pJ at tt. At one read a microsecond the average power is 2.09 uW at tt, and at the fast hot
corners the powered leakage of the idle macro dominates, 12.6 of the 15.3 uW at ff and 85 C. That is why the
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
     - 2.03
     - 2.09
     - 0.069
   * - ss
     - 1.57
     - 1.58
     - 0.013
   * - ff
     - 2.76
     - 15.34
     - 12.6
   * - sf
     - 1.54
     - 1.55
     - 0.0121
   * - fs
     - 2.71
     - 8.21
     - 5.51

From ``make datasheet-runs`` (power bench at every corner, extracted core, record in ``records/datasheet_runs.rst``).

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
     - 7.9
     - 7.9
     - 13.6
   * - fs
     - 13.4
     - 13.5
     - 19.5

From ``make datasheet-runs`` (standby bench at tt and fs, extracted core).

These figures sit at the simulator's floor rather than at a device's leakage. At fs, -40 C the 13.4 pA is 7.5 pA of
gate-induced drain leakage (6.3 pA in the header and 1.2 pA in the PD buffer's pfet, with no temperature term in
the kit's model) and 5.9 pA of ngspice's default gmin (1 pS) across three junctions at the full supply. At 85 C the
header's drain junction adds about 4.5 pA and the channels 0.5 pA. With ``.option gmin=1e-15`` the fs, 85 C figure
is 13 pA, so the default reads high by about a third. The row keeps ngspice's default.

Entering power-down after a read (``make standby-long``, fs, 85 C, extracted core, record in
``records/standby_long.rst``) draws a peak of 57.9 uA from VDD while the clamps pull D down and the decap drains.
D is below 0.005 mV from 1 us after PD rises, and the current settles to 0.0190 nA, at the standby figure of
0.0194 nA.

Sense margin
------------

The margin is the trip point of the sample's own sense inverter less the level of the slowest discharging bitline
at the strobe. It is least at sf (fast nfet, slow pfet, 1.62 V, -40 C). Its spread over 30 fixed-seed mismatch
samples (``make datasheet-runs``, extracted core) is:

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
     - 624
     - 10.6
     - 592
     - 604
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
     - 201.6 / 201.6
     - 202.6 / 202.4
     - 201.2 / 201.2
     - 202.1 / 201.9
     - 201.3 / 201.4
   * - rail settling (ns)
     - 59.3 / 71.8
     - 88.8 / 97.1
     - 43.9 / 56.4
     - 87.6 / 91.9
     - 46.3 / 60.7
   * - inrush peak (mA)
     - 0.52 / 0.49
     - 0.29 / 0.32
     - 0.80 / 0.69
     - 0.27 / 0.32
     - 0.79 / 0.65
   * - wait margin (ns)
     - 141 / 128
     - 111 / 103
     - 156 / 144
     - 113 / 108
     - 154 / 139

The wait's margin over the rail is least at ss, 85 C, 103 ns of the 200 ns. At the crossings it was 108 ns or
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
the strobe is driven unknown. The model bench sets every parameter from short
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
     - 1.559 / 1.553
     - 0.4
     - 2.09 / 2.02
     - 3.5
     - 2.42 / 2.36
     - 2.5
     - 0.070 / 0.059
   * - ss
     - 2.393 / 2.432
     - 1.6
     - 1.60 / 1.56
     - 2.6
     - 1.84 / 1.82
     - 1.2
     - 0.013 / 0.004
   * - ff
     - 1.171 / 1.149
     - 1.9
     - 2.91 / 2.69
     - 8.0
     - 3.33 / 3.10
     - 7.2
     - 13.1 / 13.0
   * - sf
     - 1.980 / 1.999
     - 0.9
     - 1.57 / 1.53
     - 3.0
     - 1.76 / 1.72
     - 2.1
     - 0.013 / 0.004
   * - fs
     - 1.405 / 1.401
     - 0.3
     - 2.81 / 2.66
     - 5.6
     - 3.31 / 3.16
     - 4.7
     - 5.67 / 5.65

Both sides take the read energy as the energy of the reads less the idle energy of the same run, and give the idle
power apart. The transistor read's window holds the rail's recovery after the reads, because the header refills the
decap for tens of nanoseconds after each read. In margin read the access errors were 0.3% to 2.1%, since the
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

The array, precharge row and replica column are drawn from the kit's nfet_01v8 and pfet_01v8 generators. Each drawn
cell has zero DRC errors in Magic and KLayout and an LVS match in the CI run above.

.. list-table::
   :header-rows: 1

   * - cell
     - size (um)
     - area (um²)
   * - array of any code, 16 x 16 cells with substrate taps
     - 16.35 x 11.85
     - 193.75
   * - precharge row, 16 + 2 pfets and 16 keepers
     - 17.59 x 2.19
     - 38.42
   * - replica column with its dummy row and detector
     - 23.41 x 13.43
     - 314.4
   * - core as placed
     - 24.0 x 15.3
     - 367

The decoder, control, sense and header are not drawn. From the device sizes of their schematics the whole macro is
estimated at about 2,500 um², most of it the 10 pF MOS decap on VDDV (13 nfets of 20 x 5 um, 1,300 um² of gate).
This is an estimate, not a drawn figure.

Corners outside sign-off
------------------------

``make crossings`` ran each block's shortest benches at fs, -40 C, sf, 85 C, ff, 1.62 V, 85 C, ss, 1.98 V and at the
two wire crossings, on the extracted core of commit 93d2c41, before the margin read was added. Every row was met at
every crossing (``crossings.rst``). The extreme codes, every cell programmed and none, read back with 0 errors at ss
and fs on their drawn arrays of the same design (``records/readback_extremes.rst``). Since the margin read, the wake
bench has run again at the crossings (``records/crossings_wake.rst``) and the margin read at the corners that
sign-off leaves out (``records/margin_corners.rst``). Every bar held in both.
