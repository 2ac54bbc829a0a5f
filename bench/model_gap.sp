caecol model parameters, delay line minimum gap
* The delay line alone, biased by the bias cell, sees an event, a release of one gap and a second event.
* A bisection finds the shortest gap that gives a second EVT pulse. About 20 s at typ.
.param dsel=1 gap=1n

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies through their source impedance
vsupply_h supply_h 0 {vdd}
rsupply_h supply_h vddh 10
vsupply_l supply_l 0 {vddl}
rsupply_l supply_l vddl 10

* bias, its VQ loaded by its decoupling alone
xbias vq vbn vbp vddh vddl 0 bias

* delay code, static
vdsel1 dsel1 0 {floor(dsel/2)*vddl}
vdsel0 dsel0 0 {(dsel-2*floor(dsel/2))*vddl}

* drive IN through a bus receiver from a bus line like NOUT, pulled down by a pixel's output NMOS
* The driver lets go for one gap, so a short gap stops the line partway up as a second pixel would.
vgate gate 0 pwl(0 0 2n 0 2.1n {vdd} 12n {vdd} 12.1n 0 {12.1n+gap+1f} 0 {12.2n+gap+1f} {vdd})
xdriver line gate 0 0 sg13_hv_nmos w=1u l=0.45u ng=1
xpullup vddl line 0 rppd w=0.5u l=37.8u
cline line 0 60f
xreceive line in vddl 0 schmitt

xdut in dsel0 dsel1 vbn vbp out vddl 0 delay_line

* load OUT with four register clocks, one buffer and wire
xl1n q1 out 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xl1p q1 out vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1
xl2n q2 out 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xl2p q2 out vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1
xl3n q3 out 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xl3p q3 out vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1
xl4n q4 out 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xl4p q4 out vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1
xlbuf evt out vddl 0 sg13g2_buf_1
cwire out 0 10f

* start the operating point search with the reset latch released and the bias core running
.nodeset v(xdut.resetlatch)=0 v(xdut.reset)=0 v(xdut.delayed)=0 v(xdut.run)={vddl} v(xdut.release)={vddl} v(xdut.resetlatchn)={vddl}
.nodeset v(xbias.n1)=0.6 v(xbias.p1)={vdd-0.9} v(vq)={vdd-0.9} v(xbias.rt)=0.07
* Start the output latch, the timer and the select path at rest too: without them the search failed in 2 of
* 30 mismatch samples at slow_cold on the extracted cell.
.nodeset v(out)=0 v(xdut.outn)={vddl} v(xdut.select)={vddl} v(xdut.timer)=0 v(xdut.hold)=0 v(xdut.early)={vddl} v(xdut.late)={vddl}

.control
* bisect the line gap between one that merges and one that gives two pulses
let merged = 0
let split = 3e-9
let split_low = 0
let merged_low = 0
let step = 0
while step lt 7
  let trial = (merged + split)/2
  alterparam gap = $&trial
  reset
  tran 10p 20n 0 50p

  * count EVT crossings of half VDDL, two pulses give four
  let vh = v(vddl)[0]
  let n = length(v(out))
  let last = n - 1
  let prev = n - 2
  let b = v(out) gt 0.5*vh
  let crossings = mean(abs(b[1,last] - b[0,prev]))*(n - 1)

  * time IN spends low after the first event, the gap that the delay line sees
  let low = (v(in) lt 0.5*vh)*(time gt 5e-9)
  let steps = time[1,last] - time[0,prev]
  let in_low = mean(low[0,prev]*steps)*(n - 1)
  let in_low_ns = in_low*1e9
  echo "model gap: line gap $&trial, IN low $&in_low_ns ns, $&crossings EVT crossings"

  setplot const
  if tran1.crossings gt 2
    let split = tran1.trial
    let split_low = tran1.in_low
  else
    let merged = tran1.trial
    let merged_low = tran1.in_low
  end
  destroy tran1
  let step = step + 1
end
let gap_ns = split_low*1e9
let merged_gap_ns = merged_low*1e9
print gap_ns merged_gap_ns
.endc
