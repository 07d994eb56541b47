* humtrim model bench: header, power-down current, release and the gated rail's charge
.include @header@
.include @netlist@

* supplies
Vmacro vdd 0 {vdd}
Vdriver vdrv 0 {vdd}

* power-down from the power-on state for 10 us, then released
Vpowerdown pd_in 0 pwl(0 {vdd} 10u {vdd} 10.0002u 0)
Xpd pd_in 0 0 vdrv vdrv pd sky130_fd_sc_hd__buf_2

Xdut vdd vddv 0 pd d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 humtrim_header

* output wire
Cd0 d0 0 5f
Cd1 d1 0 5f
Cd2 d2 0 5f
Cd3 d3 0 5f
Cd4 d4 0 5f
Cd5 d5 0 5f
Cd6 d6 0 5f
Cd7 d7 0 5f
Cd8 d8 0 5f
Cd9 d9 0 5f
Cd10 d10 0 5f
Cd11 d11 0 5f
Cd12 d12 0 5f
Cd13 d13 0 5f
Cd14 d14 0 5f
Cd15 d15 0 5f

* power-on: the gated rail starts discharged
.ic v(vddv)=0

* Gear integration, because trapezoidal ringing on the supply currents spoils the charge integrals.
.option method=gear

.control
set num_threads=1
save i(vmacro) v(vdd) v(vddv) v(pd)
tran 1n 12u 0 1n
meas tran supply avg v(vdd) from=0 to=12u
let half = supply / 2
let settled = 0.95 * supply
meas tran current_down avg i(vmacro) from=8u to=10u
meas tran release when v(pd)=$&half fall=1
meas tran rail_up when v(vddv)=$&settled rise=last
meas tran charge_wake integ i(vmacro) from=10u to=11u
meas tran current_on avg i(vmacro) from=11.5u to=12u
echo figures
print supply current_down release rail_up charge_wake current_on
.endc
.end
