delay line codes testbench
* about 5 s of CPU a run for the four codes on the extracted cell, 6 s at slow_cold
.param dsel=0 width=20n
.include $ROOT/cells/delay_line.spice
.include $ROOT/cells/bias.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* power the cell alone from VDDL
vddl vddl 0 {vddl}
vbench vbench 0 {vddl}

* bias the cell from the column's own bias cell
vddh vddh 0 {vdd}
xbias vq vbn vbp vddh vbench 0 bias

* drive the delay code
vdsel1 dsel1 0 {floor(dsel/2)*vddl}
vdsel0 dsel0 0 {(dsel-2*floor(dsel/2))*vddl}

* drive IN high through an lv inverter for longer than any code
vsrc src 0 pwl(0 {vddl} 2n {vddl} 2.1n 0 {2n+width} 0 {2.1n+width} {vddl})
xdrn in src 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xdrp in src vbench vbench sg13_lv_pmos w=2u l=0.13u ng=1

* start the operating point search with the reset latch released and the bias core running
.nodeset v(xdut.resetlatch)=0 v(xdut.reset)=0 v(xdut.delayed)=0 v(xdut.run)={vddl} v(xdut.release)={vddl} v(xdut.resetlatchn)={vddl}
.nodeset v(xbias.n1)=0.6 v(xbias.p1)={vdd-0.9} v(vq)={vdd-0.9} v(xbias.rt)=0.07
* Start the output latch, the timer and the select path at rest too: without them the search failed in 2 of
* 30 mismatch samples at slow_cold on the extracted cell.
.nodeset v(out)=0 v(xdut.outn)={vddl} v(xdut.select)={vddl} v(xdut.timer)=0 v(xdut.hold)=0 v(xdut.early)={vddl} v(xdut.late)={vddl}

xdut in dsel0 dsel1 vbn vbp out vddl 0 delay_line

* load OUT with four register clocks, one buffer and wire
xl1n q1 out 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xl1p q1 out vbench vbench sg13_lv_pmos w=1u l=0.13u ng=1
xl2n q2 out 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xl2p q2 out vbench vbench sg13_lv_pmos w=1u l=0.13u ng=1
xl3n q3 out 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xl3p q3 out vbench vbench sg13_lv_pmos w=1u l=0.13u ng=1
xl4n q4 out 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xl4p q4 out vbench vbench sg13_lv_pmos w=1u l=0.13u ng=1
xlbuf evt out vbench 0 sg13g2_buf_1
cwire out 0 10f

.control
set num_threads=1
save v(in) v(out)

* run each code with IN held high, in the plots tran1 to tran4
* Every edge starts at -1, because a measure that finds no edge leaves its vector as it was.
foreach code 0 1 2 3
  alterparam dsel = $code
  reset
  tran 10p 16n 0 50p
  let trise = -1
  let orise = -1
  meas tran trise when v(in)={vddl/2} rise=1
  meas tran orise when v(out)={vddl/2} rise=1
end

* print the delay of each code whose OUT edge was found
setplot const
let found0 = (tran1.trise gt 0) and (tran1.orise gt tran1.trise)
let found1 = (tran2.trise gt 0) and (tran2.orise gt tran2.trise)
let found2 = (tran3.trise gt 0) and (tran3.orise gt tran3.trise)
let found3 = (tran4.trise gt 0) and (tran4.orise gt tran4.trise)
let delay_code0_ns = (tran1.orise - tran1.trise)*1e9
let delay_code1_ns = (tran2.orise - tran2.trise)*1e9
let delay_code2_ns = (tran3.orise - tran3.trise)*1e9
let delay_code3_ns = (tran4.orise - tran4.trise)*1e9
if found0
  print delay_code0_ns
end
if found1
  print delay_code1_ns
end
if found2
  print delay_code2_ns
end
if found3
  print delay_code3_ns
end

* print the smallest step between successive codes once every code is found
if found0 and found1 and found2 and found3
  let code_step_ns = delay_code1_ns - delay_code0_ns
  if delay_code2_ns - delay_code1_ns lt code_step_ns
    let code_step_ns = delay_code2_ns - delay_code1_ns
  end
  if delay_code3_ns - delay_code2_ns lt code_step_ns
    let code_step_ns = delay_code3_ns - delay_code2_ns
  end
  print code_step_ns
end
.endc
.end
