caecol address register setup time
* About 12 s of CPU a run on one core, for 14 transients of 14 ns.
.include $ROOT/cells/schmitt.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param sep_rise=1e-9 sep_fall=1e-9

* supply through its source impedance
vsupply supply 0 {vddl}
rsupply supply vddl 10

* drive D through a bus receiver, as BITn reaches a column register
* Clock 0 at 3 ns clears Q, D rises sep_rise before clock 1 at 6 ns, clock 2 at 9 ns sets Q again, and D
* falls sep_fall before clock 3 at 12 ns. The receiver and the clock stage invert their sources.
vd_source d_source 0 pwl(0 {vddl} {6e-9-sep_rise-0.45e-9} {vddl} {6e-9-sep_rise+0.05e-9} 0
+ {12e-9-sep_fall-0.45e-9} 0 {12e-9-sep_fall+0.05e-9} {vddl})
rd_source d_source d_drive 1k
xreceiver d_drive d vddl 0 schmitt

* drive CLK through a copy of the delay line output stage
vclk_source clk_source 0 pulse({vddl} 0 2.86n 0.1n 0.1n 0.7n 3n 4)
rclk_source clk_source clk_drive 1k
xclk_p1 clk_mid clk_drive vddl vddl sg13_lv_pmos w=4u l=0.13u ng=2
xclk_p2 clk clk_drive clk_mid vddl sg13_lv_pmos w=4u l=0.13u ng=2
xclk_n clk clk_drive 0 0 sg13_lv_nmos w=3u l=0.13u ng=2

* load CLK like EVT: three more register clock inputs, the output stage feedback, one buffer and 10 fF
xclk_load1_n clk_load1 clk 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xclk_load1_p clk_load1 clk vddl vddl sg13_lv_pmos w=0.4u l=0.13u ng=1
xclk_load2_n clk_load2 clk 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xclk_load2_p clk_load2 clk vddl vddl sg13_lv_pmos w=0.4u l=0.13u ng=1
xclk_load3_n clk_load3 clk 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xclk_load3_p clk_load3 clk vddl vddl sg13_lv_pmos w=0.4u l=0.13u ng=1
xclk_feedback_n clk_feedback clk 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
xclk_feedback_p clk_feedback clk vddl vddl sg13_lv_pmos w=0.5u l=0.13u ng=1
xclk_buffer clk_buffered clk vddl 0 sg13g2_buf_1
cclk_wire clk 0 10f

* register under test, loaded like ADDRn
xdut d clk q vddl 0 addr_latch
xq_buffer q_buffered q vddl 0 sg13g2_buf_1
cq_wire q 0 10f

.control
set num_threads=1
save v(vddl) v(d) v(clk) v(q)

* time clock-to-Q with D 1 ns ahead of each clock
tran 5p 14n 0 20p
meas tran supply find v(vddl) at=1n
let half = supply/2
set half = $&half
meas tran clock_rise when v(clk)=$half rise=2
meas tran clock_fall when v(clk)=$half rise=4
meas tran q_rise when v(q)=$half rise=1 from=5.5n
meas tran q_fall when v(q)=$half fall=1 from=11.5n
let clock_to_q_rise_ps = (q_rise - clock_rise)*1e12
let clock_to_q_fall_ps = (q_fall - clock_fall)*1e12
print clock_to_q_rise_ps clock_to_q_fall_ps
set reference_rise = $&clock_to_q_rise_ps
set reference_fall = $&clock_to_q_fall_ps

* bisect each direction's source separation between a failing -300 ps and the passing 1 ns, 12 steps
* A test passes when Q has crossed VDDL/2 at 110% of the reference clock-to-Q and still holds the new
* value before the next clock, so a late capture and a glitch both fail.
set low_rise = -300e-12
set low_fall = -300e-12
set high_rise = 1e-9
set high_fall = 1e-9
repeat 12
  let middle_rise = ($low_rise + $high_rise)/2
  let middle_fall = ($low_fall + $high_fall)/2
  set middle_rise = $&middle_rise
  set middle_fall = $&middle_fall
  alterparam sep_rise = $middle_rise
  alterparam sep_fall = $middle_fall
  reset
  tran 5p 14n 0 20p
  meas tran clock_rise when v(clk)=$half rise=2
  meas tran clock_fall when v(clk)=$half rise=4
  let deadline_rise = clock_rise + 1.1*$reference_rise*1e-12
  let deadline_fall = clock_fall + 1.1*$reference_fall*1e-12
  meas tran q_late_rise find v(q) at=$&deadline_rise
  meas tran q_late_fall find v(q) at=$&deadline_fall
  meas tran q_held_rise find v(q) at=8.7n
  meas tran q_held_fall find v(q) at=13.9n
  if (q_late_rise gt $half) and (q_held_rise gt $half)
    set high_rise = $middle_rise
  else
    set low_rise = $middle_rise
  end
  if (q_late_fall lt $half) and (q_held_fall lt $half)
    set high_fall = $middle_fall
  else
    set low_fall = $middle_fall
  end
  echo setup search: rise $low_rise to $high_rise, fall $low_fall to $high_fall
  destroy all
end

* measure the setup time at the pins, at the shortest passing separations
alterparam sep_rise = $high_rise
alterparam sep_fall = $high_fall
reset
tran 5p 14n 0 20p
meas tran d_rise when v(d)=$half rise=1 from=3.5n
meas tran d_fall when v(d)=$half fall=1 from=9.5n
meas tran clock_rise when v(clk)=$half rise=2
meas tran clock_fall when v(clk)=$half rise=4
let setup_rise_ps = (clock_rise - d_rise)*1e12
let setup_fall_ps = (clock_fall - d_fall)*1e12
let setup_ps = setup_rise_ps
if setup_fall_ps gt setup_rise_ps
  let setup_ps = setup_fall_ps
end
print setup_rise_ps setup_fall_ps setup_ps
.endc
.end
