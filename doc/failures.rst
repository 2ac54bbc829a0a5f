Design failures
===============

Each failure met while the column was built is kept here with its cause and its fix.

SPAD recharge stalled after an event
------------------------------------

The cathode of a fired pixel stopped a few hundred millivolts above breakdown and never recharged, so
single_pixel read one correct address out of sixteen. The bench model cleared its avalanche state on the
excess bias, and a half-cleared state kept drawing about the recharge current through the series resistance.
The state now clears on the avalanche current falling below the latching current, and the cathode recharges
fully in about 12 ns at typ.

Column runs took eight minutes
------------------------------

A single_pixel run of 1.75 us took 8 minutes at typ. ngspice caps its internal step at the print step of
``.tran``, and the decks printed every 20 ps, so every run took 20 ps steps through the idle time between
events. The column decks now print every 200 ps. Latency and dead time moved by less than 10 ps, and a 400 ns
run went from 122 s to 27 s.

Timestep too small as the receivers switched
--------------------------------------------

With the 200 ps print step, ten of the first sixteen column runs that finished stopped with "Timestep too small" at the moment the five
Schmitt receivers switched together on a release (the four address receivers are identical and switch in the
same step). Neither ``method=trap`` nor ``itl4=100`` helped. Lowering ``gmin`` to 1e-15 and ``abstol`` to 1e-13
let the same run pass, and so did a 100 ps print step. The sign-off options now set both values.

Delay line bias kicked by its own stages
----------------------------------------

VBN and VBP sit in weak inversion with a few hundred nanoamperes behind them, and each starved stage coupled
its switching edge into them through the gate-drain capacitance of its starving device, so the delay of the
following stages moved with the event pattern. About 0.5 pF of MOS capacitance on each line inside the delay
line holds them.

Runts from a partial dip on the delay line input
------------------------------------------------

A short dip of the received event could reset part of the chain, so the output stage saw a half-cleared tap
and gave a narrow pulse on the net that clocks the registers. The reset is now latched and held until a
delayed copy of itself has cleared every stage, and the output latch is set only by the selected tap.

Register captured new data on a slow clock edge
-----------------------------------------------

The delay line drives the register clocks with a slow edge at slow_cold, and the master latch closed late
enough that a new address already on D went through. A wider NMOS in the local clock inverter lowers its trip
point so the master closes early, and an input inverter delays D by one gate.

Bias start-up test kicked the core
----------------------------------

Started with ``uic``, every internal bulk and drain node of the PSP devices began at 0 V, and the femtosecond
glitch that followed started the core by itself, so the bench passed without the start-up device. The bench
now solves the operating point with the core nodes held at their off levels by ``.ic`` and no ``uic``.
