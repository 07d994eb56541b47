* humtrim32 column mux: select timing, delay behind the gates and disturbance when A0 changes, at ss
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../spice/humtrim32_blocks.sp
.include ../../spice/generated/humtrim32_array_column.sp
.include ../column_parts.sp
.param vdd=1.62
.temp -40

* supplies
Vrail vddv 0 {vdd}
Vdriver vdrv 0 {vdd}

* three reads of row 15 from 10 ns, 20 ns apart: word 31, word 30, word 31
* A0 changes 10 ns ahead of the second and third CLK rise, so the mux switches between reads.
Vclock clock_in 0 pulse(0 {vdd} 10n 0.2n 0.2n 10n 20n 3)
Vcolumn column_in 0 pwl(0 {vdd} 20n {vdd} 20.2n 0 40n 0 40.2n {vdd})
Vlow low 0 0
Xclock clock_in 0 0 vdrv vdrv clk sky130_fd_sc_hd__buf_2
Xcolumn column_in 0 0 vdrv vdrv a0 sky130_fd_sc_hd__buf_2
Xrow vdrv 0 0 vdrv vdrv row sky130_fd_sc_hd__buf_2
Xpd low 0 0 vdrv vdrv pd sky130_fd_sc_hd__buf_2
Xmargin low 0 0 vdrv vdrv mr sky130_fd_sc_hd__buf_2

Xctrl clk a0 row row row row mr pd rdone dwl at0 at1 at2 at3 ab0 ab1 ab2 ab3 sel0 sel1 wlen pre_n sae keep_n vddv 0 humtrim32_ctrl

* row 15 and the dummy row through the decoder's gates, the other rows held low
Xword wlen wl15 vddv 0 column_row
Xdummy wlen dwl vddv 0 column_row
Xidle0 wlen 0 0 idle0 vddv 0 humtrim_decoder_nand3
Xidle1 wlen 0 vddv idle1 vddv 0 humtrim_decoder_nand3
Xidle2 wlen vddv 0 idle2 vddv 0 humtrim_decoder_nand3
Xhold0 vddv wl0 vddv 0 humtrim_decoder_driver
Xhold1 vddv wl1 vddv 0 humtrim_decoder_driver
Xhold2 vddv wl2 vddv 0 humtrim_decoder_driver
Xhold3 vddv wl3 vddv 0 humtrim_decoder_driver
Xhold4 vddv wl4 vddv 0 humtrim_decoder_driver
Xhold5 vddv wl5 vddv 0 humtrim_decoder_driver
Xhold6 vddv wl6 vddv 0 humtrim_decoder_driver
Xhold7 vddv wl7 vddv 0 humtrim_decoder_driver
Xhold8 vddv wl8 vddv 0 humtrim_decoder_driver
Xhold9 vddv wl9 vddv 0 humtrim_decoder_driver
Xhold10 vddv wl10 vddv 0 humtrim_decoder_driver
Xhold11 vddv wl11 vddv 0 humtrim_decoder_driver
Xhold12 vddv wl12 vddv 0 humtrim_decoder_driver
Xhold13 vddv wl13 vddv 0 humtrim_decoder_driver
Xhold14 vddv wl14 vddv 0 humtrim_decoder_driver

* core and mux
* Row 15 of the column code discharges columns 1, 2 and 4. Word 31 puts column 1 on sb0 and column 3 on sb1,
* word 30 columns 0 and 2.
Xarray wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 col0 col1 col2 col3 col4 col5 col6 col7 col8 col9 col10 col11 col12 col13 col14 col15 col16 col17 col18 col19 col20 col21 col22 col23 col24 col25 col26 col27 col28 col29 col30 col31 0 humtrim32_array_column
Xprecharge pre_n keep_n col0 col1 col2 col3 col4 col5 col6 col7 col8 col9 col10 col11 col12 col13 col14 col15 col16 col17 col18 col19 col20 col21 col22 col23 col24 col25 col26 col27 col28 col29 col30 col31 rcol vddv humtrim32_precharge
Xreplica dwl rcol rsb rdone vddv 0 humtrim32_replica
Xmux sel0 sel1 col0 col1 col2 col3 col4 col5 col6 col7 col8 col9 col10 col11 col12 col13 col14 col15 col16 col17 col18 col19 col20 col21 col22 col23 col24 col25 col26 col27 col28 col29 col30 col31 rcol sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 sb8 sb9 sb10 sb11 sb12 sb13 sb14 sb15 rsb vddv 0 humtrim32_colmux

* bitline wire as extracted on the 16-word core before the shields (2.5 fF to ground, 1 fF to each neighbour, 5.8 fF on the
* replica bitline), since the 32-column schematics carry none
Cw0 col0 0 2.5f
Cw1 col1 0 2.5f
Cw2 col2 0 2.5f
Cw3 col3 0 2.5f
Cw4 col4 0 2.5f
Cw5 col5 0 2.5f
Cw6 col6 0 2.5f
Cw7 col7 0 2.5f
Cw8 col8 0 2.5f
Cw9 col9 0 2.5f
Cw10 col10 0 2.5f
Cw11 col11 0 2.5f
Cw12 col12 0 2.5f
Cw13 col13 0 2.5f
Cw14 col14 0 2.5f
Cw15 col15 0 2.5f
Cw16 col16 0 2.5f
Cw17 col17 0 2.5f
Cw18 col18 0 2.5f
Cw19 col19 0 2.5f
Cw20 col20 0 2.5f
Cw21 col21 0 2.5f
Cw22 col22 0 2.5f
Cw23 col23 0 2.5f
Cw24 col24 0 2.5f
Cw25 col25 0 2.5f
Cw26 col26 0 2.5f
Cw27 col27 0 2.5f
Cw28 col28 0 2.5f
Cw29 col29 0 2.5f
Cw30 col30 0 2.5f
Cw31 col31 0 2.5f
Cc0 col0 col1 1f
Cc1 col1 col2 1f
Cc2 col2 col3 1f
Cc3 col3 col4 1f
Cc4 col4 col5 1f
Cc5 col5 col6 1f
Cc6 col6 col7 1f
Cc7 col7 col8 1f
Cc8 col8 col9 1f
Cc9 col9 col10 1f
Cc10 col10 col11 1f
Cc11 col11 col12 1f
Cc12 col12 col13 1f
Cc13 col13 col14 1f
Cc14 col14 col15 1f
Cc15 col15 col16 1f
Cc16 col16 col17 1f
Cc17 col17 col18 1f
Cc18 col18 col19 1f
Cc19 col19 col20 1f
Cc20 col20 col21 1f
Cc21 col21 col22 1f
Cc22 col22 col23 1f
Cc23 col23 col24 1f
Cc24 col24 col25 1f
Cc25 col25 col26 1f
Cc26 col26 col27 1f
Cc27 col27 col28 1f
Cc28 col28 col29 1f
Cc29 col29 col30 1f
Cc30 col30 col31 1f
Cwr rcol 0 5.8f

* sense stage
Xsense sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 sb8 sb9 sb10 sb11 sb12 sb13 sb14 sb15 sae
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 vddv 0 humtrim_sense

.control
set num_threads=1
save v(clk) v(a0) v(sel0) v(sel1) v(wl15) v(dwl) v(sae) v(pre_n) v(rdone) v(sb0) v(sb1) v(rsb)
+ v(col0) v(col1) v(col2) v(col3) v(rcol) v(d0) v(d1)
tran 2p 70n
meas tran rail find v(clk) at=15n
let half = rail / 2
let low10 = 0.1 * rail
let high90 = 0.9 * rail

* select settled against the word line starting to open, in the two reads where A0 changes
meas tran clock2 when v(clk)=$&half rise=2
meas tran clock3 when v(clk)=$&half rise=3
meas tran sel1_fall when v(sel1)=$&low10 fall=1 from=$&clock2
meas tran sel0_rise when v(sel0)=$&high90 rise=1 from=$&clock2
meas tran wl_open2 when v(wl15)=$&low10 rise=1 from=$&clock2
meas tran sel1_rise when v(sel1)=$&high90 rise=1 from=$&clock3
meas tran sel0_fall when v(sel0)=$&low10 fall=1 from=$&clock3
meas tran wl_open3 when v(wl15)=$&low10 rise=1 from=$&clock3
let settle2 = max(sel1_fall, sel0_rise)
let settle3 = max(sel1_rise, sel0_fall)
let clk_to_sel_ns = max(settle2 - clock2, settle3 - clock3) * 1e9
let sel_before_wl_ns = min(wl_open2 - settle2, wl_open3 - settle3) * 1e9

* delay behind the gates at half rail, word 31 (column 1 to sb0, replica bitline to rsb)
meas tran column_half when v(col1)=$&half fall=1 from=10n to=20n
meas tran sense_half when v(sb0)=$&half fall=1 from=10n to=20n
meas tran rcol_half when v(rcol)=$&half fall=1 from=10n to=20n
meas tran rsb_half when v(rsb)=$&half fall=1 from=10n to=20n
meas tran wl_half when v(wl15)=$&half rise=1 from=10n to=20n
meas tran dwl_half when v(dwl)=$&half rise=1 from=10n to=20n
meas tran strobe when v(sae)=$&half rise=1 from=10n to=20n
let mux_delay_ps = (sense_half - column_half) * 1e12
let replica_mux_delay_ps = (rsb_half - rcol_half) * 1e12
let bitline_ns = (column_half - wl_half) * 1e9
let sense_input_ns = (sense_half - wl_half) * 1e9
let replica_ns = (rsb_half - dwl_half) * 1e9
let strobe_after_sense_ns = (strobe - sense_half) * 1e9

* disturbance from the select edges, CLK rise to the word line opening
* The sense inputs and every bitline of the two pairs are precharged there, so any dip is the mux's.
let sense_dip_mv = 0
let bitline_dip_mv = 0
let k = 2
while k < 4
  if k eq 2
    let t0 = clock2
    let t1 = wl_open2
  else
    let t0 = clock3
    let t1 = wl_open3
  end
  meas tran top find v(clk) at=$&t0
  meas tran sb0_min min v(sb0) from=$&t0 to=$&t1
  meas tran sb1_min min v(sb1) from=$&t0 to=$&t1
  meas tran col0_min min v(col0) from=$&t0 to=$&t1
  meas tran col1_min min v(col1) from=$&t0 to=$&t1
  meas tran col2_min min v(col2) from=$&t0 to=$&t1
  meas tran col3_min min v(col3) from=$&t0 to=$&t1
  let sense_dip_mv = max(sense_dip_mv, (rail - min(sb0_min, sb1_min)) * 1e3)
  let bitline_dip_mv = max(bitline_dip_mv, (rail - min(min(col0_min, col1_min), min(col2_min, col3_min))) * 1e3)
  let k = k + 1
end

* data out: word 31 reads 0 and 1 on bits 0 and 1, word 30 reads 1 and 0
meas tran d0_31 find v(d0) at=19n
meas tran d1_31 find v(d1) at=19n
meas tran d0_30 find v(d0) at=39n
meas tran d1_30 find v(d1) at=39n
meas tran d0_31b find v(d0) at=59n
meas tran d1_31b find v(d1) at=59n
let words_ok = 0
if d0_31 < half & d1_31 > half & d0_30 > half & d1_30 < half & d0_31b < half & d1_31b > half
  let words_ok = 1
end
print clk_to_sel_ns sel_before_wl_ns mux_delay_ps replica_mux_delay_ps bitline_ns sense_input_ns replica_ns
print strobe_after_sense_ns sense_dip_mv bitline_dip_mv words_ok
.endc
.end
