* humtrim header alone: PD release to VDDV within 5% of VDD, loaded with the rest of humtrim32's gated domain
.include ../../spice/humtrim_header.sp

* Rest of the gated domain, humtrim32's, as the charge it takes. humtrim32's wake bench (trim code, ss, 85 C, header
* from its schematic) draws 14.69 pC from VDD between the release and the first clock, and this deck with no load
* draws 13.33 pC at the same corner, so the domain holds 1.35 pC at 1.62 V, or 0.83 pF. With it this deck settled in
* 98.0 ns and drew 0.327 mA at most, against the macro's 98.3 ns and 0.323 mA.
.param domain = 0.83p

* supplies
Vheader vdd 0 {vdd}
Vdriver vdrv 0 {vdd}

* PD released at 20 ns through an always-on kit cell
Vpd pd_in 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
Xpd pd_in 0 0 vdrv vdrv pd sky130_fd_sc_hd__buf_2

Xdut vdd vddv 0 pd d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 humtrim_header
Cdomain vddv 0 {domain}

* a long power-down has leaked the gated rail to 0 V
.ic v(vddv)=0

.control
set num_threads=1
save i(vheader) v(vdd) v(vddv) v(pd)
tran 0.2n 320n 0 1n
meas tran supply find v(vdd) at=0
let half = supply / 2
let ready = supply * 0.95
meas tran release when v(pd)=$&half fall=1
meas tran settled when v(vddv)=$&ready rise=1
meas tran peak min i(vheader) from=20n to=320n
meas tran charge integ i(vheader) from=20n to=320n
meas tran rail_end find v(vddv) at=320n
let rail_settle_ns = (settled - release) * 1e9
let inrush_ma = -peak * 1e3
let rail_charge_pc = -charge * 1e12
let rail_end_v = rail_end
print rail_settle_ns inrush_ma rail_charge_pc rail_end_v
.endc
.end
