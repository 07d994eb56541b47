* humtrim header droop, 16 reads back to back at 20 MHz
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../spice/humtrim_header.sp
.param vdd=1.8
.temp 27
.param charge=1.2p

* supplies
Vheader vdd 0 {vdd}
Vdriver vdrv 0 {vdd}

* PD low, header on
Xpd 0 0 0 vdrv vdrv pd sky130_fd_sc_hd__buf_2

Xdut vdd vddv 0 pd d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 humtrim_header

* rest of the gated domain
Cdomain vddv 0 2p

* read load
* Each read, a kit-transistor inverter on VDDV charges a capacitor sized for 1.2 pC at the
* corner's supply in about a nanosecond, then discharges it to ground.
Vread read_in 0 pulse({vdd} 0 100n 0.1n 0.1n 10n 50n)
Xread read_in 0 0 vdrv vdrv read_gate sky130_fd_sc_hd__inv_2
Vread_supply vddv read_supply 0
Xread_p read_out read_bar read_supply vddv sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
Xread_n read_out read_bar 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xread_bar read_gate 0 0 vdrv vdrv read_bar sky130_fd_sc_hd__inv_2
Cpacket read_out 0 {charge/vdd}

.ic v(vddv)={vdd} v(read_out)=0

.control
set num_threads=1
save i(vheader) i(vread_supply) v(vddv) v(vdd) v(read_out)
tran 0.05n 900n
meas tran supply find v(vdd) at=0
meas tran vddv_min min v(vddv) from=100n to=900n
meas tran read_peak max i(vread_supply) from=100n to=900n
meas tran current avg i(vheader) from=100n to=900n
meas tran peak min i(vheader) from=100n to=900n
let vddv_min_mv = vddv_min * 1e3
let droop_pct = (supply - vddv_min) / supply * 100
let charge_pc = -current * 50n * 1e12
let header_peak_ma = -peak * 1e3
let read_peak_ma = read_peak * 1e3
print vddv_min_mv droop_pct charge_pc header_peak_ma read_peak_ma
.endc
.end
