* read bench without its macro, included by read16.sp and read32.sp
.include rig.sp

* supplies
Vmacro vdd 0 {vdd}
Vdriver vdrv 0 {vdd}

* stimulus through kit buffers
* CLK rises at 250 ns and every 50 ns after; A0 changes 25 ns ahead of each rise, so reads go 15, 14, 15, ...
* (31, 30, 31, ... in the 32-word macro, the two words of the far row)
Vclock clock_in 0 pulse(0 {vdd} 250n 0.2n 0.2n 24.8n 50n 19)
Vaddress0 a0_in 0 pulse({vdd} 0 275n 0.2n 0.2n 49.8n 100n)
Vpowerdown pd_in 0 0
Xclock clock_in 0 0 vdrv vdrv clk sky130_fd_sc_hd__buf_2
Xa0 a0_in 0 0 vdrv vdrv a0 sky130_fd_sc_hd__buf_2
Xa1 vdrv 0 0 vdrv vdrv a1 sky130_fd_sc_hd__buf_2
Xa2 vdrv 0 0 vdrv vdrv a2 sky130_fd_sc_hd__buf_2
Xa3 vdrv 0 0 vdrv vdrv a3 sky130_fd_sc_hd__buf_2
Xa4 vdrv 0 0 vdrv vdrv a4 sky130_fd_sc_hd__buf_2
Xmr 0 0 0 vdrv vdrv mr sky130_fd_sc_hd__buf_2
Xpd pd_in 0 0 vdrv vdrv pd sky130_fd_sc_hd__buf_2

Xload d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdrv 0 rig_outputs

* power-on: the gated rail starts discharged
.ic v(xdut.vddv)=0

.control
set num_threads=1
save v(clk) v(vdd) v(xdut.vddv) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12) v(d13) v(d14) v(d15)
tran 0.1n 1200n 0 1n
set wr_singlescale
set wr_vecnames
let vddv = v(xdut.vddv)
wrdata read.txt v(clk) v(vdd) vddv v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12) v(d13) v(d14) v(d15)
.endc
