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

Every cell of the column is drawn: the sixteen pixel front ends with their bus drivers and pull-ups at a
25 um pixel pitch, the receiver, the delay line, the address register and the bias. Each cell passes the kit's
KLayout DRC deck with no error (density and antenna rules not run) and matches its schematic in LVS, in the CI
run on commit 4a14d82. The wires between the cells are not drawn, and the column's simulations carry them as
estimated loads. The SPAD wells are not part of the IP and are left out of the drawing.

.. list-table:: Drawn cells, CI run on commit 4a14d82
   :header-rows: 1

   * - Cell
     - Instances in the column
     - Size (um)
     - Area (um²)
     - Extracted wiring (fF)
   * - pixel_array
     - 1
     - 30.8 x 442.4
     - 13626
     - 412.0
   * - schmitt
     - 5
     - 8.11 x 9.35
     - 75.8
     - 12.8
   * - delay_line
     - 1
     - 72.74 x 16.42
     - 1194
     - 108.5
   * - addr_latch
     - 4
     - 16.36 x 8.85
     - 144.8
     - 21.2
   * - bias
     - 1
     - 181.2 x 23.0
     - 4169
     - 203.3

The cells add up to 19,947 um² before the wiring between them. The pictures are drawn by ``make
pictures`` (``doc/draw_layouts.py``) from the GDS that ``make layout`` writes.

.. figure:: pixel_array.png
   :width: 100%

   Pixels 0 to 3 of the drawn pixel array, the column turned to run left to right.

.. figure:: schmitt.png
   :width: 40%

   The receiver.

.. figure:: addr_latch.png
   :width: 60%

   The address register.

.. figure:: delay_line.png
   :width: 100%

   The delay line. The starving devices of the four stages and the timer sit in one row.

.. figure:: bias.png
   :width: 100%

   The bias, with the cap_cmim at the left, the PMOS mirrors and the interleaved 1:8 core pair in their rows
   and the 180 um rppd body with its dummy strips along the bottom.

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

   One event at typ and code 01, extracted column, run of the event_waveforms bench on commit ca6ecac,
   whose cells and benches are those of commit 4a14d82.
   Pixel 10 fired 50 ns earlier, so every ADDR bit changes.

An event runs as follows. The avalanche pulls the cathode down, the pixel inverter switches and NOUT falls
about 0.3 ns after the trigger. After the delay that DSEL selects, EVT rises and the registers take the
address. ADDR changes 0.19 to 0.52 ns after EVT rises (every corner and code, extracted column, CI run on
commit 4a14d82). When the recharge crosses the inverter threshold the pixel releases the bus, NOUT rises and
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
     - 1.65
     - 2.19
     - 1.20
   * - 01
     - 1.94
     - 2.16
     - 3.29
     - 1.77
   * - 10
     - 2.59
     - 2.80
     - 4.42
     - 2.54
   * - 11
     - 2.85
     - 3.04
     - 4.97
     - 3.00

The delays are from the delay line alone, fed by the column's bias and loaded like the column's EVT, on the
extracted cell, without mismatch (``bench/delay_codes.sp`` in ``signoff run signoff/delay_line.toml``, CI run
on commit 4a14d82). The latency below, from the avalanche to the last ADDR bit that changes, is the worst
over the sixteen pixels of the extracted column, CI run on commit 4a14d82, printed by ``python3
doc/make_plots.py RUN_DIR --run "CI run on commit 4a14d82" --table latency --format rst``.

.. list-table:: Worst latency by code and corner (ns)
   :header-rows: 1

   * - Code
     - typ
     - slow_hot
     - slow_cold
     - fast_cold
   * - 00
     - 2.28
     - 3.11
     - 3.50
     - 1.90
   * - 01
     - 2.88
     - 3.61
     - 4.59
     - 2.45
   * - 10
     - 3.54
     - 4.25
     - 5.73
     - 3.24
   * - 11
     - 3.80
     - 4.49
     - 6.28
     - 3.70

Timing contract
~~~~~~~~~~~~~~~

Logic that counts events must take its timing from the column and not from an ordinary clock constraint.
The table gives the minimum of each time that you can rely on at the four corners, and the worst figure
measured at each. The shortest EVT low time and period follow a release that another pixel interrupts, which the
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
     - 2.17
     - 2.22
     - 3.16
     - 2.15
   * - EVT low time (ns)
     - 1
     -
     - 1.85
     -
     - 1.25
   * - EVT falling-to-falling period (ns)
     - 4
     -
     - 5.56
     -
     - 5.36
   * - ADDR valid before EVT falls (ns)
     - 1.2
     - 2.34
     - 1.73
     - 2.77
     - 2.08
   * - ADDR hold after EVT falls (ns)
     - 1
     -
     - 2.33
     -
     - 1.44

The figures are the worst of single_pixel at every code and of release_race at codes 00 and 11 (extracted
column), and of the delay line alone at code 11 with IN high for the delay plus 0.1 ns and 30 fixed-seed
mismatch samples (extracted delay line and bias), CI run on commit 4a14d82 (``python3 doc/make_plots.py
RUN_DIR --run "CI run on commit 4a14d82" --table contract --format rst``). The EVT high entry is the timer's
worst sample at every corner. Run once outside CI at ff, bcs, 85 C with VDDH 3.0 V and VDDL 1.08 V, where a
starved timer is shortest, the timer's worst of 30 samples was 1.69 ns (extracted). The other entries were run without mismatch. The
photon counters need only the ADDR valid time, because each counter's clock gate closes as EVT falls.

The period minimum holds at the four corners. After an interrupted release at ff, bcs, 85 C with VDDH 3.6 V
and VDDL 1.08 V (code 00) it fails, falling under 4.0 ns, and the counters' SDC does not cover that case.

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

Every figure below comes from the CI run on a clean clone of commit 4a14d82 on two cores, read from its
``build/signoff/caecol/spec/values.csv`` with ``python3 doc/make_plots.py RUN_DIR --run "CI run on commit
4a14d82" --table results --format rst``, where RUN_DIR is that run's ``build/signoff/caecol``. Each figure is
the worst over the delay codes, pixels and mismatch samples that the row runs at that corner. "Extracted
column" means every cell of the column extracted by Magic with capacitance only, with the wires between the
cells as estimated loads. The bias rows simulate the extracted bias alone, and the timer row the extracted
delay line with the extracted bias.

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
     - extracted column
     - 16
     -
     -
     -
     - met
   * - Single-pixel addresses at typ, code 01 (project row)
     - at least 16
     - extracted column
     - 16
     -
     -
     -
     - met
   * - Single-pixel addresses, every code
     - at least 16
     - extracted column
     - 16
     - 16
     - 16
     - 16
     - met
   * - Dead time, worst pixel and code (ns)
     - at most 30
     - extracted column
     - 11.31
     - 8.73
     - 13.88
     - 13.24
     - met
   * - Latency, avalanche to ADDR valid (ns)
     - at most 8
     - extracted column
     - 3.80
     - 4.49
     - 6.28
     - 3.70
     - met
   * - Two events 40 ns apart
     - at least 16
     - extracted column
     - 16
     - 16
     - 16
     - 16
     - met
   * - Two events 40 ns apart, counted by the photon counters (project row)
     - at least 16
     - extracted column
     - 16
     - 16
     - 16
     - 16
     - met
   * - Setup margin, code 01, worst of 30 mismatch samples (ps)
     - at least 200
     - extracted column
     - 1793
     - 2024
     -
     -
     - met
   * - Setup margin, code 00, worst of 30 mismatch samples (ps, project row)
     - at least 200
     - extracted column
     -
     - 1539
     -
     -
     - met
   * - Power at 1 Mcount/s, VDDH and VDDL (uW)
     - at most 80
     - extracted column
     - 15.70
     -
     -
     -
     - met
   * - Bias branch currents, total (uA)
     - at most 8
     - extracted bias
     - 4.20
     - 5.44
     - 3.40
     - 3.57
     - met
   * - Bias start-up, worst of six cases (us)
     - at most 20
     - extracted bias
     - 0.69
     - 0.83
     - 1.95
     - 0.49
     - met
   * - Stress, 24 events 25 to 200 ns apart (project row)
     - at least 24
     - extracted column
     - 24
     - 24
     - 24
     - 24
     - met
   * - Release margin, every code (ns, project row)
     - at least 0.5
     - extracted column
     - 2.13
     - 1.54
     - 2.17
     - 1.76
     - met
   * - Release race, wrong addresses (project row)
     - at most 0
     - extracted column
     -
     - 0
     -
     - 0
     - met
   * - Release race, shortest EVT low (ns, project row)
     - at least 0.5
     - extracted column
     -
     - 1.85
     -
     - 1.25
     - met
   * - EVT high held by the delay line's timer, code 11, worst of 30 mismatch samples (ns, project row)
     - at least 1.5
     - extracted delay line and bias
     - 2.17
     - 2.22
     - 3.16
     - 2.15
     - met
   * - Timing contract (project rows)
     - see the timing contract
     - extracted column
     - met
     - met
     - met
     - met
     - met
   * - Dead time, stretch (ns)
     - at most 15
     - extracted column
     - 11.31
     - 8.73
     - 13.88
     - 13.24
     - printed
   * - Model against transistors, 10 us at 10 Mcount/s, count error (%)
     - at most 5
     - extracted column and model
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - met
   * - Model against transistors, run into one pixel at 50 Mcount/s, count error (%, project row)
     - at most 5
     - extracted column and model
     - 4.44
     - 4.44
     - 0.00
     - 2.13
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
     - model (extracted column)
     - 64.18
     - 66.31
     - 45.62
     - 68.63
     - met
   * - Maximum column rate, stretch (Mcount/s)
     - at least 25
     - model (extracted column)
     - 64.18
     - 66.31
     - 45.62
     - 68.63
     - printed

The dead time does not depend on the delay code. The four codes agree within 0.02 ns, because the bench
SPAD ends every avalanche at its latching level whatever the solver's step. The timing contract rows
are given in the timing contract above.

.. figure:: corners.png
   :width: 100%

   Dead time and latency of the worst pixel at each corner and delay code, extracted column, CI run on commit
   4a14d82.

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

The parameters are measured at each corner and at code 01 by three short block runs through the whole column,
extracted by Magic. The first run fires single events in pixels 0, 15, 5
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
     - 8.72
     - 13.9
     - 13.2
   * - Bus hold, trigger to bus release
     - ns
     - 5.19
     - 4.94
     - 7.26
     - 4.93
   * - Release time
     - ns
     - 0.754
     - 0.911
     - 1.12
     - 0.641
   * - Take time, trigger to receiver output
     - ns
     - 0.557
     - 0.808
     - 0.685
     - 0.45
   * - Latch window
     - ns
     - 1.97
     - 2.24
     - 3.38
     - 1.76
   * - EVT fall delay
     - ns
     - 0.263
     - 0.417
     - 0.437
     - 0.174
   * - Minimum gap after a release
     - ns
     - 0.211
     - 0.395
     - 0.367
     - 0.157
   * - Latency, worst pixel
     - ns
     - 2.88
     - 3.59
     - 4.61
     - 2.46
   * - Latency spread over pixels 0, 5, 10 and 15
     - ns
     - 0.0778
     - 0.102
     - 0.0704
     - 0.0637
   * - Jitter, estimate from .noise
     - ps rms
     - 17.9
     - 17.2
     - 38.1
     - 15.6

Made by ``python3 doc/make_plots.py RUN_DIR --run "CI run on commit 4a14d82" --table model_parameters --format rst``,
from the CI run on commit 4a14d82, block runs of the extracted column at code 01, model bench. The jitter
estimate reads about four times the figure of the CI run on commit 954d10b, because the bench SPAD's state
node now has only its 1 GOhm leak at the trip, whose thermal noise reaches the cathode through the avalanche
current's slope (design review finding C6). It is a noise of the bench model, not of the IP.

Model against the column
~~~~~~~~~~~~~~~~~~~~~~~~

The model bench feeds one seeded sequence both to the model and to the whole column extracted.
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
     - 85 / 85
     - 90 / 90
   * - wrong address
     - 1 / 1
     - 1 / 1
     - 3 / 3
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
     - 47 / 45
     - 47 / 45
     - 37 / 37
     - 48 / 47
   * - correct
     - 47 / 45
     - 47 / 45
     - 37 / 37
     - 48 / 47
   * - wrong address
     - 0 / 0
     - 0 / 0
     - 0 / 0
     - 0 / 0
   * - lost
     - 23 / 25
     - 23 / 25
     - 33 / 33
     - 22 / 23
   * - count error (%)
     - 4.44
     - 4.44
     - 0.00
     - 2.13

Made by ``python3 doc/make_plots.py RUN_DIR --run "CI run on commit 4a14d82" --table model_counts --format rst``,
from the CI run on commit 4a14d82, model bench, the whole column extracted.

Detected against input rate
~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. figure:: rates.png
   :width: 100%

   Detected (solid) and correct (dashed) column output rate against the input rate, from the model with the
   parameters of block runs of the extracted column. The square is the column's detected rate over the 10 us
   sequence of the model bench, and the circle is the model's own, at every corner of the CI run on commit
   4a14d82.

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
   * - 12.65
     - 3.05
     - 15.70
     - 80

Power counts the VDDH and VDDL sources only, extracted column, CI run on commit 4a14d82. A pixel-15 event
450 ns before the window sets every address register, so the figure does not depend on the state that the
solver finds at the operating point. The anode source belongs to the detector and is not counted. The bias
branch currents total 3.40 to 5.44 uA over the corners (extracted bias, same run). Power was simulated at typ
only.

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

112-pixel column
----------------

The 112-pixel column reads pixels 0 to 111 on a bus of eight lines, NOUT and A6..A0, 2.8 mm long at the
25 um pitch. The pixel front end, the receivers, the delay line, the registers and the bias are those of the
16-pixel column, with eight receivers and seven registers. The front inverter keeps its size, so the cathode
and the dead time are unchanged, and drives a two-stage buffer for the larger bus drivers. Its pixel array is
not drawn yet. Every figure below comes from its schematic, with the estimated loads of the table, and from
the receivers, delay line, registers and bias extracted.

.. list-table:: 112-pixel column ports that differ from the 16-pixel column
   :header-rows: 1
   :widths: 18 10 10 62

   * - Port
     - Direction
     - Domain
     - Function
   * - K0..K111
     - inout
     - VDDH
     - SPAD cathodes, one for each pixel
   * - ADDR6..ADDR0
     - output
     - VDDL
     - address of the last pixel that fired, valid from one clock-to-Q after EVT rises until the next EVT rise

DSEL1, DSEL0, EVT and the supplies are as in the 16-pixel column. Pixel n pulls NOUT and Ak for every bit k set
in n, so a pixel holds up to eight lines.

.. list-table:: 112-pixel bus and rails
   :header-rows: 1

   * - Item
     - Value
     - Source
   * - Bus driver
     - hv NMOS, 12 um in two fingers on one drain, 0.45 um
     - ``cells/pixel_array112.spice``
   * - Pixel buffer
     - two hv inverters after the front inverter, 3/1.5 um and 10/4 um
     - ``cells/pixel_array112.spice``
   * - Pull-up
     - 2.4 kOhm rppd on each line, at the far end of the column
     - ``cells/pixel_array112.spice``
   * - Line wire load
     - 253 fF a line, 785 fF on VQ (estimate, the drawn 16-pixel array scaled by length)
     - ``cells/column112.spice``
   * - VSS path of the worst pixel
     - 5 Ohm of strap and 2 Ohm of local path (estimate)
     - ``cells/column112.spice``
   * - VDDL strap to the pull-ups
     - 5 Ohm (estimate)
     - ``cells/column112.spice``

The timing contract of the 16-pixel column holds with the same minima. The bus is taken and released through
the buffer, about 0.7 ns after the trigger and about 6.8 ns after it at typ, and the latency at slow_cold and
code 11 is the longest of both columns.

.. list-table:: 112-pixel column by corner, CI run on commit e533858
   :header-rows: 1

   * - Row
     - Limit
     - typ, 01
     - slow_hot, 00
     - slow_cold, 11
     - fast_cold, 11
   * - Chosen events with their correct address, of 9
     - at least 9
     - 9
     - 9
     - 9
     - 9
   * - Dead time (ns)
     - at most 30
     - 11.91
     - 9.19
     - 14.62
     - 13.99
   * - Latency, avalanche to ADDR valid (ns)
     - at most 8
     - 3.41
     - 3.83
     - 7.11
     - 4.10
   * - Release margin (ns)
     - at least 0.5
     - 3.96
     - 3.79
     - 3.19
     - 2.59
   * - EVT high (ns)
     - at least 1.5
     - 5.23
     - 5.26
     - 4.94
     - 3.74
   * - ADDR valid before EVT falls (ns)
     - at least 1.2
     - 4.89
     - 4.70
     - 4.39
     - 3.52
   * - ADDR hold after EVT falls (ns)
     - at least 1
     - 34.80
     - 34.84
     - 35.05
     - 36.21
   * - Bus low level, pixels 63, 95 and 111 held, VDDL 1.32 V (V)
     - under 0.15
     -
     - 0.120
     -
     -
   * - Bias start-up from rest, 112-pixel VQ load (us)
     - at most 20
     - 2.95
     - 3.12
     - 5.05
     - 2.60
   * - Bias start-up after supply ramps (us)
     - at most 20
     -
     -
     - 1.13
     -
   * - Power at 1 Mcount/s, idle power plus event energy (uW)
     - at most 80
     - 32.21
     -
     -
     -
   * - Maximum column rate, floor (Mcount/s)
     - at least 25
     - 50.29
     - 51.95
     - 36.50
     - 53.51

The worst event of every row lies within 0.03 ns of the worst of all 112 positions, which each fired once at
the same four corner and code pairs in runs outside CI (design review, section 112-pixel column runs outside
CI). The setup margin under 30 mismatch samples at slow_hot and code 00 was at least 1722 ps, and the stress
and release race runs latched every address, and the model agreed with the transistors within 3% at every
corner; those runs are in the design review too.

Power at 1 Mcount/s at typ is the idle power of a primed column, 12.19 uW, plus 20.01 pJ an event at the
mean of 4.29 lines held, 32.21 uW against 80 uW. A 20 us run of a seeded 1 Mcount/s Poisson input read
31.16 uW. The model with 112 pixels, its parameters from block runs of the 112-pixel column, gives a
maximum detected column output rate of 36.5 Mcount/s at slow_cold and 50 to 54 Mcount/s at the other
corners (CI run on commit e533858), against a floor of 25 Mcount/s. The photon counters are 16 x 16-bit, so no counter row is built for
the 112-pixel column.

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
