* humtrim model bench: replica column, its bitline and detector, charge of a read
* The 32-word replica's detector sees its bitline behind the mux's always-on gate (RSB).
.include @header@
.include @netlist@

* supplies: replica, replica bitline precharge, control load, bench drivers
Vblock vblock 0 {vdd}
Vprecharge vprecharge 0 {vdd}
Vload vload 0 {vdd}
Vdriver vdrv 0 {vdd}

* Two reads at 10 and 30 ns, the dummy row high for 2.3 ns, then 20 ns idle.
Vprecharge_in pre_in 0 pulse(0 {vdd} 9.7n 0.1n 0.1n 3.2n 20n 2)
Xprecharge_n pre_in 0 0 vdrv vdrv pre_n sky130_fd_sc_hd__buf_2

* the dummy row through the decoder on the bench supply, every address bit low
* WLEN leads the old dummy pulse by 0.3 ns, the decoder's extra gates ahead of the dummy-row driver.
Venable enable_in 0 pulse(0 {vdd} 9.7n 0.1n 0.1n 2.3n 20n 2)
Xenable enable_in 0 0 vdrv vdrv wlen sky130_fd_sc_hd__buf_2
Xdecoder 0 0 0 0 vdrv vdrv vdrv vdrv wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 dwl vdrv 0 humtrim_decoder

* RDONE and DWL into the control
.if (words == 32)
Xdut dwl rbl rsb rdone vblock 0 humtrim32_replica
Xprecharge pre_n vprecharge vprecharge vprecharge vprecharge vprecharge vprecharge vprecharge vprecharge vprecharge
+ vprecharge vprecharge vprecharge vprecharge vprecharge vprecharge vprecharge vprecharge
+ vprecharge vprecharge vprecharge vprecharge vprecharge vprecharge vprecharge vprecharge
+ vprecharge vprecharge vprecharge vprecharge vprecharge vprecharge vprecharge vprecharge rbl vprecharge
+ humtrim32_precharge
Xmux vload 0 vload vload vload vload vload vload vload vload vload vload vload vload vload vload vload vload
+ vload vload vload vload vload vload vload vload vload vload vload vload vload vload vload vload rbl
+ sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 sb8 sb9 sb10 sb11 sb12 sb13 sb14 sb15 rsb vload 0 humtrim32_colmux
Xcontrol 0 0 0 0 0 0 0 0 rdone dwl c_at0 c_at1 c_at2 c_at3 c_ab0 c_ab1 c_ab2 c_ab3 c_sel0 c_sel1 c_wlen c_pre_n c_sae
+ c_keep_n vload 0 humtrim32_ctrl
.else
Xdut dwl rbl rdone vblock 0 humtrim_replica
Xprecharge pre_n vprecharge vprecharge vprecharge vprecharge vprecharge vprecharge vprecharge vprecharge vprecharge
+ vprecharge vprecharge vprecharge vprecharge vprecharge vprecharge vprecharge vprecharge rbl vprecharge
+ humtrim_precharge
Xcontrol 0 0 0 0 0 0 0 rdone dwl c_at0 c_at1 c_at2 c_at3 c_ab0 c_ab1 c_ab2 c_ab3 c_wlen c_pre_n c_sae c_keep_n vload 0
+ humtrim_ctrl
.endif

* Gear integration, because trapezoidal ringing on the supply currents spoils the charge integrals.
.option method=gear

.control
set num_threads=1
save i(vblock) i(vprecharge) v(vblock) v(dwl) v(rbl) v(@sense@) v(rdone)
tran 5p 70n 0 50p
meas tran supply avg v(vblock) from=0 to=70n
let half = supply / 2

* read 2
meas tran dummy_rise when v(dwl)=$&half rise=1 td=29n
meas tran bitline_trip when v(rbl)=@vtrip@ fall=1 td=29n
meas tran sense_trip when v(@sense@)=@vtrip@ fall=1 td=29n
meas tran done_rise when v(rdone)=$&half rise=1 td=29n
meas tran bitline_low min v(rbl) from=30n to=33n

* read 2, then as long idle
meas tran replica_read integ i(vblock) from=29n to=49n
meas tran replica_idle integ i(vblock) from=49n to=69n
meas tran precharge_read integ i(vprecharge) from=29n to=49n
meas tran precharge_idle integ i(vprecharge) from=49n to=69n
echo figures
print supply dummy_rise bitline_trip sense_trip done_rise bitline_low replica_read replica_idle precharge_read
+ precharge_idle
.endc
.end
