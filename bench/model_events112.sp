caecol model parameters, single events on the 112-pixel column
* Pixel 16 primes the column, then pixel 111 fires once, 40 ns later, from triggers that bench/model_bench.py
* writes into the run folder. The run ends 60 ns after it, so that a slow recharge is still seen.
.param dsel=1
.include $ROOT/bench/column112_harness.inc
.include events_triggers.inc

.tran 100p 120n 0 1n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vddh_column) v(vddl_column) v(trigger) v(k111) v(xcolumn.nout) v(xcolumn.event) v(evt) v(addr0) v(addr1) v(addr2) v(addr3) v(addr4) v(addr5) v(addr6)
run
wrdata events.dat v(vddh_column) v(vddl_column) v(trigger) v(k111) v(xcolumn.nout) v(xcolumn.event) v(evt) v(addr0) v(addr1) v(addr2) v(addr3) v(addr4) v(addr5) v(addr6)
.endc
