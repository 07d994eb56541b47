* humtrim row decoder, four reads with loaded word lines
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../spice/humtrim_decoder.sp
.param vdd=1.8
.temp 27

* supplies: decoder, address and WLEN drivers
VDDV vddv 0 {vdd}
VDRV vdrv 0 {vdd}
VHALF half 0 {vdd/2}
VTOP top 0 {0.9*vdd}
VBOT bot 0 {0.1*vdd}

* Words 5, 10, 15 and 0 are read every 10 ns, so every address bit toggles
* while WLEN is low. WLEN is high from 2 to 6 ns of each read, 40 to 50 ns is idle.
VAT0 at0_in 0 pwl(0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0 30n 0 30.1n {vdd})
VAB0 ab0_in 0 pwl(0 {vdd} 10n {vdd} 10.1n 0 20n 0 20.1n {vdd} 30n {vdd} 30.1n 0)
VAT1 at1_in 0 pwl(0 {vdd} 10n {vdd} 10.1n 0 20n 0 20.1n 0 30n 0 30.1n {vdd})
VAB1 ab1_in 0 pwl(0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n {vdd} 30n {vdd} 30.1n 0)
VAT2 at2_in 0 pwl(0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0 30n 0 30.1n {vdd})
VAB2 ab2_in 0 pwl(0 {vdd} 10n {vdd} 10.1n 0 20n 0 20.1n {vdd} 30n {vdd} 30.1n 0)
VAT3 at3_in 0 pwl(0 {vdd} 10n {vdd} 10.1n 0 20n 0 20.1n 0 30n 0 30.1n {vdd})
VAB3 ab3_in 0 pwl(0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n {vdd} 30n {vdd} 30.1n 0)
VWLEN wlen_in 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 6n 0 6.1n {vdd} 12n {vdd} 12.1n 0 16n 0 16.1n {vdd} 22n {vdd} 22.1n 0 26n 0 26.1n {vdd} 32n {vdd} 32.1n 0 36n 0 36.1n {vdd})

* kit drivers on their own supply
XDAT0 at0_in 0 0 vdrv vdrv at0 sky130_fd_sc_hd__inv_2
XDAB0 ab0_in 0 0 vdrv vdrv ab0 sky130_fd_sc_hd__inv_2
XDAT1 at1_in 0 0 vdrv vdrv at1 sky130_fd_sc_hd__inv_2
XDAB1 ab1_in 0 0 vdrv vdrv ab1 sky130_fd_sc_hd__inv_2
XDAT2 at2_in 0 0 vdrv vdrv at2 sky130_fd_sc_hd__inv_2
XDAB2 ab2_in 0 0 vdrv vdrv ab2 sky130_fd_sc_hd__inv_2
XDAT3 at3_in 0 0 vdrv vdrv at3 sky130_fd_sc_hd__inv_2
XDAB3 ab3_in 0 0 vdrv vdrv ab3 sky130_fd_sc_hd__inv_2
XDWLEN wlen_in 0 0 vdrv vdrv wlen sky130_fd_sc_hd__inv_2

Xdut at0 at1 at2 at3 ab0 ab1 ab2 ab3 wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 dwl vddv 0 humtrim_decoder

* row loads: 16 cell gates and 8 fF of wire each, drains alternately on VSS and open
.subckt rowload WL
XC0 0 WL 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC1 open1 WL 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC2 0 WL 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC3 open3 WL 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC4 0 WL 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC5 open5 WL 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC6 0 WL 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC7 open7 WL 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC8 0 WL 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC9 open9 WL 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC10 0 WL 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC11 open11 WL 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC12 0 WL 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC13 open13 WL 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC14 0 WL 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC15 open15 WL 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
CWIRE WL 0 8f
.ends rowload
XL0 wl0 rowload
XL1 wl1 rowload
XL2 wl2 rowload
XL3 wl3 rowload
XL4 wl4 rowload
XL5 wl5 rowload
XL6 wl6 rowload
XL7 wl7 rowload
XL8 wl8 rowload
XL9 wl9 rowload
XL10 wl10 rowload
XL11 wl11 rowload
XL12 wl12 rowload
XL13 wl13 rowload
XL14 wl14 rowload
XL15 wl15 rowload
XLD dwl rowload

.control
set num_threads=1
save v(wlen) v(half) v(top) v(bot) v(dwl) i(VDDV) v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15)
option interp
tran 10p 50n

* delays and dummy skew in every read
let rise_ns = 0
let fall_ns = 0
let skew_rise_ps = 0
let skew_fall_ps = 0
meas tran wlen_up when v(wlen)=v(half) rise=1
meas tran wlen_down when v(wlen)=v(half) fall=1
meas tran wl_up when v(wl5)=v(top) rise=1
meas tran wl_down when v(wl5)=v(bot) fall=1
meas tran dwl_up when v(dwl)=v(top) rise=1
meas tran dwl_down when v(dwl)=v(bot) fall=1
let rise_ns = max(rise_ns, 1e9 * (wl_up - wlen_up))
let fall_ns = max(fall_ns, 1e9 * (wl_down - wlen_down))
if abs(dwl_up - wl_up) gt abs(skew_rise_ps / 1e12)
  let skew_rise_ps = 1e12 * (dwl_up - wl_up)
end
if abs(dwl_down - wl_down) gt abs(skew_fall_ps / 1e12)
  let skew_fall_ps = 1e12 * (dwl_down - wl_down)
end
meas tran wlen_up when v(wlen)=v(half) rise=2
meas tran wlen_down when v(wlen)=v(half) fall=2
meas tran wl_up when v(wl10)=v(top) rise=1
meas tran wl_down when v(wl10)=v(bot) fall=1
meas tran dwl_up when v(dwl)=v(top) rise=2
meas tran dwl_down when v(dwl)=v(bot) fall=2
let rise_ns = max(rise_ns, 1e9 * (wl_up - wlen_up))
let fall_ns = max(fall_ns, 1e9 * (wl_down - wlen_down))
if abs(dwl_up - wl_up) gt abs(skew_rise_ps / 1e12)
  let skew_rise_ps = 1e12 * (dwl_up - wl_up)
end
if abs(dwl_down - wl_down) gt abs(skew_fall_ps / 1e12)
  let skew_fall_ps = 1e12 * (dwl_down - wl_down)
end
meas tran wlen_up when v(wlen)=v(half) rise=3
meas tran wlen_down when v(wlen)=v(half) fall=3
meas tran wl_up when v(wl15)=v(top) rise=1
meas tran wl_down when v(wl15)=v(bot) fall=1
meas tran dwl_up when v(dwl)=v(top) rise=3
meas tran dwl_down when v(dwl)=v(bot) fall=3
let rise_ns = max(rise_ns, 1e9 * (wl_up - wlen_up))
let fall_ns = max(fall_ns, 1e9 * (wl_down - wlen_down))
if abs(dwl_up - wl_up) gt abs(skew_rise_ps / 1e12)
  let skew_rise_ps = 1e12 * (dwl_up - wl_up)
end
if abs(dwl_down - wl_down) gt abs(skew_fall_ps / 1e12)
  let skew_fall_ps = 1e12 * (dwl_down - wl_down)
end
meas tran wlen_up when v(wlen)=v(half) rise=4
meas tran wlen_down when v(wlen)=v(half) fall=4
meas tran wl_up when v(wl0)=v(top) rise=1
meas tran wl_down when v(wl0)=v(bot) fall=1
meas tran dwl_up when v(dwl)=v(top) rise=4
meas tran dwl_down when v(dwl)=v(bot) fall=4
let rise_ns = max(rise_ns, 1e9 * (wl_up - wlen_up))
let fall_ns = max(fall_ns, 1e9 * (wl_down - wlen_down))
if abs(dwl_up - wl_up) gt abs(skew_rise_ps / 1e12)
  let skew_rise_ps = 1e12 * (dwl_up - wl_up)
end
if abs(dwl_down - wl_down) gt abs(skew_fall_ps / 1e12)
  let skew_fall_ps = 1e12 * (dwl_down - wl_down)
end
let wlen_to_wl_rise_ns = rise_ns
let wlen_to_wl_fall_ns = fall_ns
let dwl_skew_rise_ps = skew_rise_ps
let dwl_skew_fall_ps = skew_fall_ps
print wlen_to_wl_rise_ns wlen_to_wl_fall_ns dwl_skew_rise_ps dwl_skew_fall_ps

* highest unselected line, each selected line counted outside its own read
let unselected_mv = 0
let n = 0
while n < 16
  set name = "wl$&n"
  let level = v($name)
  let own = -1
  if n eq 5
    let own = 0
  end
  if n eq 10
    let own = 1
  end
  if n eq 15
    let own = 2
  end
  if n eq 0
    let own = 3
  end
  let k = 0
  while k < 5
    if k ne own
      let unselected_mv = max(unselected_mv, 1000 * vecmax(level[k * 1000, k * 1000 + 999]))
    end
    let k = k + 1
  end
  let n = n + 1
end
print unselected_mv

* energy of one read, less the idle window
meas tran q_read integ i(VDDV) from=10n to=20n
meas tran q_idle integ i(VDDV) from=40n to=50n
let energy_fj = -1e15 * 2 * v(half)[0] * (q_read - q_idle)
print energy_fj
.endc
.end
