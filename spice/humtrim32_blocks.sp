* humtrim32 periphery, for the benches and the generated 32-word macro tops
.include humtrim_blocks.sp
.include humtrim32_ctrl.sp
.include humtrim32_precharge.sp
.include humtrim32_replica.sp
.include humtrim32_colmux.sp
