* extracted cell with two wire capacitors
.subckt cell A B VSS
X0 A B VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.2 as=0.1 ps=1.2 w=0.42 l=0.15
C0 A VSS 2.0f
C1 A B 0.5f
.ends
