* humtrim32 self-timed read control
.include humtrim_ctrl.sp

* The read is humtrim_ctrl's on A1 to A4, and a fifth address flop takes A0 for the column mux. The column flop
* shares the read's clock pair, so SEL0 and SEL1 settle with the address lines, well ahead of WLEN. The drivers
* are humtrim_ctrl's, now with the 32-column precharge row on PRE_N (34 gates) and KEEP_N (32 keepers).
.subckt humtrim32_ctrl CLK A0 A1 A2 A3 A4 MR PD RDONE DWL AT0 AT1 AT2 AT3 AB0 AB1 AB2 AB3 SEL0 SEL1 WLEN PRE_N SAE KEEP_N VDDV VSS

Xclock CLK ck ckb VDDV VSS humtrim_ctrl_clock

* address flops, and the column flop for the mux
Xaddress0 A1 ck ckb AT0 AB0 VDDV VSS humtrim_ctrl_flop
Xaddress1 A2 ck ckb AT1 AB1 VDDV VSS humtrim_ctrl_flop
Xaddress2 A3 ck ckb AT2 AB2 VDDV VSS humtrim_ctrl_flop
Xaddress3 A4 ck ckb AT3 AB3 VDDV VSS humtrim_ctrl_flop
Xcolumn A0 ck ckb SEL1 SEL0 VDDV VSS humtrim_ctrl_flop

Xread ck ckb MR PD RDONE DWL WLEN PRE_N SAE KEEP_N VDDV VSS humtrim_ctrl_read

.ends humtrim32_ctrl
