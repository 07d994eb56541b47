* humtrim model bench: transistor read of words 15, 14, 15 at 20 MHz (31, 28, 31 at 32 words), MR from @margin@
.include @header@
.include @netlist@
@top@
.include @root@/benches/rig.sp

* supplies
Vmacro vdd 0 {vdd}
Vdriver vdrv 0 {vdd}

* stimulus through kit buffers
* CLK rises at 300, 350 and 400 ns, with A0 changing 25 ns ahead of each rise. In the 32-word macro A1 changes
* with it, so both the row and the column select change at every read.
Vclock clock_in 0 pulse(0 {vdd} 300n 0.2n 0.2n 24.8n 50n 3)
Vaddress0 a0_in 0 pwl(0 {vdd} 325n {vdd} 325.2n 0 375n 0 375.2n {vdd})
Vpowerdown pd_in 0 0
Xclock clock_in 0 0 vdrv vdrv clk sky130_fd_sc_hd__buf_2
Xa0 a0_in 0 0 vdrv vdrv a0 sky130_fd_sc_hd__buf_2
Xa2 vdrv 0 0 vdrv vdrv a2 sky130_fd_sc_hd__buf_2
Xa3 vdrv 0 0 vdrv vdrv a3 sky130_fd_sc_hd__buf_2
Xmr @margin@ 0 0 vdrv vdrv mr sky130_fd_sc_hd__buf_2
Xpd pd_in 0 0 vdrv vdrv pd sky130_fd_sc_hd__buf_2

.if (words == 32)
Xa1 a0_in 0 0 vdrv vdrv a1 sky130_fd_sc_hd__buf_2
Xa4 vdrv 0 0 vdrv vdrv a4 sky130_fd_sc_hd__buf_2
Xdut vdd 0 pd clk a0 a1 a2 a3 a4 mr d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 humtrim32_alternating
.else
Xa1 vdrv 0 0 vdrv vdrv a1 sky130_fd_sc_hd__buf_2
Xdut vdd 0 pd clk a0 a1 a2 a3 mr d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 humtrim_alternating
.endif
Xload d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdrv 0 rig_outputs

* power-on: the gated rail starts discharged
.ic v(xdut.vddv)=0

* Gear integration, because trapezoidal ringing on the supply currents spoils the charge integrals.
.option method=gear

.control
set num_threads=1
save v(clk) v(vdd) i(vmacro) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12)
+ v(d13) v(d14) v(d15)
tran 0.1n 750n 0 1n

* reads 14 and 15 with the rail's recovery after them, then as long again idle
* The header refills the decap for tens of nanoseconds after a read, so the reads' window runs 200 ns.
meas tran charge_reads integ i(vmacro) from=349n to=549n
meas tran charge_idle integ i(vmacro) from=549n to=749n
meas tran supply avg v(vdd) from=349n to=749n
echo figures
print charge_reads charge_idle supply

set wr_singlescale
set wr_vecnames
wrdata @wave@.txt v(clk) v(vdd) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12) v(d13)
+ v(d14) v(d15)
.endc
.end
