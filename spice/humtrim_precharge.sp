* humtrim bitline precharge

.subckt humtrim_precharge PRE_N KEEP_N BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 RBL VDDV

* data bitlines, minimum pfet
* A 25 fF bitline is back within 50 mV of VDDV in under 2 ns at sf, -40 C,
* so nothing larger is needed.
XP0 BL0 PRE_N VDDV VDDV sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP1 BL1 PRE_N VDDV VDDV sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP2 BL2 PRE_N VDDV VDDV sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP3 BL3 PRE_N VDDV VDDV sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP4 BL4 PRE_N VDDV VDDV sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP5 BL5 PRE_N VDDV VDDV sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP6 BL6 PRE_N VDDV VDDV sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP7 BL7 PRE_N VDDV VDDV sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP8 BL8 PRE_N VDDV VDDV sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP9 BL9 PRE_N VDDV VDDV sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP10 BL10 PRE_N VDDV VDDV sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP11 BL11 PRE_N VDDV VDDV sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP12 BL12 PRE_N VDDV VDDV sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP13 BL13 PRE_N VDDV VDDV sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP14 BL14 PRE_N VDDV VDDV sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP15 BL15 PRE_N VDDV VDDV sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* replica bitline, two of the same pfet for twice the load
XPR0 RBL PRE_N VDDV VDDV sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPR1 RBL PRE_N VDDV VDDV sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* margin-read keepers, on while KEEP_N is low
* W stays at the drawn 0.42 and L sets I_k, about 29 uA at tt with the bitline at the trip point (0.17 of the
* cell's current, 0.27 at fs). On the extracted core the margin read then fails a drain resistance of 28 kOhm at
* tt and the normal read still reads 90 kOhm at ff, -40 C, where it tolerates the least, so a 35 kOhm screen has
* its guard band of 2 with room on both sides. At L 0.5 the margin read failed only from 39 kOhm. The replica
* bitline has none.
XK0 BL0 KEEP_N VDDV VDDV sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK1 BL1 KEEP_N VDDV VDDV sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK2 BL2 KEEP_N VDDV VDDV sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK3 BL3 KEEP_N VDDV VDDV sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK4 BL4 KEEP_N VDDV VDDV sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK5 BL5 KEEP_N VDDV VDDV sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK6 BL6 KEEP_N VDDV VDDV sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK7 BL7 KEEP_N VDDV VDDV sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK8 BL8 KEEP_N VDDV VDDV sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK9 BL9 KEEP_N VDDV VDDV sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK10 BL10 KEEP_N VDDV VDDV sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK11 BL11 KEEP_N VDDV VDDV sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK12 BL12 KEEP_N VDDV VDDV sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK13 BL13 KEEP_N VDDV VDDV sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK14 BL14 KEEP_N VDDV VDDV sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK15 BL15 KEEP_N VDDV VDDV sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends humtrim_precharge
