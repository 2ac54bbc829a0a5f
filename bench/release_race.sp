caecol release race
* Pixel 10 fires across the bus release of pixel 5 in 20 ps steps. About 2 minutes for each of the 3 segments.
.param dsel=1 segment=0 segments=3 points=31 step=20p start=0.1n settle=9n
.param first=5n offset=1u edge=50p width=200p
.include $ROOT/bench/column_bench.inc

* fire pixel 5 (0101) once and pixel 10 (1010) offset later
vtrigger5 t5 0 pwl(0 0 {first} 0 {first+edge} 1 {first+edge+width} 1 {first+2*edge+width} 0)
vtrigger10 t10 0 pwl(0 0 {first+offset} 0 {first+offset+edge} 1 {first+offset+edge+width} 1 {first+offset+2*edge+width} 0)

* keep the other pixels quiet
vtrigger0 t0 0 0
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
vtrigger15 t15 0 0

.csparam segment_index={segment}
.csparam segment_count={segments}
.csparam point_count={points}
.csparam point_step={step}
.csparam window_start={start}
.csparam settle_time={settle}
.csparam first_time={first}

.control
set wr_singlescale
set wr_vecnames
save v(vddl) v(trigger) v(evt) v(addr0) v(addr1) v(addr2) v(addr3) v(xcolumn.event)

* time the event of pixel 5 alone
* Pixel 10 fires after the same latency, so the event's width is the offset at which its
* pull-down meets the release at the EVENT net. The sweep runs from 0.1 to 0.7 ns after that offset,
* since the first point with a second EVT pulse came 0.24 ns after it at fast_cold and 0.54 ns after it
* at slow_hot, with the shortest EVT low within 0.1 ns of that point.
let pilot_stop = first_time + 15e-9
tran 100p $&pilot_stop 0 1n
let half = mean(v(vddl))/2
let event_rise = -1
let event_fall = -1
meas tran event_rise when v(xcolumn.event)=$&half rise=1
meas tran event_fall when v(xcolumn.event)=$&half fall=1
setplot const
let centre = tran1.event_fall - tran1.event_rise
let found = (tran1.event_rise gt 0) and (tran1.event_fall gt tran1.event_rise)
destroy all

if found
  echo "pixel 5 alone holds the EVENT net for $&centre s, the window is centred there"

  * list the points of this segment first, so that a run cut short leaves files missing
  echo "segment $&segment_index of $&segment_count" > race_plan.txt
  let k = segment_index
  while k lt point_count
    let offset_now = centre + window_start + k*point_step
    let stop_now = first_time + offset_now + settle_time
    echo "point $&k offset $&offset_now stop $&stop_now" >> race_plan.txt
    let k = k + segment_count
  end

  * sweep pixel 10, each point from the start
  * End each point settle after pixel 10 fires, past its own release, so the period of its EVT pulse
  * is read. Pixel 10 releases the bus about 6.2 ns after it fires at fast_cold and sooner at slow_hot.
  let k = segment_index
  while k lt point_count
    let offset_now = centre + window_start + k*point_step
    let stop_now = first_time + offset_now + settle_time
    alterparam offset = $&offset_now
    reset
    tran 100p $&stop_now 0 1n
    set pointfile = "race_$&k"
    wrdata {$pointfile}.dat v(vddl) v(trigger) v(evt) v(addr0) v(addr1) v(addr2) v(addr3) v(xcolumn.event)
    echo "point $&k written, offset $&offset_now s"
    setplot const
    destroy all
    let k = k + segment_count
  end
else
  echo "pixel 5 alone gave no complete event on the EVENT net, so the sweep was skipped"
end
.endc

.end
