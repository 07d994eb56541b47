* humtrim model bench: keeper current into a discharged bitline
.include @header@
.include @netlist@

* supplies: precharge row, bench drivers
Vprecharge vprecharge 0 {vdd}
Vdriver vdrv 0 {vdd}

* Precharge held off, the keepers off for 20 ns and then on, every bitline held low by a kit buffer.
Vkeep keep_in 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
Xkeep keep_in 0 0 vdrv vdrv keep_n sky130_fd_sc_hd__buf_2
Xprecharge vdrv 0 0 vdrv vdrv pre_n sky130_fd_sc_hd__buf_2
Xlow0 0 0 0 vdrv vdrv bl0 sky130_fd_sc_hd__buf_2
Xlow1 0 0 0 vdrv vdrv bl1 sky130_fd_sc_hd__buf_2
Xlow2 0 0 0 vdrv vdrv bl2 sky130_fd_sc_hd__buf_2
Xlow3 0 0 0 vdrv vdrv bl3 sky130_fd_sc_hd__buf_2
Xlow4 0 0 0 vdrv vdrv bl4 sky130_fd_sc_hd__buf_2
Xlow5 0 0 0 vdrv vdrv bl5 sky130_fd_sc_hd__buf_2
Xlow6 0 0 0 vdrv vdrv bl6 sky130_fd_sc_hd__buf_2
Xlow7 0 0 0 vdrv vdrv bl7 sky130_fd_sc_hd__buf_2
Xlow8 0 0 0 vdrv vdrv bl8 sky130_fd_sc_hd__buf_2
Xlow9 0 0 0 vdrv vdrv bl9 sky130_fd_sc_hd__buf_2
Xlow10 0 0 0 vdrv vdrv bl10 sky130_fd_sc_hd__buf_2
Xlow11 0 0 0 vdrv vdrv bl11 sky130_fd_sc_hd__buf_2
Xlow12 0 0 0 vdrv vdrv bl12 sky130_fd_sc_hd__buf_2
Xlow13 0 0 0 vdrv vdrv bl13 sky130_fd_sc_hd__buf_2
Xlow14 0 0 0 vdrv vdrv bl14 sky130_fd_sc_hd__buf_2
Xlow15 0 0 0 vdrv vdrv bl15 sky130_fd_sc_hd__buf_2

.if (words == 32)
Xlow16 0 0 0 vdrv vdrv bl16 sky130_fd_sc_hd__buf_2
Xlow17 0 0 0 vdrv vdrv bl17 sky130_fd_sc_hd__buf_2
Xlow18 0 0 0 vdrv vdrv bl18 sky130_fd_sc_hd__buf_2
Xlow19 0 0 0 vdrv vdrv bl19 sky130_fd_sc_hd__buf_2
Xlow20 0 0 0 vdrv vdrv bl20 sky130_fd_sc_hd__buf_2
Xlow21 0 0 0 vdrv vdrv bl21 sky130_fd_sc_hd__buf_2
Xlow22 0 0 0 vdrv vdrv bl22 sky130_fd_sc_hd__buf_2
Xlow23 0 0 0 vdrv vdrv bl23 sky130_fd_sc_hd__buf_2
Xlow24 0 0 0 vdrv vdrv bl24 sky130_fd_sc_hd__buf_2
Xlow25 0 0 0 vdrv vdrv bl25 sky130_fd_sc_hd__buf_2
Xlow26 0 0 0 vdrv vdrv bl26 sky130_fd_sc_hd__buf_2
Xlow27 0 0 0 vdrv vdrv bl27 sky130_fd_sc_hd__buf_2
Xlow28 0 0 0 vdrv vdrv bl28 sky130_fd_sc_hd__buf_2
Xlow29 0 0 0 vdrv vdrv bl29 sky130_fd_sc_hd__buf_2
Xlow30 0 0 0 vdrv vdrv bl30 sky130_fd_sc_hd__buf_2
Xlow31 0 0 0 vdrv vdrv bl31 sky130_fd_sc_hd__buf_2
Xdut pre_n keep_n bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ bl16 bl17 bl18 bl19 bl20 bl21 bl22 bl23 bl24 bl25 bl26 bl27 bl28 bl29 bl30 bl31 vprecharge vprecharge
+ humtrim32_precharge
.else
Xdut pre_n keep_n bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 vprecharge vprecharge
+ humtrim_precharge
.endif

.control
set num_threads=1
save i(vprecharge) v(vprecharge) v(bl0) v(keep_n)
tran 10p 40n 0 0.1n
meas tran supply avg v(vprecharge) from=0 to=40n
meas tran current_off avg i(vprecharge) from=10n to=20n
meas tran current_on avg i(vprecharge) from=30n to=40n
meas tran bitline_low avg v(bl0) from=30n to=40n
echo figures
print supply current_off current_on bitline_low
.endc
.end
