caecol setup time search on a spare register
* The spare register runs in a deck of its own, because its search edges in the column deck cost
* the whole column's matrix at every step and made each mismatch sample four times longer.
.include $ROOT/bench/setup_search.inc

* spare register supply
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

.tran 100p {search_end} 0 1n

.control
set wr_singlescale
set wr_vecnames
save v(vddl_spare) v(spare_d) v(spare_clk) v(spare_q)
run
wrdata search.dat v(vddl_spare) v(spare_d) v(spare_clk) v(spare_q)
.endc
