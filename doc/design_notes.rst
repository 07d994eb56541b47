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
column bench then gives -316 mV at tt (schematic).

Sense trip point stops short of 0.6 VDD
---------------------------------------

A trip point of 0.6 VDD at tt would need a pfet of about 8 um in the sense inverter and about 10 fF on each
bitline. The inverter stops at 1.68/0.15 against a 0.42/0.5 nfet, which puts the trip at 0.535 VDD at tt, 0.47 VDD
at ss and 0.43 VDD at sf, -40 C (DC sweep of ``benches/blocks/sense_trip.sp``, schematic). Because the replica
runs at about twice a data bitline's capacitance, the margin is close to the trip point itself, and the lowest,
626 mV at sf in a plain run of the column bench, is four times the limit.
