delay line testbench
* run time 0.1 min at typ
.param dsel=1 ibias=0.8u own_bias=0
.include $ROOT/cells/delay_line.spice
.include $ROOT/cells/bias.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* power the cell alone from VDDL
vddl vddl 0 {vddl}
vbench vbench 0 {vddl}

* make VBN and VBP in the bias cell, run from VDDH (own_bias=1) or fed fixed currents into its diodes
vddh vddh 0 {vdd*own_bias}
xbias vq vbn vbp vddh vbench 0 bias
ibn vbench vbn {ibias*(1-own_bias)}
ibp vbp 0 {ibias*(1-own_bias)}

* drive the delay code
vdsel1 dsel1 0 {floor(dsel/2)*vddl}
vdsel0 dsel0 0 {(dsel-2*floor(dsel/2))*vddl}

* drive IN through an lv inverter
vsrc srcp 0 pwl(0 {vddl} 2n {vddl} 2.1n 0 12n 0 12.1n {vddl})
vhold src srcp 0
xdrn in src 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xdrp in src vbench vbench sg13_lv_pmos w=2u l=0.13u ng=1

* start the operating point search with the reset latch released
* The reset loop also has a mid-rail solution with IN high, which the search can land on otherwise.
.nodeset v(xdut.resetlatch)=0 v(xdut.reset)=0 v(xdut.delayed)=0 v(xdut.run)={vddl} v(xdut.release)={vddl} v(xdut.resetlatchn)={vddl}
* hint the bias core at its running point too, since source stepping alone can stall it at slow_cold
.nodeset v(xbias.n1)={0.6*own_bias} v(xbias.p1)={(vdd-0.9)*own_bias} v(vq)={(vdd-0.9)*own_bias} v(xbias.rt)={0.07*own_bias}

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
* measure static current with IN high, then with IN low
* Source stepping lands on the released reset latch, where gmin stepping can stop at mid-rail.
option srcsteps=1 gminsteps=0
alter vhold dc=-1.5
op
let static_high_na = -i(vddl)*1e9
print static_high_na
alter vhold dc=0
op
let static_low_na = -i(vddl)*1e9
print static_low_na

* measure both delays
tran 5p 20n 0 20p
meas tran trise when v(in)={vddl/2} rise=1
meas tran orise when v(out)={vddl/2} rise=1
meas tran tfall when v(in)={vddl/2} fall=1
meas tran ofall when v(out)={vddl/2} fall=1
let delay_rise_ns = (orise - trise)*1e9
let delay_fall_ns = (ofall - tfall)*1e9
print delay_rise_ns delay_fall_ns
.endc
.end
