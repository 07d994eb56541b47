* humtrim standby long bench: a powered macro after two reads, then PD raised and held for 200 us
.include ../spice/humtrim_blocks.sp
.include standby_long.sp
.include ../spice/generated/humtrim_trim.sp

Xdut vdd 0 pd clk a0 a1 a2 a3 mr d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 humtrim_trim
