* humtrim32 column bench: sense margin, bitline droop and replica ratio on word 31 of the 32-word column code
.include ../spice/humtrim32_blocks.sp
.include ../spice/generated/humtrim32_array_column.sp

.include column_parts.sp

* control, A0 high for word 31 on the odd columns
Xctrl clk address address address address address mr pd rdone dwl at0 at1 at2 at3 ab0 ab1 ab2 ab3 sel0 sel1 wlen pre_n sae keep_n vddv 0 humtrim32_ctrl

* select wires across the 32 columns to the mux, as in the macro tops
Csel0 sel0 0 8f
Csel1 sel1 0 8f

* core
* Word 31 lies in row 15, and its bits 0 and 1 in columns 1 (16 contacts) and 3 (15 programmed cells, beside
* columns 2 and 4, which discharge). The sense bits see them through the mux as bl0 and bl1, and the detector sees the
* replica bitline rcol as rbl, so every figure of the shared read is taken where the inverters see it.
Xarray wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 col0 col1 col2 col3 col4 col5 col6 col7 col8 col9 col10 col11 col12 col13 col14 col15 col16 col17 col18 col19 col20 col21 col22 col23 col24 col25 col26 col27 col28 col29 col30 col31 0 humtrim32_array_column
Xprecharge pre_n keep_n col0 col1 col2 col3 col4 col5 col6 col7 col8 col9 col10 col11 col12 col13 col14 col15 col16 col17 col18 col19 col20 col21 col22 col23 col24 col25 col26 col27 col28 col29 col30 col31 rcol vddv humtrim32_precharge
Xreplica dwl rcol rbl rdone vddv 0 humtrim32_replica
Xmux sel0 sel1 col0 col1 col2 col3 col4 col5 col6 col7 col8 col9 col10 col11 col12 col13 col14 col15 col16 col17 col18 col19 col20 col21 col22 col23 col24 col25 col26 col27 col28 col29 col30 col31 rcol bl0 bl1 sb2 sb3 sb4 sb5 sb6 sb7 sb8 sb9 sb10 sb11 sb12 sb13 sb14 sb15 rbl vddv 0 humtrim32_colmux

.include column_read.sp
