* humtrim word line: humtrim_decoder driving a 16-column row, far end

* Poly at the kit's high sheet resistance (53.5 ohm/sq at ss) over the 0.9 um pitch and 0.15 um width. The
* extraction is C only and leaves this out, so the line's resistance stays in the load.
.param rseg={53.5 * 0.9 / 0.15}

* supplies: decoder, address and WLEN drivers
VDDV vddv 0 {vdd}
VDRV vdrv 0 {vdd}
VHALF half 0 {vdd/2}
VTOP top 0 {0.9*vdd}

* words 5, 10, 15 and 0 every 10 ns, WLEN high from 2 to 6 ns of each read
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

* 16-column row: 16 cell gates, drains alternately on VSS and open, and 0.5 fF of wire a column
* spread along the unstrapped poly; FAR is the last cell
.subckt rowload WL FAR
R0 WL n1 {rseg}
C0 n1 0 0.5f
XC0 0 n1 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
R1 n1 n2 {rseg}
C1 n2 0 0.5f
XC1 open1 n2 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
R2 n2 n3 {rseg}
C2 n3 0 0.5f
XC2 0 n3 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
R3 n3 n4 {rseg}
C3 n4 0 0.5f
XC3 open3 n4 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
R4 n4 n5 {rseg}
C4 n5 0 0.5f
XC4 0 n5 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
R5 n5 n6 {rseg}
C5 n6 0 0.5f
XC5 open5 n6 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
R6 n6 n7 {rseg}
C6 n7 0 0.5f
XC6 0 n7 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
R7 n7 n8 {rseg}
C7 n8 0 0.5f
XC7 open7 n8 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
R8 n8 n9 {rseg}
C8 n9 0 0.5f
XC8 0 n9 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
R9 n9 n10 {rseg}
C9 n10 0 0.5f
XC9 open9 n10 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
R10 n10 n11 {rseg}
C10 n11 0 0.5f
XC10 0 n11 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
R11 n11 n12 {rseg}
C11 n12 0 0.5f
XC11 open11 n12 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
R12 n12 n13 {rseg}
C12 n13 0 0.5f
XC12 0 n13 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
R13 n13 n14 {rseg}
C13 n14 0 0.5f
XC13 open13 n14 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
R14 n14 n15 {rseg}
C14 n15 0 0.5f
XC14 0 n15 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
R15 n15 FAR {rseg}
C15 FAR 0 0.5f
XC15 open15 FAR 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends rowload
XL0 wl0 far0 rowload
XL1 wl1 far1 rowload
XL2 wl2 far2 rowload
XL3 wl3 far3 rowload
XL4 wl4 far4 rowload
XL5 wl5 far5 rowload
XL6 wl6 far6 rowload
XL7 wl7 far7 rowload
XL8 wl8 far8 rowload
XL9 wl9 far9 rowload
XL10 wl10 far10 rowload
XL11 wl11 far11 rowload
XL12 wl12 far12 rowload
XL13 wl13 far13 rowload
XL14 wl14 far14 rowload
XL15 wl15 far15 rowload

* dummy row with the replica cell at its far end
XLD dwl dwl_far rowload
XCR replica_drain dwl_far 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.control
set num_threads=1
save v(wlen) v(half) v(top) v(wl5) v(wl10) v(wl15) v(wl0) v(far5) v(far10) v(far15) v(far0) v(dwl_far)
tran 5p 40n

* far end at 90% of VDD after WLEN at half VDD, in each read; the slowest counts
let far_ns = 0
let near_ns = 0
let skew_ps = 0
meas tran wlen_up when v(wlen)=v(half) rise=1
meas tran near_up when v(wl5)=v(top) rise=1
meas tran far_up when v(far5)=v(top) rise=1
meas tran dwl_up when v(dwl_far)=v(top) rise=1
let near_ns = max(near_ns, 1e9 * (near_up - wlen_up))
let far_ns = max(far_ns, 1e9 * (far_up - wlen_up))
if abs(dwl_up - far_up) gt abs(skew_ps / 1e12)
  let skew_ps = 1e12 * (dwl_up - far_up)
end
meas tran wlen_up when v(wlen)=v(half) rise=2
meas tran near_up when v(wl10)=v(top) rise=1
meas tran far_up when v(far10)=v(top) rise=1
meas tran dwl_up when v(dwl_far)=v(top) rise=2
let near_ns = max(near_ns, 1e9 * (near_up - wlen_up))
let far_ns = max(far_ns, 1e9 * (far_up - wlen_up))
if abs(dwl_up - far_up) gt abs(skew_ps / 1e12)
  let skew_ps = 1e12 * (dwl_up - far_up)
end
meas tran wlen_up when v(wlen)=v(half) rise=3
meas tran near_up when v(wl15)=v(top) rise=1
meas tran far_up when v(far15)=v(top) rise=1
meas tran dwl_up when v(dwl_far)=v(top) rise=3
let near_ns = max(near_ns, 1e9 * (near_up - wlen_up))
let far_ns = max(far_ns, 1e9 * (far_up - wlen_up))
if abs(dwl_up - far_up) gt abs(skew_ps / 1e12)
  let skew_ps = 1e12 * (dwl_up - far_up)
end
meas tran wlen_up when v(wlen)=v(half) rise=4
meas tran near_up when v(wl0)=v(top) rise=1
meas tran far_up when v(far0)=v(top) rise=1
meas tran dwl_up when v(dwl_far)=v(top) rise=4
let near_ns = max(near_ns, 1e9 * (near_up - wlen_up))
let far_ns = max(far_ns, 1e9 * (far_up - wlen_up))
if abs(dwl_up - far_up) gt abs(skew_ps / 1e12)
  let skew_ps = 1e12 * (dwl_up - far_up)
end
let wlen_to_near_ns = near_ns
let wlen_to_wordline_ns = far_ns
let dwl_far_skew_ps = skew_ps
print wlen_to_near_ns wlen_to_wordline_ns dwl_far_skew_ps

* poly lag along the line, near end to far end at half VDD
meas tran near_half when v(wl5)=v(half) rise=1
meas tran far_half when v(far5)=v(half) rise=1
let wordline_lag_ps = 1e12 * (far_half - near_half)
print wordline_lag_ps
.endc
.end
