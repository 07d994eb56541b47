* humtrim32 standby bench: power-down current from the power-on state, inputs low then high
.include ../spice/humtrim32_blocks.sp
.include standby.sp
.include ../spice/generated/humtrim32_trim.sp

Xdut vdd 0 pd clk a0 a1 a2 a3 a4 mr d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 humtrim32_trim
