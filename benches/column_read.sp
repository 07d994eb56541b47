* single-column read around the macro's control and core: stimulus, row chains, strobe line, outputs,
* trip-point probe and the measurements

* normal read, or margin read with MR high (a row sets margin = 1)
.param margin=0

* supplies
* The gated rail starts at VDD and is stepped down by the header's 10% dip budget between the reads,
* so each figure is taken at both ends of the rail's range.
Vbase base 0 {vdd}
Vdip vddv base pwl(0 0 27n 0 32n {-0.1*vdd})
Vdriver vdrv 0 {vdd}

* stimulus through kit buffers, every address bit high (word 15, or 31 of 32)
Vclock clock_in 0 pulse(0 {vdd} 15n 0.2n 0.2n 10n 25n 2)
Vlow low 0 0
Xclock clock_in 0 0 vdrv vdrv clk sky130_fd_sc_hd__buf_2
Xaddress vdrv 0 0 vdrv vdrv address sky130_fd_sc_hd__buf_2
Xpd low 0 0 vdrv vdrv pd sky130_fd_sc_hd__buf_2
Vmargin margin_in 0 {margin*vdd}
Xmargin margin_in 0 0 vdrv vdrv mr sky130_fd_sc_hd__buf_2

* wire between the control and the precharge row, as in the macro tops
Ckeep_n keep_n 0 10f

* decoder, addressed by the control's flops
Xdecoder at0 at1 at2 at3 ab0 ab1 ab2 ab3 wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 dwl vddv 0 humtrim_decoder

* strobe line as in humtrim_sense: input stage, driver, wire, 16 bits
XS1P saen sae vddv vddv sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XS1N saen sae 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS2P saep saen vddv vddv sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XS2N saep saen 0 0 sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Csaep saep 0 30f
Xbit0 bl0 saep d0 vddv 0 humtrim_sense_bit
Xbit1 bl1 saep d1 vddv 0 humtrim_sense_bit
Xstrobe2 saep vddv 0 column_strobe_load
Xstrobe3 saep vddv 0 column_strobe_load
Xstrobe4 saep vddv 0 column_strobe_load
Xstrobe5 saep vddv 0 column_strobe_load
Xstrobe6 saep vddv 0 column_strobe_load
Xstrobe7 saep vddv 0 column_strobe_load
Xstrobe8 saep vddv 0 column_strobe_load
Xstrobe9 saep vddv 0 column_strobe_load
Xstrobe10 saep vddv 0 column_strobe_load
Xstrobe11 saep vddv 0 column_strobe_load
Xstrobe12 saep vddv 0 column_strobe_load
Xstrobe13 saep vddv 0 column_strobe_load
Xstrobe14 saep vddv 0 column_strobe_load
Xstrobe15 saep vddv 0 column_strobe_load

* outputs into the sequencer's input buffers, 5 fF of wire each
Xout0 d0 0 0 vdrv vdrv q0 sky130_fd_sc_hd__buf_2
Xout1 d1 0 0 vdrv vdrv q1 sky130_fd_sc_hd__buf_2
Cout0 d0 0 5f
Cout1 d1 0 5f

* trip-point probe on BL0
* It is 1e15 ohm during the reads, under 2 fA. A second run makes it 1 ohm, and BL0 then follows slow ramps down
* and up at each rail level, so the crossings of the sense inverter's output give its trip point. A DC sweep of
* the same circuit took about five minutes a run, because every point fell back on gmin stepping.
Rprobe bl0 probe 1e15
Vprobe probe 0 pwl(0 {0.85*vdd} 2n {0.85*vdd} 22n {0.25*vdd} 42n {0.85*vdd}
+ 60n {0.765*vdd} 80n {0.225*vdd} 100n {0.765*vdd})

.control
set num_threads=1
save v(clk) v(vddv) v(wl15) v(dwl) v(sae) v(bl0) v(bl1) v(rbl) v(xbit0.sn) v(probe)
tran 0.1n 50n 0 1n

* read 1 on the full rail, read 2 on the rail 10% low
* Each crossing is taken inside its own read, so a missing or early edge fails the run instead of finding the
* other read.
meas tran rail_full find v(vddv) at=12n
meas tran rail_low find v(vddv) at=37n
let half_full = rail_full / 2
let half_low = rail_low / 2
let high_full = 0.8 * rail_full
let high_low = 0.8 * rail_low

meas tran clock_full when v(clk)=$&half_full rise=1 from=15n to=27n
meas tran wl_full when v(wl15)=$&half_full rise=1 from=15n to=27n
meas tran dwl_full when v(dwl)=$&half_full rise=1 from=15n to=27n
meas tran strobe_full when v(sae)=$&half_full rise=1 from=15n to=27n
meas tran bl0_full find v(bl0) at=$&strobe_full
meas tran bl1_wl_full find v(bl1) at=$&wl_full
meas tran bl1_strobe_full find v(bl1) at=$&strobe_full
meas tran bl0_fall_full when v(bl0)=$&high_full fall=1 from=15n to=27n
meas tran rbl_fall_full when v(rbl)=$&high_full fall=1 from=15n to=27n
meas tran close_full when v(sae)=$&half_full fall=1 from=15n to=27n
meas tran bl0_close_full find v(bl0) at=$&close_full

meas tran wl_low when v(wl15)=$&half_low rise=1 from=40n to=50n
meas tran dwl_low when v(dwl)=$&half_low rise=1 from=40n to=50n
meas tran strobe_low when v(sae)=$&half_low rise=1 from=40n to=50n
meas tran bl0_low find v(bl0) at=$&strobe_low
meas tran bl1_wl_low find v(bl1) at=$&wl_low
meas tran bl1_strobe_low find v(bl1) at=$&strobe_low
meas tran bl0_fall_low when v(bl0)=$&high_low fall=1 from=40n to=50n
meas tran rbl_fall_low when v(rbl)=$&high_low fall=1 from=40n to=50n
meas tran close_low when v(sae)=$&half_low fall=1 from=40n to=50n
meas tran bl0_close_low find v(bl0) at=$&close_low

* trip point of BL0's own sense inverter at both rail levels
* The mean of the falling and rising crossings cancels the inverter's delay on the ramp.
* The clock is stopped and the rail steps down between the two pairs of ramps.
set half_full = "$&half_full"
set half_low = "$&half_low"
let step = rail_low - rail_full
set step = "$&step"
alter rprobe = 1
alter @vclock[pulse] = [ 0 0 15n 0.2n 0.2n 10n 25n 2 ]
alter @vdip[pwl] = [ 0 0 48n 0 52n $step ]
tran 0.1n 100n 0 1n
meas tran down_full find v(probe) when v(xbit0.sn)=$half_full rise=1 from=2n to=22n
meas tran up_full find v(probe) when v(xbit0.sn)=$half_full fall=1 from=22n to=42n
meas tran down_low find v(probe) when v(xbit0.sn)=$half_low rise=1 from=60n to=80n
meas tran up_low find v(probe) when v(xbit0.sn)=$half_low fall=1 from=80n to=100n
let trip_full = (down_full + up_full) / 2
let trip_low = (down_low + up_low) / 2
set trip_full = "$&trip_full"
set trip_low = "$&trip_low"
setplot tran1
let trip_full = $trip_full
let trip_low = $trip_low

let margin_full_mv = (trip_full - bl0_full) * 1e3
let margin_low_mv = (trip_low - bl0_low) * 1e3
let margin_mv = margin_full_mv
if margin_low_mv < margin_full_mv
  let margin_mv = margin_low_mv
end

* where the latch closes, SAE falling
* In margin read a keeper still on after the word line falls would lift a good 0 before the latch closes, so
* the level the latch takes is the one that counts there.
let latch_margin_full_mv = (trip_full - bl0_close_full) * 1e3
let latch_margin_low_mv = (trip_low - bl0_close_low) * 1e3
let latch_margin_mv = latch_margin_full_mv
if latch_margin_low_mv < latch_margin_full_mv
  let latch_margin_mv = latch_margin_low_mv
end
let droop_full_mv = (bl1_wl_full - bl1_strobe_full) * 1e3
let droop_low_mv = (bl1_wl_low - bl1_strobe_low) * 1e3
let droop_mv = droop_full_mv
if droop_low_mv > droop_full_mv
  let droop_mv = droop_low_mv
end
let replica_ratio = (rbl_fall_full - dwl_full) / (bl0_fall_full - wl_full)
let trip_full_mv = trip_full * 1e3
let trip_low_mv = trip_low * 1e3
let strobe_ns = (strobe_full - clock_full) * 1e9
rusage everything
print margin_mv droop_mv replica_ratio margin_full_mv margin_low_mv droop_full_mv droop_low_mv trip_full_mv trip_low_mv strobe_ns
print latch_margin_mv latch_margin_full_mv latch_margin_low_mv
.endc
