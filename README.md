# caecol

caecol is an event-driven readout for a column of sixteen SPAD pixels on IHP SG13G2. A pixel that fires
pulls a shared wired bus low at once: the line NOUT tells that an event happened, and four address lines
carry the pixel's binary address. Schmitt receivers clean the slow bus edges, a current-starved delay line
turns the received event into the clock of four address registers, and a beta-multiplier bias sets the
quench current of every pixel and the delay. Nothing scans the column. The first pixel that fires owns the
bus until its own recharge releases it, and because the pixel inverter trips at about 40% of VDDH, the bus is
released after about a third of the recharge (early bus release).

The same blocks also read a column of 112 pixels (7-bit address, a bus of eight lines 2.8 mm long),
`cells/column112.spice`, built at transistor level with its pixel array on the schematic and the column end
extracted. Ports, timing, operating conditions and results by corner for users of the IP are in the
[caecol column readout datasheet](doc/datasheet.rst).

```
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
```

## Results

Every column bench simulates the whole column extracted by Magic with capacitance only: the pixel array,
the receivers, the delay line, the registers and the bias. The wires between the cells stay as estimated
loads in `cells/column.spice`, because no top level is drawn. The bias benches simulate the extracted bias
alone, and the delay line's timer row the extracted delay line with the extracted bias. signoff labels every
row of `signoff/caecol.toml` "on the schematic", because that configuration is of kind models, whatever
netlist its benches simulate. The deck of each run (`cells.spice` in its run folder) shows each cell taken
from its extraction. Every figure below comes from the run of `.ci/run` on a clean clone of commit 4a14d82 on
two cores (`taskset -c 0,1`, 74 min 1 s), read from `build/signoff/caecol/spec/values.csv` of that run. Each
figure is the worst over the delay codes, pixels and samples that the row runs at that corner. The table is
printed by `python3 doc/make_plots.py RUN_DIR --run "CI run on commit 4a14d82" --table results`, where RUN_DIR
is that run's `build/signoff/caecol`, and the datasheet takes its results from the same file.

| Row | Limit | Netlist | typ | slow_hot | slow_cold | fast_cold | Status |
|---|---|---|---|---|---|---|---|
| Single-pixel addresses at typ, codes 00 to 11 (function_typical) | at least 16 | extracted column | 16 | | | | met |
| Single-pixel addresses at typ, code 01 (project row) | at least 16 | extracted column | 16 | | | | met |
| Single-pixel addresses, every code | at least 16 | extracted column | 16 | 16 | 16 | 16 | met |
| Dead time, worst pixel and code (ns) | at most 30 | extracted column | 11.31 | 8.73 | 13.88 | 13.24 | met |
| Latency, avalanche to ADDR valid (ns) | at most 8 | extracted column | 3.80 | 4.49 | 6.28 | 3.70 | met |
| Two events 40 ns apart | at least 16 | extracted column | 16 | 16 | 16 | 16 | met |
| Two events 40 ns apart, counted by the photon counters (project row) | at least 16 | extracted column | 16 | 16 | 16 | 16 | met |
| Setup margin, code 01, worst of 30 mismatch samples (ps) | at least 200 | extracted column | 1793 | 2024 | | | met |
| Setup margin, code 00, worst of 30 mismatch samples (ps, project row) | at least 200 | extracted column | | 1539 | | | met |
| Power at 1 Mcount/s, VDDH and VDDL (uW) | at most 80 | extracted column | 15.70 | | | | met |
| Bias branch currents, total (uA) | at most 8 | extracted bias | 4.20 | 5.44 | 3.40 | 3.57 | met |
| Bias start-up, worst of six cases (us) | at most 20 | extracted bias | 0.69 | 0.83 | 1.95 | 0.49 | met |
| Stress, 24 events 25 to 200 ns apart (project row) | at least 24 | extracted column | 24 | 24 | 24 | 24 | met |
| Release margin, every code (ns, project row) | at least 0.5 | extracted column | 2.13 | 1.54 | 2.17 | 1.76 | met |
| Release race, wrong addresses (project row) | at most 0 | extracted column | | 0 | | 0 | met |
| Release race, shortest EVT low (ns, project row) | at least 0.5 | extracted column | | 1.85 | | 1.25 | met |
| EVT high held by the delay line's timer, code 11, worst of 30 mismatch samples (ns, project row) | at least 1.5 | extracted delay line and bias | 2.17 | 2.22 | 3.16 | 2.15 | met |
| Timing contract (project rows) | see the timing contract | extracted column | met | met | met | met | met |
| Dead time, stretch (ns) | at most 15 | extracted column | 11.31 | 8.73 | 13.88 | 13.24 | printed |
| Model against transistors, 10 us at 10 Mcount/s, count error (%) | at most 5 | extracted column and model | 0.00 | 0.00 | 0.00 | 0.00 | met |
| Model against transistors, run into one pixel at 50 Mcount/s, count error (%, project row) | at most 5 | extracted column and model | 4.44 | 4.44 | 0.00 | 2.13 | met |
| Counter rows (model, addresses, reset, slack, routing) | see the specification | schematic | met | | | | met |
| Maximum column rate, floor (Mcount/s, project row) | at least 35 | model (extracted column) | 64.18 | 66.31 | 45.62 | 68.63 | met |
| Maximum column rate, stretch (Mcount/s) | at least 25 | model (extracted column) | 64.18 | 66.31 | 45.62 | 68.63 | printed |

Power reads 15.70 uW (VDDH 12.65, VDDL 3.05 uW). The bench primes every register with a pixel-15 event 450 ns
before its window, so the figure doesn't depend on the state that the solver finds at the operating point
(design review finding C2). The model rows come from the model benches of the same CI run, and the model's
parameters from block runs of the whole column extracted at each corner (see Model).

### Drawn cells

Every cell of the column is drawn by a short klayout.db script in `layout/` and signed off alone by a
configuration of kind analog in `signoff/`: zero DRC errors in the kit's KLayout deck (density and antenna
rules not run), an LVS match, and a row on the cell alone at every corner, simulated on its extraction. Each
ended SIGNOFF PASS in the CI run on commit 4a14d82. The figures below come from each configuration's
`report.json` and `spec/values.csv` of that run.

| Cell | Size (um) | Area (um²) | Extracted wiring (fF) | LVS | Row on the cell alone | typ | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|---|---|---|---|---|
| pixel_array | 30.8 x 442.4 | 13626 | 412.0 | 101 devices | dead time of pixel 15 with 1 uA into VQ, at most 30 ns | 11.25 | 10.93 | 11.17 | 11.54 |
| schmitt | 8.11 x 9.35 | 75.8 | 12.8 | 8 devices | falling threshold, at least 0.2 V | 0.483 | 0.416 | 0.379 | 0.553 |
| | | | | | rising threshold, at most 0.85 V | 0.731 | 0.675 | 0.703 | 0.785 |
| | | | | | hysteresis, at least 100 mV | 249 | 259 | 324 | 232 |
| addr_latch | 16.36 x 8.85 | 144.8 | 21.2 | 24 devices | setup time, at most 300 ps | 88 | 154 | 155 | 59 |
| delay_line | 72.74 x 16.42 | 1194 | 108.5 | 89 devices | smallest step between codes, at least 0.2 ns | 0.261 | 0.246 | 0.553 | 0.459 |
| bias | 181.2 x 23.0 | 4169 | 203.3 | 13 devices | branch currents, total, at most 8 uA | 4.20 | 5.44 | 3.40 | 3.57 |

The pictures are in `doc/` (`make pictures`). The matching that each cell needs is drawn as follows. The
quench PMOS of every pixel is a translated copy in one orientation. In the bias, the 1:8 core pair is 36 equal
2 um units with xn1 on four of them, placed symmetrically about the centre, and a shorted dummy at each end;
the PMOS mirrors (xp1, xp2, xpn, xpq) sit side by side in one orientation between dummies; the core rppd is
one straight 180 um body with a dummy strip on each side; and the 20 by 20 um cap_cmim sits beside the VQ
devices. In the delay line, the five starving devices (stages 1 to 4 and the timer) sit in one row in the
orientation and the 1 um length of the bias diodes they mirror, each timing capacitor sits beside its stage,
and the output latch is drawn as columns, each pull-up over its pull-down. Its timing capacitors of stages 1,
3 and 4 were trimmed on the extraction, so the drawn delay line gives 1.34, 1.94, 2.59 and 2.85 ns for codes 00
to 11 at typ, the schematic's figures before the drawing within 1% (Design failures, "Delay line doubled its
delays when drawn"). The delay of code 11 is held inside the bus hold by the column's row release_margin at
every code and corner, because the bus hold belongs to the pixel array, not the delay line.

The crossings of the supply, temperature and passive ranges that CI does not run, single_pixel under mismatch
at slow_hot and fast_cold, and the delay line's timer at ff, bcs, 85 C with VDDH 3.0 V and VDDL 1.08 V, where a
starved timer is shortest, were run once outside CI on the whole column extracted. Their results are in the
design review (section Crossings and mismatch before the corners close), beside the schematic runs made before
the array was drawn. The reasons for every open row are in `signoff/pending`, and the design failures met on
the way are in the design failures notes.

### 112-pixel column

The 112-pixel column (`signoff/column112.toml`) uses the same pixel front end, receivers, delay line,
registers and bias. Each pixel drives 12 um bus drivers through a two-stage buffer, the eight lines have
2.4 kOhm pull-ups at the far end of the column, and the VSS and VDDL rails are planned as straps fed from both
ends. Its pixel array is not drawn yet, so it is simulated on its schematic with the bus, rail and wire loads
that `cells/column112.spice` states as estimates, and the receivers, delay line, registers and bias from their
extraction. signoff labels these rows "on the schematic". The event rows run each corner at its tightest delay
code: typ at 01, slow_hot at 00, slow_cold and fast_cold at 11. The chosen events are a pixel-0 priming event,
then pixels 111, 16, 96, 95, 0, 63, 64, 15 and 32, 40 ns apart, so the same run holds two events 40 ns apart.
The figures come from the CI run on commit e533858 (`taskset -c 0,1 .ci/run` on a clean clone, 82 min 15 s),
read from `build/signoff/column112/spec/values.csv` of that run.

| Row | Limit | Netlist | typ | slow_hot | slow_cold | fast_cold | Status |
|---|---|---|---|---|---|---|---|
| Chosen events with their correct address, of 9 | at least 9 | schematic array, extracted column end | 9 | 9 | 9 | 9 | met |
| Dead time (ns) | at most 30 | schematic array, extracted column end | 11.91 | 9.19 | 14.62 | 13.99 | met |
| Latency, avalanche to ADDR valid (ns) | at most 8 | schematic array, extracted column end | 3.41 | 3.83 | 7.11 | 4.10 | met |
| Release margin (ns) | at least 0.5 | schematic array, extracted column end | 3.96 | 3.79 | 3.19 | 2.59 | met |
| EVT high (ns) | at least 1.5 | schematic array, extracted column end | 5.23 | 5.26 | 4.94 | 3.74 | met |
| ADDR valid before EVT falls (ns) | at least 1.2 | schematic array, extracted column end | 4.89 | 4.70 | 4.39 | 3.52 | met |
| ADDR hold after EVT falls (ns) | at least 1 | schematic array, extracted column end | 34.80 | 34.84 | 35.05 | 36.21 | met |
| Bus low level, pixels 63, 95 and 111 held, VDDL 1.32 V (V) | under 0.15 | schematic array, extracted column end | | 0.120 | | | met |
| Bias start-up from rest, 112-pixel VQ load (us) | at most 20 | extracted bias | 2.95 | 3.12 | 5.05 | 2.60 | met |
| Bias start-up after supply ramps (us) | at most 20 | extracted bias | | | 1.13 | | met |
| Power at 1 Mcount/s, idle power plus event energy (uW) | at most 80 | schematic array, extracted column end | 32.21 | | | | met |
| Maximum column rate, floor (Mcount/s) | at least 25 | model (schematic array, extracted column end) | 50.29 | 51.95 | 36.50 | 53.51 | met |

Every position, the setup margin under mismatch, stress, the release race and the model against transistors
run outside CI as make targets (`make column112-positions`, `column112-setup`, `column112-stress`,
`column112-race`, `column112-model-agreement` and `power112-check`), each run once and recorded in the design
review. The photon counters are 16 x 16-bit, so no 112-pixel row counts events.

## Ports

| Port | Direction | Domain | Function |
|---|---|---|---|
| K0..K15 | inout | VDDH | SPAD cathodes |
| DSEL1, DSEL0 | input | VDDL | static delay select, changed only while the column is idle (code 01 is the default) |
| ADDR3..ADDR0 | output | VDDL | address of the last pixel that fired, valid from one clock-to-Q after EVT rises until the next EVT rise |
| EVT | output | VDDL | event strobe and register clock; sample ADDR on its falling edge |
| VDDH, VDDL, VSS | supply | | 3.0 to 3.6 V, 1.08 to 1.32 V, ground |

The column has no reset, so the first event defines ADDR. A pixel with address n pulls address line Ak low
for every bit k set in n, and the inverting receivers restore the true bits, so pixel 0 drives NOUT alone.

### Port timing

Logic that counts events must take its timing from the column, not from an ordinary clock constraint. EVT
is the register clock itself, so ADDR changes 0.2 to 0.5 ns after EVT rises. The photon counters sample ADDR
on EVT falling, and their flow writes its SDC from the table below, so keep its layout. The shortest EVT low time and
period come after a release that another pixel interrupts, and the shortest EVT high time at code 11, where
the bus hold is shortest against the delay (fast_cold).

| Parameter | Minimum | Worst in CI | Rows |
|---|---|---|---|
| EVT high time | 1.5 ns | 2.15 ns (fast_cold, code 11, delay line alone, worst of 30 mismatch samples) | contract_evt_high, contract_evt_high_race, contract_evt_high_timer |
| EVT low time | 1.0 ns | 1.25 ns (fast_cold, code 00) | contract_evt_low |
| EVT falling-to-falling period | 4.0 ns | 5.36 ns (fast_cold, code 00) | contract_evt_period |
| ADDR valid before EVT falls | 1.2 ns | 1.73 ns (slow_hot, code 11, interrupted release) | contract_addr_valid, contract_addr_valid_race |
| ADDR hold after EVT falls | 1.0 ns | 1.44 ns (fast_cold, code 00, interrupted release) | contract_addr_hold_race |

The delay line holds EVT high for a timer of its own, about 2.2 ns at typ, whatever the bus does. While the
timer runs, a release of the bus can't reset the delay line, so a second event that takes the bus before the
timer ends merges into the first and gives no EVT low pulse. Row contract_evt_high_timer checks the timer on
the delay line alone, with IN high only for the code's delay plus 0.1 ns, at code 11 with 30 fixed-seed
mismatch samples at every corner. At fast_cold and code 11 the timer, not the bus, sets EVT high, for single
events too. Run once outside CI at ff, bcs, 85 C with VDDH 3.0 V and VDDL 1.08 V, the worst of 30 samples
was 1.69 ns on the extracted cells.

The other rows hold single_pixel at every code and corner, and release_race at codes 00 and 11 at slow_hot and
fast_cold. The worst figures come from the CI run named under the results (extracted column, and the
extracted delay line and bias for the timer row). A single event holds ADDR until the next one, so the hold entry comes from
the release race alone, although row contract_addr_hold holds single_pixel's figure too. The period minimum
holds at the four corners. After an interrupted release at ff, bcs, 85 C with VDDH 3.6 V and VDDL 1.08 V
(code 00) it fails, falling under 4.0 ns, and the counters' SDC does not cover that case.

## Photon counters

`rtl/photon_counters.sv` holds sixteen saturating 16-bit counters, one for each pixel address. Each falling
edge of EVT adds one to the counter that ADDR selects, and a counter that has reached 65535 stays there. Every
counter has a clock gate of its own (the kit's `sg13g2_lgcp_1` after synthesis), clocked by the inverted EVT
and enabled by the decoded ADDR. The gate's latch closes as EVT falls, so the decode only has to settle within
the ADDR valid time of 1.2 ns, and ADDR may change once the gate has closed. A plain decode into every
counter's D input would need about 1.4 ns at the slow Liberty corner.

| Port | Direction | Function |
|---|---|---|
| EVT | input | the column's EVT, one count on each falling edge |
| ADDR[3:0] | input | the column's ADDR3..ADDR0 |
| RST_N | input | asynchronous reset, active low, clears every counter |
| RD_SEL[3:0] | input | address of the counter to read |
| RD_DATA[15:0] | output | count of the counter that RD_SEL selects |

To read a count, set RD_SEL while the column is idle and take RD_DATA once it has settled. The read
multiplexer is not timed against EVT, so a read that overlaps an event can return a count that is changing.
Release RST_N while the column is idle too, because the reset is not timed against EVT either.

The counters bench (`sh bench/counters.sh`) runs the testbench in Icarus with the contract's shortest times.
It plays the model's detected events of the seeded 10 us sequence and compares every count with the model's.
It then plays 65,534, 65,535 and 65,537 events on one address while every other counter holds a count of its
own, and it checks the reset from power-up and after counting. `sh bench/counters.sh EVENTS COUNTS` plays
another pair of vector files, such as the hand-written pair in `tests/cases/`. In two_events the counters run
in Icarus through d_cosim on the column's own EVT and ADDR, and every counter is read after the reset and
after each event.

`sh flow/counter_flow.sh` writes the SDC from the port timing table, runs the kit's stock OpenROAD flow at
the slow and fast Liberty corners with a 5% derate, and then times the routed counters with one corner's
Liberty loaded at a time. EVT carries two clocks in the SDC, one with the shortest high time and one with
the shortest low time, because the two don't fit in one period of 4.0 ns.

| Figure (routed counters, 5% derate) | slow Liberty | fast Liberty | Rows |
|---|---|---|---|
| Setup slack (ns) | 0.675 | 0.992 | counter_setup_slow, counter_setup_fast |
| Hold slack (ns) | 0.437 | 0.183 | counter_hold_slow, counter_hold_fast |
| Pulse width violations | 0 | 0 | |
| Router DRC and antenna violations | 0 | | counter_routing |

These figures come from the CI run on commit 4a14d82, the same as in the CI runs on commits 954d10b and 4cd56ce.
The worst setup path runs from ADDR through the decode to a clock gate's enable. In two_events, every one of
the 16 scored events advanced its own pixel's counter by exactly one and moved no other (row
two_events_counted) at typ, slow_hot, slow_cold and fast_cold, with the pixel array extracted, in one
`signoff sim` run a corner outside CI.

## Model

The count-loss model (`model/column.py`) follows each photon through its pixel, the bus, the latch window
and the timing spread, and gives the EVT pulses that the column emits, each with the address that ADDR holds
at its falling edge. Its times run from the trigger, and the bus is judged at the output of the NOUT receiver.

| A photon in pixel p at time t | Result |
|---|---|
| p's excess bias is at most 0.1 V, the SPAD's latch level, or t is inside p's own trigger pulse (250 ps) | ignored |
| p's excess bias e is above 0.1 V | an avalanche down to the latch level, and p lets go of the bus one hold after t, less the head start of the discharge from e, 1 kOhm times the cathode capacitance times ln(3.0 V / e) |
| p still holds the bus | p's release moves as above, and the bus stays busy until it |
| p takes the bus (one take time after t, less the same head start) inside the latch window of the event in progress | p's address bits are ORed into the latched address |
| p takes the bus after the window while the bus is busy, or less than the minimum gap after it is free | p is lost, and the bus stays busy until p's release |
| p takes the bus later | a new event, whose EVT rises one latch window after the take |

The bus is free one release time after the last holding pixel lets go, and EVT falls one EVT fall delay
later. The SPAD bench model ends every avalanche at the latch level with a quench latch, which holds while the
pixel's trigger is high, so a photon inside that pulse only stretches it. The cathode recharges at the
measured slew up to the release, and on to 90% of the excess bias at the dead time.
Each take time carries a seeded Gaussian spread, made of the latency spread over the pixel positions (taken as
uniform over its range) and the jitter estimate.

A detected event is a falling edge of EVT, as the counters count it. Triggers and EVT pulses are matched by
one rule on both sides (`caecol/pulses.py`). In order of their rise, each pulse takes the unpaired trigger
from 0 to 8 ns before its rise whose delay to the rise is nearest the single-event delay (take time plus latch
window), to 1 ps, and the earlier one on a tie. A matched trigger is correct when the pulse's address is its
pixel, and a wrong address otherwise. A trigger without a pulse is lost.

### Parameters

The model benches (`bench/model_bench.py`) measure the parameters at their corner and at delay code 01, in
three short runs of their own through the netlists that signoff gives them (every cell of the column
extracted).

| Run | Deck | Parameters |
|---|---|---|
| whole column, a priming event, then single events in pixels 0, 15, 5 and 10, 30 ns apart | `bench/model_events.sp` | dead time (worst), hold (trigger to NOUT at VDDL/2 rising), release time (then to the NOUT receiver output falling), take time (trigger to that output rising), latch window (then to EVT rising), EVT fall delay, latency (worst) and its spread over the four pixels, cathode slew at the bus release |
| delay line and bias behind one receiver, whose line a pixel's output NMOS lets go for a gap found by bisection | `bench/model_gap.sp` | minimum gap, the shortest receiver output low time that gives a second EVT pulse |
| .noise of pixel 15's cathode held at the trip level by a noiseless feed | `bench/model_noise.sp` | quench current at the trip, cathode capacitance (quench current over slew), jitter estimate |

Every time is the mean over the four pixels unless marked worst. The jitter estimate is the cathode noise,
integrated from 1/(2 pi^2 hold) to 100 GHz, divided by the slew at the trip. ngspice devices are silent in
transient, so it is an estimate from .noise. Mismatch is not sampled in the model benches, so the latency
spread covers the pixel positions only. The single-event and gap runs set `chgtol=3e-16` for themselves,
because at the sign-off options the end of each avalanche, and with it the release, moves by up to 0.25 ns
from event to event, and the count at 50 Mcount/s into one pixel follows these parameters closely. The long
column run keeps the sign-off options.

| Parameter | Unit | typ | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|---|
| Dead time, worst pixel | ns | 11.3 | 8.72 | 13.9 | 13.2 |
| Bus hold, trigger to bus release | ns | 5.19 | 4.94 | 7.26 | 4.93 |
| Release time | ns | 0.754 | 0.911 | 1.12 | 0.641 |
| Take time, trigger to receiver output | ns | 0.557 | 0.808 | 0.685 | 0.45 |
| Latch window | ns | 1.97 | 2.24 | 3.38 | 1.76 |
| EVT fall delay | ns | 0.263 | 0.417 | 0.437 | 0.174 |
| Minimum gap after a release | ns | 0.211 | 0.395 | 0.367 | 0.157 |
| Latency, worst pixel | ns | 2.88 | 3.59 | 4.61 | 2.46 |
| Latency spread over pixels 0, 5, 10 and 15 | ns | 0.0778 | 0.102 | 0.0704 | 0.0637 |
| Jitter, estimate from .noise | ps rms | 17.9 | 17.2 | 38.1 | 15.6 |

The figures come from the CI run named under the results (extracted column), printed by
`python3 doc/make_plots.py RUN_DIR --run "CI run on commit 4a14d82" --table model_parameters --format md`.
`model/typical.json` holds the parameters of a typ run of the same cells, made by the model bench.

### Agreement with the transistors

The model bench feeds one seeded sequence (`model/sequence.py`, seed 1) to the model and to the whole column:
96 photons over the 16 pixels in 10 us at 10 Mcount/s, each in a pixel drawn evenly, then after 100 ns a run
of 70 photons into pixel 5 at 50 Mcount/s, in which dead-time saturation sets the count. A photon that falls
inside the trigger pulse of its own pixel stretches that pulse in the column deck, and the model ignores it,
as the bench SPAD's quench latch does. The bench prints the detected
count of each side, the count error (100 times the difference over the column's count) and the correct,
wrong-address and lost triggers of each.

| Figure, model / column | typ | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| 10 us sequence, 96 photons over the column | | | | |
| detected | 91 / 91 | 91 / 91 | 88 / 88 | 91 / 91 |
| correct | 90 / 90 | 90 / 90 | 85 / 85 | 90 / 90 |
| wrong address | 1 / 1 | 1 / 1 | 3 / 3 | 1 / 1 |
| lost | 5 / 5 | 5 / 5 | 8 / 8 | 5 / 5 |
| count error (%) | 0.00 | 0.00 | 0.00 | 0.00 |
| 70 photons into pixel 5 at 50 Mcount/s | | | | |
| detected | 47 / 45 | 47 / 45 | 37 / 37 | 48 / 47 |
| correct | 47 / 45 | 47 / 45 | 37 / 37 | 48 / 47 |
| wrong address | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| lost | 23 / 25 | 23 / 25 | 33 / 33 | 22 / 23 |
| count error (%) | 4.44 | 4.44 | 0.00 | 2.13 |

The table comes from the same CI run (`--table model_counts`), the column side from the extracted column.

model_rate sweeps the model alone over 25 input rates from 1 to 3000 Mcount/s, evenly spaced in log and 4000
photons each (seed 2), and prints the highest detected column rate. The project's floor of 35 Mcount/s lies
23% under the lowest figure of the intact design (45.62 Mcount/s at slow_cold, where the hold and the latch
window are longest), and well above what the quench width fault leaves (18.8 to 29.7 Mcount/s over the
corners, CI run on commit 4a14d82).

To write the event list and counts that the counter bench reads, run

    python3 -m model vectors model/typical.json EVENTS COUNTS

It runs the model on the seeded 10 us sequence with the typical parameters. EVENTS holds one hex address for
each detected event in time order, and COUNTS holds 16 hex counts, address 0 first, each saturating at ffff.
Both begin with `//` header lines, for `$readmemh`.

## Running it

You need ngspice 45, KLayout with its Python module, Magic and Netgen (for the layout checks), the IHP SG13G2
PDK under `$PDK_ROOT` (`ihp-sg13g2`), Python 3 with NumPy and pytest, Icarus Verilog 13 (with ngspice's
`ivlng` plug-in for d_cosim), Yosys and OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME` for the counters,
and `signoff`, the sign-off tool that judges every row of the specification. Only a run whose last line is
SIGNOFF PASS is signed off. While rows are still pending, the run ends with SIGNOFF OPEN.

To simulate the column at the typical corner and print its figures (about 2 minutes):

    make sim

To pass the tests, which run the unit tests and `signoff run` on every configuration in `signoff/` (this is
what CI runs through `.ci/run`, which then prints the pending list; `make pending` prints it too):

    make test

It takes about 75 minutes on two cores (see Benches).

`make sim DSEL=0` picks another delay code.

To rerun, outside CI, the column cases that once stopped the solver (stress at every corner, single_pixel at
fast_cold at every code, a delay code changed between events, the release race at fast_cold, two events
35 ns apart), run

    make solver-check

`make layout` draws every cell of `layout/` into `build/gds/`. `make sim` and `make test` draw them first,
because the column benches simulate their extraction. `make pictures` draws the layout pictures in `doc/`.

## Benches

Every bench but setup_margin, model, model_rate, counters and counter_flow is a plain ngspice deck that
writes the waveforms it needs to its run folder, and a measurement in `caecol/` reads them. model and
model_rate are command benches (`bench/model_bench.py`) that write their block runs, and model its column
run, from the corner's netlists. setup_margin is a command bench (`bench/setup_margin.sh`) that runs one
column event and a setup-time search on a spare register in two decks of the same mismatch sample, since the
search edges cost the whole column's matrix at every step when both ran in one deck. Each ngspice run uses
one thread, so the CI budget is counted in core-minutes, which must stay within 180 so that a machine with
two cores finishes in 90 minutes.

The minutes below come from the CI run on commit 4a14d82 on two cores (`taskset -c 0,1 .ci/run` on a clean
clone with an empty HOME and CI=true, on a machine with eight). Each is the mean wall time of one run, from
the first to the last file of its run folder, with two runs sharing the two cores. Every column run
simulates the whole column extracted.

| Bench | What it does | Runs in CI | Minutes a run | Core-minutes |
|---|---|---|---|---|
| single_pixel | an unscored pixel-15 event, then every pixel once, 100 ns apart, in the order 0, 15, 1, 14, ... | 4 codes at 4 corners | 1.14 | 18.3 |
| two_events | the same sequence 40 ns apart, with the photon counters in Icarus through d_cosim, read after each event | 4 corners | 2.11 | 8.4 |
| setup_margin | pixel 15 once, and a setup-time search from 300 to 30 ps on a spare register | 30 mismatch samples at typ and slow_hot, and 30 at slow_hot and code 00 | 0.17 | 15.7 |
| stress | 24 seeded single events in every pixel, 25 to 200 ns apart (`bench/make_stress_triggers.py`) | 4 corners | 1.93 | 7.7 |
| power | a pixel-15 priming event, then a seeded 1 Mcount/s Poisson input for 20 us (`bench/make_power_triggers.py`) | typ | 3.14 | 3.1 |
| bias | the extracted bias alone under its gate loads, from a transient | 4 corners | under 0.1 | 0.1 |
| bias_startup | the extracted bias from rest with the core held at zero current, or after a VDDH ramp of 1 us or 1 ms, VDDL before or after VDDH | 6 cases at 4 corners | 0.19 | 4.5 |
| release_race | pixel 15 once, then pixel 10 across the bus release of pixel 5, a bisection on a 20 ps grid and 20 ps steps across the first second pulse, 13 points | codes 00 and 11 at slow_hot and fast_cold | 2.85 | 11.4 |
| delay_line | the extracted delay line alone with the extracted bias, IN high for the code's delay plus 0.1 ns | 30 mismatch samples at code 11 at 4 corners | 0.08 | 9.9 |
| model | the block runs (5 column events, a 7-step gap search on the delay line, .noise at the trip), then the 10 us sequence and the 50 Mcount/s run on the whole column | 4 corners | 11.21 | 44.8 |
| model_rate | the same block runs, then the model alone at 25 input rates | 4 corners | 1.19 | 4.8 |
| counters | Icarus testbench: the model's event list, three saturation cases and two reset tests | once | 0.11 | 0.1 |
| counter_flow | the kit's OpenROAD flow on the counters with NUM_CORES=2, then timing at the slow and fast Liberty corners, counted as 2 cores | once | 5.08 | 10.2 |
| planted faults | function_default_code for each pixel fault, bias_startup_from_rest at every corner for the start-up fault (with the bias redrawn), model_rate at every corner for the quench fault, the counter bench for the saturation fault | 2, 4, 4 and 1 | 4.96 in all | 9.9 |
| drawn cells | DRC, LVS, extraction and the row on each cell alone (pixel_array, schmitt, addr_latch, delay_line, bias) | 5 configurations | 2.47 in all | 4.9 |
| column112_events | a pixel-0 priming event, then nine chosen pixels 40 ns apart, on the 112-pixel column | 4 corner and code pairs | 2.88 | 11.5 |
| low_level112 | pixels 63, 95 and 111 held on in turn, three operating points | slow_hot | 0.24 | 0.2 |
| bias_startup112 | the extracted bias under 112 quench gates, from rest, and four supply ramps at slow_cold | 8 | 0.17 | 1.4 |
| model_rate112 | block runs on the 112-pixel column, then the model with 112 pixels at 25 input rates | 4 corners | 1.59 | 6.4 |
| power112 | idle power of a primed 112-pixel column and the energy of three events | typ | 1.55 | 1.5 |
| Total (16-pixel rows from the CI run on commit 4a14d82, 112-pixel rows from the CI run on commit e533858) | | | | 174.8 |

The CI run on commit e533858 (KLU for the column runs, one ngspice thread a run, and the 112-pixel column) took
82 min 15 s on two cores, while six single-thread simulations of the runs outside CI held the host's other
cores. By the same count its 16-pixel benches summed 128.7 core-minutes (counter_flow counted as one core) and
the 112-pixel benches 21.1, within their share of 30.

The run took 74 min 1 s, 148 core-minutes by wall time times cores, over the 70 minutes allowed to this stage
of the column (design review finding H7) and within the 90 minutes of the whole budget. The rest of the wall
time is the package install, the unit tests, the drawing and the extractions. Against the CI run on commit
954d10b (56 min 49 s), the column runs cost more for three reasons: the bench SPAD's quench latch takes 10%
more Newton iterations, the Sparse solver, which the new SPAD model's operating point needs, takes about 8%
more time an iteration than KLU, and the extracted column end adds its wiring. The model bench grew from 32.5
to 44.8 core-minutes, release_race from 8.4 to 11.4 and setup_margin from 10.7 to 15.7 (its search now starts
at 300 ps for the drawn register). That leaves about 26 of the 180 core-minutes for the 112-pixel column,
against the 30 planned.

The time-out of each bench (`minutes` in `signoff/caecol.toml`) is much longer than its run, because a
time-out is a failure. `.ci/run` prints its wall time and the number of cores it had when it ends. The
planted faults (`tests/faults/`) rerun function_default_code and bias_startup_from_rest with a patched copy
of the cells (and of the layout script for the pixel array), model_rate with the quench PMOS at a third of
its width, the counter bench with the saturation compare off by one, and the LVS of the drawn array with one
via left out.

The model bench is the largest share, and its 10 us sequence and its 50 Mcount/s run are fixed by the
specification and the design review. Any XSPICE event-driven instance in a deck almost doubles the accepted
time points of the analog solution (a lone digital pull-up and inverter in two_events raised those of its
first 120 ns from 812 to 1473), so the counters run in two_events only. The cuts that first brought the CI
run within its budget are in the design review (finding M5).

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit per block, `column.spice`, which connects them, and the 112-pixel array and column with `make_column112.py`, which writes them |
| `bench/` | ngspice decks, the SPAD bench model and the trigger generators |
| `caecol/` | Python measurements that read the waveforms the decks write |
| `model/` | the count-loss model, its seeded sequences, the rate sweep and the typical parameters |
| `signoff/` | the sign-off configurations (the column, the 112-pixel column, and each drawn cell alone), the locked copy of the limits and the pending list |
| `tests/` | unit tests, their cases and the planted faults |
| `doc/` | datasheet, its plots and their script, design review and design failures |
| `layout/` | one klayout.db script a drawn cell |

The model is in `model/`, the photon counters in `rtl/`, their testbenches in `tb/` and their flow in `flow/`.
