* humtrim model bench: decoder, WLEN to the dummy word line, charge of a read
.include @header@
.include @netlist@

* supplies: decoder, its loads, bench drivers
Vblock vblock 0 {vdd}
Vload vload 0 {vdd}
Vdriver vdrv 0 {vdd}

* Reads 15, 14, 15 at 10, 30 and 50 ns. The address settles 0.5 ns ahead of WLEN, which is high
* for 1.5 ns, and precharge is off from 0.3 ns before WLEN until 3 ns after.
Vtrue0 at0_in 0 pwl(0 {vdd} 19.5n {vdd} 19.7n 0 39.5n 0 39.7n {vdd})
Vbar0 ab0_in 0 pwl(0 0 19.5n 0 19.7n {vdd} 39.5n {vdd} 39.7n 0)
Venable wlen_in 0 pulse(0 {vdd} 10n 0.1n 0.1n 1.5n 20n 3)
Vprecharge pre_in 0 pulse(0 {vdd} 9.7n 0.1n 0.1n 4.5n 20n 3)
Xat0 at0_in 0 0 vdrv vdrv at0 sky130_fd_sc_hd__buf_2
Xab0 ab0_in 0 0 vdrv vdrv ab0 sky130_fd_sc_hd__buf_2
Xat1 vdrv 0 0 vdrv vdrv at1 sky130_fd_sc_hd__buf_2
Xab1 0 0 0 vdrv vdrv ab1 sky130_fd_sc_hd__buf_2
Xat2 vdrv 0 0 vdrv vdrv at2 sky130_fd_sc_hd__buf_2
Xab2 0 0 0 vdrv vdrv ab2 sky130_fd_sc_hd__buf_2
Xat3 vdrv 0 0 vdrv vdrv at3 sky130_fd_sc_hd__buf_2
Xab3 0 0 0 vdrv vdrv ab3 sky130_fd_sc_hd__buf_2
Xenable wlen_in 0 0 vdrv vdrv wlen sky130_fd_sc_hd__buf_2
Xprecharge_n pre_in 0 0 vdrv vdrv pre_n sky130_fd_sc_hd__buf_2

Xdut at0 at1 at2 at3 ab0 ab1 ab2 ab3 wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ dwl vblock 0 humtrim_decoder

* loads: the array on the word lines, the replica and the control on DWL
.if (words == 32)
Xarray wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ bl16 bl17 bl18 bl19 bl20 bl21 bl22 bl23 bl24 bl25 bl26 bl27 bl28 bl29 bl30 bl31 0 humtrim32_array_alternating
Xprecharge pre_n vload bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ bl16 bl17 bl18 bl19 bl20 bl21 bl22 bl23 bl24 bl25 bl26 bl27 bl28 bl29 bl30 bl31 rbl vload humtrim32_precharge
Xmux vload 0 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ bl16 bl17 bl18 bl19 bl20 bl21 bl22 bl23 bl24 bl25 bl26 bl27 bl28 bl29 bl30 bl31 rbl
+ sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 sb8 sb9 sb10 sb11 sb12 sb13 sb14 sb15 rsb vload 0 humtrim32_colmux
Xreplica dwl rbl rsb rdone vload 0 humtrim32_replica
Xcontrol 0 0 0 0 0 0 0 0 rdone dwl c_at0 c_at1 c_at2 c_at3 c_ab0 c_ab1 c_ab2 c_ab3 c_sel0 c_sel1 c_wlen c_pre_n c_sae
+ c_keep_n vload 0 humtrim32_ctrl
.else
Xarray wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 0 humtrim_array_alternating
Xprecharge pre_n vload bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 rbl vload humtrim_precharge
Xreplica dwl rbl rdone vload 0 humtrim_replica
Xcontrol 0 0 0 0 0 0 0 rdone dwl c_at0 c_at1 c_at2 c_at3 c_ab0 c_ab1 c_ab2 c_ab3 c_wlen c_pre_n c_sae c_keep_n vload 0
+ humtrim_ctrl
.endif

* Gear integration, because trapezoidal ringing on the supply currents spoils the charge integrals.
.option method=gear

.control
set num_threads=1
save i(vblock) v(vblock) v(wlen) v(dwl)
tran 5p 110n 0 50p
meas tran supply avg v(vblock) from=0 to=110n
let half = supply / 2

* read 2
meas tran enable_rise when v(wlen)=$&half rise=1 td=29n
meas tran dummy_rise when v(dwl)=$&half rise=1 td=29n

* reads 2 and 3, then as long again idle
meas tran charge_reads integ i(vblock) from=29n to=69n
meas tran charge_idle integ i(vblock) from=69n to=109n
echo figures
print supply enable_rise dummy_rise charge_reads charge_idle
.endc
.end
