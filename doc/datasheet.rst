caecol column readout
=====================

caecol reads a column of sixteen SPAD pixels on IHP SG13G2 without a scan. Each pixel has a passive quench
and recharge device and an inverter. A pixel that fires pulls a shared wired bus low at once. The line NOUT
tells that an event happened, and four address lines carry the pixel's binary address. Schmitt receivers
clean the slow bus edges, and a current-starved delay line turns the received event into EVT, which is both
your event strobe and the clock of four address registers. ADDR then holds the address of the last pixel
that fired until the next event. A beta-multiplier bias sets the recharge current of every pixel and the
delay.

The first pixel that fires owns the bus until its own recharge releases it. Because the pixel inverter trips
at about 40% of VDDH, the bus is released after about a third of the recharge, long before the pixel is
ready again. The column is therefore busy for much less than the dead time of one pixel.

.. code-block:: text

    K0 ──┤quench├─┤inv├──┬── NOUT driver ──────┐
    K1 ──┤quench├─┤inv├──┼── address drivers ──┼─────────────────┐
    ...                  │   (one per set bit) │                 │
    K15 ─┤quench├─┤inv├──┘                     │                 │
           ▲ VQ                     NOUT ──────┤ rppd to VDDL    │ A0..A3, rppd to VDDL
           │                                   │                 │
        ┌──┴───┐                         ┌─────┴─────┐     ┌─────┴──────┐
        │ bias ├──── VBN, VBP ──┐        │  schmitt  │     │ 4 x schmitt│
        └──────┘                │        └─────┬─────┘     └─────┬──────┘
                                │              │ EVENT           │ BIT0..BIT3
                                │       ┌──────┴──────┐    ┌─────┴──────────┐
                 DSEL1, DSEL0 ──┴──────▶│ delay_line  ├───▶│ 4 x addr_latch ├──▶ ADDR3..ADDR0
                                        └─────────────┘ │  └────────────────┘
                                                        └───────────────────────▶ EVT

The sixteen pixel front ends, their bus drivers and the pull-ups are drawn (13,626 um² at a 25 um pixel
pitch, CI run on commit 954d10b). The receivers, the delay line, the registers and the bias are schematic
netlists. The SPAD wells are not part of the IP and are left out of the drawing.

.. figure:: pixel_array.png
   :width: 100%

   The drawn pixel array. It passes the kit's KLayout DRC deck with no error (density and antenna rules not
   run) and matches its schematic in LVS (101 devices), CI run on commit 954d10b.

Ports
-----

.. list-table:: Column ports
   :header-rows: 1
   :widths: 18 10 10 62

   * - Port
     - Direction
     - Domain
     - Function
   * - K0..K15
     - inout
     - VDDH
     - SPAD cathodes, one for each pixel
   * - DSEL1, DSEL0
     - input
     - VDDL
     - static delay code, changed only while the column is idle (code 01 is the default)
   * - EVT
     - output
     - VDDL
     - event strobe and register clock, sample ADDR on its falling edge
   * - ADDR3..ADDR0
     - output
     - VDDL
     - address of the last pixel that fired, valid from one clock-to-Q after EVT rises until the next EVT rise
   * - VDDH, VDDL, VSS
     - supply
     -
     - 3.0 to 3.6 V, 1.08 to 1.32 V, ground

A pixel with address n pulls address line Ak low for every bit k set in n, and the inverting receivers
restore the true bits, so pixel 0 drives NOUT alone. The column has no reset, and ADDR is undefined until the
first event. Every output was simulated with a load of one sg13g2_buf_1 input and 10 fF of wire. A heavier
load on EVT slows the clock of the address registers and was not simulated.

Timing
------

.. figure:: event.png
   :width: 100%

   One event at typ and code 01, extracted array, run of the event_waveforms bench on commit 2b625f0.
   Pixel 10 fired 50 ns earlier, so every ADDR bit changes.

An event runs as follows. The avalanche pulls the cathode down, the pixel inverter switches and NOUT falls
about 0.3 ns after the trigger. After the delay that DSEL selects, EVT rises and the registers take the
address. ADDR changes 0.14 to 0.36 ns after EVT rises (every corner and code, extracted array, CI run on
commit 954d10b). When the recharge crosses the inverter threshold the pixel releases the bus, NOUT rises and
EVT falls. The cathode is back at 90% of the excess bias one dead time after the avalanche.

You must sample ADDR on the falling edge of EVT. Sampled on the rising edge, each event would be booked to
the previous pixel, because ADDR changes just after EVT rises.

Delay codes
~~~~~~~~~~~

The delay code sets the time from NOUT to EVT, and with it the latch window in which a second pixel can
corrupt the address. A longer code gives the address lines more time to settle. Every code latches every
address at every corner. The setup margin under mismatch is held at code 01 (typ and slow_hot) and at code 00
(slow_hot).

.. list-table:: Delay line, input to EVT (ns)
   :header-rows: 1

   * - Code
     - typ
     - slow_hot
     - slow_cold
     - fast_cold
   * - 00
     - 1.34
     - 1.54
     - 1.89
     - 1.32
   * - 01
     - 1.92
     - 2.06
     - 3.02
     - 1.83
   * - 10
     - 2.59
     - 2.71
     - 4.18
     - 2.62
   * - 11
     - 2.86
     - 2.97
     - 4.76
     - 3.10

The delays are from the delay line alone, fed by the column's bias and loaded like the column's EVT, on the
schematic, without mismatch (``signoff sim signoff/caecol.toml delay_line --at dsel=0,1,2,3 --samples 0`` on
commit 954d10b). The latency below, from the avalanche to the last ADDR bit that
changes, is the worst over the sixteen pixels of the extracted array, CI run on commit 954d10b, printed by
``python3 doc/make_plots.py RUN_DIR --run "CI run on commit 954d10b" --table latency --format rst``.

.. list-table:: Worst latency by code and corner (ns)
   :header-rows: 1

   * - Code
     - typ
     - slow_hot
     - slow_cold
     - fast_cold
   * - 00
     - 2.18
     - 2.80
     - 3.02
     - 1.95
   * - 01
     - 2.77
     - 3.33
     - 4.15
     - 2.48
   * - 10
     - 3.44
     - 3.97
     - 5.32
     - 3.27
   * - 11
     - 3.70
     - 4.23
     - 5.89
     - 3.77

Timing contract
~~~~~~~~~~~~~~~

Logic that counts events must take its timing from the column and not from an ordinary clock constraint.
The table gives the minimum of each time that you can rely on, and the worst figure measured at each
corner. The shortest EVT low time and period follow a release that another pixel interrupts, which the
release race bench runs at slow_hot and fast_cold only. A single event holds ADDR until the next one, so the
ADDR hold comes from the release race alone.

The delay line holds EVT high for a timer of its own, about 2.2 ns at typ, whatever the bus does. While the
timer runs, a release of the bus can't reset the delay line, so a second event that takes the bus before the
timer ends merges into the first and gives no EVT low pulse.

.. list-table:: Timing contract, worst figure by corner
   :header-rows: 1

   * - Parameter
     - Minimum
     - typ
     - slow_hot
     - slow_cold
     - fast_cold
   * - EVT high time (ns)
     - 1.5
     - 2.04
     - 2.12
     - 2.95
     - 2.02
   * - EVT low time (ns)
     - 1
     -
     - 1.68
     -
     - 1.35
   * - EVT falling-to-falling period (ns)
     - 4
     -
     - 5.52
     -
     - 5.18
   * - ADDR valid before EVT falls (ns)
     - 1.2
     - 2.31
     - 1.87
     - 2.78
     - 2.06
   * - ADDR hold after EVT falls (ns)
     - 1
     -
     - 2.03
     -
     - 1.49

The figures are the worst of single_pixel at every code and of release_race at codes 00 and 11 (extracted
array), and of the delay line alone at code 11 with IN high for the delay plus 0.1 ns and 30 fixed-seed
mismatch samples (schematic), CI run on commit 954d10b (``python3 doc/make_plots.py RUN_DIR --run "CI run
on commit 954d10b" --table contract --format rst``). The EVT high entry is the timer's worst sample at
every corner. Run once outside CI at ff, bcs, 85 C with VDDH 3.0 V and VDDL 1.08 V, where a starved timer is
shortest, the timer's worst of 30 samples was 1.63 ns. The other entries were run without mismatch. The
photon counters need only the ADDR valid time, because each counter's clock gate closes as EVT falls.

Operating conditions
--------------------

.. list-table:: Operating conditions
   :header-rows: 1

   * - Quantity
     - Minimum
     - Maximum
     - Note
   * - VDDH
     - 3.0 V
     - 3.6 V
     - quench devices, pixel inverters, bus drivers, bias core (sg13_hv devices)
   * - VDDL
     - 1.08 V
     - 1.32 V
     - bus pull-ups, receivers, delay line, registers
   * - Temperature
     - 0 C
     - 85 C
     -
   * - SPAD excess bias
     - 3.0 V
     - 3.0 V
     - the only value simulated, with the anode at VDDH - 13.0 V

The results are given at four corners. Each pairs a transistor corner with the opposite passive corner,
because the bias current, and with it the recharge current and the delay, rises with temperature and falls
with resistance.

.. list-table:: Corners
   :header-rows: 1

   * - Corner
     - Process
     - VDDH
     - VDDL
     - Temperature
     - Resistors, capacitors
   * - typ
     - tt
     - 3.3 V
     - 1.2 V
     - 27 C
     - typical
   * - slow_hot
     - ss
     - 3.0 V
     - 1.08 V
     - 85 C
     - bcs
   * - slow_cold
     - ss
     - 3.0 V
     - 1.08 V
     - 0 C
     - wcs
   * - fast_cold
     - ff
     - 3.6 V
     - 1.32 V
     - 0 C
     - wcs

The detector
~~~~~~~~~~~~

The IP was verified with a bench model of the SPAD, which you should compare with your detector. Its anode
is biased by the detector's own source, outside the IP, so that the excess bias is 3.0 V at every supply.
The quenched cathode then sits near VDDH - 2.9 V, below the pixel inverter threshold, and the recharge spans
2.6 V up to 90% of the excess bias.

.. list-table:: SPAD bench model
   :header-rows: 1

   * - Parameter
     - Value
     - What the IP expects
   * - Junction capacitance
     - 50 fF
     - the dead time scales with the cathode capacitance
   * - Breakdown voltage
     - 10.0 V
     - the anode is set to VDDH - 13.0 V for 3.0 V of excess bias
   * - Series resistance
     - 1 kOhm
     -
   * - Latching current
     - 100 uA
     - the avalanche stops below it, so the recharge current, a 15:1 mirror of the 1 uA VQ reference, must
       stay well under it

A trigger of the model starts the avalanche whenever the excess bias is above 0.1 V, also during recharge.

Results by corner
-----------------

Every figure below comes from the CI run on a clean clone of commit 954d10b on two cores, read from its
``build/signoff/caecol/spec/values.csv`` with ``python3 doc/make_plots.py RUN_DIR --run "CI run on commit
954d10b" --table results --format rst``, where RUN_DIR is that run's ``build/signoff/caecol``. Each figure is
the worst over the delay codes, pixels and mismatch samples that the row runs at that corner. "Extracted
array" means the drawn pixel array extracted by Magic with capacitance only, with the rest of the column as
schematic. The bias rows and the timer row simulate their schematic alone.

.. list-table:: Results by corner
   :header-rows: 1

   * - Row
     - Limit
     - Netlist
     - typ
     - slow_hot
     - slow_cold
     - fast_cold
     - Status
   * - Single-pixel addresses at typ, codes 00 to 11 (function_typical)
     - at least 16
     - extracted array
     - 16
     -
     -
     -
     - met
   * - Single-pixel addresses at typ, code 01 (project row)
     - at least 16
     - extracted array
     - 16
     -
     -
     -
     - met
   * - Single-pixel addresses, every code
     - at least 16
     - extracted array
     - 16
     - 16
     - 16
     - 16
     - met
   * - Dead time, worst pixel and code (ns)
     - at most 30
     - extracted array
     - 11.32
     - 8.67
     - 13.88
     - 13.26
     - met
   * - Latency, avalanche to ADDR valid (ns)
     - at most 8
     - extracted array
     - 3.70
     - 4.23
     - 5.89
     - 3.77
     - met
   * - Two events 40 ns apart
     - at least 16
     - extracted array
     - 16
     - 16
     - 16
     - 16
     - met
   * - Two events 40 ns apart, counted by the photon counters (project row)
     - at least 16
     - extracted array
     - 16
     - 16
     - 16
     - 16
     - met
   * - Setup margin, code 01, worst of 30 mismatch samples (ps)
     - at least 200
     - extracted array
     - 1704
     - 1889
     -
     -
     - met
   * - Setup margin, code 00, worst of 30 mismatch samples (ps, project row)
     - at least 200
     - extracted array
     -
     - 1444
     -
     -
     - met
   * - Power at 1 Mcount/s, VDDH and VDDL (uW)
     - at most 80
     - extracted array
     - 15.55
     -
     -
     -
     - met
   * - Bias branch currents, total (uA)
     - at most 8
     - schematic
     - 4.20
     - 5.44
     - 3.40
     - 3.57
     - met
   * - Bias start-up, worst of six cases (us)
     - at most 20
     - schematic
     - 1.67
     - 1.51
     - 5.61
     - 1.05
     - met
   * - Stress, 24 events 25 to 200 ns apart (project row)
     - at least 24
     - extracted array
     - 24
     - 24
     - 24
     - 24
     - met
   * - Release margin, every code (ns, project row)
     - at least 0.5
     - extracted array
     - 2.03
     - 1.57
     - 2.34
     - 1.53
     - met
   * - Release race, wrong addresses (project row)
     - at most 0
     - extracted array
     -
     - 0
     -
     - 0
     - met
   * - Release race, shortest EVT low (ns, project row)
     - at least 0.5
     - extracted array
     -
     - 1.68
     -
     - 1.35
     - met
   * - EVT high held by the delay line's timer, code 11, worst of 30 mismatch samples (ns, project row)
     - at least 1.5
     - schematic
     - 2.04
     - 2.12
     - 2.95
     - 2.02
     - met
   * - Timing contract (project rows)
     - see the timing contract
     - extracted array
     - met
     - met
     - met
     - met
     - met
   * - Dead time, stretch (ns)
     - at most 15
     - extracted array
     - 11.32
     - 8.67
     - 13.88
     - 13.26
     - printed
   * - Model against transistors, 10 us at 10 Mcount/s, count error (%)
     - at most 5
     - extracted array and model
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - met
   * - Model against transistors, run into one pixel at 50 Mcount/s, count error (%, project row)
     - at most 5
     - extracted array and model
     - 0.00
     - 4.35
     - 0.00
     - 2.04
     - met
   * - Counter rows (model, addresses, reset, slack, routing)
     - see the specification
     - schematic
     - met
     -
     -
     -
     - met
   * - Maximum column rate, floor (Mcount/s, project row)
     - at least 35
     - model (extracted array)
     - 65.10
     - 67.47
     - 45.75
     - 68.95
     - met
   * - Maximum column rate, stretch (Mcount/s)
     - at least 25
     - model (extracted array)
     - 65.10
     - 67.47
     - 45.75
     - 68.95
     - printed

The dead time does not depend on the delay code. The four codes agree within 0.11 ns, which is how far the end
of the bench SPAD's avalanche moves with the solver's step at the sign-off options. The timing contract rows
are given in the timing contract above.

.. figure:: corners.png
   :width: 100%

   Dead time and latency of the worst pixel at each corner and delay code, extracted array, CI run on commit
   954d10b.

Count-loss model
----------------

The count-loss model follows every photon through its pixel, the bus, the latch window and the timing spread,
and gives the EVT pulses that the column emits, each with the address that ADDR holds at its falling edge. You
can use it to predict the counts of your detector over times far too long for a transistor simulation. A
photon that arrives while its own pixel holds the bus moves that pixel's release later. A photon that takes the
bus inside the latch window of the event in progress ORs its address bits into the latched address. A photon
that takes the bus later while the bus is busy, or within the minimum gap after it is free, is lost, and the bus
stays busy until that pixel's release.

Model parameters
~~~~~~~~~~~~~~~~

The parameters are measured at each corner and at code 01 by three short block runs through the drawn pixel
array, extracted by Magic, and the schematic column end. The first run fires single events in pixels 0, 15, 5
and 10, the second searches the shortest receiver output low time that still gives a second EVT pulse, and
the third is a noise analysis of pixel 15's cathode held at the inverter trip. Every time is the mean over the
four pixels unless it is marked worst. The jitter is an estimate from .noise, because ngspice devices are silent
in transient. Mismatch is not sampled, so the latency spread covers the pixel positions only.

.. list-table:: Model parameters by corner
   :header-rows: 1

   * - Parameter
     - Unit
     - typ
     - slow_hot
     - slow_cold
     - fast_cold
   * - Dead time, worst pixel
     - ns
     - 11.3
     - 8.74
     - 13.9
     - 13.2
   * - Bus hold, trigger to bus release
     - ns
     - 5.2
     - 4.96
     - 7.27
     - 4.99
   * - Release time
     - ns
     - 0.755
     - 0.904
     - 1.13
     - 0.644
   * - Take time, trigger to receiver output
     - ns
     - 0.56
     - 0.804
     - 0.683
     - 0.456
   * - Latch window
     - ns
     - 1.95
     - 2.11
     - 3.09
     - 1.84
   * - EVT fall delay
     - ns
     - 0.238
     - 0.37
     - 0.386
     - 0.161
   * - Minimum gap after a release
     - ns
     - 0.213
     - 0.34
     - 0.358
     - 0.175
   * - Latency, worst pixel
     - ns
     - 2.78
     - 3.33
     - 4.18
     - 2.49
   * - Latency spread over pixels 0, 5, 10 and 15
     - ns
     - 0.0948
     - 0.124
     - 0.103
     - 0.0785
   * - Jitter, estimate from .noise
     - ps rms
     - 4.82
     - 4.1
     - 6.59
     - 5.13

Made by ``python3 doc/make_plots.py RUN_DIR --run "CI run on commit 954d10b" --table model_parameters --format rst``,
from the CI run on commit 954d10b, block runs of the extracted array with the schematic column end at code 01,
model bench.

Model against the column
~~~~~~~~~~~~~~~~~~~~~~~~

The model bench feeds one seeded sequence both to the model and to the whole column with the extracted array.
It begins with Poisson photons at 10 Mcount/s in pixels drawn evenly, and after a pause of 100 ns it sends a run
of photons into pixel 5 at 50 Mcount/s, where the dead time sets the count. A detected event is a falling edge
of EVT, as the photon counters count it. In order of their rise, each EVT pulse takes the unpaired photon 0 to
8 ns before it whose delay is nearest the single-event delay. A matched photon is correct when the pulse's
address is its pixel and a wrong address otherwise, and a photon without a pulse is lost. The count error is
the difference of the detected counts in percent of the column's count.

.. list-table:: Model against column by corner
   :header-rows: 1

   * - Figure, model / column
     - typ
     - slow_hot
     - slow_cold
     - fast_cold
   * - 10 us sequence, 96 photons over the column
     -
     -
     -
     -
   * - detected
     - 91 / 91
     - 91 / 91
     - 88 / 88
     - 91 / 91
   * - correct
     - 90 / 90
     - 90 / 90
     - 85 / 86
     - 90 / 90
   * - wrong address
     - 1 / 1
     - 1 / 1
     - 3 / 2
     - 1 / 1
   * - lost
     - 5 / 5
     - 5 / 5
     - 8 / 8
     - 5 / 5
   * - count error (%)
     - 0.00
     - 0.00
     - 0.00
     - 0.00
   * - 70 photons into pixel 5 at 50 Mcount/s
     -
     -
     -
     -
   * - detected
     - 47 / 47
     - 48 / 46
     - 38 / 38
     - 50 / 49
   * - correct
     - 47 / 47
     - 48 / 46
     - 38 / 38
     - 50 / 49
   * - wrong address
     - 0 / 0
     - 0 / 0
     - 0 / 0
     - 0 / 0
   * - lost
     - 23 / 23
     - 22 / 24
     - 32 / 32
     - 20 / 21
   * - count error (%)
     - 0.00
     - 4.35
     - 0.00
     - 2.04

Made by ``python3 doc/make_plots.py RUN_DIR --run "CI run on commit 954d10b" --table model_counts --format rst``,
from the CI run on commit 954d10b, model bench, the whole column with the extracted array.

Detected against input rate
~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. figure:: rates.png
   :width: 100%

   Detected (solid) and correct (dashed) column output rate against the input rate, from the model with the
   parameters of block runs of the extracted array. The square is the column's detected rate over the 10 us
   sequence of the model bench, and the circle is the model's own, at every corner of the CI run on commit
   954d10b.

The sweep runs the model alone at 25 input rates from 1 to 3000 Mcount/s, evenly spaced in log, with 4000
photons in pixels drawn evenly at each rate (seed 2). Above the peak the column saturates, because every photon
that arrives while the bus is busy keeps the bus busy until its own pixel releases it. The correct rate falls
further, because more photons land in the latch window of an event and corrupt its address. The peak is the
maximum column rate of the results table.

Power
-----

.. list-table:: Power at typ with a seeded 1 Mcount/s Poisson input for 20 us (uW)
   :header-rows: 1

   * - VDDH
     - VDDL
     - Total
     - Limit
   * - 12.64
     - 2.91
     - 15.55
     - 80

Power counts the VDDH and VDDL sources only, extracted array, CI run on commit 954d10b. A pixel-15 event
450 ns before the window sets every address register, so the figure does not depend on the state that the
solver finds at the operating point. The same run with the Sparse solver in place of KLU gives the same
15.55 uW. The anode source
belongs to the detector and is not counted. The bias branch currents total 3.40 to 5.44 uA over the
corners (schematic, same run). Power was simulated at typ only.

Photon counters
---------------

The photon counters are sixteen saturating 16-bit counters, one for each pixel address, written as RTL and
built from the kit's standard cells. Each falling edge of EVT adds one to the counter that ADDR selects, and a
counter that has reached 65535 stays there. Every counter has its own clock gate (``sg13g2_lgcp_1`` after
synthesis), clocked by the inverted EVT and enabled by the decoded ADDR. The gate's latch closes as EVT falls,
so the decode only has to settle within the ADDR valid time of the timing contract, and ADDR may change once
the gate has closed.

.. list-table:: Counter ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - EVT
     - input
     - the column's EVT, one count on each falling edge
   * - ADDR[3:0]
     - input
     - the column's ADDR3..ADDR0
   * - RST_N
     - input
     - asynchronous reset, active low, clears every counter
   * - RD_SEL[3:0]
     - input
     - address of the counter to read
   * - RD_DATA[15:0]
     - output
     - count of the counter that RD_SEL selects

To read a count, set RD_SEL while the column is idle and take RD_DATA once it has settled. The read multiplexer
is not timed against EVT, so a read that overlaps an event can return a count that is changing. You must also
release RST_N while the column is idle, because the reset is not timed against EVT either.

The counters are placed and routed with the kit's OpenROAD flow and timed at the slow and fast Liberty corners
with a 5% derate. EVT carries two clocks in their constraints, one with the shortest high time and one with the
shortest low time of the timing contract, because the two don't fit in one period of 4.0 ns. The counter rows of
the results table hold the RTL against the model's counts, the reset, the slack after routing and the routing
itself. In the two_events bench the counters run on the column's own EVT and ADDR, and every counter is read
after each event.

Regenerating the plots and tables
---------------------------------

The plots and tables come from a named signoff run folder, the ``build/signoff/caecol`` of a whole
``signoff run``. The plot script needs matplotlib (``doc/requirements.txt``), which CI does not install.
To draw the plots from a new CI run, run from the project's root::

    make plots RUN=path/to/build/signoff/caecol RUN_NAME="CI run on commit COMMIT"

This draws the pixel array with ``make layout``, simulates one event at typ with ``signoff sim
signoff/caecol.toml event_waveforms --corner typ``, and writes ``doc/corners.png``, ``doc/event.png`` and
``doc/rates.png``. The rate plot is read from the run's model_rate and model benches at every corner. To draw
it alone, for instance from ``signoff sim`` runs of the two benches, use::

    make rates RUN="FOLDER ..." RUN_NAME="..." CORNERS="typ slow_cold"

where RUN may name several run folders and CORNERS, if given, limits the corners. The tables of this datasheet
and the README's results table are printed by::

    python3 doc/make_plots.py RUN_DIR --run "CI run on commit COMMIT" --table results --format rst

with ``--table contract``, ``latency``, ``dead_time``, ``model_parameters`` or ``model_counts``, and
``--format md`` for Markdown. The model tables read the command.log of the model bench at each corner (the
parameters come from model_rate in a run without the model bench). A corner is printed as "not run" only when
the run holds no such bench at all. The script fails with a message on a missing corner or a missing or
garbled input.
