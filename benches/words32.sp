* the 32-word macro in the shared benches
.param words=32

* the sequencer image of this size, between the rig's logic nodes and its pin drivers
.subckt sequencer_core clock reset wake margin d15_l d14_l d13_l d12_l d11_l d10_l d9_l d8_l d7_l d6_l d5_l d4_l d3_l d2_l d1_l d0_l
+ power_u clk_u a4_u a3_u a2_u a1_u a0_u mr_u done_u check_u VSS
Asequencer [clock reset wake margin d15_l d14_l d13_l d12_l d11_l d10_l d9_l d8_l d7_l d6_l d5_l d4_l d3_l d2_l d1_l d0_l]
+ [power_l clk_l a4_l a3_l a2_l a1_l a0_l mr_l done_l check_l] sequencer32
Apins [power_l clk_l a4_l a3_l a2_l a1_l a0_l mr_l done_l check_l]
+ [power_u clk_u a4_u a3_u a2_u a1_u a0_u mr_u done_u check_u] to_pin
.ends sequencer_core
