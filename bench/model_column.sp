caecol model agreement, seeded Poisson sequences on the whole column
* The 10 us sequence at 10 Mcount/s over the column, then a run into one pixel at 50 Mcount/s, both from
* model/sequence.py with seed 1. bench/model_bench.py writes the triggers into the run folder.
.param dsel=1 stop=12u
.include $ROOT/bench/column_bench.inc
.include model_triggers.inc

.tran 100p {stop} 0 1n

.control
set wr_singlescale
set wr_vecnames
save v(vddl) v(evt) v(addr0) v(addr1) v(addr2) v(addr3)
run
wrdata column.dat v(vddl) v(evt) v(addr0) v(addr1) v(addr2) v(addr3)
.endc
