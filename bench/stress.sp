caecol stress sequence
* Twenty-four single events in varied pixels, 25 to 200 ns apart, at the code dsel.
.param dsel=1
.include $ROOT/bench/column_bench.inc
.include $ROOT/bench/stress_triggers.inc

.tran 100p {stop} 0 1n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vddh) v(vddl) v(trigger) v(evt) v(addr0) v(addr1) v(addr2) v(addr3) v(k0) v(k1) v(k2) v(k3) v(k4) v(k5) v(k6) v(k7) v(k8) v(k9) v(k10) v(k11) v(k12) v(k13) v(k14) v(k15)
run
wrdata column.dat v(vddh) v(vddl) v(trigger) v(evt) v(addr0) v(addr1) v(addr2) v(addr3) v(k0) v(k1) v(k2) v(k3) v(k4) v(k5) v(k6) v(k7) v(k8) v(k9) v(k10) v(k11) v(k12) v(k13) v(k14) v(k15)
.endc
