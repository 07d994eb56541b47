* always-on side of the sequencer benches: the sequencer in Icarus, its pin buffers and D input buffers

* Normal read unless the deck asks for a margin read. ngspice keeps the last .param of a name, so a deck sets
* margin=1 on a line after its include of this file.
.param margin=0

* One threshold on every adc_bridge. A band would give X for a sample inside it,
* and 0-X-1 is two rising edges to Icarus.
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=0.1n fall_delay=0.1n
.model to_pin dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=0.1n t_fall=0.1n

* one sequencer image for each macro size; the configuration's size file picks one in sequencer_core
.model sequencer16 d_cosim simulation="ivlng" delay=0.1n
+ sim_args=["$ROOT/build/rtl/humtrim_seq_cosim.vvp" "+shadow_file:shadow.txt"]
.model sequencer32 d_cosim simulation="ivlng" delay=0.1n
+ sim_args=["$ROOT/build/rtl/humtrim_seq32_cosim.vvp" "+shadow_file:shadow.txt"]

.subckt sequencer_rig VDRV VSS PD CLK A0 A1 A2 A3 A4 MR D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15

* 20 MHz clock, reset released at 50 ns, wake rising at 100 ns, margin read when the deck sets margin=1
Vclock clock_in VSS pulse(0 {vdd} 0 0.2n 0.2n 24.8n 50n)
Vreset reset_in VSS pwl(0 0 50n 0 50.2n {vdd})
Vwake wake_in VSS pwl(0 0 100n 0 100.2n {vdd})
Vmargin margin_in VSS {margin*vdd}

Asystem [clock_in reset_in wake_in margin_in] [clock_l reset_l wake_l margin_l] to_logic

Xsequencer clock_l reset_l wake_l margin_l
+ d15_l d14_l d13_l d12_l d11_l d10_l d9_l d8_l d7_l d6_l d5_l d4_l d3_l d2_l d1_l d0_l
+ power_u clk_u a4_u a3_u a2_u a1_u a0_u mr_u done_u check_u VSS sequencer_core

* pin drivers, with wire to the macro
Xpd power_u VSS VSS VDRV VDRV PD sky130_fd_sc_hd__inv_2
Xclk clk_u VSS VSS VDRV VDRV CLK sky130_fd_sc_hd__buf_2
Xa4 a4_u VSS VSS VDRV VDRV A4 sky130_fd_sc_hd__buf_2
Xa3 a3_u VSS VSS VDRV VDRV A3 sky130_fd_sc_hd__buf_2
Xa2 a2_u VSS VSS VDRV VDRV A2 sky130_fd_sc_hd__buf_2
Xa1 a1_u VSS VSS VDRV VDRV A1 sky130_fd_sc_hd__buf_2
Xa0 a0_u VSS VSS VDRV VDRV A0 sky130_fd_sc_hd__buf_2
Xmr mr_u VSS VSS VDRV VDRV MR sky130_fd_sc_hd__buf_2
Cpd PD VSS 20f
Cclk CLK VSS 10f
Ca4 A4 VSS 10f
Ca3 A3 VSS 10f
Ca2 A2 VSS 10f
Ca1 A1 VSS 10f
Ca0 A0 VSS 10f
Cmr MR VSS 10f
Cdone done_u VSS 1f
Ccheck check_u VSS 1f

* D input buffers
Xload D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VDRV VSS rig_outputs
Adata [Q15 Q14 Q13 Q12 Q11 Q10 Q9 Q8 Q7 Q6 Q5 Q4 Q3 Q2 Q1 Q0]
+ [d15_l d14_l d13_l d12_l d11_l d10_l d9_l d8_l d7_l d6_l d5_l d4_l d3_l d2_l d1_l d0_l] to_logic

.ends sequencer_rig
