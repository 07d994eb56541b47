* humtrim control power-up, RD set or clear, and a rail ramped from 0 V
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../spice/humtrim_ctrl.sp
.param vdd=1.8
.temp 27

* control with its loads and a replica-loop stand-in
.subckt powerup_rig CLK PD VDDV
Xdut CLK 0 0 0 0 0 PD RDONE DWL at0 at1 at2 at3 ab0 ab1 ab2 ab3 WLEN PRE_N SAE KEEP_N VDDV 0 humtrim_ctrl

* WLEN loads, one of them starting the dummy row
Xwlen0 WLEN VDDV VDDV 0 0 VDDV VDDV row_bar sky130_fd_sc_hd__nand3_1
Xwlen1 WLEN VDDV VDDV 0 0 VDDV VDDV wlen_load1 sky130_fd_sc_hd__nand3_1
Xwlen2 WLEN VDDV VDDV 0 0 VDDV VDDV wlen_load2 sky130_fd_sc_hd__nand3_1
Xwlen3 WLEN VDDV VDDV 0 0 VDDV VDDV wlen_load3 sky130_fd_sc_hd__nand3_1
Xwlen4 WLEN VDDV VDDV 0 0 VDDV VDDV wlen_load4 sky130_fd_sc_hd__nand3_1
Xrow0 row_bar 0 0 VDDV VDDV row1 sky130_fd_sc_hd__inv_1
Crow1 row1 0 15f
Xrow1 row1 0 0 VDDV VDDV row2 sky130_fd_sc_hd__inv_1
Crow2 row2 0 15f
Xrow2 row2 0 0 VDDV VDDV DWL sky130_fd_sc_hd__inv_2
Cdwl DWL 0 25f

* replica column
Xcell RBL DWL 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Crbl RBL 0 200f
Xdetector RBL 0 0 VDDV VDDV RDONE sky130_fd_sc_hd__inv_1

* PRE_N and SAE loads
Xprecharge_rbl RBL PRE_N VDDV VDDV sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xprecharge0 VDDV PRE_N VDDV VDDV sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xprecharge1 VDDV PRE_N VDDV VDDV sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xprecharge2 VDDV PRE_N VDDV VDDV sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xprecharge3 VDDV PRE_N VDDV VDDV sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xprecharge4 VDDV PRE_N VDDV VDDV sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xprecharge5 VDDV PRE_N VDDV VDDV sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xprecharge6 VDDV PRE_N VDDV VDDV sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xprecharge7 VDDV PRE_N VDDV VDDV sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xprecharge8 VDDV PRE_N VDDV VDDV sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xprecharge9 VDDV PRE_N VDDV VDDV sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xprecharge10 VDDV PRE_N VDDV VDDV sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xprecharge11 VDDV PRE_N VDDV VDDV sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xprecharge12 VDDV PRE_N VDDV VDDV sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xprecharge13 VDDV PRE_N VDDV VDDV sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xprecharge14 VDDV PRE_N VDDV VDDV sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xprecharge15 VDDV PRE_N VDDV VDDV sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cprecharge PRE_N 0 20f
Xlatch0 SAE 0 0 VDDV VDDV latch0 sky130_fd_sc_hd__inv_1
Xlatch1 SAE 0 0 VDDV VDDV latch1 sky130_fd_sc_hd__inv_1
Xlatch2 SAE 0 0 VDDV VDDV latch2 sky130_fd_sc_hd__inv_1
Xlatch3 SAE 0 0 VDDV VDDV latch3 sky130_fd_sc_hd__inv_1
Xlatch4 SAE 0 0 VDDV VDDV latch4 sky130_fd_sc_hd__inv_1
Xlatch5 SAE 0 0 VDDV VDDV latch5 sky130_fd_sc_hd__inv_1
Xlatch6 SAE 0 0 VDDV VDDV latch6 sky130_fd_sc_hd__inv_1
Xlatch7 SAE 0 0 VDDV VDDV latch7 sky130_fd_sc_hd__inv_1
Xlatch8 SAE 0 0 VDDV VDDV latch8 sky130_fd_sc_hd__inv_1
Xlatch9 SAE 0 0 VDDV VDDV latch9 sky130_fd_sc_hd__inv_1
Xlatch10 SAE 0 0 VDDV VDDV latch10 sky130_fd_sc_hd__inv_1
Xlatch11 SAE 0 0 VDDV VDDV latch11 sky130_fd_sc_hd__inv_1
Xlatch12 SAE 0 0 VDDV VDDV latch12 sky130_fd_sc_hd__inv_1
Xlatch13 SAE 0 0 VDDV VDDV latch13 sky130_fd_sc_hd__inv_1
Xlatch14 SAE 0 0 VDDV VDDV latch14 sky130_fd_sc_hd__inv_1
Xlatch15 SAE 0 0 VDDV VDDV latch15 sky130_fd_sc_hd__inv_1
Cstrobe SAE 0 30f
.ends powerup_rig

* supplies
* The set and clear copies start on a settled rail; the third sees the rail come up from 0 V.
Vrail vddv 0 {vdd}
Vramp vramp 0 pwl(0 0 20n 0 120n {vdd})
Vdriver vdrv 0 {vdd}

* CLK and PD held low by always-on kit cells
Xclock 0 0 0 vdrv vdrv clk sky130_fd_sc_hd__buf_2
Xpd 0 0 0 vdrv vdrv pd sky130_fd_sc_hd__buf_2

Xset clk pd vddv powerup_rig
Xclear clk pd vddv powerup_rig
Xramp clk pd vramp powerup_rig

* gated nodes at 0 V, so the replica bitline starts discharged
.ic v(xset.rbl)=0 v(xclear.rbl)=0
.ic v(xset.xdut.xread.slave)=0 v(xset.xdut.rd)={vdd} v(xset.xdut.xread.master)={vdd} v(xset.xdut.xread.master_bar)=0
.ic v(xclear.xdut.xread.slave)={vdd} v(xclear.xdut.rd)=0

.control
set num_threads=1
save v(vddv) v(vramp) v(xset.xdut.rd) v(xset.wlen) v(xset.pre_n) v(xset.sae) v(xset.rbl)
+ v(xclear.xdut.rd) v(xclear.wlen) v(xclear.pre_n) v(xclear.sae) v(xclear.rbl)
+ v(xramp.xdut.rd) v(xramp.wlen) v(xramp.pre_n) v(xramp.sae) v(xramp.rbl)
tran 0.2n 200n
meas tran supply find v(vddv) at=0
meas tran rd_start find v(xset.xdut.rd) at=0
meas tran set_strobe max v(xset.sae) from=0 to=50n
let low = supply * 0.1
let high = supply * 0.9
let half = supply / 2
meas tran set_rd_fall when v(xset.xdut.rd)=$&half fall=1

let idle_set = 1
let idle_clear = 1
let idle_ramp = 1
meas tran set_rd find v(xset.xdut.rd) at=200n
meas tran set_wlen find v(xset.wlen) at=200n
meas tran set_pre_n find v(xset.pre_n) at=200n
meas tran set_sae find v(xset.sae) at=200n
meas tran set_rbl find v(xset.rbl) at=200n
meas tran clear_rd find v(xclear.xdut.rd) at=200n
meas tran clear_wlen find v(xclear.wlen) at=200n
meas tran clear_pre_n find v(xclear.pre_n) at=200n
meas tran clear_sae find v(xclear.sae) at=200n
meas tran clear_rbl find v(xclear.rbl) at=200n
meas tran ramp_rd find v(xramp.xdut.rd) at=200n
meas tran ramp_wlen find v(xramp.wlen) at=200n
meas tran ramp_pre_n find v(xramp.pre_n) at=200n
meas tran ramp_sae find v(xramp.sae) at=200n
meas tran ramp_rbl find v(xramp.rbl) at=200n
if set_rd > low or set_wlen > low or set_pre_n > low or set_sae > low or set_rbl < high
  let idle_set = 0
end
if clear_rd > low or clear_wlen > low or clear_pre_n > low or clear_sae > low or clear_rbl < high
  let idle_clear = 0
end
if ramp_rd > low or ramp_wlen > low or ramp_pre_n > low or ramp_sae > low or ramp_rbl < high
  let idle_ramp = 0
end

* the set copy must really start with RD set
if rd_start < high
  let idle_set = 0
end
let idle = idle_set * idle_clear * idle_ramp
let rd_start_mv = rd_start * 1e3
let set_strobe_mv = set_strobe * 1e3
let rd_clear_ns = set_rd_fall * 1e9
print idle idle_set idle_clear idle_ramp rd_start_mv rd_clear_ns set_strobe_mv
.endc
.end
