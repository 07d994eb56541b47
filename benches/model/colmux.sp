* humtrim model bench: column mux, charge of the sense inputs behind the selected bitlines (32 words only)
.include @header@
.include @netlist@

* supplies: bitline drivers, the mux's wells, sense stage, bench drivers
Vbitline vbitline 0 {vdd}
Vblock vblock 0 {vdd}
Vsense vsense 0 {vdd}
Vdriver vdrv 0 {vdd}

* The even bitlines fall at 10, 30, 50 and 70 ns for 5 ns each, and the odd ones stay high. SEL0 passes the even
* bitlines to the sense inputs for the first two pulses and SEL1 the odd ones for the last two, so the same edges
* are driven with and without the sense inputs behind them.
Veven even_in 0 pulse({vdd} 0 10n 0.2n 0.2n 5n 20n 4)
Vselect sel_in 0 pwl(0 {vdd} 40n {vdd} 40.2n 0)
Xselect0 sel_in 0 0 vdrv vdrv sel0 sky130_fd_sc_hd__buf_2
Xselect1 sel_in 0 0 vdrv vdrv sel1 sky130_fd_sc_hd__inv_1
Xeven0 even_in 0 0 vbitline vbitline bl0 sky130_fd_sc_hd__buf_2
Xeven1 even_in 0 0 vbitline vbitline bl2 sky130_fd_sc_hd__buf_2
Xeven2 even_in 0 0 vbitline vbitline bl4 sky130_fd_sc_hd__buf_2
Xeven3 even_in 0 0 vbitline vbitline bl6 sky130_fd_sc_hd__buf_2
Xeven4 even_in 0 0 vbitline vbitline bl8 sky130_fd_sc_hd__buf_2
Xeven5 even_in 0 0 vbitline vbitline bl10 sky130_fd_sc_hd__buf_2
Xeven6 even_in 0 0 vbitline vbitline bl12 sky130_fd_sc_hd__buf_2
Xeven7 even_in 0 0 vbitline vbitline bl14 sky130_fd_sc_hd__buf_2
Xeven8 even_in 0 0 vbitline vbitline bl16 sky130_fd_sc_hd__buf_2
Xeven9 even_in 0 0 vbitline vbitline bl18 sky130_fd_sc_hd__buf_2
Xeven10 even_in 0 0 vbitline vbitline bl20 sky130_fd_sc_hd__buf_2
Xeven11 even_in 0 0 vbitline vbitline bl22 sky130_fd_sc_hd__buf_2
Xeven12 even_in 0 0 vbitline vbitline bl24 sky130_fd_sc_hd__buf_2
Xeven13 even_in 0 0 vbitline vbitline bl26 sky130_fd_sc_hd__buf_2
Xeven14 even_in 0 0 vbitline vbitline bl28 sky130_fd_sc_hd__buf_2
Xeven15 even_in 0 0 vbitline vbitline bl30 sky130_fd_sc_hd__buf_2
Xodd0 vdrv 0 0 vbitline vbitline bl1 sky130_fd_sc_hd__buf_2
Xodd1 vdrv 0 0 vbitline vbitline bl3 sky130_fd_sc_hd__buf_2
Xodd2 vdrv 0 0 vbitline vbitline bl5 sky130_fd_sc_hd__buf_2
Xodd3 vdrv 0 0 vbitline vbitline bl7 sky130_fd_sc_hd__buf_2
Xodd4 vdrv 0 0 vbitline vbitline bl9 sky130_fd_sc_hd__buf_2
Xodd5 vdrv 0 0 vbitline vbitline bl11 sky130_fd_sc_hd__buf_2
Xodd6 vdrv 0 0 vbitline vbitline bl13 sky130_fd_sc_hd__buf_2
Xodd7 vdrv 0 0 vbitline vbitline bl15 sky130_fd_sc_hd__buf_2
Xodd8 vdrv 0 0 vbitline vbitline bl17 sky130_fd_sc_hd__buf_2
Xodd9 vdrv 0 0 vbitline vbitline bl19 sky130_fd_sc_hd__buf_2
Xodd10 vdrv 0 0 vbitline vbitline bl21 sky130_fd_sc_hd__buf_2
Xodd11 vdrv 0 0 vbitline vbitline bl23 sky130_fd_sc_hd__buf_2
Xodd12 vdrv 0 0 vbitline vbitline bl25 sky130_fd_sc_hd__buf_2
Xodd13 vdrv 0 0 vbitline vbitline bl27 sky130_fd_sc_hd__buf_2
Xodd14 vdrv 0 0 vbitline vbitline bl29 sky130_fd_sc_hd__buf_2
Xodd15 vdrv 0 0 vbitline vbitline bl31 sky130_fd_sc_hd__buf_2

Xdut sel0 sel1 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ bl16 bl17 bl18 bl19 bl20 bl21 bl22 bl23 bl24 bl25 bl26 bl27 bl28 bl29 bl30 bl31 vbitline
+ sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 sb8 sb9 sb10 sb11 sb12 sb13 sb14 sb15 rsb vblock 0 humtrim32_colmux

* load: the sense stage on the mux's outputs, strobe off
Xsense sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 sb8 sb9 sb10 sb11 sb12 sb13 sb14 sb15
+ 0 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 vsense 0 humtrim_sense

* Gear integration, because trapezoidal ringing on the supply currents spoils the charge integrals.
.option method=gear

.control
set num_threads=1
save i(vbitline) v(vbitline) v(bl0) v(sb0) v(sb15)
tran 5p 90n 0 50p
meas tran supply avg v(vbitline) from=0 to=90n

* the second and fourth pulses, each with the select settled for 10 ns before it
meas tran charge_selected integ i(vbitline) from=25n to=39n
meas tran charge_unselected integ i(vbitline) from=65n to=79n
meas tran sense_low min v(sb0) from=30n to=35n
meas tran sense_held min v(sb15) from=70n to=75n
echo figures
print supply charge_selected charge_unselected sense_low sense_held
.endc
.end
