* 112-pixel column testbench harness
* The including deck adds the detectors and triggers of its pixel set, one of the files written by
* bench/make_column112_pixels.py.
.include $ROOT/bench/spad.spice
.include $ROOT/cells/column112.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies through their source impedance
* The column's VDDL node is named apart from the corner parameter vddl, because ngspice read a node vddl on the
* long column instance line as a new floating node {vddl}; a zero-volt source joins it to the node vddl that
* the measurements read. VDDH needs no such name, and a zero-volt source there left the node vddh with no
* capacitance at all, on which a run at fast_cold and code 11 stopped with 'timestep too small' as the first
* bus release began.
vsupply_h supply_h 0 {vdd}
rsupply_h supply_h vddh 10
vsupply_l supply_l 0 {vddl}
rsupply_l supply_l vddl 10
vsense_l vddl vddl_column 0

* anode bias for 3.0 V excess at every supply, the detector's own source
vanode anode 0 {vdd-13.0}

* delay code, static
vdsel1 dsel1_source 0 {floor(dsel/2)*vddl}
rdsel1 dsel1_source dsel1 1k
vdsel0 dsel0_source 0 {(dsel-2*floor(dsel/2))*vddl}
rdsel0 dsel0_source dsel0 1k

* column under test
xcolumn k0 k1 k2 k3 k4 k5 k6 k7 k8 k9 k10 k11 k12 k13 k14 k15
+ k16 k17 k18 k19 k20 k21 k22 k23 k24 k25 k26 k27 k28 k29 k30 k31
+ k32 k33 k34 k35 k36 k37 k38 k39 k40 k41 k42 k43 k44 k45 k46 k47
+ k48 k49 k50 k51 k52 k53 k54 k55 k56 k57 k58 k59 k60 k61 k62 k63
+ k64 k65 k66 k67 k68 k69 k70 k71 k72 k73 k74 k75 k76 k77 k78 k79
+ k80 k81 k82 k83 k84 k85 k86 k87 k88 k89 k90 k91 k92 k93 k94 k95
+ k96 k97 k98 k99 k100 k101 k102 k103 k104 k105 k106 k107 k108 k109 k110 k111
+ dsel0 dsel1 addr0 addr1 addr2 addr3 addr4 addr5 addr6 evt vddh vddl_column 0 column112

* output loads, one buffer input and 10 fF of wire each
xload0 load0 addr0 vddl_column 0 sg13g2_buf_1
xload1 load1 addr1 vddl_column 0 sg13g2_buf_1
xload2 load2 addr2 vddl_column 0 sg13g2_buf_1
xload3 load3 addr3 vddl_column 0 sg13g2_buf_1
xload4 load4 addr4 vddl_column 0 sg13g2_buf_1
xload5 load5 addr5 vddl_column 0 sg13g2_buf_1
xload6 load6 addr6 vddl_column 0 sg13g2_buf_1
xload_evt load_evt evt vddl_column 0 sg13g2_buf_1
cwire0 addr0 0 10f
cwire1 addr1 0 10f
cwire2 addr2 0 10f
cwire3 addr3 0 10f
cwire4 addr4 0 10f
cwire5 addr5 0 10f
cwire6 addr6 0 10f
cwire_evt evt 0 10f

* start the operating point search from the idle column, as in the 16-pixel column's harness
.nodeset v(xcolumn.xbias.n1)=0.6 v(xcolumn.xbias.p1)={vdd-0.9} v(xcolumn.vq)={vdd-0.9} v(xcolumn.xbias.rt)=0.07
.nodeset v(xcolumn.xdelay.resetlatch)=0 v(xcolumn.xdelay.reset)=0 v(xcolumn.xdelay.delayed)=0
.nodeset v(xcolumn.xdelay.run)={vddl} v(xcolumn.xdelay.release)={vddl} v(xcolumn.xdelay.resetlatchn)={vddl}
.nodeset v(xcolumn.xdelay.outn)={vddl} v(xcolumn.xdelay.select)={vddl} v(xcolumn.xdelay.timer)=0 v(xcolumn.xdelay.hold)=0
.nodeset v(xcolumn.nout)={vddl} v(xcolumn.a0)={vddl} v(xcolumn.a1)={vddl} v(xcolumn.a2)={vddl} v(xcolumn.a3)={vddl}
.nodeset v(xcolumn.a4)={vddl} v(xcolumn.a5)={vddl} v(xcolumn.a6)={vddl}
.nodeset v(xcolumn.event)=0 v(xcolumn.bit0)=0 v(xcolumn.bit1)=0 v(xcolumn.bit2)=0 v(xcolumn.bit3)=0
.nodeset v(xcolumn.bit4)=0 v(xcolumn.bit5)=0 v(xcolumn.bit6)=0 v(evt)=0
.nodeset v(k0)={vdd} v(k1)={vdd} v(k2)={vdd} v(k3)={vdd} v(k4)={vdd} v(k5)={vdd} v(k6)={vdd} v(k7)={vdd} v(k8)={vdd} v(k9)={vdd} v(k10)={vdd} v(k11)={vdd} v(k12)={vdd} v(k13)={vdd} v(k14)={vdd} v(k15)={vdd}
.nodeset v(k16)={vdd} v(k17)={vdd} v(k18)={vdd} v(k19)={vdd} v(k20)={vdd} v(k21)={vdd} v(k22)={vdd} v(k23)={vdd} v(k24)={vdd} v(k25)={vdd} v(k26)={vdd} v(k27)={vdd} v(k28)={vdd} v(k29)={vdd} v(k30)={vdd} v(k31)={vdd}
.nodeset v(k32)={vdd} v(k33)={vdd} v(k34)={vdd} v(k35)={vdd} v(k36)={vdd} v(k37)={vdd} v(k38)={vdd} v(k39)={vdd} v(k40)={vdd} v(k41)={vdd} v(k42)={vdd} v(k43)={vdd} v(k44)={vdd} v(k45)={vdd} v(k46)={vdd} v(k47)={vdd}
.nodeset v(k48)={vdd} v(k49)={vdd} v(k50)={vdd} v(k51)={vdd} v(k52)={vdd} v(k53)={vdd} v(k54)={vdd} v(k55)={vdd} v(k56)={vdd} v(k57)={vdd} v(k58)={vdd} v(k59)={vdd} v(k60)={vdd} v(k61)={vdd} v(k62)={vdd} v(k63)={vdd}
.nodeset v(k64)={vdd} v(k65)={vdd} v(k66)={vdd} v(k67)={vdd} v(k68)={vdd} v(k69)={vdd} v(k70)={vdd} v(k71)={vdd} v(k72)={vdd} v(k73)={vdd} v(k74)={vdd} v(k75)={vdd} v(k76)={vdd} v(k77)={vdd} v(k78)={vdd} v(k79)={vdd}
.nodeset v(k80)={vdd} v(k81)={vdd} v(k82)={vdd} v(k83)={vdd} v(k84)={vdd} v(k85)={vdd} v(k86)={vdd} v(k87)={vdd} v(k88)={vdd} v(k89)={vdd} v(k90)={vdd} v(k91)={vdd} v(k92)={vdd} v(k93)={vdd} v(k94)={vdd} v(k95)={vdd}
.nodeset v(k96)={vdd} v(k97)={vdd} v(k98)={vdd} v(k99)={vdd} v(k100)={vdd} v(k101)={vdd} v(k102)={vdd} v(k103)={vdd} v(k104)={vdd} v(k105)={vdd} v(k106)={vdd} v(k107)={vdd} v(k108)={vdd} v(k109)={vdd} v(k110)={vdd} v(k111)={vdd}
