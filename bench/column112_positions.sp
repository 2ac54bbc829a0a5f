caecol 112-pixel column, every position
* Every pixel fires once, 40 ns apart, in the order 0, 111, 1, 110, ... after an unscored pixel-111 event, at
* the code dsel. Every pixel has the bench SPAD. It runs outside CI, about 50 minutes of CPU a run.
.param dsel=1 spacing=40n prime=50n first=100n edge=50p width=200p
.include $ROOT/bench/column112_bench.inc
.include $ROOT/bench/column112_positions_pixels.inc

.tran 100p {first+slots*spacing} 0 1n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vddh) v(vddl) v(anode) v(trigger) v(evt) v(addr0) v(addr1) v(addr2) v(addr3) v(addr4)
+ v(addr5) v(addr6) v(xcolumn.event) v(xcolumn.bit0) v(xcolumn.bit1) v(xcolumn.bit2) v(xcolumn.bit3) v(xcolumn.bit4) v(xcolumn.bit5) v(xcolumn.bit6)
+ v(k0) v(k1) v(k2) v(k3) v(k4) v(k5) v(k6) v(k7) v(k8) v(k9) v(k10) v(k11) v(k12) v(k13) v(k14) v(k15)
+ v(k16) v(k17) v(k18) v(k19) v(k20) v(k21) v(k22) v(k23) v(k24) v(k25) v(k26) v(k27) v(k28) v(k29) v(k30) v(k31)
+ v(k32) v(k33) v(k34) v(k35) v(k36) v(k37) v(k38) v(k39) v(k40) v(k41) v(k42) v(k43) v(k44) v(k45) v(k46) v(k47)
+ v(k48) v(k49) v(k50) v(k51) v(k52) v(k53) v(k54) v(k55) v(k56) v(k57) v(k58) v(k59) v(k60) v(k61) v(k62) v(k63)
+ v(k64) v(k65) v(k66) v(k67) v(k68) v(k69) v(k70) v(k71) v(k72) v(k73) v(k74) v(k75) v(k76) v(k77) v(k78) v(k79)
+ v(k80) v(k81) v(k82) v(k83) v(k84) v(k85) v(k86) v(k87) v(k88) v(k89) v(k90) v(k91) v(k92) v(k93) v(k94) v(k95)
+ v(k96) v(k97) v(k98) v(k99) v(k100) v(k101) v(k102) v(k103) v(k104) v(k105) v(k106) v(k107) v(k108) v(k109) v(k110) v(k111)
run
wrdata column.dat v(vddh) v(vddl) v(anode) v(trigger) v(evt) v(addr0) v(addr1) v(addr2) v(addr3) v(addr4)
+ v(addr5) v(addr6) v(xcolumn.event) v(xcolumn.bit0) v(xcolumn.bit1) v(xcolumn.bit2) v(xcolumn.bit3) v(xcolumn.bit4) v(xcolumn.bit5) v(xcolumn.bit6)
+ v(k0) v(k1) v(k2) v(k3) v(k4) v(k5) v(k6) v(k7) v(k8) v(k9) v(k10) v(k11) v(k12) v(k13) v(k14) v(k15)
+ v(k16) v(k17) v(k18) v(k19) v(k20) v(k21) v(k22) v(k23) v(k24) v(k25) v(k26) v(k27) v(k28) v(k29) v(k30) v(k31)
+ v(k32) v(k33) v(k34) v(k35) v(k36) v(k37) v(k38) v(k39) v(k40) v(k41) v(k42) v(k43) v(k44) v(k45) v(k46) v(k47)
+ v(k48) v(k49) v(k50) v(k51) v(k52) v(k53) v(k54) v(k55) v(k56) v(k57) v(k58) v(k59) v(k60) v(k61) v(k62) v(k63)
+ v(k64) v(k65) v(k66) v(k67) v(k68) v(k69) v(k70) v(k71) v(k72) v(k73) v(k74) v(k75) v(k76) v(k77) v(k78) v(k79)
+ v(k80) v(k81) v(k82) v(k83) v(k84) v(k85) v(k86) v(k87) v(k88) v(k89) v(k90) v(k91) v(k92) v(k93) v(k94) v(k95)
+ v(k96) v(k97) v(k98) v(k99) v(k100) v(k101) v(k102) v(k103) v(k104) v(k105) v(k106) v(k107) v(k108) v(k109) v(k110) v(k111)
.endc
