* humtrim periphery, for the benches and the generated macro tops
.include humtrim_header.sp
.include humtrim_ctrl.sp
.include humtrim_decoder.sp
.include humtrim_precharge.sp
.include humtrim_replica.sp
.include humtrim_sense.sp
.include humtrim_sense_inv.sp
