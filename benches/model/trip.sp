* humtrim model bench: trip point of the sense inverter with its twin load
.include @header@
.include @netlist@

Vblock vblock 0 {vdd}
Vin in 0 0
Xdut in sensed vblock 0 humtrim_sense_inv
Xload sensed sensed_bar vblock 0 humtrim_sense_inv

.control
set num_threads=1
dc Vin 0 2.0 0.5m
let half = v(vblock)[0] / 2
meas dc trip_v find v(in) when v(sensed)=$&half
let supply = v(vblock)[0]
echo figures
print supply trip_v
.endc
.end
