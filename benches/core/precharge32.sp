* humtrim32 precharge alone: discharged bitlines and the replica bitline back to the rail
.include ../../spice/humtrim_decoder.sp
.include ../../spice/humtrim_sense_inv.sp
.include ../../spice/humtrim32_precharge.sp
.include ../../spice/humtrim32_replica.sp
.include ../../spice/humtrim32_colmux.sp
.include ../../spice/generated/humtrim32_array_column.sp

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

Xprecharge pre_n vddv bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 bl16 bl17 bl18 bl19 bl20 bl21 bl22 bl23 bl24 bl25 bl26 bl27 bl28 bl29 bl30 bl31 rbl vddv humtrim32_precharge

* bitline loads: the array column code with every word line held low, the replica column with its dummy row low,
* and the column mux with the even bitlines into their sense inverters, as with A0 low
Xdecoder 0 0 0 0 vddv vddv vddv vddv 0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 dwl vddv 0 humtrim_decoder
Xarray wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 bl16 bl17 bl18 bl19 bl20 bl21 bl22 bl23 bl24 bl25 bl26 bl27 bl28 bl29 bl30 bl31 0 humtrim32_array_column
Xreplica dwl rbl rsb rdone vddv 0 humtrim32_replica
Xmux vddv 0 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 bl16 bl17 bl18 bl19 bl20 bl21 bl22 bl23 bl24 bl25 bl26 bl27 bl28 bl29 bl30 bl31 rbl sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 sb8 sb9 sb10 sb11 sb12 sb13 sb14 sb15 rsb vddv 0 humtrim32_colmux
Xsense0 sb0 sensed0 vddv 0 bitline_sense
Xsense1 sb1 sensed1 vddv 0 bitline_sense
Xsense2 sb2 sensed2 vddv 0 bitline_sense
Xsense3 sb3 sensed3 vddv 0 bitline_sense
Xsense4 sb4 sensed4 vddv 0 bitline_sense
Xsense5 sb5 sensed5 vddv 0 bitline_sense
Xsense6 sb6 sensed6 vddv 0 bitline_sense
Xsense7 sb7 sensed7 vddv 0 bitline_sense
Xsense8 sb8 sensed8 vddv 0 bitline_sense
Xsense9 sb9 sensed9 vddv 0 bitline_sense
Xsense10 sb10 sensed10 vddv 0 bitline_sense
Xsense11 sb11 sensed11 vddv 0 bitline_sense
Xsense12 sb12 sensed12 vddv 0 bitline_sense
Xsense13 sb13 sensed13 vddv 0 bitline_sense
Xsense14 sb14 sensed14 vddv 0 bitline_sense
Xsense15 sb15 sensed15 vddv 0 bitline_sense

* every data bitline and the replica bitline start discharged, with the mux outputs behind them
.ic v(bl0)=0 v(bl1)=0 v(bl2)=0 v(bl3)=0 v(bl4)=0 v(bl5)=0 v(bl6)=0 v(bl7)=0 v(bl8)=0 v(bl9)=0 v(bl10)=0 v(bl11)=0 v(bl12)=0 v(bl13)=0 v(bl14)=0 v(bl15)=0 v(bl16)=0 v(bl17)=0 v(bl18)=0 v(bl19)=0 v(bl20)=0 v(bl21)=0 v(bl22)=0 v(bl23)=0 v(bl24)=0 v(bl25)=0 v(bl26)=0 v(bl27)=0 v(bl28)=0 v(bl29)=0 v(bl30)=0 v(bl31)=0 v(rbl)=0
+ v(sb0)=0 v(sb1)=0 v(sb2)=0 v(sb3)=0 v(sb4)=0 v(sb5)=0 v(sb6)=0 v(sb7)=0 v(sb8)=0 v(sb9)=0 v(sb10)=0 v(sb11)=0 v(sb12)=0 v(sb13)=0 v(sb14)=0 v(sb15)=0 v(rsb)=0

.control
set num_threads=1
save v(vddv) v(pre_n) v(bl0) v(bl1) v(bl2) v(bl3) v(bl4) v(bl5) v(bl6) v(bl7) v(bl8) v(bl9) v(bl10) v(bl11) v(bl12) v(bl13) v(bl14) v(bl15) v(bl16) v(bl17) v(bl18) v(bl19) v(bl20) v(bl21) v(bl22) v(bl23) v(bl24) v(bl25) v(bl26) v(bl27) v(bl28) v(bl29) v(bl30) v(bl31) v(rbl)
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
meas tran back16 when v(bl16)=$&top rise=1 td=$&gate
meas tran back17 when v(bl17)=$&top rise=1 td=$&gate
meas tran back18 when v(bl18)=$&top rise=1 td=$&gate
meas tran back19 when v(bl19)=$&top rise=1 td=$&gate
meas tran back20 when v(bl20)=$&top rise=1 td=$&gate
meas tran back21 when v(bl21)=$&top rise=1 td=$&gate
meas tran back22 when v(bl22)=$&top rise=1 td=$&gate
meas tran back23 when v(bl23)=$&top rise=1 td=$&gate
meas tran back24 when v(bl24)=$&top rise=1 td=$&gate
meas tran back25 when v(bl25)=$&top rise=1 td=$&gate
meas tran back26 when v(bl26)=$&top rise=1 td=$&gate
meas tran back27 when v(bl27)=$&top rise=1 td=$&gate
meas tran back28 when v(bl28)=$&top rise=1 td=$&gate
meas tran back29 when v(bl29)=$&top rise=1 td=$&gate
meas tran back30 when v(bl30)=$&top rise=1 td=$&gate
meas tran back31 when v(bl31)=$&top rise=1 td=$&gate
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
let latest = max(latest, back16)
let latest = max(latest, back17)
let latest = max(latest, back18)
let latest = max(latest, back19)
let latest = max(latest, back20)
let latest = max(latest, back21)
let latest = max(latest, back22)
let latest = max(latest, back23)
let latest = max(latest, back24)
let latest = max(latest, back25)
let latest = max(latest, back26)
let latest = max(latest, back27)
let latest = max(latest, back28)
let latest = max(latest, back29)
let latest = max(latest, back30)
let latest = max(latest, back31)
let restore_ns = (latest - gate) * 1e9
print restore_ns
.endc
