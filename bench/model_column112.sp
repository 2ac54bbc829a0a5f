caecol model agreement, seeded Poisson sequences on the 112-pixel column
* The 10 us sequence at 10 Mcount/s over the 112 pixels, then a run into pixel 5 at 50 Mcount/s, both from
* model/sequence.py with seed 1. bench/model_bench.py writes the triggers into the run folder.
.param dsel=1 stop=12u
.include $ROOT/bench/column112_harness.inc
.include model_triggers.inc

.tran 100p {stop} 0 1n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vddl_column) v(evt) v(addr0) v(addr1) v(addr2) v(addr3) v(addr4) v(addr5) v(addr6)
run
wrdata column.dat v(vddl_column) v(evt) v(addr0) v(addr1) v(addr2) v(addr3) v(addr4) v(addr5) v(addr6)
.endc
