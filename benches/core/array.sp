* humtrim array alone: word line to the fully contacted bitline through its far cell
.include ../../spice/humtrim_decoder.sp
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

* word 0 opens at 1 ns through the decoder, WLEN from a kit inverter and every address bit low
* Word 0 is the row farthest from the precharge and sense end of the bitlines, and BL0 has all 16 contacts.
Venable enable_in 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
Xenable enable_in 0 0 vdrv vdrv wlen sky130_fd_sc_hd__inv_1
Xdecoder 0 0 0 0 vddv vddv vddv vddv wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 dwl vddv 0 humtrim_decoder

Xarray wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 0 humtrim_array_column

* every bitline into its sense inverter, precharged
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
.ic v(bl0)={vdd} v(bl1)={vdd} v(bl2)={vdd} v(bl3)={vdd} v(bl4)={vdd} v(bl5)={vdd} v(bl6)={vdd} v(bl7)={vdd} v(bl8)={vdd} v(bl9)={vdd} v(bl10)={vdd} v(bl11)={vdd} v(bl12)={vdd} v(bl13)={vdd} v(bl14)={vdd} v(bl15)={vdd}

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
