* humtrim model bench: one word of cells against the extracted bitlines, and the sense stage behind them
.include @header@
.include @netlist@
.include @root@/benches/rig.sp

* supplies: precharge with the array, sense stage, clamp load, bench drivers
Vprecharge vprecharge 0 {vdd}
Vsense vsense 0 {vdd}
Vload vload 0 {vdd}
Vdriver vdrv 0 {vdd}

* Reads every 20 ns from 10 ns: word 15, then word 14 three times, the last with no strobe.
* Read 2 toggles every D, read 3 toggles none, and read 4 only discharges the bitlines, so the differences give
* each charge apart. Every window from read 2 on holds the same word, because the outputs' leakage depends on it.
* In the 32-word macro the reads are of word 31 (row 15, odd columns) and then word 28 (row 14, even columns).
Vprecharge_in pre_in 0 pulse(0 {vdd} 9.7n 0.1n 0.1n 3.2n 20n 4)
Vstrobe sae_in 0 pulse(0 {vdd} 11.5n 0.1n 0.1n 1.1n 20n 3)
Xprecharge_n pre_in 0 0 vdrv vdrv pre_n sky130_fd_sc_hd__buf_2
Xstrobe sae_in 0 0 vdrv vdrv sae sky130_fd_sc_hd__buf_2

* the decoder on the bench supply, rows 15 and then 14
* WLEN leads the old word pulses by 0.3 ns, the decoder's extra gates ahead of the word-line driver, so each word
* line still rises about 10 ns into its read.
Vaddress0 address0_in 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
Venable enable_in 0 pulse(0 {vdd} 9.7n 0.1n 0.1n 2.4n 20n 4)
Xaddress0 address0_in 0 0 vdrv vdrv at0 sky130_fd_sc_hd__buf_2
Xaddress0_bar address0_in 0 0 vdrv vdrv ab0 sky130_fd_sc_hd__inv_1
Xenable enable_in 0 0 vdrv vdrv wlen sky130_fd_sc_hd__buf_2
Xdecoder at0 vdrv vdrv vdrv ab0 0 0 0 wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 dwl vdrv 0 humtrim_decoder

* The 32-word array's bitlines are CL0 to CL31, and BL0 to BL15 are the mux's outputs, the sense inputs.
* The mux's pfet wells sit on the precharge supply, with the array's cells.
.if (words == 32)
Vselect sel_in 0 pwl(0 0 20n 0 20.1n {vdd})
Xselect0 sel_in 0 0 vdrv vdrv sel0 sky130_fd_sc_hd__buf_2
Xselect1 sel_in 0 0 vdrv vdrv sel1 sky130_fd_sc_hd__inv_1
Xarray wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ cl0 cl1 cl2 cl3 cl4 cl5 cl6 cl7 cl8 cl9 cl10 cl11 cl12 cl13 cl14 cl15
+ cl16 cl17 cl18 cl19 cl20 cl21 cl22 cl23 cl24 cl25 cl26 cl27 cl28 cl29 cl30 cl31 0 humtrim32_array_alternating
Xprecharge pre_n vprecharge cl0 cl1 cl2 cl3 cl4 cl5 cl6 cl7 cl8 cl9 cl10 cl11 cl12 cl13 cl14 cl15
+ cl16 cl17 cl18 cl19 cl20 cl21 cl22 cl23 cl24 cl25 cl26 cl27 cl28 cl29 cl30 cl31 vprecharge vprecharge
+ humtrim32_precharge
Xmux sel0 sel1 cl0 cl1 cl2 cl3 cl4 cl5 cl6 cl7 cl8 cl9 cl10 cl11 cl12 cl13 cl14 cl15
+ cl16 cl17 cl18 cl19 cl20 cl21 cl22 cl23 cl24 cl25 cl26 cl27 cl28 cl29 cl30 cl31 vprecharge
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 mux_replica vprecharge 0 humtrim32_colmux
.else
Xarray wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 0 humtrim_array_alternating
Xprecharge pre_n vprecharge bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 vprecharge vprecharge
+ humtrim_precharge
.endif
Xsense bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ sae d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 vsense 0 humtrim_sense

* output loads: the sequencer's input buffers and wire, and the header's clamps
Xload d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdrv 0 rig_outputs
Xclamps vload clamp_rail 0 0 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 humtrim_header

* Gear integration, because trapezoidal ringing on the supply currents spoils the charge integrals.
.option method=gear

.control
set num_threads=1
save i(vprecharge) i(vsense) v(vsense) v(sae) v(wl14) v(bl0) v(bl1) v(bl2) v(bl3) v(bl4) v(bl5) v(bl6) v(bl7)
+ v(bl8) v(bl9) v(bl10) v(bl11) v(bl12) v(bl13) v(bl14) v(bl15) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)
+ v(d8) v(d9) v(d10) v(d11) v(d12) v(d13) v(d14) v(d15) @columns@
tran 5p 110n 0 50p
meas tran supply avg v(vsense) from=0 to=110n

* charge of each read, and of an idle window as long
meas tran precharge_read integ i(vprecharge) from=49n to=69n
meas tran precharge_idle integ i(vprecharge) from=89n to=109n
meas tran sense_toggled integ i(vsense) from=29n to=49n
meas tran sense_held integ i(vsense) from=49n to=69n
meas tran sense_unstrobed integ i(vsense) from=69n to=89n
meas tran sense_idle integ i(vsense) from=89n to=109n
echo figures
print supply precharge_read precharge_idle sense_toggled sense_held sense_unstrobed sense_idle

set wr_singlescale
set wr_vecnames
wrdata bitline.txt v(sae) v(wl14) v(bl0) v(bl1) v(bl2) v(bl3) v(bl4) v(bl5) v(bl6) v(bl7) v(bl8) v(bl9) v(bl10)
+ v(bl11) v(bl12) v(bl13) v(bl14) v(bl15) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11)
+ v(d12) v(d13) v(d14) v(d15) @columns@
.endc
.end
