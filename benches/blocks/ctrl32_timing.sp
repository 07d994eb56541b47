* humtrim32 control timing into the 32-word macro's own next stages
.include ../../spice/humtrim32_blocks.sp

* supplies
Vrail vddv 0 {vdd}
Vcontrol vcontrol 0 {vdd}
Vdriver vdrv 0 {vdd}

* inputs through always-on kit cells
* CLK rises at 20, 70 and 120 ns. Every address bit changes before the second read, which times the address
* against WLEN; only A0 changes before the third, as in the power bench, and that cycle gives the charge.
Vclock clock_in 0 pulse(0 {vdd} 20n 0.1n 0.1n 25n 50n)
Vaddress0 address0_in 0 pulse(0 {vdd} 45n 0.1n 0.1n 50n 100n)
Vaddress1 address1_in 0 pulse({vdd} 0 45n 0.1n 0.1n 200n 400n)
Vaddress2 address2_in 0 pulse(0 {vdd} 45n 0.1n 0.1n 200n 400n)
Xclock clock_in 0 0 vdrv vdrv clk sky130_fd_sc_hd__buf_2
Xaddress0 address0_in 0 0 vdrv vdrv a0 sky130_fd_sc_hd__buf_2
Xaddress1 address1_in 0 0 vdrv vdrv a1 sky130_fd_sc_hd__buf_2
Xaddress2 address2_in 0 0 vdrv vdrv a2 sky130_fd_sc_hd__buf_2
Xaddress3 address1_in 0 0 vdrv vdrv a3 sky130_fd_sc_hd__buf_2
Xaddress4 address2_in 0 0 vdrv vdrv a4 sky130_fd_sc_hd__buf_2
Xpd 0 0 0 vdrv vdrv pd sky130_fd_sc_hd__buf_2
Xmr 0 0 0 vdrv vdrv mr sky130_fd_sc_hd__buf_2

Xdut clk a0 a1 a2 a3 a4 mr pd rdone dwl at0 at1 at2 at3 ab0 ab1 ab2 ab3 sel0 sel1 wlen pre_n sae keep_n vcontrol 0
+ humtrim32_ctrl

* next stages as in the macro top: the decoder on the address lines and WLEN, its dummy row through the replica
* column back to RDONE, the precharge row on PRE_N and KEEP_N, the column mux on SEL0 and SEL1 and the sense row
* on SAE
* The data bitlines are held at the rail, so no word is read and the replica alone times the loop.
Xdecoder at0 at1 at2 at3 ab0 ab1 ab2 ab3 wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ dwl vddv 0 humtrim_decoder
Xreplica dwl rbl rsb rdone vddv 0 humtrim32_replica
Xprecharge pre_n keep_n vddv vddv vddv vddv vddv vddv vddv vddv vddv vddv vddv vddv vddv vddv vddv vddv
+ vddv vddv vddv vddv vddv vddv vddv vddv vddv vddv vddv vddv vddv vddv vddv vddv
+ rbl vddv humtrim32_precharge
Xmux sel0 sel1 vddv vddv vddv vddv vddv vddv vddv vddv vddv vddv vddv vddv vddv vddv vddv vddv
+ vddv vddv vddv vddv vddv vddv vddv vddv vddv vddv vddv vddv vddv vddv vddv vddv
+ rbl sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 sb8 sb9 sb10 sb11 sb12 sb13 sb14 sb15 rsb vddv 0 humtrim32_colmux
Xsense sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 sb8 sb9 sb10 sb11 sb12 sb13 sb14 sb15 sae
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 vddv 0 humtrim_sense

* wire between blocks, as in the macro top
CKEEP_N keep_n 0 10f
CSEL0 sel0 0 8f
CSEL1 sel1 0 8f

.control
set num_threads=1
save v(vddv) v(clk) v(a0) v(a1) v(at0) v(at1) v(at2) v(at3) v(ab0) v(ab1) v(ab2) v(ab3) v(sel0) v(sel1) v(wlen) v(dwl) v(rdone) v(pre_n) v(sae) v(rbl) i(vcontrol)
tran 0.05n 150n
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
meas tran enable_fall when v(wlen)=$&half fall=2

* last address line to settle, both directions
meas tran at0_edge when v(at0)=$&half cross=1 from=$&clock_rise
meas tran at1_edge when v(at1)=$&half cross=1 from=$&clock_rise
meas tran at2_edge when v(at2)=$&half cross=1 from=$&clock_rise
meas tran at3_edge when v(at3)=$&half cross=1 from=$&clock_rise
meas tran ab0_edge when v(ab0)=$&half cross=1 from=$&clock_rise
meas tran ab1_edge when v(ab1)=$&half cross=1 from=$&clock_rise
meas tran ab2_edge when v(ab2)=$&half cross=1 from=$&clock_rise
meas tran ab3_edge when v(ab3)=$&half cross=1 from=$&clock_rise
meas tran sel0_edge when v(sel0)=$&half cross=1 from=$&clock_rise
meas tran sel1_edge when v(sel1)=$&half cross=1 from=$&clock_rise
let address_last = at0_edge
if at1_edge > address_last
  let address_last = at1_edge
end
if at2_edge > address_last
  let address_last = at2_edge
end
if at3_edge > address_last
  let address_last = at3_edge
end
if ab0_edge > address_last
  let address_last = ab0_edge
end
if ab1_edge > address_last
  let address_last = ab1_edge
end
if ab2_edge > address_last
  let address_last = ab2_edge
end
if ab3_edge > address_last
  let address_last = ab3_edge
end
if sel0_edge > address_last
  let address_last = sel0_edge
end
if sel1_edge > address_last
  let address_last = sel1_edge
end

* the control's own supply over the third cycle: A0's change, CLK fall, then the read
meas tran control_charge integ i(vcontrol) from=94.5n to=144.5n

meas tran address_true find v(at0) at=90n
meas tran address_bar find v(ab0) at=90n
meas tran address_in find v(a1) at=90n
meas tran column_in find v(a0) at=90n
meas tran select_true find v(sel1) at=90n
meas tran select_bar find v(sel0) at=90n

let clk_to_wlen_ns = (enable_rise - clock_rise) * 1e9
let clk_to_sae_ns = (strobe_rise - clock_rise) * 1e9
let sae_width_ns = (strobe_fall - strobe_rise) * 1e9
let sae_fall_to_pre_n_fall_ns = (precharge_fall - strobe_fall) * 1e9
let pre_n_to_wlen_ns = (enable_rise - precharge_rise) * 1e9
let wlen_to_dwl_ns = (dummy_rise - enable_rise) * 1e9
let wlen_to_rdone_ns = (done_rise - enable_rise) * 1e9
let clk_to_idle_ns = (done_fall - clock_rise) * 1e9
let rdone_to_wlen_fall_ns = (enable_fall - done_rise) * 1e9
let address_lead_ns = (enable_rise - address_last) * 1e9
let charge_pc = -control_charge * 1e12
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
print clk_to_wlen_ns clk_to_sae_ns sae_width_ns sae_fall_to_pre_n_fall_ns pre_n_to_wlen_ns wlen_to_dwl_ns wlen_to_rdone_ns clk_to_idle_ns address_ok
print rdone_to_wlen_fall_ns address_lead_ns charge_pc
.endc
.end
