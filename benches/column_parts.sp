* parts of the single-column benches: the strobe load of an idle sense bit

* strobe gates of a sense bit that reads 1
* These are the devices of humtrim_sense_bit on SAEP and its local complement, with the data side held where
* a bit of word 15 leaves it (SN, X, K1 and K2 low). Resize them with the sense bit.
.subckt column_strobe_load SAEP VDDV VSS
XSBP saeb SAEP VDDV VDDV sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSBN saeb SAEP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTN VSS SAEP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTP VSS saeb VSS VDDV sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKP2 VSS SAEP VSS VDDV sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKN2 VSS saeb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends column_strobe_load
