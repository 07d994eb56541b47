* humtrim sense stage: skewed inverters, strobed latches, output drivers

* one bit
.subckt humtrim_sense_bit BL SAEP D VDDV VSS
Xsense BL SN VDDV VSS humtrim_sense_inv

* local strobe complement, minimum
XSBP SAEB SAEP VDDV VDDV sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSBN SAEB SAEP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pass gate, open while SAE is high
XTN SN SAEP X VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTP SN SAEB X VDDV sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* latch inverter, minimum
XLP Q X VDDV VDDV sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLN Q X VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* clocked feedback, drives X only while SAE is low
* Minimum stacks keep it weaker than the pass gate during the strobe edge skew.
XKP1 K1 Q VDDV VDDV sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKP2 X SAEP K1 VDDV sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKN2 X SAEB K2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKN1 K2 Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output driver, about 9 fF of load on D
XOP D X VDDV VDDV sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XON D X VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
.ends humtrim_sense_bit

.subckt humtrim_sense BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ SAE D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 VDDV VSS

* strobe input, small load on the control
XS1P SAEN SAE VDDV VDDV sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XS1N SAEN SAE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* strobe line driver, about 60 fF
XS2P SAEP SAEN VDDV VDDV sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XS2N SAEP SAEN VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* strobe wire across the 16 bits
CSAEP SAEP VSS 30f

Xbit0 BL0 SAEP D0 VDDV VSS humtrim_sense_bit
Xbit1 BL1 SAEP D1 VDDV VSS humtrim_sense_bit
Xbit2 BL2 SAEP D2 VDDV VSS humtrim_sense_bit
Xbit3 BL3 SAEP D3 VDDV VSS humtrim_sense_bit
Xbit4 BL4 SAEP D4 VDDV VSS humtrim_sense_bit
Xbit5 BL5 SAEP D5 VDDV VSS humtrim_sense_bit
Xbit6 BL6 SAEP D6 VDDV VSS humtrim_sense_bit
Xbit7 BL7 SAEP D7 VDDV VSS humtrim_sense_bit
Xbit8 BL8 SAEP D8 VDDV VSS humtrim_sense_bit
Xbit9 BL9 SAEP D9 VDDV VSS humtrim_sense_bit
Xbit10 BL10 SAEP D10 VDDV VSS humtrim_sense_bit
Xbit11 BL11 SAEP D11 VDDV VSS humtrim_sense_bit
Xbit12 BL12 SAEP D12 VDDV VSS humtrim_sense_bit
Xbit13 BL13 SAEP D13 VDDV VSS humtrim_sense_bit
Xbit14 BL14 SAEP D14 VDDV VSS humtrim_sense_bit
Xbit15 BL15 SAEP D15 VDDV VSS humtrim_sense_bit
.ends humtrim_sense
