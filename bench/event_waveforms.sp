caecol event waveforms
* Pixel 10 (1010) fires, then pixel 5 (0101), so every ADDR bit changes on the second event.
* Written for the datasheet plot, not held by a row. About 15 s at typ.
.param dsel=1 first=50n second=100n edge=50p width=200p
.include $ROOT/bench/column_bench.inc

* fire pixel 10, then pixel 5
vtrigger10 t10 0 pwl(0 0 {first} 0 {first+edge} 1 {first+edge+width} 1 {first+2*edge+width} 0)
vtrigger5 t5 0 pwl(0 0 {second} 0 {second+edge} 1 {second+edge+width} 1 {second+2*edge+width} 0)

* keep the other pixels quiet
vtrigger0 t0 0 0
vtrigger1 t1 0 0
vtrigger2 t2 0 0
vtrigger3 t3 0 0
vtrigger4 t4 0 0
vtrigger6 t6 0 0
vtrigger7 t7 0 0
vtrigger8 t8 0 0
vtrigger9 t9 0 0
vtrigger11 t11 0 0
vtrigger12 t12 0 0
vtrigger13 t13 0 0
vtrigger14 t14 0 0
vtrigger15 t15 0 0

.tran 10p 130n 0 1n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vddh) v(vddl) v(trigger) v(k5) v(xcolumn.nout) v(evt) v(addr0) v(addr1) v(addr2) v(addr3)
run
wrdata event.dat v(vddh) v(vddl) v(trigger) v(k5) v(xcolumn.nout) v(evt) v(addr0) v(addr1) v(addr2) v(addr3)
.endc
