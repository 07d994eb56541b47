* humtrim sense inverter trip point
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/humtrim_sense.sp
.include ../../spice/humtrim_sense_inv.sp
.param vdd=1.8
.temp 27

VDDV vddv 0 {vdd}
VHALF half 0 {vdd/2}
VIN in 0 0

* twin load: a second inverter on the output, as in the replica
Xdut in sn vddv 0 humtrim_sense_inv
Xload sn out2 vddv 0 humtrim_sense_inv

.control
set num_threads=1
dc VIN 0 2.0 0.5m
meas dc trip_v find v(in) when v(sn)=v(half)
let trip_frac = trip_v / (2 * v(half)[0])
print trip_frac
.endc
.end
