caecol two events 40 ns apart
* Every pixel fires once, 40 ns after the previous one, at the code dsel, and the photon counters count the
* events in Icarus through d_cosim. About 2 minutes at typ.
.param dsel=1 spacing=40n
.include $ROOT/bench/column_bench.inc
.include $ROOT/bench/sequence.inc

* counter reset and reads, every counter in each idle window
.param reset_release=5n read_delay=20n read_slot=1n read_edge=0.5n
vrst_n rst_n 0 pwl(0 0 {reset_release} 0 {reset_release+edge} {vddl})
.include $ROOT/bench/counter_reads.inc

* photon counters on the column's outputs
* The bridges switch at VDDL/2 with no unknown band and 1 ps delays, because an unknown EVT would give the
* counters' clock two rising edges and the default delay is 1 ns.
acounter_inputs [evt addr3 addr2 addr1 addr0 rst_n rd_sel3 rd_sel2 rd_sel1 rd_sel0]
+ [evt_d addr3_d addr2_d addr1_d addr0_d rst_n_d rd_sel3_d rd_sel2_d rd_sel1_d rd_sel0_d] counter_inputs
.model counter_inputs adc_bridge in_low={vddl/2} in_high={vddl/2} rise_delay=1p fall_delay=1p
acounters [evt_d addr3_d addr2_d addr1_d addr0_d rst_n_d rd_sel3_d rd_sel2_d rd_sel1_d rd_sel0_d]
+ [rd_data15_d rd_data14_d rd_data13_d rd_data12_d rd_data11_d rd_data10_d rd_data9_d rd_data8_d
+ rd_data7_d rd_data6_d rd_data5_d rd_data4_d rd_data3_d rd_data2_d rd_data1_d rd_data0_d] counters
.model counters d_cosim simulation="ivlng" sim_args=["photon_counters.vvp"] delay=1p
acounter_outputs [rd_data15_d rd_data14_d rd_data13_d rd_data12_d rd_data11_d rd_data10_d rd_data9_d rd_data8_d
+ rd_data7_d rd_data6_d rd_data5_d rd_data4_d rd_data3_d rd_data2_d rd_data1_d rd_data0_d]
+ [rd_data15 rd_data14 rd_data13 rd_data12 rd_data11 rd_data10 rd_data9 rd_data8
+ rd_data7 rd_data6 rd_data5 rd_data4 rd_data3 rd_data2 rd_data1 rd_data0] counter_outputs
.model counter_outputs dac_bridge out_low=0 out_high={vddl} t_rise=0.2n t_fall=0.2n

.tran 100p {first+16*spacing} 0 1n

.control
set num_threads=1
* build the counters for Icarus in the run folder
shell iverilog -g2012 -o photon_counters.vvp $ROOT/rtl/photon_counters.sv $ROOT/tb/photon_counters_cosim.sv

set wr_singlescale
set wr_vecnames
save v(vddh) v(vddl) v(trigger) v(evt) v(addr0) v(addr1) v(addr2) v(addr3) v(k0) v(k1) v(k2) v(k3) v(k4) v(k5) v(k6) v(k7) v(k8) v(k9) v(k10) v(k11) v(k12) v(k13) v(k14) v(k15)
+ v(rd_sel0) v(rd_sel1) v(rd_sel2) v(rd_sel3) v(rd_data0) v(rd_data1) v(rd_data2) v(rd_data3) v(rd_data4) v(rd_data5) v(rd_data6) v(rd_data7)
+ v(rd_data8) v(rd_data9) v(rd_data10) v(rd_data11) v(rd_data12) v(rd_data13) v(rd_data14) v(rd_data15)
run
wrdata column.dat v(vddh) v(vddl) v(trigger) v(evt) v(addr0) v(addr1) v(addr2) v(addr3) v(k0) v(k1) v(k2) v(k3) v(k4) v(k5) v(k6) v(k7) v(k8) v(k9) v(k10) v(k11) v(k12) v(k13) v(k14) v(k15)
+ v(rd_sel0) v(rd_sel1) v(rd_sel2) v(rd_sel3) v(rd_data0) v(rd_data1) v(rd_data2) v(rd_data3) v(rd_data4) v(rd_data5) v(rd_data6) v(rd_data7)
+ v(rd_data8) v(rd_data9) v(rd_data10) v(rd_data11) v(rd_data12) v(rd_data13) v(rd_data14) v(rd_data15)
.endc
