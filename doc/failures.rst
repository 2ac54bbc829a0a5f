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
events. With a 200 ps print step, latency and dead time moved by less than 10 ps, and a 400 ns run went
from 122 s to 27 s (the first 400 ns of single_pixel at typ and code 01, run directly in ngspice, schematic). The column decks now print every 100 ps, for the reason below.

Timestep too small as the receivers switched
--------------------------------------------

Column runs stopped with "Timestep too small ... trouble with node vddh" about 5.5 ns after a trigger, as the
bus was released and the Schmitt receivers began to snap. With a 200 ps print step most column runs stopped
this way, and the decks print every 100 ps since. Pull-ups split into two rppd legs were one cause,
because the joint between the legs had no capacitance but the model's own, and every pull-up and the bias core
now have one leg. The failure remained after that. It also remained with ideal resistors in place of every
rppd, with 100 pF on VDDH and VDDL, with ``itl4=100``, with ``newtrunc``, with ``trtol=2`` or ``3`` and with
``method=trap`` (single_pixel at fast_cold, codes 00, 01 and 11, run directly in ngspice from the run folder
that ``signoff sim`` wrote, schematic). It went away when the receivers' feedback devices were removed, and
it moved to another event with each small change of a load or a device size.

Run with ``set ngdebug`` in the run's .spiceinit and an operating point found by source stepping, ngspice
reports "non-convergence, node vddh is nan" at the failing step. The Newton solution had become non-finite,
and vddh is only the first node that is checked. Each retry starts from that solution, so every shorter step
failed as well. The snap is a regenerative mode, and the Newton matrix of an implicit step becomes nearly
singular when the step comes close to the growth time of such a mode. The step control should shorten the
step as a receiver nears its threshold. It judges the truncation error of each charge against reltol times
the larger of the charge and ``chgtol``, and the default ``chgtol`` of 10 fC is more than the whole swing of
the receivers' internal nodes (about 2 fC on LOW and HIGH). Their error was held to a far looser bound than
the other nodes, and steps of 120 to 160 ps ran into the snap. The nearly singular matrix is the likely
mechanism, but it was not traced inside the solver.

The sign-off options then judged small nodes by their own charge, with ``chgtol=3e-16`` and ``reltol=1e-4``,
in place of ``trtol=1``. ``chgtol=3e-16`` with ``reltol=3e-4`` first finished every run, but once the delay
line was redesigned and the pixel array extracted it stopped single_pixel at fast_cold and code 10 at 155 ns.
``chgtol=1e-15`` with ``reltol=1e-4`` then finished every single_pixel run at the four corners and four
codes and two_events and stress at the four corners (24 runs, ``signoff sim``, extracted array), but stopped
one point of release_race (fast_cold, code 11, point 30, at 15.4 ns). That point finished with
``chgtol=3e-16``, ``chgtol=1e-16`` or ``reltol=5e-5`` (run directly in ngspice from the run folder), and
``chgtol=3e-16`` at ``reltol=1e-4`` was kept until the receivers were changed (next section).

Column runs took twice as long for the receivers
------------------------------------------------

``chgtol=3e-16`` doubled the cost of every column run, because it tightens the step on every small charge of
the column, not only on the receivers. The cause sat in the receivers. The stack nodes LOW and HIGH of each
Schmitt inverter carried only the junctions of three devices, about 2 fC, far under the default ``chgtol`` of
10 fC, so the step control never judged them. Each node now carries the gate of a 1.5 um by 1 um device (about
20 fF, a pmos held in inversion on LOW and an nmos on HIGH), so over most of its swing it holds about 10 fC or
more, and the receiver is about 15 ps slower. The sign-off options are back to ngspice's default ``chgtol``
(``reltol=1e-4 method=gear klu``).

The first cure gave each node a 0.5 um by 0.5 um gate (about 3 fF). It finished single_pixel at fast_cold
and code 11, the solver checks below and stress at every corner, but once the delay line had its EVT timer a
whole ``signoff run`` stopped four fast_cold runs with Timestep too small at a receiver snap (single_pixel at
code 00 at 1255 ns, release_race at codes 00 and 11 at 40 ns, the model's column run at 4.8 us). On those
three column cases any small change let the run finish (2 fF or 8 fF ideal capacitors, longer feedback
devices, the Sparse solver, ``rshunt=1e12``, ``chgtol=1e-15``), and ``rshunt`` with the 3 fF gates stopped
single_pixel at 155 ns in its place. Finishing one case was therefore no proof. The 20 fF gates then finished
every run of a whole ``signoff run`` (spec and faults, on seven cores).

The cases below were run on single_pixel at fast_cold and code 11 before the timer (directly in ngspice from
the run folder of ``signoff sim``, extracted array, CPU time of one core):

.. list-table:: Receiver change and options
   :header-rows: 1

   * - Receivers
     - Options
     - Result
     - CPU
   * - as before
     - ``chgtol=3e-16``
     - finished
     - 92 s
   * - as before
     - default ``chgtol``
     - Timestep too small at 155 ns, at the snap after the first scored event
     - 7 s
   * - 2 fF ideal capacitors on LOW and HIGH
     - default ``chgtol``
     - finished
     - 45 s
   * - feedback devices 0.5 um long
     - default ``chgtol``
     - finished, but the hysteresis shrinks, so this was not kept
     - 45 s
   * - 3 fF gates on LOW and HIGH
     - default ``chgtol``
     - finished
     - 51 s
   * - 3 fF gates on LOW and HIGH
     - ``reltol=3e-4``, ``chgtol=3e-16``
     - finished
     - 72 s

A bench SPAD whose avalanche state capacitor was scaled to 1 pF (with its currents scaled to match) stopped
with Timestep too small at 1655 ns on the old receivers at default ``chgtol``, and at 555 ns with the 3 fF
gates at ``reltol=3e-4`` and the default ``chgtol``, so the state node was left as it is.

``make solver-check`` reruns the cases that had stopped before the receivers were changed: stress at the four
corners, single_pixel at fast_cold at the four codes, a delay code stepped between the sixteen events at typ
and fast_cold (``bench/dsel_change.sp``), release_race at fast_cold at codes 00 and 11, and two_events with
the events 35 ns apart at typ. With the 20 fF gates and the timer every one finished with every event correct
(``signoff sim``, extracted array). The counter reads of two_events are placed for 40 ns, so its counted
figure is not read at 35 ns.

The default ``chgtol`` costs some accuracy on the bus release. The SPAD bench model ends its avalanche on a
step function of its current, and where the solver places that step moves the start of the recharge. Against
``chgtol=3e-16`` (whose figures agree with ``chgtol=1e-16`` within 20 ps), the release of a pixel comes up to
0.25 ns earlier at fast_cold and code 11, and about 0.1 ns earlier at typ and code 01, from event to event.
Release margin, EVT high and ADDR valid read that much shorter, so they err on the safe side. Latency and dead
time move by less than 30 ps. At typ and code 01 the release margin reads 3.04 ns against 3.13 ns, and at
fast_cold and code 11 1.56 ns against 1.77 ns (3 fF gates, before the timer).

Model saturation count moved with the options
---------------------------------------------

At the default ``chgtol`` the model's run into one pixel at 50 Mcount/s counted 50 events against the
column's 46 at slow_hot (8.7%) and 53 against 49 at fast_cold (8.2%), over the 5% of row
``model_saturation``. The column's counts were the same with ``chgtol=3e-16`` (46 and 49), but the model's
parameters were not, because the hold and the release are means over only four events of the block run, and
each release moved with the solver's step, and so did the minimum gap of the delay line's gap search (0.134 ns
against 0.175 ns at fast_cold), which sits on a receiver snap. The two short block runs
(``bench/model_events.sp`` and ``bench/model_gap.sp``) now set ``chgtol=3e-16`` for themselves, which costs
about 40 s a corner, and the long column run keeps the sign-off options. With only the single-event run
tightened, fast_cold still read 52 against 49. With both, the counts were 47 against 47 at typ, 48 against 46
at slow_hot, 38 against 38 at slow_cold and 50 against 49 at fast_cold (``signoff sim``, extracted array),
the same as with the whole model bench at ``chgtol=3e-16`` at slow_hot and fast_cold.

No clock at fast_cold and code 11
---------------------------------

At fast_cold and code 11 single_pixel latched none of the sixteen addresses. The pixel released the bus
before the delayed edge arrived, so the delay line was reset without a clock. At 3.6 V the recharge to the
inverter threshold spans only 0.74 V, so the bus hold is shortest there, and EVT fell 6.2 ns after the
trigger whatever the code. The delay line, on the other hand, was slowest there. Each starved stage after
the first took its input from the slow ramp of the stage before, so its unstarved device fought the
starving device until that ramp was nearly complete. How long that lasts depends on the thresholds and on
VDDL, and at ff with VDDL at 1.32 V it doubled the step. With the column's bias, bench/delay_line.sp gave
5.8 ns at code 11 against 3.1 ns at typ.

Stages 2 to 4 now take a sharp edge from the tap inverter of the stage before. The tap inverters have a
strong NMOS and a weak PMOS, so the starved rise ends near the NMOS threshold, which is lower at ff, and
not at VDDL/2. The last step is also shorter (0.3 ns at typ), because EVT stayed high for only 1.47 ns
after an interrupted release at ff, bcs, 0 C and 3.6 V, where the bias current is high and the bus hold
shortest. The delay line gives 1.29, 1.76, 2.54 and 3.02 ns at fast_cold against 1.30, 1.85, 2.51 and
2.79 ns at typ (bench/delay_line.sp with ``own_bias=1``, schematic). At fast_cold and code 11,
single_pixel now latches 16 of 16 addresses with an EVT high time of 2.42 ns and a release margin of
2.20 ns. The delay is now longest at slow_cold (4.67 ns at code 11, a latency of 5.85 ns), where the bus
hold is longest too. The rows ``release_margin`` and ``contract_evt_high`` hold the margin at every corner
and code.

Delay line bias drooped while it switched
-----------------------------------------

VBN and VBP sit in weak inversion with under a microampere behind them, and they drooped as the starved
stages switched, so the delay moved with the event pattern. About 0.5 pF of MOS capacitance on each line
inside the delay line holds them.

Runts from the delay line reset
-------------------------------

A release that came while the chain was still running could clear the stages only in part, and the output
gave a short pulse on the net that clocks the registers. The reset is now latched and held until a delayed
copy of itself has cleared every stage, so the output latch can be set again only from a cleared chain.

EVT timer started too late
--------------------------

The first timer was started by an inverter on OUT, and its hold gate blocked the reset latch. With IN held
high for the code's delay plus 0.1 ns, EVT stayed high for only 0.31 ns at typ and code 11. OUT's edge is
slow under the register clocks, so the hold rose about 0.1 ns after OUT crossed VDDL/2, and the falling IN
had already taken the reset. The timer and the hold are now started by select, which leads OUT by a gate,
and EVT stays high for 2.24 ns (bench/delay_line.sp, schematic).

In the same first timer, the starving PMOS sat between VDDL and the switch, as in stages 2 to 4. The node
between them rests at VDDL, and its charge jumped the timing node to about 0.2 V within 0.1 ns of the switch
closing, close to the hold gate's trip near 0.5 V. The starving device now sits on the timer side of its
switch, and the timing node starts from 0 V. Its drain is then most of the node's capacitance, so it has two
fingers, and a small gate cap trims the time.

Register captured new data on a slow clock edge
-----------------------------------------------

At slow_cold the delay line drives the register clocks with a slow edge, and the master latch closed late
enough for a new address on D to pass. A wider NMOS in the local clock inverter lowers its trip point so the
master closes early, and an input inverter delays D by one gate.

Bias start-up test kicked the core
----------------------------------

Started with ``uic``, every internal bulk and drain node of the PSP devices began at 0 V, and the femtosecond
glitch that followed started the core by itself, so the bench passed without the start-up device. The bench
now solves the operating point with the core nodes held at their off levels by ``.ic`` and no ``uic``.

Well ties failed DRC in the drawn array
---------------------------------------

The first drawing of the pixel array gave a NW.e1 error at all sixteen ntap1 ties, because a tie inside the
thick-oxide region needs 0.62 um of NWell around it and the well began at the ties' edge. The NWell now
starts 1 um before the ties, and the kit's DRC deck finds no error (``signoff run signoff/pixel_array.toml``).

Model column data repeated its time points
------------------------------------------

The first model run at typ simulated its 12 us sequence and then failed, because the waveform file gave the
same time on consecutive rows. ngspice writes six significant digits by default, which at 10 us is a
resolution of 10 ps, and the column's steps at an event are shorter. The model bench now sets ``numdgt=10``
in its own ``.spiceinit``, as signoff does for its decks.

Delay line gap search never merged
----------------------------------

The first gap bench drove the receiver from a source with 0.5 ns edges, so even a zero gap left the
receiver output low for 0.5 ns and every trial gave a second EVT pulse. The line is now pulled down by a
pixel's output NMOS against the rppd pull-up and 60 fF, so a short release stops the line partway up as a
second pixel does. At typ the receiver output stays high for a release of 1.56 ns or less, and the delay
line gives a second pulse from about 0.2 ns of low time on.

Block run failed under the quench width fault
---------------------------------------------

With the quench PMOS at a third of its width, the dead time grew to about 40 ns, longer than the 30 ns
between the single events of the block run. The measurement looked for the cathode's recovery only before
the next trigger, so the bench stopped without a figure, which signoff does not count as a catch. Each
pixel fires once after the priming event, so the recovery is now searched to the end of the run, which
lasts 60 ns past the last event.

Two drawings of the array at once
---------------------------------

The CI run on commit 4cd56ce stopped in its faults stage, because the build of the pixel 0 fault failed in
KLayout with "'NoneType' object has no attribute 'cell_index'" at the first PCell of the drawing. The other
pixel fault was drawn at the same moment. The kit's PCell library writes each module it preprocesses to one
fixed file name in the temporary folder and deletes it once loaded, so the second KLayout found the file
gone. ``make layout`` now gives each drawing a temporary folder of its own (``TMPDIR``), and two drawings
started together both finished.

Power depended on the solver
----------------------------

The power bench at typ read 20.81 uW with KLU and 15.44 uW with the Sparse solver, on the same cells and
stimulus. At the operating point KLU left the slave latch of all four address registers at its metastable
point (s1 and sf at about 0.62 V, s2 at 0.57 V, ADDR at 1.12 V), and the column drew 84.2 uA from VDDL until
the first event clocked the registers, 1.07 us into the window. Sparse found a settled state, which draws
0.81 uA. The column has no reset, so the state that the solver picks is not a property of the design.

The bench now fires pixel 15 at 50 ns, 450 ns before the window opens, and stores the time before the window with the
window. The measurement takes the run's last 20 us and fails unless an event lies at least 200 ns ahead of
it. With the priming event, VDDL is back at 0.813 uA within 200 ns, and both solvers read 15.44 uW (VDDH
12.64 uW, VDDL 2.79 uW), the same to five digits (``signoff sim`` at typ with KLU, and its ``run.sp`` rerun
with ``klu`` left out).

Release race started from the solver's register state
-----------------------------------------------------

The release race fired pixel 5 first from the operating point, so the ADDR edges of its event, and with them
the ADDR valid time of its pulse, depended on the state that the solver left in the registers. At slow_hot
and code 00 KLU left ADDR at 0000, the first pulse gave the shortest ADDR valid time of the grid (3.471 ns,
two rising bits), and a start at 0101 would have given no edge in that pulse at all. The deck now fires
pixel 15 at 5 ns and pixel 5 at 30 ns, and the measurement skips the priming trigger. The same run then
read 3.477 ns with bits 1 and 3 falling, with the same 13 points and no wrong address (``signoff sim`` at
slow_hot, code 00). The run took 187 s of CPU against 121 s before.

Avalanche ended at a step point
-------------------------------

At the sign-off options the bench SPAD stopped its avalanche 20 to 45 mV above the latching level, at
whatever step the solver took there, so every time after the quench came out 0.05 to 0.18 ns short, event by
event. The state cleared while state times excess bias was under the latching level, a condition that depends
on the state itself, so an implicit step near the end of the discharge had two solutions and a long step took
the cleared one early.

The state is now cleared by a quench latch that sets on the excess bias alone and holds until the trigger is
low. Three attempts were needed, each run as single_pixel at slow_hot and code 00 (``signoff sim``, pixel array
extracted) at the sign-off options and at the strict options (``reltol=1e-4 method=gear chgtol=3e-16
trtol=1``):

#. The latch with hard steps (``u()``) on the trigger and on the excess bias. A lone SPAD with a 100 kOhm
   recharge ended every avalanche at 98.7 mV at both options, but the strict column run stopped with
   "Timestep too small" as the first trigger crossed half a volt.
#. The trigger as a ramp from 0.25 to 0.75 V, the latch still a step on the excess bias. The strict run
   stopped at the end of the third avalanche.
#. Every condition a clamped ramp, the latch over 10 mV about the latching level. Every avalanche of the
   sign-off run ended within 0.5 mV of the strict run, but the strict run with KLU stopped at an avalanche
   end at 350 ns, and so did a run at ``reltol=5e-5`` with KLU, at a trigger's breakpoint during the quench.
   The strict run with the Sparse solver finished.

KLU also failed the operating point of single_pixel at fast_cold (codes 00 and 11) with the latch model,
where the Sparse solver found it, so the column runs now use Sparse. An early form released the latch only
once the state had cleared, and that term alone broke the operating point at fast_cold with either solver, so
the latch is released by the trigger alone. A form whose state and latch carried 1 pF, with their currents
scaled so that the step control judged them by their own charge, moved no figure and took 8% more Newton
iterations, so both stay at 10 fF.

Even with every avalanche ending at the latching level, the sign-off options left the release margin, EVT
high and ADDR valid up to 0.032 ns short of the strict run at slow_hot and code 00, and the latency 0.036 ns
short at slow_cold and code 11 (pixel array alone extracted; 0.039 and 0.047 ns with the whole column
extracted). Per event the cathode reached 0.5 V about 10 ps early (the exponential end of
the discharge is integrated loosely at the default ``chgtol``), the bus release added about 20 ps, and at
slow_cold the starved stages of the delay line the rest. ``chgtol=5e-15`` still left 0.026 ns at slow_cold,
and ``chgtol=3e-15`` brought every event within 0.018 ns, at 23% more CPU at slow_hot and 47% more at
slow_cold. That would take the CI run past 90 minutes on two cores, so the sign-off options stay at the
default ``chgtol`` and the residual is listed as open (design review finding C4).

Delay line doubled its delays when drawn
----------------------------------------

The first drawing of the delay line placed an nmos row and a pmos row about a shared channel of 16 Metal2
tracks, and its extraction held 267 fF of wiring. Every timing node took 4.5 to 6.3 fF from the channel
against about 5 fF of its own, and select, run and reset near 30 fF each, so the codes went from 1.34, 1.92,
2.59 and 2.86 ns to 2.79, 4.36, 5.82 and 6.75 ns at typ (bench/delay_codes.sp), with the devices alone
extracting to within 3% of the schematic. Ordering the groups round the loop first fixed an EVT high time of
0.41 ns, where hold crossed the whole cell, but left the delays doubled. The cell is now drawn as abutted
stage slices, each timing node joined in Metal1 between the rows with no track under it (1.1 to 1.3 fF, the
timer 2.6 fF), and 108 fF in all. The timing capacitors of stages 1, 3 and 4 were shortened on the
extraction (gate lengths 0.6, 0.72 and 0.45 um to 0.48, 0.67 and 0.4 um), which brings the four codes within
1% of their schematic figures at typ and EVT high within 3%. Starving PMOS devices in five 2 um fingers left
2.35 fF on their foot nodes, which shared charge with the stage as its switch closed (code 11 ran 12% fast at
fast_cold), so they are four 2.5 um fingers with the switch under the first drain.

Register setup time doubled when drawn
--------------------------------------

The first drawing of the address register took every net to the other row on a full-height Metal3 wire. Its
extraction held 40 fF of wiring, with 3.2 fF between the master nodes m1 and m2 and 3.1 fF between the clocks
clkb and clkp, both pairs swinging against each other, and its setup time read 405 ps at slow_cold against
116 ps on the schematic. The redrawing joins the drains in Metal1 through each column, contacts the
transmission-gate gates above and below the rows and spaces the two clock tracks wider, which brings the
wiring to 21 fF and the setup time to 155 ps at slow_cold. The spare register's setup search of the
setup-margin bench started at 170 ps, already a slow capture on the drawn register, so it now starts at 300 ps.

Drawing rules met on the column end
-----------------------------------

Each of these stopped DRC or LVS once and is drawn around: the buried layer that the deck grows under an NWell
more than 3 um across merged with the one of each ntap1 into a sliver under 1 um (NBL.a), so the well ties sit
at least 1.5 um from the well's sides or in a column of their own; the PCells' own implants left gaps of 0.14
to 0.28 um between PMOS devices (pSD.b), so one pSD box covers each PMOS row; a thick-oxide box 0.02 um short
of the PCells' left 40 notches (TGO.e); tie positions computed by division fell off the 5 nm grid; and in the
delay line a select inverter's output strip crossed its own gate contact (DSEL0 shorted to its inverse in
LVS). In the drawing script ``pya.DTrans`` takes an integer rotation code, and the kit's ``via_stack`` PCell
needs its counts as integers.

Operating point lost with the column end extracted
--------------------------------------------------

With the quench latch in the bench SPAD and every cell of the column extracted, single_pixel stopped at the
operating point at slow_cold and code 10 (dynamic gmin, true gmin and source stepping all failed), and with
KLU also at fast_cold and codes 00 and 11, where the landed SPAD model had converged. The failing cases moved
with every change of the SPAD model, of the solver or of the options: a 10 mS tie on the avalanche state at
rest, bounds on the state, more gmin or source steps and more iterations each mended some decks and broke
others. A run of the four decks with the latch's set term taken out converged, so the latch now can't set at
the operating point or in the first nanosecond, and the column benches start the search from the idle column
with ``.nodeset`` on the bias core, the delay line's reset latch, output latch and timer, the bus lines, the
receiver outputs and the cathodes. The delay line alone then failed in 2 of 30 mismatch samples at slow_cold
(the bias core's node p1 was named), and other samples once its output latch had start values too. A shunt of
1 TOhm from every node to ground (``rshunt=1e12``, 1 pA a volt) let every one of those decks converge, and
all 120 samples of the timer row and all 16 single_pixel runs then found their operating point (``signoff
sim``, whole column extracted).

Supply node read as a parameter
-------------------------------

The first 112-pixel deck named its VDDL supply node vddl, as the 16-pixel benches do, and every register,
receiver and the delay line of the column sat at 0 V with no error. On the column112 instance line, which
runs over several continuation lines, ngspice read the node as the corner parameter ``{vddl}`` and made it a
new node that nothing drove. The 112-pixel benches join the column to a node vddl_column through a zero-volt
source, and the first run of each bench was checked at its operating point.

Operating point of the 112-pixel column at slow_cold
----------------------------------------------------

With KLU, the operating point of the 112-pixel chosen events at slow_cold and code 11 failed in every search
method, naming the avalanche state of a fired SPAD. The Sparse solver converged. The benches now start each
fired SPAD's state and quench latch at zero and each pixel's inverter, buffer and driver gate at rest, and
KLU finds the point at every corner.

Timestep too small on a supply node with no capacitance
-------------------------------------------------------

The 112-pixel chosen events at fast_cold and code 11 stopped with "Timestep too small ... trouble with node
vddh" 6.8 ns after the priming trigger, as the bus release began. The stop came at the same instant with KLU
and with Sparse, with a larger gmin, and with a load on the VDDL rail, and the same deck had finished when the
output load buffers were simulated from their extraction. The bench joined the column to vddh through a
zero-volt sense source, which left vddh with no capacitance at all, and VDDH carried no wire load in the
array's schematic. The column now sits on vddh itself, the rails carry their estimated wire loads, and the
run finishes at every corner.
