caecol address setup margin
* Pixel 15 fires once at the code dsel; bench/setup_search.sp finds the register setup time in the same sample.
.param dsel=1 fire=5n edge=50p width=200p
.include $ROOT/bench/column_bench.inc

* pixel 15 sets every address bit from the idle bus
vtrigger15 t15 0 pwl(0 0 {fire} 0 {fire+edge} 1 {fire+edge+width} 1 {fire+2*edge+width} 0)
vtrigger0 t0 0 0
vtrigger1 t1 0 0
vtrigger2 t2 0 0
vtrigger3 t3 0 0
vtrigger4 t4 0 0
vtrigger5 t5 0 0
vtrigger6 t6 0 0
vtrigger7 t7 0 0
vtrigger8 t8 0 0
vtrigger9 t9 0 0
vtrigger10 t10 0 0
vtrigger11 t11 0 0
vtrigger12 t12 0 0
vtrigger13 t13 0 0
vtrigger14 t14 0 0

.tran 100p {fire+20n} 0 1n

.control
set wr_singlescale
set wr_vecnames
save v(vddl) v(t15) v(evt) v(xcolumn.bit0) v(xcolumn.bit1) v(xcolumn.bit2) v(xcolumn.bit3)
run
wrdata setup.dat v(vddl) v(t15) v(evt) v(xcolumn.bit0) v(xcolumn.bit1) v(xcolumn.bit2) v(xcolumn.bit3)
.endc
