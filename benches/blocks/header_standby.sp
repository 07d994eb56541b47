* humtrim header standby current, power-down from the power-on state
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../spice/humtrim_header.sp
.param vdd=1.8
.temp 27

* supplies
Vheader vdd 0 {vdd}
Vdriver vdrv 0 {vdd}

* PD held high by an always-on kit cell
Xpd vdrv 0 0 vdrv vdrv pd sky130_fd_sc_hd__buf_2

Xdut vdd vddv 0 pd d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 humtrim_header

* output loads
Xload0 d0 0 0 vdrv vdrv q0 sky130_fd_sc_hd__inv_1
Xload1 d1 0 0 vdrv vdrv q1 sky130_fd_sc_hd__inv_1
Xload2 d2 0 0 vdrv vdrv q2 sky130_fd_sc_hd__inv_1
Xload3 d3 0 0 vdrv vdrv q3 sky130_fd_sc_hd__inv_1
Xload4 d4 0 0 vdrv vdrv q4 sky130_fd_sc_hd__inv_1
Xload5 d5 0 0 vdrv vdrv q5 sky130_fd_sc_hd__inv_1
Xload6 d6 0 0 vdrv vdrv q6 sky130_fd_sc_hd__inv_1
Xload7 d7 0 0 vdrv vdrv q7 sky130_fd_sc_hd__inv_1
Xload8 d8 0 0 vdrv vdrv q8 sky130_fd_sc_hd__inv_1
Xload9 d9 0 0 vdrv vdrv q9 sky130_fd_sc_hd__inv_1
Xload10 d10 0 0 vdrv vdrv q10 sky130_fd_sc_hd__inv_1
Xload11 d11 0 0 vdrv vdrv q11 sky130_fd_sc_hd__inv_1
Xload12 d12 0 0 vdrv vdrv q12 sky130_fd_sc_hd__inv_1
Xload13 d13 0 0 vdrv vdrv q13 sky130_fd_sc_hd__inv_1
Xload14 d14 0 0 vdrv vdrv q14 sky130_fd_sc_hd__inv_1
Xload15 d15 0 0 vdrv vdrv q15 sky130_fd_sc_hd__inv_1

* rest of the gated domain
Cdomain vddv 0 2p

* The rail takes milliseconds to leak down, so we start it at 0 V, which is also the worst case for the header.
.ic v(vddv)=0

.control
set num_threads=1
save i(vheader) v(vddv) v(d0)
tran 10n 4u
meas tran current avg i(vheader) from=2u to=4u
meas tran vddv_end find v(vddv) at=4u
meas tran d0_end find v(d0) at=4u
let ipd_na = -current * 1e9
let vddv_mv = vddv_end * 1e3
let d0_mv = d0_end * 1e3
print ipd_na vddv_mv d0_mv
.endc
.end
