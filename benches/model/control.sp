* humtrim model bench: control, CLK to WLEN, RDONE to SAE and to WLEN falling, charge of a read, MR from @margin@
* In the 32-word control A1 takes the 16-word control's A0, and A0 comes from @select@, held for the read's
* charge or toggling with A1 for the column select's charge on top of it.
.include @header@
.include @netlist@

* supplies: control, its loads, bench drivers
Vblock vblock 0 {vdd}
Vload vload 0 {vdd}
Vdriver vdrv 0 {vdd}

* Reads 15, 14, 15 with CLK rising at 10, 30 and 50 ns, A0 changing on the falling edges.
* RDONE and DWL stand in for the replica loop, late enough for WLEN at the slowest corner.
Vclock clock_in 0 pulse(0 {vdd} 10n 0.2n 0.2n 9.8n 20n 3)
Vaddress0 a0_in 0 pwl(0 {vdd} 20n {vdd} 20.2n 0 40n 0 40.2n {vdd})
Vdummy dwl_in 0 pulse(0 {vdd} 11.5n 0.2n 0.2n 3n 20n 3)
Vdone rdone_in 0 pulse(0 {vdd} 12.5n 0.2n 0.2n 4n 20n 3)
Xclock clock_in 0 0 vdrv vdrv clk sky130_fd_sc_hd__buf_2
Xa2 vdrv 0 0 vdrv vdrv a2 sky130_fd_sc_hd__buf_2
Xa3 vdrv 0 0 vdrv vdrv a3 sky130_fd_sc_hd__buf_2
Xpd 0 0 0 vdrv vdrv pd sky130_fd_sc_hd__buf_2
Xmr @margin@ 0 0 vdrv vdrv mr sky130_fd_sc_hd__buf_2
Xdummy dwl_in 0 0 vdrv vdrv dwl sky130_fd_sc_hd__buf_2
Xdone rdone_in 0 0 vdrv vdrv rdone sky130_fd_sc_hd__buf_2

* loads: decoder on AT, AB and WLEN, precharge on PRE_N and KEEP_N, sense stage on SAE, mux on the selects
Xdecoder at0 at1 at2 at3 ab0 ab1 ab2 ab3 wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ dwl_out vload 0 humtrim_decoder
Xsense vload vload vload vload vload vload vload vload vload vload vload vload vload vload vload vload
+ sae d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 vload 0 humtrim_sense
* wires between the control and the precharge row and mux, as in the macro tops
Ckeep_n keep_n 0 10f

.if (words == 32)
Xa0 @select@ 0 0 vdrv vdrv a0 sky130_fd_sc_hd__buf_2
Xa1 a0_in 0 0 vdrv vdrv a1 sky130_fd_sc_hd__buf_2
Xa4 vdrv 0 0 vdrv vdrv a4 sky130_fd_sc_hd__buf_2
Xdut clk a0 a1 a2 a3 a4 mr pd rdone dwl at0 at1 at2 at3 ab0 ab1 ab2 ab3 sel0 sel1 wlen pre_n sae keep_n vblock 0
+ humtrim32_ctrl
Xprecharge pre_n keep_n vload vload vload vload vload vload vload vload vload vload vload vload vload vload vload vload
+ vload vload vload vload vload vload vload vload vload vload vload vload vload vload vload vload vload vload
+ humtrim32_precharge
Xmux sel0 sel1 vload vload vload vload vload vload vload vload vload vload vload vload vload vload vload vload
+ vload vload vload vload vload vload vload vload vload vload vload vload vload vload vload vload vload
+ sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 sb8 sb9 sb10 sb11 sb12 sb13 sb14 sb15 rsb vload 0 humtrim32_colmux
Csel0 sel0 0 8f
Csel1 sel1 0 8f
.else
Xa0 a0_in 0 0 vdrv vdrv a0 sky130_fd_sc_hd__buf_2
Xa1 vdrv 0 0 vdrv vdrv a1 sky130_fd_sc_hd__buf_2
Xdut clk a0 a1 a2 a3 mr pd rdone dwl at0 at1 at2 at3 ab0 ab1 ab2 ab3 wlen pre_n sae keep_n vblock 0 humtrim_ctrl
Xprecharge pre_n keep_n vload vload vload vload vload vload vload vload vload vload vload vload vload vload vload vload
+ vload vload humtrim_precharge
.endif

* Gear integration, because trapezoidal ringing on the supply currents spoils the charge integrals.
.option method=gear

.control
set num_threads=1
save i(vblock) v(vblock) v(clk) v(wlen) v(rdone) v(sae)
tran 5p 110n 0 50p
meas tran supply avg v(vblock) from=0 to=110n
let half = supply / 2

* read 2
meas tran clock_rise when v(clk)=$&half rise=1 td=29n
meas tran enable_rise when v(wlen)=$&half rise=1 td=29n
meas tran done_rise when v(rdone)=$&half rise=1 td=29n
meas tran strobe_rise when v(sae)=$&half rise=1 td=29n
meas tran enable_fall when v(wlen)=$&half fall=1 td=29n

* reads 2 and 3, then as long again idle
meas tran charge_reads integ i(vblock) from=29n to=69n
meas tran charge_idle integ i(vblock) from=69n to=109n
echo figures
print supply clock_rise enable_rise done_rise strobe_rise enable_fall charge_reads charge_idle
.endc
.end
