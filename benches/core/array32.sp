* humtrim32 array alone: word line to the fully contacted bitline through its far cell
.include ../../spice/humtrim_decoder.sp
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

* row 0 opens at 1 ns through the decoder, WLEN from a kit inverter and every address bit low
* Row 0 is the row farthest from the precharge and sense end of the bitlines. It holds words 0 and 1 of the column
* code, so BL0 has all 16 contacts.
Venable enable_in 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
Xenable enable_in 0 0 vdrv vdrv wlen sky130_fd_sc_hd__inv_1
Xdecoder 0 0 0 0 vddv vddv vddv vddv wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 dwl vddv 0 humtrim_decoder

Xarray wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 bl16 bl17 bl18 bl19 bl20 bl21 bl22 bl23 bl24 bl25 bl26 bl27 bl28 bl29 bl30 bl31 0 humtrim32_array_column

* even bitlines through the column mux into their sense inverters, as with A0 low
Xmux vddv 0 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 bl16 bl17 bl18 bl19 bl20 bl21 bl22 bl23 bl24 bl25 bl26 bl27 bl28 bl29 bl30 bl31 vddv sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 sb8 sb9 sb10 sb11 sb12 sb13 sb14 sb15 rsb vddv 0 humtrim32_colmux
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

* precharged
.ic v(bl0)={vdd} v(bl1)={vdd} v(bl2)={vdd} v(bl3)={vdd} v(bl4)={vdd} v(bl5)={vdd} v(bl6)={vdd} v(bl7)={vdd} v(bl8)={vdd} v(bl9)={vdd} v(bl10)={vdd} v(bl11)={vdd} v(bl12)={vdd} v(bl13)={vdd} v(bl14)={vdd} v(bl15)={vdd} v(bl16)={vdd} v(bl17)={vdd} v(bl18)={vdd} v(bl19)={vdd} v(bl20)={vdd} v(bl21)={vdd} v(bl22)={vdd} v(bl23)={vdd} v(bl24)={vdd} v(bl25)={vdd} v(bl26)={vdd} v(bl27)={vdd} v(bl28)={vdd} v(bl29)={vdd} v(bl30)={vdd} v(bl31)={vdd}
+ v(sb0)={vdd} v(sb1)={vdd} v(sb2)={vdd} v(sb3)={vdd} v(sb4)={vdd} v(sb5)={vdd} v(sb6)={vdd} v(sb7)={vdd} v(sb8)={vdd} v(sb9)={vdd} v(sb10)={vdd} v(sb11)={vdd} v(sb12)={vdd} v(sb13)={vdd} v(sb14)={vdd} v(sb15)={vdd}

.control
set num_threads=1
save v(vddv) v(wl0) v(bl0)
tran 5p 4n 0 5p
meas tran rail find v(vddv) at=0.5n
let half = rail / 2
meas tran word when v(wl0)=$&half rise=1
meas tran line when v(bl0)=$&half fall=1
let discharge_ns = (line - word) * 1e9
print discharge_ns
.endc
