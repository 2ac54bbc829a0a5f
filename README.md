# caecol

caecol is an event-driven readout for a column of sixteen SPAD pixels on IHP SG13G2. A pixel that fires
pulls a shared wired bus low at once: the line NOUT tells that an event happened, and four address lines
carry the pixel's binary address. Schmitt receivers clean the slow bus edges, a current-starved delay line
turns the received event into the clock of four address registers, and a beta-multiplier bias sets the
quench current of every pixel and the delay. Nothing scans the column. The first pixel that fires owns the
bus until its own recharge releases it, and because the pixel inverter trips at about 40% of VDDH, the bus is
released after about a third of the recharge (early bus release).

Ports, timing, operating conditions and results by corner for users of the IP are in the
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

The column benches simulate the drawn pixel array, extracted by Magic with capacitance only, and the rest of
the column (receivers, delay line, registers and bias) as schematic netlists. The bias benches simulate the
bias schematic alone. signoff's table labels these rows "on the schematic", because the column end stays
schematic. Every figure below comes from the run of `.ci/run` on a clean clone of commit 7fa7d17 (8 cores,
19 min 33 s), read from `build/signoff/caecol/spec/values.csv` of that run. Each figure is the worst over
the delay codes, pixels and samples that the row runs at that corner. The table is printed by
`python3 doc/make_plots.py RUN_DIR --run "CI run on commit 7fa7d17" --table results`, where RUN_DIR is that
run's `build/signoff/caecol`, and the datasheet takes its results from the same file.

| Row | Limit | Netlist | typ | slow_hot | slow_cold | fast_cold | Status |
|---|---|---|---|---|---|---|---|
| Single-pixel addresses at typ, codes 00 to 11 (function_typical) | at least 16 | extracted array | 16 | | | | met |
| Single-pixel addresses, every code | at least 16 | extracted array | 16 | 16 | 16 | 16 | met |
| Dead time, worst pixel and code (ns) | at most 30 | extracted array | 11.30 | 8.74 | 13.90 | 13.26 | met |
| Latency, avalanche to ADDR valid (ns) | at most 8 | extracted array | 3.61 | 4.11 | 5.78 | 3.67 | met |
| Two events 40 ns apart | at least 16 | extracted array | 16 | 16 | 16 | 16 | met |
| Setup margin, code 01, worst of 30 mismatch samples (ps) | at least 200 | extracted array | 1685 | 1874 | | | met |
| Setup margin, code 00, worst of 30 mismatch samples (ps, project row) | at least 200 | extracted array | | 1345 | | | met |
| Power at 1 Mcount/s, VDDH and VDDL (uW) | at most 80 | extracted array | 15.44 | | | | met |
| Bias branch currents, total (uA) | at most 8 | schematic | 4.20 | 5.44 | 3.40 | 3.57 | met |
| Bias start-up, worst of six cases (us) | at most 20 | schematic | 1.67 | 1.51 | 5.61 | 1.05 | met |
| Stress, 40 events 25 to 200 ns apart (project row) | at least 40 | extracted array | 40 | 40 | 40 | 40 | met |
| Release margin, every code (ns, project row) | at least 0.5 | extracted array | 2.18 | 1.75 | 2.42 | 1.77 | met |
| Release race, wrong addresses (project row) | at most 0 | extracted array | | 0 | | 0 | met |
| Release race, shortest EVT low (ns, project row) | at least 0.5 | extracted array | | 1.61 | | 1.31 | met |
| Timing contract (project rows) | see the timing contract | extracted array | met | met | met | met | met |
| Dead time, stretch (ns) | at most 15 | extracted array | 11.30 | 8.74 | 13.90 | 13.26 | printed |
| Model against transistors, count error (%) | at most 5 | | not yet measured | | | | open |
| Counter rows (model, addresses, reset, slack, routing) | see the specification | | not yet measured | | | | open |
| Maximum column rate, stretch (Mcount/s) | at least 25 | | not yet measured | | | | printed |

The drawn array itself is signed off by `signoff run signoff/pixel_array.toml`: zero DRC errors in the kit's
KLayout deck (density and antenna rules not run), an LVS match of 101 devices, 412 fF of extracted wiring and
a dead time of 11.10, 10.88, 11.07 and 11.45 ns for one pixel at typ, slow_hot, slow_cold and fast_cold with a
fixed 1 uA into VQ (extracted), SIGNOFF PASS in the same CI run. The layout is in `doc/pixel_array.png`.

The crossings of the supply, temperature and passive ranges that CI does not run, and single_pixel under
mismatch at slow_hot and fast_cold, were run once outside CI, on the schematic before the array was drawn.
Their results are in the design review (section Crossings and mismatch before the corners close). The
reasons for every open row are in `signoff/pending`, and the design failures met on the way are in the
design failures notes.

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
is the register clock itself, so ADDR changes about 0.2 ns after EVT rises. The photon counters sample ADDR
on EVT falling, and their flow writes its SDC from the table below, so keep its layout. The shortest EVT low time and
period come after a release that another pixel interrupts, and the shortest EVT high time at code 11, where
the bus hold is shortest against the delay (fast_cold).

| Parameter | Minimum | Worst in CI | Rows |
|---|---|---|---|
| EVT high time | 1.5 ns | 1.84 ns (fast_cold, code 11, interrupted release) | contract_evt_high, contract_evt_high_race |
| EVT low time | 1.0 ns | 1.31 ns (fast_cold, code 00) | contract_evt_low |
| EVT falling-to-falling period | 4.0 ns | 5.33 ns (fast_cold, code 11) | contract_evt_period |
| ADDR valid before EVT falls | 1.2 ns | 1.69 ns (fast_cold, code 11, interrupted release) | contract_addr_valid, contract_addr_valid_race |
| ADDR hold after EVT falls | 1.0 ns | 1.45 ns (fast_cold, code 00) | contract_addr_hold, contract_addr_hold_race |

The rows hold single_pixel at every code and corner, and release_race at codes 00 and 11 at slow_hot and
fast_cold. The worst figures come from the CI run named under the results (extracted array). The ff, bcs,
0 C crossing, run once outside CI on the schematic, gave an EVT high time of 1.72 ns and a period of 4.49 ns
after an interrupted release, which is why the period entry is 4.0 ns.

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

These figures come from one run of `signoff sim signoff/caecol.toml counter_flow` outside CI.
The worst setup path runs from ADDR through the decode to a clock gate's enable. In two_events, every one of
the 16 scored events advanced its own pixel's counter by exactly one and moved no other (row
two_events_counted) at typ, slow_hot, slow_cold and fast_cold, with the pixel array extracted, in one
`signoff sim` run a corner outside CI.

## Running it

You need ngspice 45, KLayout with its Python module, Magic and Netgen (for the layout checks), the IHP SG13G2
PDK under `$PDK_ROOT` (`ihp-sg13g2`), Python 3 with NumPy and pytest, Icarus Verilog 13 (with ngspice's
`ivlng` plug-in for d_cosim), Yosys and OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME` for the counters,
and `signoff`, the sign-off tool that judges every row of the specification. Only a run whose last line is
SIGNOFF PASS is signed off. While rows are still pending, the run ends with SIGNOFF OPEN.

To simulate the column at the typical corner and print its figures (about 3 minutes):

    make sim

To pass the tests, which run the unit tests and `signoff run` on every configuration in `signoff/` (this is
what CI runs through `.ci/run`, which then prints the pending list; `make pending` prints it too):

    make test

`make sim DSEL=0` picks another delay code.

`make layout` draws the pixel array into `build/gds/pixel_array.gds`. `make sim` and `make test` draw it
first, because the column benches simulate its extraction.

## Benches

Every bench but setup_margin is a plain ngspice deck that writes the waveforms it needs to its run folder,
and a measurement in `caecol/` reads them. setup_margin is a command bench (`bench/setup_margin.sh`) that runs
one column event and a setup-time search on a spare register in two decks of the same mismatch sample, since
the search edges cost the whole column's matrix at every step when both ran in one deck. Each run uses one
ngspice thread, so the CI budget is counted in core-minutes. The minutes below are the mean wall time of one
run in the CI run named under the results, with eight runs sharing eight cores.

| Bench | What it does | Runs in CI | Minutes a run | Core-minutes |
|---|---|---|---|---|
| single_pixel | an unscored pixel-15 event, then every pixel once, 100 ns apart, in the order 0, 15, 1, 14, ... | 4 codes at 4 corners | 1.78 | 28.4 |
| two_events | the same sequence 40 ns apart | 4 corners | 1.81 | 7.2 |
| setup_margin | pixel 15 once, and a setup-time search from 170 to 30 ps on a spare register | 30 mismatch samples at typ and slow_hot, and 30 at slow_hot and code 00 | 0.20 | 17.6 |
| stress | 40 seeded single events in every pixel, 25 to 200 ns apart (`bench/make_stress_triggers.py`) | 4 corners | 4.23 | 16.9 |
| power | a seeded 1 Mcount/s Poisson input for 20 us (`bench/make_power_triggers.py`) | typ | 3.10 | 3.1 |
| bias | the bias alone under its gate loads, from a transient | 4 corners | 0.03 | 0.1 |
| bias_startup | the bias from rest with the core held at zero current, or after a VDDH ramp of 1 us or 1 ms, VDDL before or after VDDH | 6 cases at 4 corners | 0.05 | 1.2 |
| release_race | pixel 10 swept in 20 ps steps across the bus release of pixel 5, 41 offsets in 3 segments | codes 00 and 11 at slow_hot and fast_cold | 2.47 a segment | 29.6 |
| planted faults | function_typical at typ and 4 codes for each pixel fault, bias_startup at every corner for the start-up fault | 8 and 24 | 1.7 and 0.05 | 14.7 |
| counters | Icarus testbench: the model's event list, three saturation cases and two reset tests | once, and once for the saturation fault | 0.2 | 0.4 |
| counter_flow | the kit's OpenROAD flow on the counters on 2 cores, then timing at the slow and fast Liberty corners | once | 3.7 | 6.1 |
| pixel_array | DRC, LVS, extraction and its dead-time row | 4 | under 0.1 | 0.3 |
| Total | | | | 119.5 |

The CI run took 19 min 33 s on eight cores, and its runs added up to about 120 core-minutes, the whole
budget of the column and its layout. The model, its block runs and the counters' flow must fit in the 60
core-minutes that remain of the 180. release_race is the largest share. Its sweep starts at the offset where
pixel 10's pull-down meets the release and runs 0.8 ns past it, because the race window moves by about
0.3 ns between fast_cold and slow_hot. A machine with two cores takes about an hour for the same runs. The time-out
of each bench (`minutes` in `signoff/caecol.toml`) is much longer than its run, because a time-out is a
failure. `.ci/run` prints its wall time and the number of cores it had when it ends. The planted faults
(`tests/faults/`) rerun function_typical and bias_startup with a patched copy of the cells (and of the layout
script for the pixel array), and the LVS of the drawn array with one via left out.

The counter rows of the table were timed outside the CI run, each run alone. counter_flow ran with
NUM_CORES=2 and used 5.8 core-minutes of user time and 0.3 of system time. With the counters inside, a
two_events run at typ took 191 s on one core against 113 s before, so two_events will need about 12
core-minutes instead of 7.2, and the total stands near 131 core-minutes before the model. Most of that cost
comes with any XSPICE event-driven instance in the deck, not with the reads. A lone digital pull-up and
inverter added to two_events raised the accepted time points of its first 120 ns from 812 to 1473, and
trtol no longer changed their number.

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit per block, and `column.spice`, which connects them |
| `bench/` | ngspice decks, the SPAD bench model and the trigger generators |
| `caecol/` | Python measurements that read the waveforms the decks write |
| `signoff/` | the sign-off configuration, the locked copy of the limits and the pending list |
| `tests/` | unit tests, their cases and the planted faults |
| `doc/` | datasheet, its plots and their script, design review and design failures |
| `layout/` | the klayout.db script that draws the pixel array |

The photon counters are in `rtl/`, their testbenches in `tb/` and their flow in `flow/`. The model (`model/`) is not built yet and stands in `signoff/pending`.
