caecol single pixel events
* Every pixel fires once, 100 ns apart, at the code dsel. About a minute at typ.
.param dsel=1 spacing=100n
.include $ROOT/bench/column_bench.inc
.include $ROOT/bench/sequence.inc

.tran 100p {first+16*spacing} 0 1n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vddh) v(vddl) v(anode) v(trigger) v(evt) v(addr0) v(addr1) v(addr2) v(addr3) v(k0) v(k1) v(k2) v(k3) v(k4) v(k5) v(k6) v(k7) v(k8) v(k9) v(k10) v(k11) v(k12) v(k13) v(k14) v(k15) v(xcolumn.event) v(xcolumn.bit0) v(xcolumn.bit1) v(xcolumn.bit2) v(xcolumn.bit3)
run
wrdata column.dat v(vddh) v(vddl) v(anode) v(trigger) v(evt) v(addr0) v(addr1) v(addr2) v(addr3) v(k0) v(k1) v(k2) v(k3) v(k4) v(k5) v(k6) v(k7) v(k8) v(k9) v(k10) v(k11) v(k12) v(k13) v(k14) v(k15) v(xcolumn.event) v(xcolumn.bit0) v(xcolumn.bit1) v(xcolumn.bit2) v(xcolumn.bit3)
.endc
