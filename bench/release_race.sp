caecol release race
* Pixel 10 fires across the bus release of pixel 5 on a 20 ps grid. About 2 minutes.
.param dsel=1 step=20p span=40 before=3 after=6 settle=9n
.param prime=5n first=30n offset=1u edge=50p width=200p
.include $ROOT/bench/column_bench.inc

* prime every register with pixel 15, then fire pixel 5 (0101) once and pixel 10 (1010) offset later
* The column has no reset, and the first ADDR edges of pixel 5 count in the ADDR valid time, so the
* registers must not start from whatever state the operating point leaves.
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
vtrigger15 t15 0 pwl(0 0 {prime} 0 {prime+edge} 1 {prime+edge+width} 1 {prime+2*edge+width} 0)

.csparam point_step={step}
.csparam grid_span={span}
.csparam steps_before={before}
.csparam steps_after={after}
.csparam settle_time={settle}
.csparam first_time={first}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vddl) v(trigger) v(evt) v(addr0) v(addr1) v(addr2) v(addr3) v(xcolumn.event)

* time the event of pixel 5 alone
* Pixel 10 fires after the same latency, so the event's width is the offset at which its
* pull-down meets the release at the EVENT net. The grid runs from that offset to 0.8 ns after it,
* since the first point with a second EVT pulse came 0.24 ns after it at fast_cold and 0.54 ns after it
* at slow_hot, with the shortest EVT low within 0.1 ns of that point.
let pilot_stop = first_time + 15e-9
tran 100p $&pilot_stop 0 1n
let half = mean(v(vddl))/2
let event_rise = -1
let event_fall = -1
meas tran event_rise when v(xcolumn.event)=$&half rise=2
meas tran event_fall when v(xcolumn.event)=$&half fall=2
setplot const
let centre = tran1.event_fall - tran1.event_rise
let found = (tran1.event_rise gt 0) and (tran1.event_fall gt tran1.event_rise)
destroy all

if found
  echo "pixel 5 alone holds the EVENT net for $&centre s, the grid starts there"
  echo "release race on a grid of $&point_step s from the centre" > race_plan.txt

  * Check both ends of the grid, bisect to the first point with a second EVT pulse, then step
  * across it. Only the last second-pulse measure of a point may fail, when the point merges.
  let pulses_at = vector(grid_span + 1)*0
  let low = 0
  let high = grid_span
  let phase = 0
  let k = 0
  while phase lt 4
    if phase eq 0
      let k = 0
    end
    if phase eq 1
      let k = grid_span
    end
    if phase eq 2
      let k = floor((low + high)/2)
    end

    * run the point unless it ran before
    if pulses_at[$&k] eq 0
      let offset_now = centre + k*point_step
      let stop_now = first_time + offset_now + settle_time
      echo "point $&k offset $&offset_now stop $&stop_now" >> race_plan.txt
      alterparam offset = $&offset_now
      reset
      tran 100p $&stop_now 0 1n
      set pointfile = "race_$&k"
      wrdata {$pointfile}.dat v(vddl) v(trigger) v(evt) v(addr0) v(addr1) v(addr2) v(addr3) v(xcolumn.event)
      let level = mean(v(vddl))/2
      let second_rise = -1
      meas tran second_rise when v(evt)=$&level rise=3
      let point_pulses = 1 + (second_rise gt 0)
      set point_pulses = "$&point_pulses"
      echo "point $&k written, offset $&offset_now s, $point_pulses EVT pulses"
      setplot const
      destroy all
      let pulses_at[$&k] = $point_pulses
    end

    * move the bisection or the steps on
    if phase eq 3
      let k = k + 1
      if (k gt high + steps_after) or (k gt grid_span)
        let phase = 4
      end
    end
    if phase eq 2
      if pulses_at[$&k] eq 2
        let high = k
      else
        let low = k
      end
      if high - low le 1
        let phase = 3
        let k = high - steps_before
        if k lt 0
          let k = 0
        end
      end
    end
    if phase eq 1
      let phase = 2
      if pulses_at[grid_span] ne 2
        echo "the end of the grid gave no second EVT pulse, so the grid misses the release"
        let phase = 4
      end
    end
    if phase eq 0
      let phase = 1
      if pulses_at[0] ne 1
        echo "the start of the grid already gave a second EVT pulse, so the grid misses the release"
        let phase = 4
      end
    end
  end
else
  echo "pixel 5 alone gave no complete event on the EVENT net, so the sweep was skipped"
end
.endc

.end
