humtrim sequencer in ngspice through d_cosim, with kit-cell edges
* Run it from a scratch folder, which gets the .vvp image, the shadow file and the VCD.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

vdd vdd 0 1.8
vss vss 0 0

* clock, reset and wake
vclk clk_src 0 pulse(0 1.8 0 0.2n 0.2n 24.8n 50n)
vrst rst_src 0 pwl(0 0 120n 0 120.2n 1.8)
vwake wake_src 0 pwl(0 0 310n 0 310.2n 1.8)

* One threshold for every adc_bridge. With in_low below in_high a slow sample
* inside the band gives X, and 0-X-1 is two posedges to Icarus, so the sequencer
* would step twice on one clock edge.
.model to_digital adc_bridge in_low=0.9 in_high=0.9 rise_delay=0.1n fall_delay=0.1n
.model to_analog dac_bridge out_low=0 out_high=1.8 out_undef=0.9 input_load=1f t_rise=0.1n t_fall=0.1n

astim [clk_src rst_src wake_src 0] [clk_d rst_n_d wake_d margin_d] to_digital

* sequencer
aseq [clk_d rst_n_d wake_d margin_d
+     d15_d d14_d d13_d d12_d d11_d d10_d d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d]
+    [power_d mclk_d a3_d a2_d a1_d a0_d mr_d done_d check_d] seq
.model seq d_cosim simulation="ivlng" delay=0.1n
+ sim_args=["humtrim_seq_cosim.vvp" "+shadow_file:seq_cosim_demo_shadow.txt"]

* always-on pin buffers
aseq_out [power_d mclk_d a3_d a2_d a1_d a0_d done_d] [power_u clk_u a3_u a2_u a1_u a0_u done_u] to_analog
xbuf_pd  power_u vss vss vdd vdd pd  sky130_fd_sc_hd__inv_2
xbuf_clk clk_u vss vss vdd vdd clk sky130_fd_sc_hd__buf_2
xbuf_a3  a3_u  vss vss vdd vdd a3  sky130_fd_sc_hd__buf_2
xbuf_a2  a2_u  vss vss vdd vdd a2  sky130_fd_sc_hd__buf_2
xbuf_a1  a1_u  vss vss vdd vdd a1  sky130_fd_sc_hd__buf_2
xbuf_a0  a0_u  vss vss vdd vdd a0  sky130_fd_sc_hd__buf_2

* macro pin and wire loads
cpd  pd  0 20f
cclk clk 0 10f
ca3  a3  0 10f
ca2  a2  0 10f
ca1  a1  0 10f
ca0  a0  0 10f

* ROM stand-in
* Word w reads as {w, ~w, w ^ A, w ^ 3}, so every D bit is one latched address
* bit or its complement and four flops make the whole stub. We keep it out of
* d_cosim because one ngspice run holds a single Icarus instance.
arom_in [clk a3 a2 a1 a0] [rom_clk_d rom_a3_d rom_a2_d rom_a1_d rom_a0_d] to_digital
arom3 rom_a3_d rom_clk_d null null q3_d nq3_d rom_flop
arom2 rom_a2_d rom_clk_d null null q2_d nq2_d rom_flop
arom1 rom_a1_d rom_clk_d null null q1_d nq1_d rom_flop
arom0 rom_a0_d rom_clk_d null null q0_d nq0_d rom_flop
.model rom_flop d_dff clk_delay=10n set_delay=0.1n reset_delay=0.1n rise_delay=0.1n fall_delay=0.1n ic=0

* D output drivers
arom_out [q3_d q2_d q1_d q0_d nq3_d nq2_d nq1_d nq0_d nq3_d q2_d nq1_d q0_d q3_d q2_d nq1_d nq0_d]
+        [r15_u r14_u r13_u r12_u r11_u r10_u r9_u r8_u r7_u r6_u r5_u r4_u r3_u r2_u r1_u r0_u]
+        to_analog
xbuf_d15 r15_u vss vss vdd vdd d15 sky130_fd_sc_hd__buf_2
xbuf_d14 r14_u vss vss vdd vdd d14 sky130_fd_sc_hd__buf_2
xbuf_d13 r13_u vss vss vdd vdd d13 sky130_fd_sc_hd__buf_2
xbuf_d12 r12_u vss vss vdd vdd d12 sky130_fd_sc_hd__buf_2
xbuf_d11 r11_u vss vss vdd vdd d11 sky130_fd_sc_hd__buf_2
xbuf_d10 r10_u vss vss vdd vdd d10 sky130_fd_sc_hd__buf_2
xbuf_d9  r9_u  vss vss vdd vdd d9  sky130_fd_sc_hd__buf_2
xbuf_d8  r8_u  vss vss vdd vdd d8  sky130_fd_sc_hd__buf_2
xbuf_d7  r7_u  vss vss vdd vdd d7  sky130_fd_sc_hd__buf_2
xbuf_d6  r6_u  vss vss vdd vdd d6  sky130_fd_sc_hd__buf_2
xbuf_d5  r5_u  vss vss vdd vdd d5  sky130_fd_sc_hd__buf_2
xbuf_d4  r4_u  vss vss vdd vdd d4  sky130_fd_sc_hd__buf_2
xbuf_d3  r3_u  vss vss vdd vdd d3  sky130_fd_sc_hd__buf_2
xbuf_d2  r2_u  vss vss vdd vdd d2  sky130_fd_sc_hd__buf_2
xbuf_d1  r1_u  vss vss vdd vdd d1  sky130_fd_sc_hd__buf_2
xbuf_d0  r0_u  vss vss vdd vdd d0  sky130_fd_sc_hd__buf_2

* D wire to the always-on domain
cd15 d15 0 10f
cd14 d14 0 10f
cd13 d13 0 10f
cd12 d12 0 10f
cd11 d11 0 10f
cd10 d10 0 10f
cd9  d9  0 10f
cd8  d8  0 10f
cd7  d7  0 10f
cd6  d6  0 10f
cd5  d5  0 10f
cd4  d4  0 10f
cd3  d3  0 10f
cd2  d2  0 10f
cd1  d1  0 10f
cd0  d0  0 10f

ad_in [d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0]
+     [d15_d d14_d d13_d d12_d d11_d d10_d d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d]
+     to_digital

.control
set num_threads=1

* build the sequencer image in the current folder
shell rm -f humtrim_seq_cosim.vvp seq_cosim_demo_shadow.txt
shell iverilog -g2012 -s humtrim_seq_cosim -o humtrim_seq_cosim.vvp -DFUNCTIONAL "-DUNIT_DELAY=" $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog/primitives.v $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog/sky130_fd_sc_hd.v $inputdir/../../rtl/humtrim_seq_cosim.sv $inputdir/../../rtl/humtrim_seq.sv

save clk pd a0 a3 d0 d15 wake_src done_u
tran 0.5n 1.8u

* sequence timing
meas tran t_wake when v(wake_src)=0.9 rise=1
meas tran t_pd_fall when v(pd)=0.9 fall=1
meas tran t_clk_first when v(clk)=0.9 rise=1
meas tran t_clk_last when v(clk)=0.9 rise=16
meas tran t_pd_rise when v(pd)=0.9 rise=1 td=500n
meas tran t_done when v(done_u)=0.9 rise=1
let idle_cycles = (t_clk_first - t_pd_fall) / 50n
let last_to_pd_ns = (t_pd_rise - t_clk_last) / 1n
let clk_high = v(clk) gt 0.9
let clk_steps = clk_high[1,length(clk_high)-1] gt clk_high[0,length(clk_high)-2]
let clk_rises = mean(clk_steps) * length(clk_steps)
print idle_cycles clk_rises last_to_pd_ns

* digital trace of the sequencer pins
eprvcd clk_d rst_n_d wake_d power_d mclk_d a3_d a2_d a1_d a0_d done_d d15_d d0_d > seq_cosim_demo.vcd

* shadow register against the stub's code, a count of 1 is a match
shell grep -H -c "done=1 check_ok=0 mr=0 0fa3 1eb2 2d81 3c90 4be7 5af6 69c5 78d4 872b 963a a509 b418 c36f d27e e14d f05c" seq_cosim_demo_shadow.txt
.endc

.end
