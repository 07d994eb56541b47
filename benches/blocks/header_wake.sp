* humtrim header wake-up, PD release with the gated rail at 0 V
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../spice/humtrim_header.sp
.param vdd=1.8
.temp 27

* supplies
Vheader vdd 0 {vdd}
Vdriver vdrv 0 {vdd}

* PD released at 100 ns through an always-on kit cell
Vpd pd_in 0 pwl(0 {vdd} 100n {vdd} 100.1n 0)
Xpd pd_in 0 0 vdrv vdrv pd sky130_fd_sc_hd__buf_2

Xdut vdd vddv 0 pd d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 humtrim_header

* rest of the gated domain
Cdomain vddv 0 2p

.ic v(vddv)=0

.control
set num_threads=1
save i(vheader) v(vdd) v(vddv) v(pd) v(xdut.header_gate)
tran 0.2n 800n
meas tran supply find v(vdd) at=0
let half = supply / 2
let rail_ready = supply * 0.95
let gate_on = supply * 0.1
meas tran pd_fall when v(pd)=$&half fall=1
meas tran rail_95 when v(vddv)=$&rail_ready rise=1
meas tran rail_50 when v(vddv)=$&half rise=1
meas tran gate_low when v(xdut.header_gate)=$&gate_on fall=1
meas tran peak min i(vheader) from=100n to=800n
meas tran charge integ i(vheader) from=100n to=800n
meas tran rail_end find v(vddv) at=800n
let wake_ns = (rail_95 - pd_fall) * 1e9
let rail_half_ns = (rail_50 - pd_fall) * 1e9
let gate_fall_ns = (gate_low - pd_fall) * 1e9
let inrush_ua = -peak * 1e6
let rail_charge_pf = -charge / rail_end * 1e12
print wake_ns rail_half_ns gate_fall_ns inrush_ua rail_charge_pf
.endc
.end
