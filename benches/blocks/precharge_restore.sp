* humtrim precharge, restore of discharged bitlines
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../spice/humtrim_precharge.sp
.param vdd=1.8
.temp 27

VDDV vddv 0 {vdd}
VDRV vdrv 0 {vdd}
VHALF half 0 {vdd/2}
VTOP top 0 {vdd - 0.05}

* PRE_N falls at 2 ns through a kit inverter
VPRE pre_in 0 pwl(0 0 2n 0 2.1n {vdd})
XDPRE pre_in 0 0 vdrv vdrv pre_n sky130_fd_sc_hd__inv_2

Xdut pre_n vddv bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 rbl vddv humtrim_precharge

* bitline loads, every line fully discharged at the start
CBL0 bl0 0 25f
CBL1 bl1 0 25f
CBL2 bl2 0 25f
CBL3 bl3 0 25f
CBL4 bl4 0 25f
CBL5 bl5 0 25f
CBL6 bl6 0 25f
CBL7 bl7 0 25f
CBL8 bl8 0 25f
CBL9 bl9 0 25f
CBL10 bl10 0 25f
CBL11 bl11 0 25f
CBL12 bl12 0 25f
CBL13 bl13 0 25f
CBL14 bl14 0 25f
CBL15 bl15 0 25f
CRBL rbl 0 50f
.ic v(bl0)=0 v(bl1)=0 v(bl2)=0 v(bl3)=0 v(bl4)=0 v(bl5)=0 v(bl6)=0 v(bl7)=0 v(bl8)=0 v(bl9)=0 v(bl10)=0 v(bl11)=0 v(bl12)=0 v(bl13)=0 v(bl14)=0 v(bl15)=0 v(rbl)=0

.control
set num_threads=1
save v(pre_n) v(half) v(top) v(bl0) v(bl15) v(rbl) i(VDDV)
tran 5p 14n
meas tran t_pre when v(pre_n)=v(half) fall=1
meas tran t_bl0 when v(bl0)=v(top) rise=1
meas tran t_bl15 when v(bl15)=v(top) rise=1
meas tran t_rbl when v(rbl)=v(top) rise=1
let restore_bl_ns = (max(t_bl0, t_bl15) - t_pre) * 1e9
let restore_rbl_ns = (t_rbl - t_pre) * 1e9
print restore_bl_ns restore_rbl_ns
.endc
.end
