caecol power at 1 Mcount/s
* About 2 minutes at typ.
.param dsel=1 start=500n
.include $ROOT/bench/column_bench.inc
.include $ROOT/bench/power_triggers.inc

* The column has no reset, and the operating point can leave the registers' slave latches at their metastable
* point, which draws tens of microamperes from VDDL. The priming event at prime sets every register, and the
* window opens at start, once that event has settled. The time before the window is stored too, so the
* measurement can check it.
.tran 1n {start+window} 0 1n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* save the supply sources, ahead of their 10 Ohm resistors
save i(vsupply_h) i(vsupply_l) v(supply_h) v(supply_l) v(trigger)
run
wrdata power.dat i(vsupply_h) i(vsupply_l) v(supply_h) v(supply_l) v(trigger)
.endc
