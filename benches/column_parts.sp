* parts of the single-column benches: the row chain and the strobe load of an idle sense bit

* row chain, as the decoder's dummy row
* WLEN opens the row through the same NAND3, predriver, NAND2 and driver as in the decoder, with the predecode
* line's three other row gates as load.
.subckt column_row WLEN WL VDDV VSS
Xselect WLEN VDDV VDDV rown VDDV VSS humtrim_decoder_nand3
Xpredriver rown row VDDV VSS humtrim_decoder_predriver
Crow row VSS 6f
Xgate row VDDV wln VDDV VSS humtrim_decoder_nand2
Xdriver wln WL VDDV VSS humtrim_decoder_driver
Xload1 row VSS load1 VDDV VSS humtrim_decoder_nand2
Xload2 row VSS load2 VDDV VSS humtrim_decoder_nand2
Xload3 row VSS load3 VDDV VSS humtrim_decoder_nand2
.ends column_row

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
