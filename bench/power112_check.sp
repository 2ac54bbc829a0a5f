caecol 112-pixel column power at 1 Mcount/s, seeded Poisson input
* A pixel-111 event primes every register at 50 ns, and the 20 us window opens at 500 ns. The run takes about
* 15 minutes at typ, so it runs outside CI (make power112-check).
.param dsel=1
.include $ROOT/bench/column112_harness.inc
.include $ROOT/bench/power112_check_triggers.inc

.tran 1n {start+window} 0 10n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* save the supply sources, ahead of their 10 Ohm resistors
save i(vsupply_h) i(vsupply_l) v(supply_h) v(supply_l) v(trigger)
run
wrdata power.dat i(vsupply_h) i(vsupply_l) v(supply_h) v(supply_l) v(trigger)
.endc
