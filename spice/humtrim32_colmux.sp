* humtrim32 column mux, one bitline of each pair onto each sense bit

* transmission gate, minimum nfet and pfet
* Behind it sits only the sense inverter's input, so at ss the sense input crosses half rail 83 ps after its
* bitline, against 0.42 ns from there to the strobe. Wider gates (0.84 and 1.26 um) moved the column bench's margin
* by 5 mV at most at tt, ss and sf, and only loaded the bitlines and SEL0 and SEL1 more.
.subckt humtrim32_colmux_gate A Y ON OFF VDDV VSS
XN A ON Y VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP A OFF Y VDDV sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends humtrim32_colmux_gate

.subckt humtrim32_colmux SEL0 SEL1 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BL16 BL17 BL18 BL19 BL20 BL21 BL22 BL23 BL24 BL25 BL26 BL27 BL28 BL29 BL30 BL31 RBL SB0 SB1 SB2 SB3 SB4 SB5 SB6 SB7 SB8 SB9 SB10 SB11 SB12 SB13 SB14 SB15 RSB VDDV VSS

* even columns on SEL0, odd columns on SEL1
Xeven0 BL0 SB0 SEL0 SEL1 VDDV VSS humtrim32_colmux_gate
Xodd0 BL1 SB0 SEL1 SEL0 VDDV VSS humtrim32_colmux_gate
Xeven1 BL2 SB1 SEL0 SEL1 VDDV VSS humtrim32_colmux_gate
Xodd1 BL3 SB1 SEL1 SEL0 VDDV VSS humtrim32_colmux_gate
Xeven2 BL4 SB2 SEL0 SEL1 VDDV VSS humtrim32_colmux_gate
Xodd2 BL5 SB2 SEL1 SEL0 VDDV VSS humtrim32_colmux_gate
Xeven3 BL6 SB3 SEL0 SEL1 VDDV VSS humtrim32_colmux_gate
Xodd3 BL7 SB3 SEL1 SEL0 VDDV VSS humtrim32_colmux_gate
Xeven4 BL8 SB4 SEL0 SEL1 VDDV VSS humtrim32_colmux_gate
Xodd4 BL9 SB4 SEL1 SEL0 VDDV VSS humtrim32_colmux_gate
Xeven5 BL10 SB5 SEL0 SEL1 VDDV VSS humtrim32_colmux_gate
Xodd5 BL11 SB5 SEL1 SEL0 VDDV VSS humtrim32_colmux_gate
Xeven6 BL12 SB6 SEL0 SEL1 VDDV VSS humtrim32_colmux_gate
Xodd6 BL13 SB6 SEL1 SEL0 VDDV VSS humtrim32_colmux_gate
Xeven7 BL14 SB7 SEL0 SEL1 VDDV VSS humtrim32_colmux_gate
Xodd7 BL15 SB7 SEL1 SEL0 VDDV VSS humtrim32_colmux_gate
Xeven8 BL16 SB8 SEL0 SEL1 VDDV VSS humtrim32_colmux_gate
Xodd8 BL17 SB8 SEL1 SEL0 VDDV VSS humtrim32_colmux_gate
Xeven9 BL18 SB9 SEL0 SEL1 VDDV VSS humtrim32_colmux_gate
Xodd9 BL19 SB9 SEL1 SEL0 VDDV VSS humtrim32_colmux_gate
Xeven10 BL20 SB10 SEL0 SEL1 VDDV VSS humtrim32_colmux_gate
Xodd10 BL21 SB10 SEL1 SEL0 VDDV VSS humtrim32_colmux_gate
Xeven11 BL22 SB11 SEL0 SEL1 VDDV VSS humtrim32_colmux_gate
Xodd11 BL23 SB11 SEL1 SEL0 VDDV VSS humtrim32_colmux_gate
Xeven12 BL24 SB12 SEL0 SEL1 VDDV VSS humtrim32_colmux_gate
Xodd12 BL25 SB12 SEL1 SEL0 VDDV VSS humtrim32_colmux_gate
Xeven13 BL26 SB13 SEL0 SEL1 VDDV VSS humtrim32_colmux_gate
Xodd13 BL27 SB13 SEL1 SEL0 VDDV VSS humtrim32_colmux_gate
Xeven14 BL28 SB14 SEL0 SEL1 VDDV VSS humtrim32_colmux_gate
Xodd14 BL29 SB14 SEL1 SEL0 VDDV VSS humtrim32_colmux_gate
Xeven15 BL30 SB15 SEL0 SEL1 VDDV VSS humtrim32_colmux_gate
Xodd15 BL31 SB15 SEL1 SEL0 VDDV VSS humtrim32_colmux_gate

* replica path, always on
* The detector sits behind the same gate as a sense inverter, so RDONE keeps pace with a data bit.
Xreplica RBL RSB VDDV VSS VDDV VSS humtrim32_colmux_gate

* stub from each gate to its sense bit or the detector, the same on every output
CSB0 SB0 VSS 1.5f
CSB1 SB1 VSS 1.5f
CSB2 SB2 VSS 1.5f
CSB3 SB3 VSS 1.5f
CSB4 SB4 VSS 1.5f
CSB5 SB5 VSS 1.5f
CSB6 SB6 VSS 1.5f
CSB7 SB7 VSS 1.5f
CSB8 SB8 VSS 1.5f
CSB9 SB9 VSS 1.5f
CSB10 SB10 VSS 1.5f
CSB11 SB11 VSS 1.5f
CSB12 SB12 VSS 1.5f
CSB13 SB13 VSS 1.5f
CSB14 SB14 VSS 1.5f
CSB15 SB15 VSS 1.5f
CRSB RSB VSS 1.5f
.ends humtrim32_colmux
