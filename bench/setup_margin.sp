caecol address setup margin
* Pixel 15 fires once while a spare register runs its setup search, at the code dsel.
.param dsel=1 fire=5n edge=50p width=200p
.include $ROOT/bench/column_bench.inc
.include $ROOT/bench/setup_search.inc

* pixel 15 sets every address bit from the idle bus
vtrigger15 t15 0 pwl(0 0 {fire} 0 {fire+edge} 1 {fire+edge+width} 1 {fire+2*edge+width} 0)
vtrigger0 t0 0 0
vtrigger1 t1 0 0
vtrigger2 t2 0 0
vtrigger3 t3 0 0
vtrigger4 t4 0 0
vtrigger5 t5 0 0
vtrigger6 t6 0 0
vtrigger7 t7 0 0
vtrigger8 t8 0 0
vtrigger9 t9 0 0
vtrigger10 t10 0 0
vtrigger11 t11 0 0
vtrigger12 t12 0 0
vtrigger13 t13 0 0
vtrigger14 t14 0 0

* spare register supply
* A source of its own keeps the search edges off the column's VDDL, so both can run at once.
vsupply_spare spare_supply 0 {vddl}
rsupply_spare spare_supply vddl_spare 10

* drive D through a bus receiver, as BITn reaches a column register
xspare_receiver spare_d_drive spare_d vddl_spare 0 schmitt

* drive CLK through a copy of the delay line output stage
xspare_clk_p1 spare_clk_mid spare_clk_drive vddl_spare vddl_spare sg13_lv_pmos w=4u l=0.13u ng=2
xspare_clk_p2 spare_clk spare_clk_drive spare_clk_mid vddl_spare sg13_lv_pmos w=4u l=0.13u ng=2
xspare_clk_n spare_clk spare_clk_drive 0 0 sg13_lv_nmos w=3u l=0.13u ng=2

* load CLK like EVT: three more register clock inputs, the output stage feedback, one buffer and 10 fF
xspare_clk_load1_n spare_clk_load1 spare_clk 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xspare_clk_load1_p spare_clk_load1 spare_clk vddl_spare vddl_spare sg13_lv_pmos w=0.4u l=0.13u ng=1
xspare_clk_load2_n spare_clk_load2 spare_clk 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xspare_clk_load2_p spare_clk_load2 spare_clk vddl_spare vddl_spare sg13_lv_pmos w=0.4u l=0.13u ng=1
xspare_clk_load3_n spare_clk_load3 spare_clk 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xspare_clk_load3_p spare_clk_load3 spare_clk vddl_spare vddl_spare sg13_lv_pmos w=0.4u l=0.13u ng=1
xspare_clk_feedback_n spare_clk_feedback spare_clk 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
xspare_clk_feedback_p spare_clk_feedback spare_clk vddl_spare vddl_spare sg13_lv_pmos w=0.5u l=0.13u ng=1
xspare_clk_buffer spare_clk_buffered spare_clk vddl_spare 0 sg13g2_buf_1
cspare_clk_wire spare_clk 0 10f

* register under search, loaded like ADDRn
xspare spare_d spare_clk spare_q vddl_spare 0 addr_latch
xspare_buffer spare_q_buffered spare_q vddl_spare 0 sg13g2_buf_1
cspare_q_wire spare_q 0 10f

.tran 100p {max(search_end, fire+20n)} 0 1n

.control
set wr_singlescale
set wr_vecnames
save v(vddl) v(t15) v(evt) v(xcolumn.bit0) v(xcolumn.bit1) v(xcolumn.bit2) v(xcolumn.bit3) v(spare_d) v(spare_clk) v(spare_q)
run
wrdata setup.dat v(vddl) v(t15) v(evt) v(xcolumn.bit0) v(xcolumn.bit1) v(xcolumn.bit2) v(xcolumn.bit3) v(spare_d) v(spare_clk) v(spare_q)
.endc

.end
