caecol delay code changed between events
* The single_pixel sequence, with DSEL stepped to the next code 50 ns after each event, while the column
* is idle, so the sixteen events run the codes in turn from dsel on.
.param dsel=1 spacing=100n
.include $ROOT/bench/column_bench.inc
.include $ROOT/bench/sequence.inc

.csparam first_event={first}
.csparam event_spacing={spacing}
.csparam first_code={dsel}
.csparam supply_low={vddl}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vddh) v(vddl) v(trigger) v(evt) v(addr0) v(addr1) v(addr2) v(addr3) v(k0) v(k1) v(k2) v(k3) v(k4) v(k5) v(k6) v(k7) v(k8) v(k9) v(k10) v(k11) v(k12) v(k13) v(k14) v(k15) v(xcolumn.event) v(xcolumn.bit0) v(xcolumn.bit1) v(xcolumn.bit2) v(xcolumn.bit3) v(dsel0) v(dsel1)

* stop halfway between events
let index = 0
while index lt 16
  let pause = first_event + (index + 0.5)*event_spacing
  stop when time = $&pause
  let index = index + 1
end

* step the code at each stop
let stop_time = first_event + 16*event_spacing
tran 100p $&stop_time 0 1n
let index = 1
while index le 16
  let code = (first_code + index) % 4
  let high = floor(code/2)*supply_low
  let low = (code - 2*floor(code/2))*supply_low
  alter vdsel1 dc = $&high
  alter vdsel0 dc = $&low
  echo "delay code $&code from event $&index on"
  resume
  let index = index + 1
end
wrdata column.dat v(vddh) v(vddl) v(trigger) v(evt) v(addr0) v(addr1) v(addr2) v(addr3) v(k0) v(k1) v(k2) v(k3) v(k4) v(k5) v(k6) v(k7) v(k8) v(k9) v(k10) v(k11) v(k12) v(k13) v(k14) v(k15) v(xcolumn.event) v(xcolumn.bit0) v(xcolumn.bit1) v(xcolumn.bit2) v(xcolumn.bit3) v(dsel0) v(dsel1)
.endc
