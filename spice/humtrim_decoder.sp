* humtrim row decoder and dummy-row driver

* gates
* A is the input nearest the output, for the late-arriving signal.
.subckt humtrim_decoder_nand3 A B C Y VDDV VSS
* 3-stack nfets at 1.26 to match the 0.84 pfets
XPA Y A VDDV VDDV sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPB Y B VDDV VDDV sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPC Y C VDDV VDDV sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNA Y A N1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNB N1 B N2 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNC N2 C VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
.ends humtrim_decoder_nand3

.subckt humtrim_decoder_nand2 A B Y VDDV VSS
* one driver or predriver input; nfets at 1.26 for the falling output, which opens the word line
XPA Y A VDDV VDDV sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPB Y B VDDV VDDV sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNA Y A N1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNB N1 B VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
.ends humtrim_decoder_nand2

.subckt humtrim_decoder_predriver A Y VDDV VSS
* four NAND2 inputs and about 8 fF of drawn predecode wire, which made 1.68/0.84 too slow
XP Y A VDDV VDDV sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
.ends humtrim_decoder_predriver

.subckt humtrim_decoder_driver A Y VDDV VSS
* 16 cell gates and 8 fF of wire, well inside 2.5 ns at ss
XP Y A VDDV VDDV sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
.ends humtrim_decoder_driver

.subckt humtrim_decoder AT0 AT1 AT2 AT3 AB0 AB1 AB2 AB3 WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 DWL VDDV VSS

* low pair, gated by WLEN
Xlow0 WLEN AB1 AB0 LOWN0 VDDV VSS humtrim_decoder_nand3
Xlow1 WLEN AB1 AT0 LOWN1 VDDV VSS humtrim_decoder_nand3
Xlow2 WLEN AT1 AB0 LOWN2 VDDV VSS humtrim_decoder_nand3
Xlow3 WLEN AT1 AT0 LOWN3 VDDV VSS humtrim_decoder_nand3
Xlowdrv0 LOWN0 LOW0 VDDV VSS humtrim_decoder_predriver
Xlowdrv1 LOWN1 LOW1 VDDV VSS humtrim_decoder_predriver
Xlowdrv2 LOWN2 LOW2 VDDV VSS humtrim_decoder_predriver
Xlowdrv3 LOWN3 LOW3 VDDV VSS humtrim_decoder_predriver

* high pair
Xhigh0 AB3 AB2 HIGHN0 VDDV VSS humtrim_decoder_nand2
Xhigh1 AB3 AT2 HIGHN1 VDDV VSS humtrim_decoder_nand2
Xhigh2 AT3 AB2 HIGHN2 VDDV VSS humtrim_decoder_nand2
Xhigh3 AT3 AT2 HIGHN3 VDDV VSS humtrim_decoder_nand2
Xhighdrv0 HIGHN0 HIGH0 VDDV VSS humtrim_decoder_predriver
Xhighdrv1 HIGHN1 HIGH1 VDDV VSS humtrim_decoder_predriver
Xhighdrv2 HIGHN2 HIGH2 VDDV VSS humtrim_decoder_predriver
Xhighdrv3 HIGHN3 HIGH3 VDDV VSS humtrim_decoder_predriver

* row gates and drivers, WL<4*high+low>
Xrow0 LOW0 HIGH0 ROWN0 VDDV VSS humtrim_decoder_nand2
Xrow1 LOW1 HIGH0 ROWN1 VDDV VSS humtrim_decoder_nand2
Xrow2 LOW2 HIGH0 ROWN2 VDDV VSS humtrim_decoder_nand2
Xrow3 LOW3 HIGH0 ROWN3 VDDV VSS humtrim_decoder_nand2
Xrow4 LOW0 HIGH1 ROWN4 VDDV VSS humtrim_decoder_nand2
Xrow5 LOW1 HIGH1 ROWN5 VDDV VSS humtrim_decoder_nand2
Xrow6 LOW2 HIGH1 ROWN6 VDDV VSS humtrim_decoder_nand2
Xrow7 LOW3 HIGH1 ROWN7 VDDV VSS humtrim_decoder_nand2
Xrow8 LOW0 HIGH2 ROWN8 VDDV VSS humtrim_decoder_nand2
Xrow9 LOW1 HIGH2 ROWN9 VDDV VSS humtrim_decoder_nand2
Xrow10 LOW2 HIGH2 ROWN10 VDDV VSS humtrim_decoder_nand2
Xrow11 LOW3 HIGH2 ROWN11 VDDV VSS humtrim_decoder_nand2
Xrow12 LOW0 HIGH3 ROWN12 VDDV VSS humtrim_decoder_nand2
Xrow13 LOW1 HIGH3 ROWN13 VDDV VSS humtrim_decoder_nand2
Xrow14 LOW2 HIGH3 ROWN14 VDDV VSS humtrim_decoder_nand2
Xrow15 LOW3 HIGH3 ROWN15 VDDV VSS humtrim_decoder_nand2
Xdrv0 ROWN0 WL0 VDDV VSS humtrim_decoder_driver
Xdrv1 ROWN1 WL1 VDDV VSS humtrim_decoder_driver
Xdrv2 ROWN2 WL2 VDDV VSS humtrim_decoder_driver
Xdrv3 ROWN3 WL3 VDDV VSS humtrim_decoder_driver
Xdrv4 ROWN4 WL4 VDDV VSS humtrim_decoder_driver
Xdrv5 ROWN5 WL5 VDDV VSS humtrim_decoder_driver
Xdrv6 ROWN6 WL6 VDDV VSS humtrim_decoder_driver
Xdrv7 ROWN7 WL7 VDDV VSS humtrim_decoder_driver
Xdrv8 ROWN8 WL8 VDDV VSS humtrim_decoder_driver
Xdrv9 ROWN9 WL9 VDDV VSS humtrim_decoder_driver
Xdrv10 ROWN10 WL10 VDDV VSS humtrim_decoder_driver
Xdrv11 ROWN11 WL11 VDDV VSS humtrim_decoder_driver
Xdrv12 ROWN12 WL12 VDDV VSS humtrim_decoder_driver
Xdrv13 ROWN13 WL13 VDDV VSS humtrim_decoder_driver
Xdrv14 ROWN14 WL14 VDDV VSS humtrim_decoder_driver
Xdrv15 ROWN15 WL15 VDDV VSS humtrim_decoder_driver

* dummy row, same gates as a selected row
Xdummy WLEN VDDV VDDV DUMMYN VDDV VSS humtrim_decoder_nand3
Xdummydrv DUMMYN DUMMY VDDV VSS humtrim_decoder_predriver
Xdummyrow DUMMY VDDV DWLN VDDV VSS humtrim_decoder_nand2
Xdwldrv DWLN DWL VDDV VSS humtrim_decoder_driver

* load matching on the dummy predecode line
* Three NAND2 inputs with the other input grounded give DUMMY the same four
* gate loads as a real predecode line, so DWL keeps pace with the selected line.
Xdummyload1 DUMMY VSS DUMMYLOAD1 VDDV VSS humtrim_decoder_nand2
Xdummyload2 DUMMY VSS DUMMYLOAD2 VDDV VSS humtrim_decoder_nand2
Xdummyload3 DUMMY VSS DUMMYLOAD3 VDDV VSS humtrim_decoder_nand2
.ends humtrim_decoder
