* humtrim column bench: sense margin, bitline droop and replica ratio on word 15 of the column code
.include ../spice/humtrim_blocks.sp
.include ../spice/generated/humtrim_array_column.sp

.include column_parts.sp

* control
Xctrl clk address address address address mr pd rdone dwl at0 at1 at2 at3 ab0 ab1 ab2 ab3 wlen pre_n sae keep_n vddv 0 humtrim_ctrl

* core
Xarray wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 0 humtrim_array_column
Xprecharge pre_n keep_n bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 rbl vddv humtrim_precharge
Xreplica dwl rbl rdone vddv 0 humtrim_replica

.include column_read.sp
