* SPAD bench model
* Junction capacitance 50 fF, breakdown 10.0 V, series resistance 1 kOhm and latching current 100 uA, from
* H. Finkelstein, Shallow-Trench-Isolation Bounded Single-Photon Avalanche Diodes in Commercial Deep Submicron CMOS
* Technologies, Section 2.7.1. A trigger above half a volt starts the avalanche while the excess bias exceeds
* 0.1 V; the avalanche current (Vka - Vbd) / 1 kOhm stops once it falls below the latching current.
* The bench sets the anode at VDDH - 13.0 V. This model is part of the testbench and never of the IP.
.subckt spad K A TRIG
.param breakdown=10.0 series=1k latching=100u

* junction
cjunction K A 50f

* avalanche state, 0 = quenched, 1 = avalanching
* It sets on a trigger while the excess bias exceeds the latch level and the quench latch is clear, and only the
* quench latch clears it. Every condition is a clamped ramp, not a step: the trigger acts from 0.25 to 0.75 V.
* Steps in time or in a node voltage stopped runs at the strict step control with 'timestep too small'.
bstate 0 state i = 1m*min(max(2*v(TRIG)-0.5, 0), 1)*min(max((v(K,A)-breakdown-latching*series)/1m, 0), 1)*(1-v(quench))*(1-v(state)) - 10m*v(quench)*v(state)
cstate state 0 10f
rstate state 0 1g noisy=0

* quench latch, 1 from the avalanche end until the trigger is low
* It sets on the excess bias alone, over a 10 mV ramp about the latch level. A clear that depended on the state
* itself (state x excess below the latch level) gave an implicit step two solutions, and a long step ended the
* avalanche 20 to 45 mV early. Once set the latch holds, so a half-cleared state can't bleed the recharge
* current. It is released only below 0.25 V of trigger, where the state can't be set, so a trigger that is
* still high or falling can't fire the pixel again. A trigger shorter than the avalanche lets the latch settle
* near 0.9 until the excess bias rises again, which still clears the state within a few picoseconds. The latch
* can't set at the operating point or in the first nanosecond, when no trigger comes, because its set term
* made the operating point search of the column fail at slow_cold.
bquench 0 quench i = 10m*min(max(time/1n-1, 0), 1)*min(max(0.5-(v(K,A)-breakdown-latching*series)/10m, 0), 1)*(1-v(quench)) - 1m*min(max(1-4*v(TRIG), 0), 1)*v(quench)
cquench quench 0 10f
rquench quench 0 1g noisy=0

* The two 1 GOhm leaks only give the state nodes a DC path, so they make no noise in .noise, where their
* current noise on 10 fF otherwise reached the cathode and raised the model's jitter estimate about fourfold.

* avalanche current through the series resistance
bavalanche K A i = v(state)*max(v(K,A)-breakdown, 0)/series
.ends spad
