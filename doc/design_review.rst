Design review
=============

The plan was reviewed before any circuit was drawn, by reading it against the specification, the locked limits and
the kit, and a second review of the plan added three cases (C1 to C3). After the first circuit landed, a review of
that circuit found D1 to D5, and a review of the remaining plan (drawn core, crossings, model, sequencer checks and
datasheet) found P1 to P5, and a lesser note on the flow's hold check became P6. Once the specification was signed
off, a review of the signed-off macro found V1 to V4, and a review of the plan for the margin read, the check word
and the 32-word macro found M1 to M4. A review of the built 32-word macro found W1 to W7. Before the periphery was drawn, a review of the plan for
drawing it and assembling the macro found N1 to N5, and a look at the first drawn blocks found N6 and N7. Each finding
below names the
failing case, how serious it is, the fix taken, and the test or run that covers it. A case covered by a bench is
covered at every corner of the locked limits unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - A replica bitline loaded like one data bitline and pulled down by k cells is k times faster than the slowest
       data bitline, so at ss, -40 C the strobe came about 40 mV before a programmed far column had crossed the trip
       point. The kit's mismatch model also gives about 55 mV of threshold sigma for a 0.42/0.15 nfet_01v8.
     - serious
     - The replica ratio is set by capacitance. One array cell on the dummy row discharges a replica bitline of two
       fully contacted columns (33 drains and twice the wire), and the detector is an exact twin of the sense
       inverter (``humtrim_sense_inv``).
     - column bench: ``sense_margin`` with 30 fixed-seed samples at every corner, ``replica_ratio`` printed
   * - R2
     - A header small enough for the power-down limit cannot hold VDDV within 5% through a read with only the
       rail's own 1 pF.
     - serious
     - About 10 pF of thin-oxide MOS decap on VDDV (13 nfet_01v8 of 20/5) carries each read. The header is sized
       for leakage first with L 0.5, and then made 16 um wide for the 20 MHz readout. The kit's models give tens of
       nA per micron of off current only at L 0.15, and almost none from L 0.25 up, so the width costs nothing in
       power-down.
     - read bench: ``vddv_dip_mv`` and ``vddv_dip_pct`` (own row, at most 10%); standby bench; wake bench
   * - R3
     - Standby measured from a powered rail reads only the PD buffer's leakage and passes any header.
     - serious
     - The standby bench starts from the power-on state with VDDV at 0 V, the worst case, and prints VDDV at the
       sample.
     - standby bench at every corner
   * - R4
     - A transient cannot wait the milliseconds that VDDV takes to leak away, so wake-up measured a few
       microseconds after power-down misses the soft start.
     - serious
     - Wake-up and readback start from the power-on state with VDDV at 0 V.
     - wake bench at both temperatures of every corner; readback bench at every corner
   * - R5
     - The skewed corners were read the wrong way round, so the slowest pfet never ran cold and the leakiest header
       never ran hot.
     - serious
     - sf (fast nfet, slow pfet) runs at 1.62 V, -40 C and fs (slow nfet, fast pfet) at 1.98 V, 85 C.
     - every row at every corner
   * - R6
     - With no DWL input the control could only end precharge on a fixed delay, and at ss, 85 C precharge would fight
       the far cells for about 1.5 ns.
     - minor
     - PRE_N is the OR of RD, the far end of DWL and SAE, so precharge returns only once the dummy row is off and the
       strobe has ended.
     - power bench (``energy_pj``); column bench
   * - R7
     - Taking D half a cycle after the macro's CLK left a 24 ns read to fail readback while passing the access row.
     - minor
     - The address changes on a falling edge, CLK rises on the next rising edge and D is taken one cycle later. The
       bridges are set to 0.1 ns.
     - readback bench at every corner
   * - R8
     - Reading 14 then 15 times each output in one direction only, from an undefined first state.
     - minor
     - The read bench makes 19 reads, alternating words 15 and 14, and times all 32 edges of the last two. A missing
       crossing fails the run.
     - read bench; ``tests/test_access.py``
   * - R9
     - A sequencer keyed to the level of wake reads forever, and wake falling mid-read clamps D during a capture.
     - minor
     - done is sticky, a new sequence after done needs a new rising edge of wake, and wake falling mid-sequence sets
       PD at the next capture edge with done left low.
     - sequencer RTL; its self-checking bench is on the pending list
   * - R10
     - The bitlines swing fully, so an energy budget at partial swing was 0.25 pJ low. A 0.65 VDD trip point cannot
       be reached at ss or sf, -40 C.
     - minor
     - Energy is budgeted at full swing, and the margin is taken against the trip point of each sample's own sense
       inverter at its corner.
     - power bench; column bench
   * - C1
     - With wake held high through a brown-out reset, or already high at reset release, a sequencer that waits for a
       rising edge never reloads the trim.
     - serious
     - A sequence starts whenever wake is high and none has completed since reset. Only after done does a new
       sequence need a new rising edge.
     - sequencer RTL; the case is written into the pending row of the sequencer's bench
   * - C2
     - At 20 MHz the rail dip builds from read to read, so access time and margin taken on a stiff rail hide the
       lowest VDDV of the readout.
     - serious
     - The read bench times the last two of 19 reads made back to back at 20 MHz from the power-on state, and its
       rail dip is held to 10%. The column bench takes every figure at both the full rail and 10% below it.
     - read bench (``vddv_dip_pct``, own row); column bench
   * - C3
     - A wake bench that clocks reads from the release leaves out the sequencer's fixed wait and reads during the
       rail's ramp.
     - serious
     - The wake bench runs the real sequencer, which holds CLK idle for WAKE_CYCLES, and reports the time from the
       release to the first word after which every word read is right. A wrong word after that fails the run.
     - wake bench at both temperatures of every corner
   * - D1
     - CI took 38.4 minutes, most of it the column bench's 150 mismatch runs of the whole read path, and the
       planted fault repeated all 150 because it failed the mismatch row.
     - serious
     - The column bench holds one column: the replica column with its dummy-row chain, one word-line chain with
       the full row's load, the fully contacted bitline and its undischarged neighbour with their precharge and
       sense bits, the control and the whole strobe line. It runs in half the time with the same figures (within
       2 mV of margin at tt and ss). The strobe fault aims at an own row at tt without mismatch
       (``strobe_margin_typical``).
     - CI wall time in the README; ``tests/test_bench_copies.py`` for the strobe-line devices written out
   * - D2
     - wake_ns was 401 to 403 ns at every corner, the sequencer's fixed wait plus one access, so it did not show
       how much of the wait the rail needs.
     - minor
     - The wake bench also prints the rail's settling time, the wait's margin and the inrush peak.
     - wake bench (``rail_settle_ns``, ``wait_margin_ns``, ``inrush_ma``) at both temperatures of every corner;
       ``tests/test_wake.py``
   * - D3
     - When PD rises the clamps fight the still-powered output drivers, and nothing showed the entry's current or
       that the macro settles to the standby figure. The standby figure sits near the simulator's floor.
     - minor
     - ``make standby-long`` runs a read, then 200 us of power-down at fs, 85 C, and records the entry peak, D
       after the entry and the settled current against the standby bench. The floor is explained in the README.
     - ``make standby-long``, recorded in ``doc/records/standby_long.rst``
   * - D4
     - The pending list held a row about the plan's own text, which is neither an unmet figure nor a missing part.
     - minor
     - The row was dropped once the plan's text was corrected.
     - ``signoff/pending``
   * - D5
     - No code had every bitline at its heaviest or none discharging, so the readback never saw the extremes.
     - minor
     - ``codes/all_programmed.hex`` and ``codes/none_programmed.hex``, read back at ss and fs on the drawn core.
     - ``make readback-extremes``, recorded in ``doc/records/readback_extremes.rst``
   * - P1
     - The model's read energy has no term for leakage while powered, about a quarter of a read's energy at ff,
       85 C over a 50 ns cycle.
     - serious
     - The model takes a powered-leakage term, and both sides take read energy as the reads less the idle energy
       of the same run.
     - model bench (``model_energy`` at every corner, with ``model_idle_uw`` and ``spice_idle_uw`` printed
       apart); ``tests/test_model_bench.py``; power at each corner in ``make datasheet-runs``
   * - P2
     - The kit's Magic generator always draws both diffusion contacts, and a guard ring by default, so a 1 cannot
       keep a floating drain by parameters alone and guarded cells do not fit a memory pitch.
     - serious
     - ``layout/humtrim_core.tcl`` generates cells with guard 0 and no contacts, draws substrate taps in the
       array, and for each 1 leaves the drain without its contact and local-interconnect pad.
     - ``signoff/humtrim_core.toml``: drc and lvs of every drawn array; the layout fault
       (``mirrored_bit_order``)
   * - P3
     - Once the drawn cells lose their estimated wires, any run outside sign-off simulates a core with no wire
       capacitance, and the droop (almost all coupling) reads near zero.
     - serious
     - Crossings and recorded readbacks run through ``signoff sim``, and ``make readback`` draws and extracts the
       array of the code it is given.
     - ``make crossings``; ``make readback``; ``make readback-extremes``
   * - P4
     - The res and cap corner names act only on the kit's passive devices and the macro has none, so the wiring
       corner was never simulated.
     - serious
     - ``tools/wires.py`` scales the drawn cells' extracted capacitors by 0.81 and 1.19, and the column and read
       benches run with ss devices on low C and ff devices on high C.
     - ``make crossings`` (``wires_low``, ``wires_high``), recorded in ``doc/crossings.rst``
   * - P5
     - The standby row has no temperature sweep and the power bench runs at tt only, so neither gives the
       datasheet's curves.
     - minor
     - ``make datasheet-runs`` sweeps standby at tt and fs over -40, 27 and 85 C, runs the power bench at every
       corner and the read bench at every corner and all three temperatures, and the datasheet plots only those.
     - ``make datasheet-runs``, recorded in ``doc/records/datasheet_runs.rst``; ``tests/test_datasheet_runs.py``
   * - P6
     - The flow's hold check needs D's earliest arrival to be the macro's fastest CLK-to-D, not the 25 ns limit.
       The plan took that from ff, 85 C, but the read bench on the extracted core gave 1.085 ns at ff, -40 C and
       1.174 ns at ff, 85 C, so cold is faster.
     - minor
     - ``flow/constraint.sdc`` takes 1.085 ns as the minimum input delay of D against the macro's CLK, which is
       also the corner of the kit's fast Liberty (-40 C).
     - flow bench (``sequencer_hold``)
   * - V1
     - wake_ns read 401 to 403 ns at every corner, the sequencer's fixed 400 ns wait, while the rail settles within
       97 ns at worst (ss, 85 C), so the wait was four times what the rail needs.
     - minor
     - WAKE_CYCLES is 4 (200 ns), a factor of two over the slowest settling.
     - wake bench (``wake_time``, ``wake_words``) at both temperatures of every corner; ``make crossings-wake``,
       recorded in ``doc/records/crossings_wake.rst``
   * - V2
     - The macro's CLK came from an AND that OpenSTA does not check as a clock gate, so the enable's timing was
       read by hand.
     - minor
     - The sequencer drives the macro's CLK through the kit's integrated clock gate (sky130_fd_sc_hd__dlclkp_1) and
       a buf_2. The flow times the gate's enable as a clock-gating check, and Icarus and the co-simulation read the
       kit's own Verilog of the cell.
     - flow bench (``sequencer_setup``, ``sequencer_hold``, and the gating check that ``flow/timing.tcl`` requires);
       sequencer bench; readback bench
   * - V3
     - The model bench's transistor read showed about 0.1 uW of idle power at ss and sf against the model's
       0.013 uW.
     - minor
     - The bench's window was wrong, not the model. After the last read the header refills the decap for tens of
       nanoseconds, and that charge fell in the idle window. The reads' window now holds the recovery (design
       notes).
     - model bench (``model_idle_uw``, ``spice_idle_uw``) at every corner
   * - V4
     - The datasheet runs' record named the absolute run folders of the machine that made it.
     - minor
     - Records name run folders relative to the project, and a folder outside it fails the record.
     - ``tests/test_datasheet_runs.py``, ``tests/test_crossings.py``; ``doc/records/datasheet_runs.rst``
   * - M1
     - A keeper held on for the whole margin read keeps pulling after the word line falls while the latch is open,
       so a margin taken at SAE rising reports a level the latch never sees.
     - serious
     - The plan gated the keepers with KEEP_N = NAND(MR, WLEN). Built that way, the keepers let go about 0.25 ns
       before the word line fell, and a weak cell then pulled its bitline through the trip point with the latch
       open, so the screen was set by that race (design notes). KEEP_N = NAND(MR, DWL) instead, and the margin in
       margin read is taken at SAE falling. A second review of this change worked the end-of-read race, normal
       read, mode changes and power-up through at every corner and found no fault (a good 0 is lifted by less than
       0.25 V, and the screen moves by less than 10% from its current-set level).
     - column bench in margin read (``margin_read_margin``, 30 samples at fs and ss); readback in margin read
       (``margin_readback`` at fs and ss); screen bench (``screen_level``); ``make margin-corners``
   * - M2
     - An XOR check word over an even number of words is blind to a stuck bit, a dead sense bit or all zeros, and a
       trim code with a wrong check word would reach the mask.
     - serious
     - The last word of a code that declares it (``// check word: crc16``) is the CRC-16 (0x1021, initial 0xFFFF)
       of the others, and ``tools/romcode.py`` refuses a wrong one. The sequencer clears its CRC at each start and
       raises check_ok with done.
     - ``tests/test_romcode.py``; sequencer bench with a flipped bit, a stuck bit in every word, all zeros and an
       aborted sequence
   * - M3
     - The margin-read rows and a second macro would take CI past its 30-minute aim.
     - serious
     - The margin-read rows run only where they bind (no false fails at fs and ss, the screen at tt and at ff at
       both temperatures), and the other corners are ``make margin-corners``, recorded with failures.
     - the README's CI wall time and CPU minutes
   * - M4
     - MR held only until the strobe could fall while the latch is still open, so a weak cell would discharge with
       the keeper off and be latched as 0.
     - minor
     - MR is taken by a flop of the control on the CLK rise, with A's setup and hold, and the sequencer changes it
       only while PD is high.
     - sequencer bench (mr never changes while pd is low); column bench and screen in margin read
   * - W1
     - The column bench discharged only one neighbour of the bitline that reads 1, but any code can discharge both
       (0x5555 does it on every 1). With both neighbours discharging, the droop at ff was 270 mV for humtrim and
       242 mV for humtrim32 on the extracted core, against 250 mV (``signoff sim`` of the column bench at ff with
       the codes changed). Inside the array the bitlines coupled 0.97 and 0.64 fF to their neighbours against
       1.79 fF to VSS, most of it metal 2 sidewall.
     - serious
     - The column codes now discharge both neighbours of the sensed 1 (word 15 = 0xFFFA, and word 30 = 0xFFF9 at
       32 words). Every bitline has a grounded metal 2 shield half a pitch to each side, in the array, around the
       replica pair and, on VDDV, in the precharge row, at the same pitch. BL1 then couples 0.34 and 0.03 fF to its
       neighbours, and the droop at ff fell to 64 mV and 51 mV. The replica pair gains ground capacitance in the
       same proportion as a data bitline (x1.62 against x1.66), so its ratio holds.
     - column bench (``bitline_droop`` at every corner, both macros); core configurations (DRC, LVS, block
       rows)
   * - W2
     - The column mux's block bench expected word 30 of the column code to read 0 on both bits, so it printed
       ``words_ok = 0`` on a good circuit at ss, -40 C and could not have told a swapped select from a good one.
     - serious (bench)
     - The bench now expects the code's word 30 (bit 0 high, bit 1 low), and its comment names the columns that
       row 15 discharges. It printed ``words_ok = 1`` at ss, -40 C after the fix (run by hand, schematic).
     - ``benches/blocks/colmux_read.sp``, run by hand while designing
   * - W3
     - The column select settles only 0.15 to 0.27 ns before the word line opens (colmux block bench at ss, sf,
       fs and ff, schematic), and the column bench holds A0 high in both of its reads, so no row sees a select
       edge before a read.
     - minor
     - No change. Every read of the sequencer's load changes A0, so the readback at every corner reads all 32
       words each behind a select edge, and a late select would read the other word of the row.
     - readback (``readback_typical``, ``readback``), ``readback_margin`` at fs and ss
   * - W4
     - The control's block bench timed CLK to select on SEL0 falling at half rail, the line one stage nearer the
       column flop's slave, so its figure (0.27 ns at tt) was the early edge.
     - minor
     - It now takes the later of SEL1 rising to 90% and SEL0 falling to 10%, 0.44 ns at tt (run by hand,
       schematic).
     - ``benches/blocks/ctrl32_timing.sp``, run by hand while designing
   * - W5
     - The column bench takes no figure of the 1 behind the mux. With nfet-only data gates (a copy, ss, -40 C,
       schematic) SB1 reached only 1.04 V and the 1 kept 270 mV over the trip point against 763 mV, while
       ``margin_mv`` and ``latch_margin_mv`` did not move.
     - minor
     - No new row. A weak 1 at the sense input is read right with 270 mV to spare in that copy, and the droop row
       holds the undischarged bitline's fall at every corner.
     - column bench (``bitline_droop``)
   * - W6
     - The mux schematic carried no wire from each gate to its sense bit or to the detector.
     - minor
     - 1.5 fF on each of SB0 to SB15 and on RSB, equal on data and replica so the replica keeps its ratio.
     - every humtrim32 macro bench
   * - W7
     - The 32-column word-line bench holds the cells' drains on VSS or open, so the Miller charge of cells on a
       falling bitline is missing.
     - minor
     - No change. The far end reaches 90% of VDD 0.84 ns after WLEN at ss, -40 C against the 2.5 ns allowed
       before the drivers would grow, and the macro benches carry the extracted array with every cell.
     - ``benches/blocks/decoder32_wordline.sp``; read, column and readback benches on the extracted array
   * - N1
     - Once a block is drawn, sign-off simulates it as one flat subcircuit of its extraction, so benches that
       instantiate its inner subcircuits (the decoder's NAND3, predriver, NAND2 and driver, the sense bit) stop
       on an unknown subcircuit or keep schematic copies. The bitline fan-out into the sense row exists only in
       the top, so the column bench would never see it.
     - serious
     - Decoder half built: the column, screen, core and model benches drive their word lines through the whole
       drawn decoder. The sense-row half (the sense bits in the
       column and screen benches, the fan-out and the replica bitline's run) comes with the drawn sense row and
       stands in ``signoff/pending``.
     - column, screen and model benches on the extracted decoder; pending row ``humtrim_sense``
   * - N2
     - The word lines and the dummy row are poly, so the far columns turn off 0.1 to 0.3 ns after the near end
       in humtrim32, and a control that takes DWL at the driver end lets the keepers go while far cells still
       conduct. A C-only extraction shows none of it.
     - serious
     - humtrim32's word lines and dummy row have a metal 3 strap at the near end, the middle and the far end
       (about 150 ps of lag unstrapped at half rail, estimate beside the drawing in ``layout/humtrim_core.tcl``);
       humtrim's lines lag about 40 ps and stay poly. The control, with DWL taken at the dummy row's far end, is
       not drawn yet and stands in ``signoff/pending`` with the assembly.
     - LVS of the strapped arrays; ``wordline_lag_ps`` in the decoder benches; screen rows; pending row
       ``humtrim_top``
   * - N3
     - One energy and one access budget for both macros, where humtrim32 already reads 2.71 pJ against 2.4 pJ.
     - serious
     - Each macro gets its own budgets, judged on the whole macro's extraction at assembly.
     - pending row ``humtrim_top``
   * - N4
     - 2,500 um2 cannot hold the periphery.
     - serious
     - Area budgets of 3,500 um2 (humtrim) and 4,300 um2 (humtrim32). Drawn so far: the header with its decap
       2,105 um2, the decoder 721 um2 and the core 367 um2 (628 um2 in humtrim32), so the control and the sense
       row must fit in the rest once the decap's share comes down at assembly.
     - the cells' areas in the README; pending row ``humtrim_top``
   * - N5
     - Planted faults that patch only schematics stop biting once their blocks are drawn.
     - serious
     - The header fault patches the header's layout script as well as its schematic, with
       ``build = "make layout"``. The strobe, keeper and column select faults lie in the control, which is still
       schematic, so they still patch its schematic alone and are to be re-aimed when it is drawn. A new fault
       crosses two low-predecode address bits in the drawn decoder alone, for LVS to find.
     - ``faults`` in every configuration, CI
   * - N6
     - The control's first drawing met its row (0.798 ns from CLK to WLEN at ss against 0.806 ns), but at sf the
       address lines rose 0.2 ns after WLEN and the column selects 0.43 ns after it, so the selected word line
       opened 0.3 ns late against a dummy row that does not wait for the address. In the CI run of 4c8e8c2 the
       32-word column bench's full-rail margin at sf fell to 239 mV without mismatch and the sense margin to
       -177 mV (mean - 3 sigma); the control's charge a read rose from 0.31 to 1.38 pC and a read cost 4.17 pJ
       against 2.09 pJ.
     - serious
     - The drawing was withdrawn and the control is schematic again. Its redraw must keep every address and
       select line ahead of WLEN at sf as well as ss, share clock pairs and keep its wiring short; the control's
       block bench is to time the address against WLEN at every corner.
     - column bench at sf (sense margin, 30 samples); pending row ``humtrim_ctrl``
   * - N7
     - The control's second drawing kept the address ahead of WLEN (at least 0.11 ns at every corner in its block
       bench, humtrim32's margin at sf 627 mV without mismatch) and met its row at ss (0.788 ns), but its wire
       (about 0.49 pC of charge a read, ck and ckb 45 fF each) and the larger devices that wire forced raised the
       control's charge a read from 0.35 to 1.03 pC, and a humtrim read at tt from 2.27 to 3.43 pJ (humtrim32
       2.92 to 4.14 pJ), over the product's headline of about 3 pJ.
     - serious
     - Not adopted; the control stays schematic. The next drawing follows the decoder's style (shared diffusion,
       local wiring in li and metal 1, a short clock kept away from the input tracks) so that its devices can go
       back to their schematic sizes, and its block bench prints the control's charge a read next to its timing.
     - power bench at tt, run on that drawing (``signoff sim signoff/humtrim.toml power --corner tt``); pending
       row ``humtrim_ctrl``
