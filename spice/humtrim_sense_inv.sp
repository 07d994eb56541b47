* humtrim sense inverter, shared by the sense stage and the replica detector

* sense inverter, also the replica detector
* Strong pfet against a long weak nfet puts the trip point near 0.54 VDD at tt
* and keeps the input near 3.5 fF of bitline load. The replica twins this cell,
* so resize both together.
.subckt humtrim_sense_inv IN OUT VDDV VSS
XP OUT IN VDDV VDDV sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XN OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends humtrim_sense_inv
