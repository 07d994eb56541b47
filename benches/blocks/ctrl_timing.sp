* humtrim control timing with lumped loads and a replica-loop stand-in
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../spice/humtrim_ctrl.sp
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
Xpd 0 0 0 vdrv vdrv pd sky130_fd_sc_hd__buf_2
Xmr 0 0 0 vdrv vdrv mr sky130_fd_sc_hd__buf_2

Xdut clk a0 a1 a2 a3 mr pd rdone dwl at0 at1 at2 at3 ab0 ab1 ab2 ab3 wlen pre_n sae keep_n vddv 0 humtrim_ctrl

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

* PRE_N into 17 precharge pfets and 20 fF of wire
Xprecharge_rbl rbl pre_n vddv vddv sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xprecharge0 vddv pre_n vddv vddv sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xprecharge1 vddv pre_n vddv vddv sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xprecharge2 vddv pre_n vddv vddv sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xprecharge3 vddv pre_n vddv vddv sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xprecharge4 vddv pre_n vddv vddv sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xprecharge5 vddv pre_n vddv vddv sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xprecharge6 vddv pre_n vddv vddv sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xprecharge7 vddv pre_n vddv vddv sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xprecharge8 vddv pre_n vddv vddv sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xprecharge9 vddv pre_n vddv vddv sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xprecharge10 vddv pre_n vddv vddv sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xprecharge11 vddv pre_n vddv vddv sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xprecharge12 vddv pre_n vddv vddv sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xprecharge13 vddv pre_n vddv vddv sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xprecharge14 vddv pre_n vddv vddv sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xprecharge15 vddv pre_n vddv vddv sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cprecharge pre_n 0 20f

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
save v(vddv) v(clk) v(a0) v(at0) v(ab0) v(wlen) v(dwl) v(rdone) v(pre_n) v(sae) v(rbl) v(xdut.rd)
tran 0.05n 100n
meas tran supply find v(vddv) at=0
let half = supply / 2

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
meas tran address_in find v(a0) at=90n

let clk_to_wlen_ns = (enable_rise - clock_rise) * 1e9
let clk_to_sae_ns = (strobe_rise - clock_rise) * 1e9
let sae_width_ns = (strobe_fall - strobe_rise) * 1e9
let sae_fall_to_pre_n_fall_ns = (precharge_fall - strobe_fall) * 1e9
let pre_n_to_wlen_ns = (enable_rise - precharge_rise) * 1e9
let wlen_to_dwl_ns = (dummy_rise - enable_rise) * 1e9
let wlen_to_rdone_ns = (done_rise - enable_rise) * 1e9
let clk_to_idle_ns = (done_fall - clock_rise) * 1e9
let address_ok = 0
if abs(address_true - address_in) < half
  if abs(address_bar - address_in) > half
    let address_ok = 1
  end
end
print clk_to_wlen_ns clk_to_sae_ns sae_width_ns sae_fall_to_pre_n_fall_ns pre_n_to_wlen_ns wlen_to_dwl_ns wlen_to_rdone_ns clk_to_idle_ns address_ok
.endc
.end
