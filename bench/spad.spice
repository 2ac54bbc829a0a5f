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
* It sets on a trigger while the excess bias exceeds the latch level, and clears for good once the avalanche
* current is below the latching current. Clearing on the current itself, not on the excess bias, keeps a
* half-cleared state from bleeding the recharge current.
bstate 0 state i = 1m*( u(v(TRIG)-0.5)*u(v(K,A)-breakdown-latching*series)*(1-v(state)) - 10*u(latching*series-v(state)*max(v(K,A)-breakdown, 0))*v(state) )
cstate state 0 10f
rstate state 0 1g

* avalanche current through the series resistance
bavalanche K A i = v(state)*max(v(K,A)-breakdown, 0)/series
.ends spad
