# The buffer from the clock gate to the macro's CLK comes from the RTL; the
# floorplan's buffer removal would otherwise take it out. The gate itself stays
# free, because clock tree synthesis must reconnect its CLK pin.
set kept [get_cells clock_driver]
if { [llength $kept] != 1 } {
  error "the macro clock's buffer is missing from the netlist"
}
set_dont_touch $kept
