* humtrim32 control timing with the 32-word macro's loads and a replica-loop stand-in, margin read on
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../spice/humtrim32_blocks.sp
.param vdd=1.8
.temp 27

* supplies
Vrail vddv 0 {vdd}
Vdriver vdrv 0 {vdd}

* inputs through always-on kit cells
* CLK rises at 20, 70 and 120 ns; the address changes on the falling edges
Vclock clock_in 0 pulse(0 {vdd} 20n 0.1n 0.1n 25n 50n)
Vaddress0 address0_in 0 pulse(0 {vdd} 45n 0.1n 0.1n 50n 100n)
Vaddress1 address1_in 0 pulse({vdd} 0 45n 0.1n 0.1n 50n 100n)
Xclock clock_in 0 0 vdrv vdrv clk sky130_fd_sc_hd__buf_2
Xaddress0 address0_in 0 0 vdrv vdrv a0 sky130_fd_sc_hd__buf_2
Xaddress1 address1_in 0 0 vdrv vdrv a1 sky130_fd_sc_hd__buf_2
Xaddress2 address0_in 0 0 vdrv vdrv a2 sky130_fd_sc_hd__buf_2
Xaddress3 address1_in 0 0 vdrv vdrv a3 sky130_fd_sc_hd__buf_2
Xaddress4 address0_in 0 0 vdrv vdrv a4 sky130_fd_sc_hd__buf_2
Xpd 0 0 0 vdrv vdrv pd sky130_fd_sc_hd__buf_2
Xmr vdrv 0 0 vdrv vdrv mr sky130_fd_sc_hd__buf_2

Xdut clk a0 a1 a2 a3 a4 mr pd rdone dwl at0 at1 at2 at3 ab0 ab1 ab2 ab3 sel0 sel1 wlen pre_n sae keep_n vddv 0 humtrim32_ctrl

* WLEN into five predecoder NAND3 inputs
Xwlen0 wlen vddv vddv 0 0 vddv vddv row_bar sky130_fd_sc_hd__nand3_1
Xwlen1 wlen vddv vddv 0 0 vddv vddv wlen_load1 sky130_fd_sc_hd__nand3_1
Xwlen2 wlen vddv vddv 0 0 vddv vddv wlen_load2 sky130_fd_sc_hd__nand3_1
Xwlen3 wlen vddv vddv 0 0 vddv vddv wlen_load3 sky130_fd_sc_hd__nand3_1
Xwlen4 wlen vddv vddv 0 0 vddv vddv wlen_load4 sky130_fd_sc_hd__nand3_1

* address lines into two predecoder NAND3 inputs each
Xat0a at0 vddv vddv 0 0 vddv vddv at0_load0 sky130_fd_sc_hd__nand3_1
Xat0b at0 vddv vddv 0 0 vddv vddv at0_load1 sky130_fd_sc_hd__nand3_1
Xat1a at1 vddv vddv 0 0 vddv vddv at1_load0 sky130_fd_sc_hd__nand3_1
Xat1b at1 vddv vddv 0 0 vddv vddv at1_load1 sky130_fd_sc_hd__nand3_1
Xat2a at2 vddv vddv 0 0 vddv vddv at2_load0 sky130_fd_sc_hd__nand3_1
Xat2b at2 vddv vddv 0 0 vddv vddv at2_load1 sky130_fd_sc_hd__nand3_1
Xat3a at3 vddv vddv 0 0 vddv vddv at3_load0 sky130_fd_sc_hd__nand3_1
Xat3b at3 vddv vddv 0 0 vddv vddv at3_load1 sky130_fd_sc_hd__nand3_1
Xab0a ab0 vddv vddv 0 0 vddv vddv ab0_load0 sky130_fd_sc_hd__nand3_1
Xab0b ab0 vddv vddv 0 0 vddv vddv ab0_load1 sky130_fd_sc_hd__nand3_1
Xab1a ab1 vddv vddv 0 0 vddv vddv ab1_load0 sky130_fd_sc_hd__nand3_1
Xab1b ab1 vddv vddv 0 0 vddv vddv ab1_load1 sky130_fd_sc_hd__nand3_1
Xab2a ab2 vddv vddv 0 0 vddv vddv ab2_load0 sky130_fd_sc_hd__nand3_1
Xab2b ab2 vddv vddv 0 0 vddv vddv ab2_load1 sky130_fd_sc_hd__nand3_1
Xab3a ab3 vddv vddv 0 0 vddv vddv ab3_load0 sky130_fd_sc_hd__nand3_1
Xab3b ab3 vddv vddv 0 0 vddv vddv ab3_load1 sky130_fd_sc_hd__nand3_1

* dummy word line, about 1 ns behind WLEN
Xrow0 row_bar 0 0 vddv vddv row1 sky130_fd_sc_hd__inv_1
Crow1 row1 0 15f
Xrow1 row1 0 0 vddv vddv row2 sky130_fd_sc_hd__inv_1
Crow2 row2 0 15f
Xrow2 row2 0 0 vddv vddv dwl sky130_fd_sc_hd__inv_2
Cdwl dwl 0 25f

* replica column
* One cell discharges a lumped RBL sized so that RDONE comes about 3 ns after WLEN.
Xcell rbl dwl 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Crbl rbl 0 200f
Xdetector rbl 0 0 vddv vddv rdone sky130_fd_sc_hd__inv_1

* PRE_N and KEEP_N into the 32-column precharge row, its bitlines held up
* The stand-in replica keeps its own precharge pfet; 3 fF on each row line is its wire.
Xprecharge_rbl rbl pre_n vddv vddv sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xprecharge pre_n keep_n bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 bl16 bl17 bl18 bl19 bl20 bl21 bl22 bl23 bl24 bl25 bl26 bl27 bl28 bl29 bl30 bl31 rbl_row vddv humtrim32_precharge
Vbl0 bl0 0 {vdd}
Vbl1 bl1 0 {vdd}
Vbl2 bl2 0 {vdd}
Vbl3 bl3 0 {vdd}
Vbl4 bl4 0 {vdd}
Vbl5 bl5 0 {vdd}
Vbl6 bl6 0 {vdd}
Vbl7 bl7 0 {vdd}
Vbl8 bl8 0 {vdd}
Vbl9 bl9 0 {vdd}
Vbl10 bl10 0 {vdd}
Vbl11 bl11 0 {vdd}
Vbl12 bl12 0 {vdd}
Vbl13 bl13 0 {vdd}
Vbl14 bl14 0 {vdd}
Vbl15 bl15 0 {vdd}
Vbl16 bl16 0 {vdd}
Vbl17 bl17 0 {vdd}
Vbl18 bl18 0 {vdd}
Vbl19 bl19 0 {vdd}
Vbl20 bl20 0 {vdd}
Vbl21 bl21 0 {vdd}
Vbl22 bl22 0 {vdd}
Vbl23 bl23 0 {vdd}
Vbl24 bl24 0 {vdd}
Vbl25 bl25 0 {vdd}
Vbl26 bl26 0 {vdd}
Vbl27 bl27 0 {vdd}
Vbl28 bl28 0 {vdd}
Vbl29 bl29 0 {vdd}
Vbl30 bl30 0 {vdd}
Vbl31 bl31 0 {vdd}
Vrbl rbl_row 0 {vdd}
Cprecharge pre_n 0 3f
Ckeep keep_n 0 3f

* SEL0 and SEL1 into the mux, bitlines held up
Xmux sel0 sel1 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 bl16 bl17 bl18 bl19 bl20 bl21 bl22 bl23 bl24 bl25 bl26 bl27 bl28 bl29 bl30 bl31 rbl_row sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 sb8 sb9 sb10 sb11 sb12 sb13 sb14 sb15 rsb vddv 0 humtrim32_colmux

* SAE into 16 latch inputs and 30 fF of wire
Xlatch0 sae 0 0 vddv vddv latch0 sky130_fd_sc_hd__inv_1
Xlatch1 sae 0 0 vddv vddv latch1 sky130_fd_sc_hd__inv_1
Xlatch2 sae 0 0 vddv vddv latch2 sky130_fd_sc_hd__inv_1
Xlatch3 sae 0 0 vddv vddv latch3 sky130_fd_sc_hd__inv_1
Xlatch4 sae 0 0 vddv vddv latch4 sky130_fd_sc_hd__inv_1
Xlatch5 sae 0 0 vddv vddv latch5 sky130_fd_sc_hd__inv_1
Xlatch6 sae 0 0 vddv vddv latch6 sky130_fd_sc_hd__inv_1
Xlatch7 sae 0 0 vddv vddv latch7 sky130_fd_sc_hd__inv_1
Xlatch8 sae 0 0 vddv vddv latch8 sky130_fd_sc_hd__inv_1
Xlatch9 sae 0 0 vddv vddv latch9 sky130_fd_sc_hd__inv_1
Xlatch10 sae 0 0 vddv vddv latch10 sky130_fd_sc_hd__inv_1
Xlatch11 sae 0 0 vddv vddv latch11 sky130_fd_sc_hd__inv_1
Xlatch12 sae 0 0 vddv vddv latch12 sky130_fd_sc_hd__inv_1
Xlatch13 sae 0 0 vddv vddv latch13 sky130_fd_sc_hd__inv_1
Xlatch14 sae 0 0 vddv vddv latch14 sky130_fd_sc_hd__inv_1
Xlatch15 sae 0 0 vddv vddv latch15 sky130_fd_sc_hd__inv_1
Cstrobe sae 0 30f

.control
set num_threads=1
save v(vddv) v(clk) v(a0) v(a1) v(at0) v(ab0) v(sel0) v(sel1) v(wlen) v(dwl) v(rdone) v(pre_n) v(sae) v(keep_n) v(rbl)
tran 0.05n 100n
meas tran supply find v(vddv) at=0
let half = supply / 2
let high = 0.9 * supply
let low = 0.1 * supply

* second read, CLK rise at 70 ns
meas tran clock_rise when v(clk)=$&half rise=2
meas tran enable_rise when v(wlen)=$&half rise=2
meas tran precharge_rise when v(pre_n)=$&half rise=2
meas tran dummy_rise when v(dwl)=$&half rise=2
meas tran done_rise when v(rdone)=$&half rise=2
meas tran strobe_rise when v(sae)=$&half rise=2
meas tran strobe_fall when v(sae)=$&half fall=2
meas tran precharge_fall when v(pre_n)=$&half fall=2
meas tran done_fall when v(rdone)=$&half fall=2
meas tran address_true find v(at0) at=90n
meas tran address_bar find v(ab0) at=90n
meas tran address_in find v(a1) at=90n
meas tran column_in find v(a0) at=90n
meas tran select_true find v(sel1) at=90n
meas tran select_bar find v(sel0) at=90n
* both select lines, to 10% and 90%: SEL1 is one stage further from the flop than SEL0
meas tran select_rise when v(sel1)=$&high rise=1 from=$&clock_rise
meas tran select_fall when v(sel0)=$&low fall=1 from=$&clock_rise
meas tran keep_on when v(keep_n)=$&half fall=2
meas tran keep_off when v(keep_n)=$&half rise=2
meas tran dummy_fall when v(dwl)=$&half fall=2

let clk_to_wlen_ns = (enable_rise - clock_rise) * 1e9
let clk_to_sae_ns = (strobe_rise - clock_rise) * 1e9
let sae_width_ns = (strobe_fall - strobe_rise) * 1e9
let sae_fall_to_pre_n_fall_ns = (precharge_fall - strobe_fall) * 1e9
let pre_n_to_wlen_ns = (enable_rise - precharge_rise) * 1e9
let wlen_to_dwl_ns = (dummy_rise - enable_rise) * 1e9
let wlen_to_rdone_ns = (done_rise - enable_rise) * 1e9
let clk_to_idle_ns = (done_fall - clock_rise) * 1e9
let clk_to_sel_ns = (max(select_rise, select_fall) - clock_rise) * 1e9
let dwl_to_keep_on_ns = (keep_on - dummy_rise) * 1e9
let dwl_fall_to_keep_off_ns = (keep_off - dummy_fall) * 1e9
let address_ok = 0
if abs(address_true - address_in) < half
  if abs(address_bar - address_in) > half
    if abs(select_true - column_in) < half
      if abs(select_bar - column_in) > half
        let address_ok = 1
      end
    end
  end
end
print clk_to_wlen_ns clk_to_sae_ns sae_width_ns sae_fall_to_pre_n_fall_ns pre_n_to_wlen_ns wlen_to_dwl_ns wlen_to_rdone_ns clk_to_idle_ns
print clk_to_sel_ns dwl_to_keep_on_ns dwl_fall_to_keep_off_ns address_ok
.endc
.end
