# humtrim_seq: 20 MHz always-on clock, the macro's CLK forwarded on mclk

create_clock -name clk -period 50 [get_ports clk]

# The macro's CLK is clk through the kit's clock gate and a buffer. Its latency is
# traced through the gate's clock arc only, never through the enable's register.
# The gate's enable is timed by the cell's own setup and hold to the CLK rise.
create_generated_clock -name mclk -source [get_ports clk] -combinational [get_ports mclk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Macro data D, counted from the macro's CLK. The late bound is the access limit.
# The early bound is the fastest CLK-to-D of the read bench at ff on the extracted
# core. It is 1.085 ns at -40 C and 1.174 ns at 85 C, and we take the smaller.
set_input_delay -clock mclk -max 25 [get_ports {d[*]}]
set_input_delay -clock mclk -min 1.085 [get_ports {d[*]}]

# The macro takes A and MR from 5 ns before to 5 ns after its CLK rise.
set_output_delay -clock mclk -max 5 [get_ports {addr[*] mr}]
set_output_delay -clock mclk -min -5 [get_ports {addr[*] mr}]

# shadow register, done, check_ok and the header's pd, to logic on clk
set_output_delay -clock clk -max 25 [get_ports {shadow[*] done check_ok pd}]
set_output_delay -clock clk -min 0 [get_ports {shadow[*] done check_ok pd}]

# wake and margin pass two-flop synchronisers. On the first edge after rst_n rises
# every register but the synchronisers' first stages keeps its reset value, so the
# release needs no timed edge either.
set_false_path -from [get_ports {wake margin rst_n}]
