* humtrim sense stage, three strobed reads
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../spice/humtrim_sense.sp
.include ../../spice/humtrim_sense_inv.sp
.param vdd=1.8
.temp 27

* supplies: block, bench drivers, always-on loads
VDDV vddv 0 {vdd}
VDRV vdrv 0 {vdd}
VDD vdd 0 {vdd}
VHALF half 0 {vdd/2}

* Reads start every 20 ns from 5 ns. Read 1 opens WLA (cells on even bits),
* reads 2 and 3 open WLB (cells on odd bits), so read 2 toggles every D and
* read 3 toggles none. 65 to 85 ns is idle for the energy baseline.
VPRE pre_in 0 pwl(0 {vdd} 5n {vdd} 5.1n 0 12.5n 0 12.6n {vdd} 25n {vdd} 25.1n 0 32.5n 0 32.6n {vdd}
+ 45n {vdd} 45.1n 0 52.5n 0 52.6n {vdd})
VWLA wla_in 0 pwl(0 {vdd} 5.5n {vdd} 5.6n 0 11.5n 0 11.6n {vdd})
VWLB wlb_in 0 pwl(0 {vdd} 25.5n {vdd} 25.6n 0 31.5n 0 31.6n {vdd} 45.5n {vdd} 45.6n 0 51.5n 0 51.6n {vdd})
VSAE sae_in 0 pwl(0 {vdd} 8n {vdd} 8.1n 0 11n 0 11.1n {vdd} 28n {vdd} 28.1n 0 31n 0 31.1n {vdd}
+ 48n {vdd} 48.1n 0 51n 0 51.1n {vdd})

* kit drivers
XDPRE pre_in 0 0 vdrv vdrv pre_n sky130_fd_sc_hd__inv_2
XDWLA wla_in 0 0 vdrv vdrv wla sky130_fd_sc_hd__inv_2
XDWLB wlb_in 0 0 vdrv vdrv wlb sky130_fd_sc_hd__inv_2
XDSAE sae_in 0 0 vdrv vdrv sae sky130_fd_sc_hd__inv_2

* word-line wire
CWLA wla 0 8f
CWLB wlb 0 8f

* bitlines: precharge pfet, one programmed cell, 25 fF with the sense input
XPRE0 bl0 pre_n vdrv vdrv sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCELL0 bl0 wla 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
CBL0 bl0 0 21f
XPRE1 bl1 pre_n vdrv vdrv sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCELL1 bl1 wlb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
CBL1 bl1 0 21f
XPRE2 bl2 pre_n vdrv vdrv sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCELL2 bl2 wla 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
CBL2 bl2 0 21f
XPRE3 bl3 pre_n vdrv vdrv sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCELL3 bl3 wlb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
CBL3 bl3 0 21f
XPRE4 bl4 pre_n vdrv vdrv sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCELL4 bl4 wla 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
CBL4 bl4 0 21f
XPRE5 bl5 pre_n vdrv vdrv sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCELL5 bl5 wlb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
CBL5 bl5 0 21f
XPRE6 bl6 pre_n vdrv vdrv sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCELL6 bl6 wla 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
CBL6 bl6 0 21f
XPRE7 bl7 pre_n vdrv vdrv sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCELL7 bl7 wlb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
CBL7 bl7 0 21f
XPRE8 bl8 pre_n vdrv vdrv sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCELL8 bl8 wla 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
CBL8 bl8 0 21f
XPRE9 bl9 pre_n vdrv vdrv sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCELL9 bl9 wlb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
CBL9 bl9 0 21f
XPRE10 bl10 pre_n vdrv vdrv sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCELL10 bl10 wla 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
CBL10 bl10 0 21f
XPRE11 bl11 pre_n vdrv vdrv sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCELL11 bl11 wlb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
CBL11 bl11 0 21f
XPRE12 bl12 pre_n vdrv vdrv sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCELL12 bl12 wla 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
CBL12 bl12 0 21f
XPRE13 bl13 pre_n vdrv vdrv sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCELL13 bl13 wlb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
CBL13 bl13 0 21f
XPRE14 bl14 pre_n vdrv vdrv sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCELL14 bl14 wla 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
CBL14 bl14 0 21f
XPRE15 bl15 pre_n vdrv vdrv sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCELL15 bl15 wlb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
CBL15 bl15 0 21f

Xdut bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 sae d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 vddv 0 humtrim_sense

* output loads: kit buffer on VDD, wire, header clamp
XBUF0 d0 0 0 vdd vdd q0 sky130_fd_sc_hd__buf_2
CD0 d0 0 5f
XCLAMP0 d0 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBUF1 d1 0 0 vdd vdd q1 sky130_fd_sc_hd__buf_2
CD1 d1 0 5f
XCLAMP1 d1 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBUF2 d2 0 0 vdd vdd q2 sky130_fd_sc_hd__buf_2
CD2 d2 0 5f
XCLAMP2 d2 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBUF3 d3 0 0 vdd vdd q3 sky130_fd_sc_hd__buf_2
CD3 d3 0 5f
XCLAMP3 d3 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBUF4 d4 0 0 vdd vdd q4 sky130_fd_sc_hd__buf_2
CD4 d4 0 5f
XCLAMP4 d4 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBUF5 d5 0 0 vdd vdd q5 sky130_fd_sc_hd__buf_2
CD5 d5 0 5f
XCLAMP5 d5 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBUF6 d6 0 0 vdd vdd q6 sky130_fd_sc_hd__buf_2
CD6 d6 0 5f
XCLAMP6 d6 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBUF7 d7 0 0 vdd vdd q7 sky130_fd_sc_hd__buf_2
CD7 d7 0 5f
XCLAMP7 d7 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBUF8 d8 0 0 vdd vdd q8 sky130_fd_sc_hd__buf_2
CD8 d8 0 5f
XCLAMP8 d8 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBUF9 d9 0 0 vdd vdd q9 sky130_fd_sc_hd__buf_2
CD9 d9 0 5f
XCLAMP9 d9 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBUF10 d10 0 0 vdd vdd q10 sky130_fd_sc_hd__buf_2
CD10 d10 0 5f
XCLAMP10 d10 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBUF11 d11 0 0 vdd vdd q11 sky130_fd_sc_hd__buf_2
CD11 d11 0 5f
XCLAMP11 d11 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBUF12 d12 0 0 vdd vdd q12 sky130_fd_sc_hd__buf_2
CD12 d12 0 5f
XCLAMP12 d12 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBUF13 d13 0 0 vdd vdd q13 sky130_fd_sc_hd__buf_2
CD13 d13 0 5f
XCLAMP13 d13 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBUF14 d14 0 0 vdd vdd q14 sky130_fd_sc_hd__buf_2
CD14 d14 0 5f
XCLAMP14 d14 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBUF15 d15 0 0 vdd vdd q15 sky130_fd_sc_hd__buf_2
CD15 d15 0 5f
XCLAMP15 d15 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.control
set num_threads=1
save v(sae) v(half) v(d0) v(d1) v(bl0) v(bl1) i(VDDV) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12) v(d13) v(d14) v(d15)
option interp
tran 5p 85n

* strobe to output, read 2
meas tran t_sae when v(sae)=v(half) rise=2
meas tran t_rise when v(d0)=v(half) rise=1 from=28n
meas tran t_fall when v(d1)=v(half) fall=1 from=28n
let sae_to_d_rise_ns = (t_rise - t_sae) * 1e9
let sae_to_d_fall_ns = (t_fall - t_sae) * 1e9
print sae_to_d_rise_ns sae_to_d_fall_ns

* no change on D during read 3
meas tran d0_low min v(d0) from=45n to=65n
meas tran d1_high max v(d1) from=45n to=65n
let hold_glitch_mv = 1000 * max(2 * v(half)[0] - d0_low, d1_high)
print hold_glitch_mv

* every D after each read, sampled at 20, 40 and 60 ns
let errors = 0
let bit = 0
while bit < 16
  set name = "d$&bit"
  let level = v($name)
  let odd = bit - 2 * floor(bit / 2)
  if odd
    let errors = errors + (level[4000] lt v(half)[0]) + (level[8000] gt v(half)[0]) + (level[12000] gt v(half)[0])
  else
    let errors = errors + (level[4000] gt v(half)[0]) + (level[8000] lt v(half)[0]) + (level[12000] lt v(half)[0])
  end
  let bit = bit + 1
end
print errors

* block energy per bit, less the idle window
meas tran q_toggle integ i(VDDV) from=25n to=45n
meas tran q_hold integ i(VDDV) from=45n to=65n
meas tran q_idle integ i(VDDV) from=65n to=85n
let energy_toggle_fj = -1e15 * 2 * v(half)[0] * (q_toggle - q_idle) / 16
let energy_hold_fj = -1e15 * 2 * v(half)[0] * (q_hold - q_idle) / 16
print energy_toggle_fj energy_hold_fj
.endc
.end
