* screen bench: the smallest drain resistance of a 0 that the normal and the margin read get wrong
.include @header@
.include @netlist@

.include @root@/benches/column_parts.sp

* supplies, the gated rail held at VDD
Vrail vddv 0 {vdd}
Vdriver vdrv 0 {vdd}

* one read of the last word through kit buffers, MR set by alter
Vclock clock_in 0 pulse(0 {vdd} 4n 0.2n 0.2n 10n 25n 1)
Vmargin margin_in 0 0
Vlow low 0 0
Xclock clock_in 0 0 vdrv vdrv clk sky130_fd_sc_hd__buf_2
Xaddress vdrv 0 0 vdrv vdrv address sky130_fd_sc_hd__buf_2
Xpd low 0 0 vdrv vdrv pd sky130_fd_sc_hd__buf_2
Xmargin margin_in 0 0 vdrv vdrv mr sky130_fd_sc_hd__buf_2

* control and core of the configuration's macro, as in its column bench, with a weak 0 on bit 1 of the
* word read. The column code leaves that cell without a drain contact, so the bench adds an array-sized nfet on
* WL15 whose drain reaches the bitline through Rflaw, a resistive contact. It is part of the bench only.
.if (words == 32)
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

* weak 0 on bit 1 of word 31, column 3
Xflaw flaw wl15 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Rflaw col3 flaw 1k
.else
* control
Xctrl clk address address address address mr pd rdone dwl at0 at1 at2 at3 ab0 ab1 ab2 ab3 wlen pre_n sae keep_n vddv 0 humtrim_ctrl

* core
Xarray wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 0 humtrim_array_column
Xprecharge pre_n keep_n bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 rbl vddv humtrim_precharge
Xreplica dwl rbl rdone vddv 0 humtrim_replica

* weak 0 on bit 1 of word 15
Xflaw flaw wl15 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Rflaw bl1 flaw 1k
.endif

* wire between the control and the precharge row, as in the macro tops
Ckeep_n keep_n 0 10f

* decoder, addressed by the control's flops
Xdecoder at0 at1 at2 at3 ab0 ab1 ab2 ab3 wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 dwl vddv 0 humtrim_decoder

* strobe line as in humtrim_sense: input stage, driver, wire, 16 bits
XS1P saen sae vddv vddv sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XS1N saen sae 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS2P saep saen vddv vddv sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XS2N saep saen 0 0 sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Csaep saep 0 30f
Xbit0 bl0 saep d0 vddv 0 humtrim_sense_bit
Xbit1 bl1 saep d1 vddv 0 humtrim_sense_bit
Xstrobe2 saep vddv 0 column_strobe_load
Xstrobe3 saep vddv 0 column_strobe_load
Xstrobe4 saep vddv 0 column_strobe_load
Xstrobe5 saep vddv 0 column_strobe_load
Xstrobe6 saep vddv 0 column_strobe_load
Xstrobe7 saep vddv 0 column_strobe_load
Xstrobe8 saep vddv 0 column_strobe_load
Xstrobe9 saep vddv 0 column_strobe_load
Xstrobe10 saep vddv 0 column_strobe_load
Xstrobe11 saep vddv 0 column_strobe_load
Xstrobe12 saep vddv 0 column_strobe_load
Xstrobe13 saep vddv 0 column_strobe_load
Xstrobe14 saep vddv 0 column_strobe_load
Xstrobe15 saep vddv 0 column_strobe_load

* outputs into the sequencer's input buffers, 5 fF of wire each
Xout0 d0 0 0 vdrv vdrv q0 sky130_fd_sc_hd__buf_2
Xout1 d1 0 0 vdrv vdrv q1 sky130_fd_sc_hd__buf_2
Cout0 d0 0 5f
Cout1 d1 0 5f

.control
set num_threads=1
save v(sae) v(d0) v(d1)
set half = "@half@"

* bisection on log10(R), both ends first
* Each trial is one read. A read that leaves D1 high got the weak 0 wrong.
foreach mode 0 @vdd@
  alter @vmargin[dc] = $mode
  set lo = @low@
  set hi = @high@
  set trial = 0
  repeat @trials@
    if $trial = 0
      set x = $lo
    else
      if $trial = 1
        set x = $hi
      else
        let mid = ($lo + $hi) / 2
        set x = "$&mid"
      end
    end
    let r = 10 ^ $x
    set r = "$&r"
    alter rflaw = $r
    tran 0.05n 15n 0 0.25n
    meas tran strobe when v(sae)=$half rise=1 from=4n to=15n
    meas tran close when v(sae)=$half fall=1 from=4n to=15n
    meas tran d0_end find v(d0) at=14n
    meas tran d1_end find v(d1) at=14n
    echo "trial mr=$mode log_r=$x strobe=$&strobe close=$&close d0=$&d0_end d1=$&d1_end"
    if $trial > 1
      if d1_end > $half
        set hi = $x
      else
        set lo = $x
      end
    end
    let next = $trial + 1
    set trial = "$&next"
  end
end
rusage everything
.endc
.end
