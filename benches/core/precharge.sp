* humtrim precharge alone: discharged bitlines and the replica bitline back to the rail
.include ../../spice/humtrim_decoder.sp
.include ../../spice/humtrim_precharge.sp
.include ../../spice/humtrim_replica.sp
.include ../../spice/generated/humtrim_array_column.sp

* sense inverter as the bitline load
* These are the devices of humtrim_sense_inv, written out. That cell is listed only for the replica's LVS and has
* no layout of its own, so an instance of it would hold this bench to the schematic. Resize both together.
.subckt bitline_sense IN OUT VDDV VSS
XP OUT IN VDDV VDDV sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XN OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends bitline_sense

* supplies
Vrail vddv 0 {vdd}
Vdriver vdrv 0 {vdd}

* PRE_N falls at 1 ns through a kit inverter
Vprecharge precharge_in 0 pwl(0 0 1n 0 1.1n {vdd})
Xinput precharge_in 0 0 vdrv vdrv pre_n sky130_fd_sc_hd__inv_2

Xprecharge pre_n vddv bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 rbl vddv humtrim_precharge

* bitline loads: the array column code with every word line held low, the replica column with its dummy row low,
* and a sense inverter on each data bitline
Xdecoder 0 0 0 0 vddv vddv vddv vddv 0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 dwl vddv 0 humtrim_decoder
Xarray wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 0 humtrim_array_column
Xreplica dwl rbl rdone vddv 0 humtrim_replica
Xsense0 bl0 sensed0 vddv 0 bitline_sense
Xsense1 bl1 sensed1 vddv 0 bitline_sense
Xsense2 bl2 sensed2 vddv 0 bitline_sense
Xsense3 bl3 sensed3 vddv 0 bitline_sense
Xsense4 bl4 sensed4 vddv 0 bitline_sense
Xsense5 bl5 sensed5 vddv 0 bitline_sense
Xsense6 bl6 sensed6 vddv 0 bitline_sense
Xsense7 bl7 sensed7 vddv 0 bitline_sense
Xsense8 bl8 sensed8 vddv 0 bitline_sense
Xsense9 bl9 sensed9 vddv 0 bitline_sense
Xsense10 bl10 sensed10 vddv 0 bitline_sense
Xsense11 bl11 sensed11 vddv 0 bitline_sense
Xsense12 bl12 sensed12 vddv 0 bitline_sense
Xsense13 bl13 sensed13 vddv 0 bitline_sense
Xsense14 bl14 sensed14 vddv 0 bitline_sense
Xsense15 bl15 sensed15 vddv 0 bitline_sense

* every data bitline and the replica bitline start discharged
.ic v(bl0)=0 v(bl1)=0 v(bl2)=0 v(bl3)=0 v(bl4)=0 v(bl5)=0 v(bl6)=0 v(bl7)=0 v(bl8)=0 v(bl9)=0 v(bl10)=0 v(bl11)=0 v(bl12)=0 v(bl13)=0 v(bl14)=0 v(bl15)=0 v(rbl)=0

.control
set num_threads=1
save v(vddv) v(pre_n) v(bl0) v(bl1) v(bl2) v(bl3) v(bl4) v(bl5) v(bl6) v(bl7) v(bl8) v(bl9) v(bl10) v(bl11) v(bl12) v(bl13) v(bl14) v(bl15) v(rbl)
tran 10p 12n 0 20p
meas tran rail find v(vddv) at=0.5n
let half = rail / 2
let top = rail - 0.05
meas tran gate when v(pre_n)=$&half fall=1
meas tran back0 when v(bl0)=$&top rise=1 td=$&gate
meas tran back1 when v(bl1)=$&top rise=1 td=$&gate
meas tran back2 when v(bl2)=$&top rise=1 td=$&gate
meas tran back3 when v(bl3)=$&top rise=1 td=$&gate
meas tran back4 when v(bl4)=$&top rise=1 td=$&gate
meas tran back5 when v(bl5)=$&top rise=1 td=$&gate
meas tran back6 when v(bl6)=$&top rise=1 td=$&gate
meas tran back7 when v(bl7)=$&top rise=1 td=$&gate
meas tran back8 when v(bl8)=$&top rise=1 td=$&gate
meas tran back9 when v(bl9)=$&top rise=1 td=$&gate
meas tran back10 when v(bl10)=$&top rise=1 td=$&gate
meas tran back11 when v(bl11)=$&top rise=1 td=$&gate
meas tran back12 when v(bl12)=$&top rise=1 td=$&gate
meas tran back13 when v(bl13)=$&top rise=1 td=$&gate
meas tran back14 when v(bl14)=$&top rise=1 td=$&gate
meas tran back15 when v(bl15)=$&top rise=1 td=$&gate
meas tran back_rbl when v(rbl)=$&top rise=1 td=$&gate
let latest = back_rbl
let latest = max(latest, back0)
let latest = max(latest, back1)
let latest = max(latest, back2)
let latest = max(latest, back3)
let latest = max(latest, back4)
let latest = max(latest, back5)
let latest = max(latest, back6)
let latest = max(latest, back7)
let latest = max(latest, back8)
let latest = max(latest, back9)
let latest = max(latest, back10)
let latest = max(latest, back11)
let latest = max(latest, back12)
let latest = max(latest, back13)
let latest = max(latest, back14)
let latest = max(latest, back15)
let restore_ns = (latest - gate) * 1e9
print restore_ns
.endc
