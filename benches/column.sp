* humtrim column bench: sense margin, bitline droop and replica ratio on word 15 of the column code
.include ../spice/humtrim_blocks.sp
.include ../spice/generated/humtrim_array_column.sp
.include rig.sp

* supplies
* The gated rail starts at VDD and is stepped down by the header's 10% dip budget before the second read,
* so each figure is taken at both ends of the rail's range.
Vbase base 0 {vdd}
Vdip vddv base pwl(0 0 35n 0 45n {-0.1*vdd})
Vdriver vdrv 0 {vdd}

* stimulus through kit buffers
Vclock clock_in 0 pulse(0 {vdd} 20n 0.2n 0.2n 10n 40n 2)
Vlow low 0 0
Xclock clock_in 0 0 vdrv vdrv clk sky130_fd_sc_hd__buf_2
Xa0 vdrv 0 0 vdrv vdrv a0 sky130_fd_sc_hd__buf_2
Xa1 vdrv 0 0 vdrv vdrv a1 sky130_fd_sc_hd__buf_2
Xa2 vdrv 0 0 vdrv vdrv a2 sky130_fd_sc_hd__buf_2
Xa3 vdrv 0 0 vdrv vdrv a3 sky130_fd_sc_hd__buf_2
Xpd low 0 0 vdrv vdrv pd sky130_fd_sc_hd__buf_2

* read path of the column code, header left out
Xctrl clk a0 a1 a2 a3 pd rdone dwl at0 at1 at2 at3 ab0 ab1 ab2 ab3 wlen pre_n sae vddv 0 humtrim_ctrl
Xdecoder at0 at1 at2 at3 ab0 ab1 ab2 ab3 wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 dwl vddv 0 humtrim_decoder
Xarray wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 0 humtrim_array_column
Xprecharge pre_n bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 rbl vddv humtrim_precharge
Xreplica dwl rbl rdone vddv 0 humtrim_replica
Xsense bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 sae d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 vddv 0 humtrim_sense
Xload d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdrv 0 rig_outputs

* trip-point probe on BL0
* It is 1e15 ohm during the reads, under 2 fA. A second run makes it 1 ohm, and BL0 then follows slow ramps down
* and up at each rail level, so the crossings of the sense inverter's output give its trip point. A DC sweep of the
* whole read path took ten times as long.
Rprobe bl0 probe 1e15
Vprobe probe 0 pwl(0 {0.85*vdd} 2n {0.85*vdd} 22n {0.25*vdd} 42n {0.85*vdd}
+ 60n {0.765*vdd} 80n {0.225*vdd} 100n {0.765*vdd})

.control
set num_threads=1
save v(clk) v(vddv) v(wl15) v(dwl) v(sae) v(bl0) v(bl1) v(rbl) v(xsense.xbit0.sn) v(probe)
tran 0.1n 80n 0 1n

* read 1 on the full rail, read 2 on the rail 10% low
meas tran rail_full find v(vddv) at=15n
meas tran rail_low find v(vddv) at=55n
let half_full = rail_full / 2
let half_low = rail_low / 2
let high_full = 0.8 * rail_full
let high_low = 0.8 * rail_low

meas tran clock_full when v(clk)=$&half_full rise=1 td=19n
meas tran wl_full when v(wl15)=$&half_full rise=1 td=20n
meas tran dwl_full when v(dwl)=$&half_full rise=1 td=20n
meas tran strobe_full when v(sae)=$&half_full rise=1 td=20n
meas tran bl0_full find v(bl0) at=$&strobe_full
meas tran bl1_wl_full find v(bl1) at=$&wl_full
meas tran bl1_strobe_full find v(bl1) at=$&strobe_full
meas tran bl0_fall_full when v(bl0)=$&high_full fall=1 td=$&wl_full
meas tran rbl_fall_full when v(rbl)=$&high_full fall=1 td=$&dwl_full

meas tran wl_low when v(wl15)=$&half_low rise=1 td=60n
meas tran dwl_low when v(dwl)=$&half_low rise=1 td=60n
meas tran strobe_low when v(sae)=$&half_low rise=1 td=60n
meas tran bl0_low find v(bl0) at=$&strobe_low
meas tran bl1_wl_low find v(bl1) at=$&wl_low
meas tran bl1_strobe_low find v(bl1) at=$&strobe_low
meas tran bl0_fall_low when v(bl0)=$&high_low fall=1 td=$&wl_low
meas tran rbl_fall_low when v(rbl)=$&high_low fall=1 td=$&dwl_low

* trip point of BL0's own sense inverter at both rail levels
* The mean of the falling and rising crossings cancels the inverter's delay on the ramp.
* The clock is stopped and the rail steps down between the two pairs of ramps.
set half_full = "$&half_full"
set half_low = "$&half_low"
let step = rail_low - rail_full
set step = "$&step"
alter rprobe = 1
alter @vclock[pulse] = [ 0 0 20n 0.2n 0.2n 10n 40n 2 ]
alter @vdip[pwl] = [ 0 0 48n 0 52n $step ]
tran 0.1n 100n 0 0.2n
meas tran down_full find v(probe) when v(xsense.xbit0.sn)=$half_full rise=1 td=2n
meas tran up_full find v(probe) when v(xsense.xbit0.sn)=$half_full fall=1 td=22n
meas tran down_low find v(probe) when v(xsense.xbit0.sn)=$half_low rise=1 td=60n
meas tran up_low find v(probe) when v(xsense.xbit0.sn)=$half_low fall=1 td=80n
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
.endc
