* humtrim32 replica column alone: dummy word line to RDONE
.include ../../spice/humtrim_decoder.sp
.include ../../spice/humtrim_ctrl.sp
.include ../../spice/humtrim32_ctrl.sp
.include ../../spice/humtrim_sense_inv.sp
.include ../../spice/humtrim32_replica.sp
.include ../../spice/humtrim32_colmux.sp

* supplies
Vrail vddv 0 {vdd}
Vdriver vdrv 0 {vdd}

* dummy row opens at 1 ns through the decoder, WLEN from a kit inverter
Venable enable_in 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
Xenable enable_in 0 0 vdrv vdrv enable sky130_fd_sc_hd__inv_1
Xdecoder 0 0 0 0 vddv vddv vddv vddv enable wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 dwl vddv 0 humtrim_decoder

Xreplica dwl rbl rsb rdone vddv 0 humtrim32_replica

* RBL reaches the detector through the column mux's always-on gate, with every data bitline held precharged
Xmux vddv 0 vddv vddv vddv vddv vddv vddv vddv vddv vddv vddv vddv vddv vddv vddv vddv vddv vddv vddv vddv vddv vddv vddv vddv vddv vddv vddv vddv vddv vddv vddv vddv vddv rbl sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 sb8 sb9 sb10 sb11 sb12 sb13 sb14 sb15 rsb vddv 0 humtrim32_colmux

* RDONE and the far end of DWL into the control, idle between reads
Vlow low 0 0
Xidle low 0 0 vdrv vdrv idle sky130_fd_sc_hd__buf_2
Xctrl idle idle idle idle idle idle idle idle rdone dwl at0 at1 at2 at3 ab0 ab1 ab2 ab3 sel0 sel1 wlen pre_n sae keep_n vddv 0 humtrim32_ctrl

* replica bitline precharged
.ic v(rbl)={vdd} v(rsb)={vdd}

.control
set num_threads=1
save v(vddv) v(dwl) v(rbl) v(rdone)
tran 5p 5n 0 10p
meas tran rail find v(vddv) at=0.5n
let half = rail / 2
meas tran dummy when v(dwl)=$&half rise=1
meas tran done when v(rdone)=$&half rise=1
let rdone_ns = (done - dummy) * 1e9
print rdone_ns
.endc
