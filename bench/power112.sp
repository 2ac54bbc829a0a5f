caecol 112-pixel column, idle power and event energy
* Pixel 111 primes every register at 20 ns, the idle power is taken from 300 to 500 ns, and pixels 0, 42 and
* 111 then fire once each in slots of 250 ns (caecol/power112.py holds the plan). About 2 minutes at typ.
.param dsel=1
.include $ROOT/bench/column112_harness.inc
.include $ROOT/bench/power112_triggers.inc

.tran 1n 1250n 0 10n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* save the supply sources, ahead of their 10 Ohm resistors
save i(vsupply_h) i(vsupply_l) v(supply_h) v(supply_l) v(trigger) v(vddl_column) v(xcolumn.nout) v(evt)
run
wrdata power112.dat i(vsupply_h) i(vsupply_l) v(supply_h) v(supply_l) v(trigger)
let vddl_column_start = v(vddl_column)[0]
print vddl_column_start
.endc
