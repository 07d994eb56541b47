* bench loads shared by the humtrim benches

* outputs into the sequencer's input buffers, with 5 fF of wire each
.subckt rig_outputs D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VDRV VSS
Xload0 D0 VSS VSS VDRV VDRV Q0 sky130_fd_sc_hd__buf_2
Xload1 D1 VSS VSS VDRV VDRV Q1 sky130_fd_sc_hd__buf_2
Xload2 D2 VSS VSS VDRV VDRV Q2 sky130_fd_sc_hd__buf_2
Xload3 D3 VSS VSS VDRV VDRV Q3 sky130_fd_sc_hd__buf_2
Xload4 D4 VSS VSS VDRV VDRV Q4 sky130_fd_sc_hd__buf_2
Xload5 D5 VSS VSS VDRV VDRV Q5 sky130_fd_sc_hd__buf_2
Xload6 D6 VSS VSS VDRV VDRV Q6 sky130_fd_sc_hd__buf_2
Xload7 D7 VSS VSS VDRV VDRV Q7 sky130_fd_sc_hd__buf_2
Xload8 D8 VSS VSS VDRV VDRV Q8 sky130_fd_sc_hd__buf_2
Xload9 D9 VSS VSS VDRV VDRV Q9 sky130_fd_sc_hd__buf_2
Xload10 D10 VSS VSS VDRV VDRV Q10 sky130_fd_sc_hd__buf_2
Xload11 D11 VSS VSS VDRV VDRV Q11 sky130_fd_sc_hd__buf_2
Xload12 D12 VSS VSS VDRV VDRV Q12 sky130_fd_sc_hd__buf_2
Xload13 D13 VSS VSS VDRV VDRV Q13 sky130_fd_sc_hd__buf_2
Xload14 D14 VSS VSS VDRV VDRV Q14 sky130_fd_sc_hd__buf_2
Xload15 D15 VSS VSS VDRV VDRV Q15 sky130_fd_sc_hd__buf_2
Cwire0 D0 VSS 5f
Cwire1 D1 VSS 5f
Cwire2 D2 VSS 5f
Cwire3 D3 VSS 5f
Cwire4 D4 VSS 5f
Cwire5 D5 VSS 5f
Cwire6 D6 VSS 5f
Cwire7 D7 VSS 5f
Cwire8 D8 VSS 5f
Cwire9 D9 VSS 5f
Cwire10 D10 VSS 5f
Cwire11 D11 VSS 5f
Cwire12 D12 VSS 5f
Cwire13 D13 VSS 5f
Cwire14 D14 VSS 5f
Cwire15 D15 VSS 5f
.ends rig_outputs
