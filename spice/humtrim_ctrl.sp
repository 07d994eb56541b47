* humtrim self-timed read control

* inverters, pfet twice the nfet
.subckt humtrim_ctrl_inv A Y VDDV VSS
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP Y A VDDV VDDV sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends humtrim_ctrl_inv

.subckt humtrim_ctrl_inv2 A Y VDDV VSS
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP Y A VDDV VDDV sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends humtrim_ctrl_inv2

* pass gate, minimum size
.subckt humtrim_ctrl_pass A Y ON OFF VDDV VSS
XN A ON Y VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP A OFF Y VDDV sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends humtrim_ctrl_pass

* address flop
* The address comes from the always-on domain, so it meets a gate first. A pass gate at the
* input would forward-bias the gated-domain junctions through A while VDDV is down.
.subckt humtrim_ctrl_flop D CK CKB T B VDDV VSS
Xinput D d_bar VDDV VSS humtrim_ctrl_inv
Xmaster_in d_bar master CKB CK VDDV VSS humtrim_ctrl_pass
* At the clock edge the master inverter drives the slave and its inverters through the slave's pass gate, so
* both are wide; the address then leads WLEN by at least 0.1 ns at ff, where the read path is quickest.
Xmaster_n master_bar master VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xmaster_p master_bar master VDDV VDDV sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
Xmaster_back master_bar master_hold VDDV VSS humtrim_ctrl_inv
Xmaster_keep master_hold master CK CKB VDDV VSS humtrim_ctrl_pass
Xslave_in_n master_bar CK slave VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xslave_in_p master_bar CKB slave VDDV sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xslave_n q slave VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xslave_p q slave VDDV VDDV sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
Xslave_back q slave_hold VDDV VSS humtrim_ctrl_inv
Xslave_keep slave_hold slave CKB CK VDDV VSS humtrim_ctrl_pass
* outputs to the predecoders, and T one stage behind B, sized so that both settle well ahead of WLEN
Xtrue_n T q VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xtrue_p T q VDDV VDDV sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
Xbar_n B slave VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xbar_p B slave VDDV VDDV sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends humtrim_ctrl_flop

* RD flop, D tied high, cleared by R
* A NAND master and a NOR slave let a clear force both latches the same way.
.subckt humtrim_ctrl_rdflop CK CKB R RB Q VDDV VSS
Xmaster_in VDDV master CKB CK VDDV VSS humtrim_ctrl_pass
Xmaster_pa master_bar master VDDV VDDV sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xmaster_pb master_bar RB VDDV VDDV sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* wide nfets hold master_bar low while the slave discharges into it at the clock edge
Xmaster_na master_bar master master_mid VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
Xmaster_nb master_mid RB VSS VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
Xmaster_back master_bar master_hold VDDV VSS humtrim_ctrl_inv
Xmaster_keep master_hold master CK CKB VDDV VSS humtrim_ctrl_pass
* Q rise is on the CLK to WLEN path, so the slave's pass gate and the series pfets are wide, and the slave's
* pfet sits at Q where its late gate charges only Q.
Xslave_in_n master_bar CK slave VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xslave_in_p master_bar CKB slave VDDV sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xslave_pa Q slave slave_mid VDDV sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
Xslave_pb slave_mid R VDDV VDDV sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
Xslave_na Q slave VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xslave_nb Q R VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xslave_back Q slave_hold VDDV VSS humtrim_ctrl_inv
Xslave_keep slave_hold slave CKB CK VDDV VSS humtrim_ctrl_pass
.ends humtrim_ctrl_rdflop

.subckt humtrim_ctrl_clock CLK CK CKB VDDV VSS
* Each of CK and CKB carries 24 pass-gate inputs (28 in humtrim32) and about 45 fF of drawn wire across both
* rows of the layout.
Xclock_bar_n CKB CLK VSS VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
Xclock_bar_p CKB CLK VDDV VDDV sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
Xclock_n CK CKB VSS VSS sky130_fd_pr__nfet_01v8 w=3.78 l=0.15 ad=1.0962 as=1.0962 pd=8.14 ps=8.14
Xclock_p CK CKB VDDV VDDV sky130_fd_pr__pfet_01v8 w=7.56 l=0.15 ad=2.1924 as=2.1924 pd=15.7 ps=15.7
.ends humtrim_ctrl_clock

.subckt humtrim_ctrl_read CK CKB MR PD RDONE DWL WLEN PRE_N SAE KEEP_N VDDV VSS

* margin-read flop
* MR is taken on the CLK rise like A, so it cannot change while a latch is still open (the keepers would then
* turn off with the strobe up and a weak cell would escape).
Xmargin MR CK CKB margin margin_bar VDDV VSS humtrim_ctrl_flop

* RD clear from RDONE or PD, series pfets doubled
* PD holds RD clear while the rail is still up after power-down, so a late CLK cannot start a read.
* Two long-channel inverters hold RDONE back from the clear, so the word line stays open about 0.1 ns longer and a
* weak 0 gets that much longer to reach the trip point before the latch closes. The strobe takes RDONE directly,
* so neither the strobe nor the access time moves.
Xhold_p1 done_bar RDONE VDDV VDDV sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xhold_n1 done_bar RDONE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xhold_p2 done_late done_bar VDDV VDDV sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xhold_n2 done_late done_bar VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xclear_pa clear_mid done_late VDDV VDDV sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xclear_pb clear_bar PD clear_mid VDDV sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xclear_na clear_bar done_late VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xclear_nb clear_bar PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xclear clear_bar clear VDDV VSS humtrim_ctrl_inv2

Xread CK CKB clear clear_bar rd VDDV VSS humtrim_ctrl_rdflop

* PRE_N = RD or DWL or SAE
* The nfets set the PRE_N rise on the read path. The series pfets only start precharge.
Xprecharge_pa precharge_mid1 rd VDDV VDDV sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xprecharge_pb precharge_mid2 DWL precharge_mid1 VDDV sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xprecharge_pc precharge_bar SAE precharge_mid2 VDDV sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xprecharge_na precharge_bar rd VSS VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
Xprecharge_nb precharge_bar DWL VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xprecharge_nc precharge_bar SAE VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* driver for 17 precharge gates (34 in humtrim32) and their wire; its rise is on the CLK to WLEN path
Xprecharge_n PRE_N precharge_bar VSS VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
Xprecharge_p PRE_N precharge_bar VDDV VDDV sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* WLEN = RD and PRE_N, nfets and driver wide for the decoder's WLEN (about 14 fF drawn) within the row at ss
* PRE_N is taken at the driver output, so the word line cannot open before precharge is off.
Xenable_pa enable_bar rd VDDV VDDV sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xenable_pb enable_bar PRE_N VDDV VDDV sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xenable_na enable_bar PRE_N enable_mid VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
Xenable_nb enable_mid rd VSS VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
Xenable_n WLEN enable_bar VSS VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
Xenable_p WLEN enable_bar VDDV VDDV sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02

* SAE = RDONE and DWL, stack nfets widened
Xstrobe_pa strobe_bar RDONE VDDV VDDV sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xstrobe_pb strobe_bar DWL VDDV VDDV sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xstrobe_na strobe_bar RDONE strobe_mid VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xstrobe_nb strobe_mid DWL VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* driver for 16 latches and 30 fF of wire, about 60 fF
Xstrobe_n SAE strobe_bar VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xstrobe_p SAE strobe_bar VDDV VDDV sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58


* KEEP_N = not (MR and DWL), straight from the gate to the 16 keepers
* The keepers follow the far end of the dummy row, so they hold on until the word line falls. Taken from WLEN,
* they let go about 0.25 ns before the word line, and a weak cell then pulled its bitline through the trip
* point unopposed while the latch was still open, so the screen was set by that race instead of by current.
* Now they stay on until KEEP_N has risen, 0.12 to 0.18 ns after the word line falls at tt, ff and fs and up to
* 0.45 ns at ss and sf, lifting a good 0 by I_k times that delay over the bitline, well short of the trip point.
* DWL sits next to the output for the fast turn-off; pfets for about 60 fF of keeper gates and wire.
Xkeep_pa KEEP_N DWL VDDV VDDV sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xkeep_pb KEEP_N margin VDDV VDDV sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xkeep_na KEEP_N DWL keep_mid VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xkeep_nb keep_mid margin VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
.ends humtrim_ctrl_read

.subckt humtrim_ctrl CLK A0 A1 A2 A3 MR PD RDONE DWL AT0 AT1 AT2 AT3 AB0 AB1 AB2 AB3 WLEN PRE_N SAE KEEP_N VDDV VSS

* one clock pair for every flop, so that the address and RD see the same edge
Xclock CLK ck ckb VDDV VSS humtrim_ctrl_clock

* address flops
Xaddress0 A0 ck ckb AT0 AB0 VDDV VSS humtrim_ctrl_flop
Xaddress1 A1 ck ckb AT1 AB1 VDDV VSS humtrim_ctrl_flop
Xaddress2 A2 ck ckb AT2 AB2 VDDV VSS humtrim_ctrl_flop
Xaddress3 A3 ck ckb AT3 AB3 VDDV VSS humtrim_ctrl_flop

Xread ck ckb MR PD RDONE DWL WLEN PRE_N SAE KEEP_N VDDV VSS humtrim_ctrl_read

.ends humtrim_ctrl
