* humtrim32 self-timed read control

* humtrim_ctrl does the read on A1 to A4, and a fifth flop takes A0 for the column mux.
* Its drivers are kept. With the 32-column precharge row on PRE_N (34 gates) and KEEP_N (32 keepers), CLK to WLEN
* is 0.70 ns at ss against 0.76 ns for the 16-word block bench's lumped loads, and SAE still drives only the
* sense stage's own strobe input.
.subckt humtrim32_ctrl CLK A0 A1 A2 A3 A4 MR PD RDONE DWL AT0 AT1 AT2 AT3 AB0 AB1 AB2 AB3 SEL0 SEL1 WLEN PRE_N SAE KEEP_N VDDV VSS

Xread CLK A1 A2 A3 A4 MR PD RDONE DWL AT0 AT1 AT2 AT3 AB0 AB1 AB2 AB3 WLEN PRE_N SAE KEEP_N VDDV VSS humtrim_ctrl

* column flop with its own clock pair, as strong as the read's, so that SEL0 and SEL1 settle with the address
Xclock_bar CLK column_ckb VDDV VSS humtrim_ctrl_inv2
Xclock column_ckb column_ck VDDV VSS humtrim_ctrl_inv2
Xcolumn A0 column_ck column_ckb SEL1 SEL0 VDDV VSS humtrim_ctrl_flop

.ends humtrim32_ctrl
