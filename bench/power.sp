caecol power at 1 Mcount/s
* About 5 minutes at typ.
.param dsel=1 start=500n
.include $ROOT/bench/column_bench.inc
.include $ROOT/bench/power_triggers.inc

* store the Poisson window only
* The operating point already holds the bias and the column at rest, so a short lead-in is enough.
.tran 1n {start+window} {start}

.control
set wr_singlescale
set wr_vecnames

* save the supply sources, ahead of their 10 Ohm resistors
save i(vsupply_h) i(vsupply_l) v(supply_h) v(supply_l) v(trigger)
run
wrdata power.dat i(vsupply_h) i(vsupply_l) v(supply_h) v(supply_l) v(trigger)
.endc
