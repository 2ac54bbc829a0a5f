* column testbench harness
* Supplies, anode bias, delay code, SPAD models and output loads shared by the column benches.
* It expects a trigger source on each node t0 .. t15 in the deck that includes it.
.include $ROOT/bench/spad.spice
.include $ROOT/cells/column.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies through their source impedance
vsupply_h supply_h 0 {vdd}
rsupply_h supply_h vddh 10
vsupply_l supply_l 0 {vddl}
rsupply_l supply_l vddl 10

* anode bias for 3.0 V excess at every supply, the detector's own source
vanode anode 0 {vdd-13.0}

* delay code, static
vdsel1 dsel1_source 0 {floor(dsel/2)*vddl}
rdsel1 dsel1_source dsel1 1k
vdsel0 dsel0_source 0 {(dsel-2*floor(dsel/2))*vddl}
rdsel0 dsel0_source dsel0 1k

* detectors
xspad0 k0 anode t0 spad
xspad1 k1 anode t1 spad
xspad2 k2 anode t2 spad
xspad3 k3 anode t3 spad
xspad4 k4 anode t4 spad
xspad5 k5 anode t5 spad
xspad6 k6 anode t6 spad
xspad7 k7 anode t7 spad
xspad8 k8 anode t8 spad
xspad9 k9 anode t9 spad
xspad10 k10 anode t10 spad
xspad11 k11 anode t11 spad
xspad12 k12 anode t12 spad
xspad13 k13 anode t13 spad
xspad14 k14 anode t14 spad
xspad15 k15 anode t15 spad

* column under test
xcolumn k0 k1 k2 k3 k4 k5 k6 k7 k8 k9 k10 k11 k12 k13 k14 k15 dsel0 dsel1 addr0 addr1 addr2 addr3 evt vddh vddl 0 column

* output loads, one buffer input and 10 fF of wire each
xload0 load0 addr0 vddl 0 sg13g2_buf_1
xload1 load1 addr1 vddl 0 sg13g2_buf_1
xload2 load2 addr2 vddl 0 sg13g2_buf_1
xload3 load3 addr3 vddl 0 sg13g2_buf_1
xload_evt load_evt evt vddl 0 sg13g2_buf_1
cwire0 addr0 0 10f
cwire1 addr1 0 10f
cwire2 addr2 0 10f
cwire3 addr3 0 10f
cwire_evt evt 0 10f

* trigger marker for the measurements, the sum of all trigger inputs
btrigger trigger 0 v = v(t0)+v(t1)+v(t2)+v(t3)+v(t4)+v(t5)+v(t6)+v(t7)+v(t8)+v(t9)+v(t10)+v(t11)+v(t12)+v(t13)+v(t14)+v(t15)

* start the operating point search from the idle column
* Without a start the search failed at some corners and codes (dynamic and true gmin and source stepping all
* stopped), and which ones changed with any change of the bench SPAD or of the solver.
.nodeset v(xcolumn.xbias.n1)=0.6 v(xcolumn.xbias.p1)={vdd-0.9} v(xcolumn.vq)={vdd-0.9} v(xcolumn.xbias.rt)=0.07
.nodeset v(xcolumn.xdelay.resetlatch)=0 v(xcolumn.xdelay.reset)=0 v(xcolumn.xdelay.delayed)=0
.nodeset v(xcolumn.xdelay.run)={vddl} v(xcolumn.xdelay.release)={vddl} v(xcolumn.xdelay.resetlatchn)={vddl}
.nodeset v(xcolumn.xdelay.outn)={vddl} v(xcolumn.xdelay.select)={vddl} v(xcolumn.xdelay.timer)=0 v(xcolumn.xdelay.hold)=0
.nodeset v(xcolumn.nout)={vddl} v(xcolumn.a0)={vddl} v(xcolumn.a1)={vddl} v(xcolumn.a2)={vddl} v(xcolumn.a3)={vddl}
.nodeset v(xcolumn.event)=0 v(xcolumn.bit0)=0 v(xcolumn.bit1)=0 v(xcolumn.bit2)=0 v(xcolumn.bit3)=0 v(evt)=0
.nodeset v(k0)={vdd} v(k1)={vdd} v(k2)={vdd} v(k3)={vdd} v(k4)={vdd} v(k5)={vdd} v(k6)={vdd} v(k7)={vdd} v(k8)={vdd} v(k9)={vdd} v(k10)={vdd} v(k11)={vdd} v(k12)={vdd} v(k13)={vdd} v(k14)={vdd} v(k15)={vdd}
