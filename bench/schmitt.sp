caecol bus receiver thresholds
* About 0.8 s of CPU a run on one core.
.include $ROOT/cells/addr_latch.spice

* supply through its source impedance
vsupply supply 0 {vddl}
rsupply supply vddl 10

* drive IN with a slow triangle through a bus pull-up's impedance and line capacitance
* Each ramp takes 500 ns, so the input moves by under 3 mV while the output snaps.
vtriangle source 0 pwl(0 {vddl} 50n {vddl} 550n 0 600n 0 1.1u {vddl} 1.2u {vddl})
rsource source in 20k
cline in 0 60f

xdut in out vddl 0 schmitt

* load OUT with a register D input and the column's wire
xnext out clk q vddl 0 addr_latch
vclk clk 0 0
cwire out 0 5f

.tran 1n 1.2u 0 1n

.control
set num_threads=1
save v(in) v(out) v(vddl)
run

* read IN where OUT crosses VDDL/2 on each ramp
let threshold_fall_v = -1
let threshold_rise_v = -1
meas tran threshold_fall_v find v(in) when v(out)={vddl/2} rise=1
meas tran threshold_rise_v find v(in) when v(out)={vddl/2} fall=1
let hysteresis_mv = (threshold_rise_v - threshold_fall_v)*1e3
print threshold_fall_v threshold_rise_v hysteresis_mv
.endc
.end
