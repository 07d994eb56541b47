* standby bench without its macro, included by standby16.sp and standby32.sp
.include rig.sp

* supplies
Vmacro vdd 0 {vdd}
Vdriver vdrv 0 {vdd}

* stimulus through kit buffers
* PD held high; CLK and A low for 10 us, then high for 10 us
Vinputs inputs_in 0 pwl(0 0 10u 0 10.001u {vdd})
Xclock inputs_in 0 0 vdrv vdrv clk sky130_fd_sc_hd__buf_2
Xa0 inputs_in 0 0 vdrv vdrv a0 sky130_fd_sc_hd__buf_2
Xa1 inputs_in 0 0 vdrv vdrv a1 sky130_fd_sc_hd__buf_2
Xa2 inputs_in 0 0 vdrv vdrv a2 sky130_fd_sc_hd__buf_2
Xa3 inputs_in 0 0 vdrv vdrv a3 sky130_fd_sc_hd__buf_2
Xa4 inputs_in 0 0 vdrv vdrv a4 sky130_fd_sc_hd__buf_2
Xmr inputs_in 0 0 vdrv vdrv mr sky130_fd_sc_hd__buf_2
Xpd vdrv 0 0 vdrv vdrv pd sky130_fd_sc_hd__buf_2

Xload d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdrv 0 rig_outputs

* After a long power-down the gated rail has leaked to 0 V, the worst case for the header.
.ic v(xdut.vddv)=0

.control
set num_threads=1
save i(vmacro) v(xdut.vddv) v(d0)
tran 10n 20u
meas tran current_low avg i(vmacro) from=8u to=10u
meas tran current_high avg i(vmacro) from=18u to=20u
meas tran vddv_low find v(xdut.vddv) at=10u
meas tran vddv_high find v(xdut.vddv) at=20u
meas tran d0_high find v(d0) at=20u
let ipd_low_na = -current_low * 1e9
let ipd_high_na = -current_high * 1e9
let ipd_na = ipd_low_na
if ipd_high_na > ipd_low_na
  let ipd_na = ipd_high_na
end
let vddv_sample_mv = vddv_high * 1e3
let vddv_low_mv = vddv_low * 1e3
let d0_mv = d0_high * 1e3
print ipd_na ipd_low_na ipd_high_na vddv_low_mv vddv_sample_mv d0_mv
.endc
