* humtrim read bench: 19 reads at 20 MHz alternating the last two words (A0 toggling), the last two timed
.include ../spice/humtrim_blocks.sp
.include read.sp
.include ../spice/generated/humtrim_alternating.sp

Xdut vdd 0 pd clk a0 a1 a2 a3 mr d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 humtrim_alternating
