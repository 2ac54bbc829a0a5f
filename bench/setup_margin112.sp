caecol 112-pixel address setup margin
* Pixel 111 fires once at the code dsel; bench/setup_search.sp finds the register setup time in the same sample.
.param dsel=1 fire=5n edge=50p width=200p
.include $ROOT/bench/column112_bench.inc

* pixel 111 sets six address bits from the idle bus, all but bit 4
* Every other cathode is left to its quench PMOS, with no detector, since those pixels never fire.
xspad111 k111 anode t111 spad
vtrigger111 t111 0 pwl(0 0 {fire} 0 {fire+edge} 1 {fire+edge+width} 1 {fire+2*edge+width} 0)
btrigger trigger 0 v = v(t111)

.tran 100p {fire+20n} 0 1n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vddl) v(t111) v(evt) v(xcolumn.bit0) v(xcolumn.bit1) v(xcolumn.bit2) v(xcolumn.bit3) v(xcolumn.bit5) v(xcolumn.bit6)
run
wrdata setup.dat v(vddl) v(t111) v(evt) v(xcolumn.bit0) v(xcolumn.bit1) v(xcolumn.bit2) v(xcolumn.bit3) v(xcolumn.bit5)
+ v(xcolumn.bit6)
.endc
