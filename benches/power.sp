* power bench without its macro, included by power16.sp and power32.sp
.include rig.sp

* supplies
Vmacro vdd 0 {vdd}
Vdriver vdrv 0 {vdd}

* stimulus through kit buffers
* Normal reads at 1 to 6 us, then 2 us idle. MR rises at 8.5 us, and margin reads at 9 to 14 us are followed by
* 2 us idle. A0 changes 500 ns ahead of each read.
Vclock clock_in clock_margin pulse(0 {vdd} 1u 0.2n 0.2n 24.8n 1u 6)
Vclock_margin clock_margin 0 pulse(0 {vdd} 9u 0.2n 0.2n 24.8n 1u 6)
Vmargin mr_in 0 pulse(0 {vdd} 8.5u 0.2n 0.2n 1 2)
Vaddress0 a0_in 0 pulse(0 {vdd} 1.5u 0.2n 0.2n 999.8n 2u)
Vlow low 0 0
Xclock clock_in 0 0 vdrv vdrv clk sky130_fd_sc_hd__buf_2
Xa0 a0_in 0 0 vdrv vdrv a0 sky130_fd_sc_hd__buf_2
Xa1 low 0 0 vdrv vdrv a1 sky130_fd_sc_hd__buf_2
Xa2 low 0 0 vdrv vdrv a2 sky130_fd_sc_hd__buf_2
Xa3 low 0 0 vdrv vdrv a3 sky130_fd_sc_hd__buf_2
Xa4 low 0 0 vdrv vdrv a4 sky130_fd_sc_hd__buf_2
Xmr mr_in 0 0 vdrv vdrv mr sky130_fd_sc_hd__buf_2
Xpd low 0 0 vdrv vdrv pd sky130_fd_sc_hd__buf_2

Xload d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdrv 0 rig_outputs

.ic v(xdut.vddv)=0

.control
set num_threads=1
save i(vmacro) v(vdd)
tran 0.1n 16u 0 2n
* four reads from 1 ns before the second, and one idle microsecond after the last
meas tran charge_reads integ i(vmacro) from=1.999u to=5.999u
meas tran charge_idle integ i(vmacro) from=6.9u to=7.9u
meas tran supply avg v(vdd) from=1.999u to=5.999u
let avg_uw = -charge_reads * supply / 4e-6 * 1e6
let energy_pj = -(charge_reads - 4 * charge_idle) * supply / 4 * 1e12
let idle_nw = -charge_idle * supply / 1e-6 * 1e9
print avg_uw energy_pj idle_nw

* the same windows in margin read
meas tran charge_margin_reads integ i(vmacro) from=9.999u to=13.999u
meas tran charge_margin_idle integ i(vmacro) from=14.9u to=15.9u
let avg_margin_uw = -charge_margin_reads * supply / 4e-6 * 1e6
let energy_margin_pj = -(charge_margin_reads - 4 * charge_margin_idle) * supply / 4 * 1e12
let idle_margin_nw = -charge_margin_idle * supply / 1e-6 * 1e9
print avg_margin_uw energy_margin_pj idle_margin_nw
.endc
