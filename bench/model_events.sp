caecol model parameters, single column events
* Pixel 15 primes the column, then pixels 0, 15, 5 and 10 fire once each, 30 ns apart, so every ADDR bit
* changes at every scored event. The run ends 60 ns after the last, so that a slow recharge is still seen.
* About half a minute at typ.
.param dsel=1 prime=20n first=60n spacing=30n edge=50p width=200p
.include $ROOT/bench/column_bench.inc

vtrigger0 t0 0 pwl(0 0 {first} 0 {first+edge} 1 {first+edge+width} 1 {first+2*edge+width} 0)
vtrigger5 t5 0 pwl(0 0 {first+2*spacing} 0 {first+2*spacing+edge} 1 {first+2*spacing+edge+width} 1 {first+2*spacing+2*edge+width} 0)
vtrigger10 t10 0 pwl(0 0 {first+3*spacing} 0 {first+3*spacing+edge} 1 {first+3*spacing+edge+width} 1 {first+3*spacing+2*edge+width} 0)
vtrigger15 t15 0 pwl(0 0 {prime} 0 {prime+edge} 1 {prime+edge+width} 1 {prime+2*edge+width} 0 {first+spacing} 0 {first+spacing+edge} 1 {first+spacing+edge+width} 1 {first+spacing+2*edge+width} 0)
vtrigger1 t1 0 0
vtrigger2 t2 0 0
vtrigger3 t3 0 0
vtrigger4 t4 0 0
vtrigger6 t6 0 0
vtrigger7 t7 0 0
vtrigger8 t8 0 0
vtrigger9 t9 0 0
vtrigger11 t11 0 0
vtrigger12 t12 0 0
vtrigger13 t13 0 0
vtrigger14 t14 0 0

.tran 100p {first+3*spacing+60n} 0 1n

.control
set wr_singlescale
set wr_vecnames
save v(vddh) v(vddl) v(trigger) v(k0) v(k5) v(k10) v(k15) v(xcolumn.nout) v(xcolumn.event) v(evt) v(addr0) v(addr1) v(addr2) v(addr3)
run
wrdata events.dat v(vddh) v(vddl) v(trigger) v(k0) v(k5) v(k10) v(k15) v(xcolumn.nout) v(xcolumn.event) v(evt) v(addr0) v(addr1) v(addr2) v(addr3)
.endc
