delay line testbench
* about 3 s a run, 6 core-minutes for the 120 runs of its row
.param dsel=1 width=10n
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

* drive IN high for one width through an lv inverter
vsrc src 0 pwl(0 {vddl} 2n {vddl} 2.1n 0 {2n+width} 0 {2.1n+width} {vddl})
xdrn in src 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xdrp in src vbench vbench sg13_lv_pmos w=2u l=0.13u ng=1

* start the operating point search with the reset latch released and the bias core running
* The reset loop also has a mid-rail solution with IN high, and source stepping alone can stall the core
* at slow_cold.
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
save v(vddl) v(in) v(out)

* measure both delays with a long IN pulse
tran 5p 14n 0 20p
let trise = -1
let orise = -1
let tfall = -1
let ofall = -1
meas tran trise when v(in)={vddl/2} rise=1
meas tran orise when v(out)={vddl/2} rise=1
meas tran tfall when v(in)={vddl/2} fall=1
meas tran ofall when v(out)={vddl/2} fall=1
let found = (trise gt 0) and (orise gt trise) and (tfall gt orise) and (ofall gt tfall)
let delay_rise_ns = found*(orise - trise)*1e9
let delay_fall_ns = found*(ofall - tfall)*1e9
print delay_rise_ns delay_fall_ns

* hold IN high for the delay plus 0.1 ns, so that only the timer holds OUT
* The source width is corrected by the skew of the IN driver's two edges in the long run.
setplot const
let skew = tran1.tfall - tran1.trise - 10e-9
let found = tran1.found
let short = found*(tran1.delay_rise_ns*1e-9 + 0.1e-9 - skew) + (1 - found)*10e-9
let stop = 2e-9 + short + 6e-9
destroy all
alterparam width = $&short
reset
tran 5p $&stop 0 20p

* time EVT high and IN high in the short run
let trise = -1
let orise = -1
let tfall = -1
let ofall = -1
meas tran trise when v(in)={vddl/2} rise=1
meas tran orise when v(out)={vddl/2} rise=1
meas tran tfall when v(in)={vddl/2} fall=1
meas tran ofall when v(out)={vddl/2} fall=1
let found = found and (trise gt 0) and (orise gt trise) and (tfall gt orise) and (ofall gt tfall)
let in_high_ns = found*(tfall - trise)*1e9
let evt_high_ns = found*(ofall - orise)*1e9
print in_high_ns evt_high_ns
.endc
.end
