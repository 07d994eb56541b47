* wake bench without its macro, included by wake16.sp and wake32.sp
.include rig.sp
.include sequencer_rig.sp

* supplies
Vmacro vdd 0 {vdd}
Vdriver vdrv 0 {vdd}

Xrig vdrv 0 pd clk a0 a1 a2 a3 a4 mr d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 sequencer_rig


* power-on: the gated rail starts discharged
.ic v(xdut.vddv)=0

* the sequencer reads one word every 50 ns after its wait, so the run grows with the word count
* A 3 ns step limit is enough for the idle half of each cycle: against 1 ns the wake time moved 0.11 ns and the
* rail's settling not at all, for 9% less run time.
.param stop={words * 50n + 450n}
.tran 0.1n {stop} 0 3n

* ngspice cuts trtol from 7 to 1 in any deck with XSPICE devices, which doubles the macro's time steps; the
* sequencer's events are timed by its bridges, so the run keeps the trtol of the other transistor benches.
.control
set num_threads=1
set xtrtol=7
save v(vdd) v(pd) v(clk) v(xdut.vddv) i(vmacro) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12) v(d13) v(d14) v(d15)
run
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(vdd) v(pd) v(clk) v(xdut.vddv) i(vmacro) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12) v(d13) v(d14) v(d15)
.endc
