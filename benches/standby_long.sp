* standby long bench without its macro, included by standby_long16.sp and standby_long32.sp
.include rig.sp

* supplies
Vmacro vdd 0 {vdd}
Vdriver vdrv 0 {vdd}

* stimulus through kit buffers
* PD released at 100 ns, words 0 and 1 read at 700 and 750 ns, PD raised at 800 ns as the sequencer does
Vpower power_in 0 pwl(0 {vdd} 100n {vdd} 100.2n 0 800n 0 800.2n {vdd})
Vclock clock_in 0 pwl(0 0 700n 0 700.2n {vdd} 725n {vdd} 725.2n 0 750n 0 750.2n {vdd} 775n {vdd} 775.2n 0)
Vaddress address_in 0 pwl(0 0 725n 0 725.2n {vdd})
Xpd power_in 0 0 vdrv vdrv pd sky130_fd_sc_hd__buf_2
Xclock clock_in 0 0 vdrv vdrv clk sky130_fd_sc_hd__buf_2
Xa0 address_in 0 0 vdrv vdrv a0 sky130_fd_sc_hd__buf_2
Xa1 0 0 0 vdrv vdrv a1 sky130_fd_sc_hd__buf_2
Xa2 0 0 0 vdrv vdrv a2 sky130_fd_sc_hd__buf_2
Xa3 0 0 0 vdrv vdrv a3 sky130_fd_sc_hd__buf_2
Xa4 0 0 0 vdrv vdrv a4 sky130_fd_sc_hd__buf_2
Xmr 0 0 0 vdrv vdrv mr sky130_fd_sc_hd__buf_2

Xload d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdrv 0 rig_outputs

* power-on: the gated rail starts discharged and is charged by the release
.ic v(xdut.vddv)=0

* Gear integration, because with the trapezoidal rule the supply current rings from step to step after the
* entry (12 uA at first, still 0.3 nA after 180 us) and the peak reads 13% high.
.option method=gear

.control
set num_threads=1
save i(vmacro) v(vdd) v(xdut.vddv) v(pd) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12) v(d13) v(d14) v(d15)
tran 0.1n 200u 0 100n

* the powered rail and the word read last
meas tran vddv_read find v(xdut.vddv) at=790n
meas tran d0_read find v(d0) at=790n

* entry, from PD's rise at the macro
let half = v(vdd)[0] / 2
meas tran entry_at when v(pd)=$&half rise=1 from=790n
meas tran entry_low min i(vmacro) from=800n to=200u

* D after a 1 us settling window
meas tran d0_top max v(d0) from=1.8u to=200u
meas tran d1_top max v(d1) from=1.8u to=200u
meas tran d2_top max v(d2) from=1.8u to=200u
meas tran d3_top max v(d3) from=1.8u to=200u
meas tran d4_top max v(d4) from=1.8u to=200u
meas tran d5_top max v(d5) from=1.8u to=200u
meas tran d6_top max v(d6) from=1.8u to=200u
meas tran d7_top max v(d7) from=1.8u to=200u
meas tran d8_top max v(d8) from=1.8u to=200u
meas tran d9_top max v(d9) from=1.8u to=200u
meas tran d10_top max v(d10) from=1.8u to=200u
meas tran d11_top max v(d11) from=1.8u to=200u
meas tran d12_top max v(d12) from=1.8u to=200u
meas tran d13_top max v(d13) from=1.8u to=200u
meas tran d14_top max v(d14) from=1.8u to=200u
meas tran d15_top max v(d15) from=1.8u to=200u

* settled current over the last 20 us, and the rail at the end
meas tran settled avg i(vmacro) from=180u to=200u
meas tran vddv_end find v(xdut.vddv) at=200u

let d_top = d0_top
foreach top d1_top d2_top d3_top d4_top d5_top d6_top d7_top d8_top d9_top d10_top d11_top d12_top d13_top d14_top d15_top
  if $top > d_top
    let d_top = $top
  end
end
let entry_ns = entry_at * 1e9
let vddv_read_mv = vddv_read * 1e3
let d0_read_mv = d0_read * 1e3
let entry_peak_ua = -entry_low * 1e6
let d_high_mv = d_top * 1e3
let settled_na = -settled * 1e9
let vddv_end_mv = vddv_end * 1e3
print vddv_read_mv d0_read_mv entry_ns entry_peak_ua d_high_mv settled_na vddv_end_mv
.endc
