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
   * - D[15:0]
     - output
     - The word read, latched and held until the next read's strobe. Bit i of word w in the code file is D[i]
       when A = w.

A cell with its drain contact pulls its bitline low and reads 0, and a cell without one reads 1.

Operation
---------

The macro is used in one way: a release, a fixed wait, sixteen reads and power-down again. The sequencer drives PD
low, waits 8 cycles of its 20 MHz clock (400 ns) for VDDV, then reads words 0 to 15, one a cycle. It changes A on
the falling edge of its clock, so the address is set up 25 ns before CLK rises, and it takes D into the shadow
register on its next rising clock edge, 50 ns after CLK. After word 15 it raises PD again.

Not to scale, one sequence from the release:

::

                   |<------ 400 ns wait, 8 cycles ------->|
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
commit 91a71e7 in a fresh clone (2026-12-25). The margin is the distance from the worst value to the limit. Rows on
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
     - 2.58 ns
     - ss, -40 C
     - 22.4 ns
     - extracted core
     - met
   * - Sense margin at the strobe, slowest discharging bitline to trip point, mean - 3 sigma
     - at least 150 mV
     - 588 mV
     - sf, 30 samples
     - 438 mV
     - extracted core
     - met
   * - Droop of an undischarged bitline with 15 programmed cells, word-line rise to strobe
     - at most 250 mV
     - 172 mV
     - ff
     - 77.5 mV
     - extracted core
     - met
   * - Average supply power, one word per microsecond, alternating patterns
     - at most 6 uW
     - 2.07 uW
     - tt
     - 3.93 uW
     - extracted core
     - met
   * - Whole-macro supply current in power-down, header and clamps included
     - at most 50 nA
     - 0.0198 nA
     - ff
     - 50.0 nA
     - extracted core
     - met
   * - Power-down release to the first correct word, worst temperature
     - at most 1000 ns
     - 403 ns
     - ss, -40 C
     - 597 ns
     - extracted core
     - met
   * - Stretch: access time at the slow corner, core extracted
     - at most 12 ns
     - 2.58 ns
     - ss, -40 C
     - 9.42 ns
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
     - 2.00 pJ
     - tt
     - 0.998 pJ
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
     - 2.66 %
     - ff
     - 12.3 %
     - model against extracted core
     - met
   * - Real-number model against transistors: read energy
     - at most 15 %
     - 7.46 %
     - ff
     - 7.54 %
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
     - slow and fast Liberty
     - 18.5 ns
     - routed sequencer (OpenROAD)
     - met
   * - Sequencer hold slack, slow and fast corners
     - at least 0 ns
     - 0.214 ns
     - slow and fast Liberty
     - 0.214 ns
     - routed sequencer (OpenROAD)
     - met
   * - Lowest VDDV below VDD through 19 reads at 20 MHz, share of VDD
     - at most 10 %
     - 5.59 %
     - ff, 85 C
     - 4.41 %
     - extracted core
     - met
   * - Words read wrong by the sequencer after power-down release
     - at most 0
     - 0
     - every corner, -40 C and 85 C
     - 0
     - extracted core
     - met
   * - Sense margin at the strobe, typical corner, no mismatch
     - at least 150 mV
     - 860 mV
     - tt
     - 710 mV
     - extracted core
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
     - 0.821 ns
     - sf, -40 C
     - 9.18 ns
     - extracted
     - met
   * - Replica column: dummy word line at half VDD at its far end to RDONE at half VDD, extracted
     - at most 3 ns
     - 0.469 ns
     - ss, -40 C
     - 2.53 ns
     - extracted
     - met

The four planted faults were caught in that run. The strobe taken from the word line gave a margin of -221 mV at
tt, the header drawn at the minimum channel length gave 286 nA of power-down current at ff, the code's bit order
mirrored in the layout script failed LVS of the drawn array, and a sequence started on wake's level alone gave 162
failures in the sequencer's bench.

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
     - 1.62
     - 1.59
     - 1.62
   * - ss
     - 2.58
     - 2.50
     - 2.38
   * - ff
     - 1.12
     - 1.18
     - 1.20
   * - sf
     - 2.13
     - 1.96
     - 1.92
   * - fs
     - 1.33
     - 1.42
     - 1.46

The fastest CLK-to-D time of any bit, which the sequencer's hold check uses as D's earliest arrival, is 1.085 ns at
ff, -40 C (read bench in ``make datasheet-runs``, extracted core), and 1.174 ns at ff, 85 C.

Power
-----

A read costs about 2 pJ at tt. At one read a microsecond the average power is 2.07 uW at tt, and at the fast hot
corners the powered leakage of the idle macro dominates, 12.3 of the 15.0 uW at ff and 85 C. That is why the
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
     - 2.00
     - 2.07
     - 0.068
   * - ss
     - 1.55
     - 1.56
     - 0.013
   * - ff
     - 2.71
     - 14.99
     - 12.3
   * - sf
     - 1.51
     - 1.52
     - 0.0117
   * - fs
     - 2.66
     - 8.01
     - 5.34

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
     - 13.5
   * - fs
     - 13.4
     - 13.5
     - 19.4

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
     - 12.0
     - 588
     - 604
     - 150

Wake-up
-------

After PD falls the header's slowed gate brings VDDV and its decap up in tens of nanoseconds, and the sequencer's
fixed wait of 400 ns covers the rail with room at every corner. The waveform below is the wake bench at tt, 27 C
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
     - 401.6 / 401.6
     - 402.5 / 402.4
     - 401.1 / 401.2
     - 402.1 / 401.9
     - 401.3 / 401.4
   * - rail settling (ns)
     - 59.2 / 71.7
     - 88.6 / 97.0
     - 43.8 / 56.3
     - 87.4 / 91.8
     - 46.2 / 60.6
   * - inrush peak (mA)
     - 0.52 / 0.49
     - 0.29 / 0.32
     - 0.80 / 0.69
     - 0.27 / 0.32
     - 0.79 / 0.64
   * - wait margin (ns)
     - 341 / 328
     - 312 / 303
     - 356 / 344
     - 313 / 308
     - 354 / 339

The wait's margin over the rail is least at ss, 85 C, 303 ns of the 400 ns. At the crossings it was 308 ns or
more (``make crossings``, recorded in ``crossings.rst``).

Model
-----

``model/humtrim_model.sv`` is a real-number model of the macro with its ports, for the chip's top-level
simulations. A read takes t_ctrl + t_dec + C_rbl (VDD - V_trip) / I_cell + t_det + t_strobe + t_out and costs
VDD (Q_ctrl + Q_dec + n_zero (C_bl VDD + Q_bit) + Q_rbl + Q_sense + n_toggle Q_out), the powered macro leaks I_on,
power-down draws I_pd, and each release charges C_vddv to VDD. The model bench sets every parameter from short
block benches at the corner under test and compares the model with a transistor read of the same words. Its
figures from the CI run above (model against extracted core):

.. list-table::
   :header-rows: 1

   * - corner
     - access, model / transistors (ns)
     - error (%)
     - read energy, model / transistors (pJ)
     - error (%)
     - idle power, model / transistors (uW)
   * - tt
     - 1.542 / 1.519
     - 1.5
     - 2.05 / 1.98
     - 3.5
     - 0.0686 / 0.0944
   * - ss
     - 2.361 / 2.409
     - 2.0
     - 1.57 / 1.53
     - 3.2
     - 0.0131 / 0.0916
   * - ff
     - 1.157 / 1.127
     - 2.7
     - 2.84 / 2.65
     - 7.5
     - 12.8 / 12.7
   * - sf
     - 1.962 / 1.950
     - 0.6
     - 1.54 / 1.49
     - 3.8
     - 0.013 / 0.108
   * - fs
     - 1.384 / 1.353
     - 2.3
     - 2.75 / 2.61
     - 5.3
     - 5.5 / 5.51

Both sides take the read energy as the energy of the reads less the idle energy of the same run, and give the idle
power apart.

Sequencer
---------

``rtl/humtrim_seq.sv`` runs from the chip's 20 MHz always-on clock. It releases PD when a synchronised wake is high
and no sequence has completed since reset, waits 8 cycles, reads the 16 words into ``shadow`` and raises ``done``,
which stays high, and sets PD again. After ``done`` only a new rising edge of wake starts another sequence, and wake
falling during a sequence sets PD at the next capture edge and leaves ``done`` as it was. The figures below come
from the CI run above. The macro's CLK is the 20 MHz clock gated by an AND whose enable comes from a flop on
the falling edge, so the enable changes only while the clock is low. The flow's timing infers no gating check on
that AND. Read by hand from the fast corner's report, the enable settles about 0.36 ns after the falling edge, half a
cycle before the gate opens, and this is not a checked figure.

.. list-table::
   :header-rows: 1

   * - check
     - figure
     - from
   * - self-checking bench, every code file
     - 0 failures in 18234 checks
     - RTL with the model (Icarus)
   * - reset test
     - 0 unknown outputs
     - RTL (Icarus)
   * - route violations
     - 0
     - routed sequencer (OpenROAD, sky130hd)
   * - setup slack, slow / fast Liberty, 5% derate
     - 18.51 / 19.46 ns
     - routed sequencer
   * - hold slack, slow / fast Liberty, 5% derate
     - 0.693 / 0.214 ns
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
   * - precharge row, 16 + 2 pfets
     - 17.59 x 2.18
     - 38.34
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
two wire crossings, on the extracted core. Every row was met at every crossing (``crossings.rst``). The extreme
codes, every cell programmed and none, read back with 0 errors at ss and fs on their drawn arrays
(``records/readback_extremes.rst``).
