# caecol

caecol is an event-driven readout for a column of sixteen SPAD pixels on IHP SG13G2. A pixel that fires
pulls a shared wired bus low at once: the line NOUT tells that an event happened, and four address lines
carry the pixel's binary address. Schmitt receivers clean the slow bus edges, a current-starved delay line
turns the received event into the clock of four address registers, and a beta-multiplier bias sets the
quench current of every pixel and the delay. Nothing scans the column. The first pixel that fires owns the
bus until its own recharge releases it, and because the pixel inverter trips at about 40% of VDDH, the bus is
released after about a third of the recharge (early bus release).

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

Every figure below comes from transistor-level simulation of the schematic netlists in `cells/` with
estimated wire loads, made before the pixel array was drawn, by the sign-off run named under the table. A figure
marked open is not met yet and stands in `signoff/pending` with its reason.

| Row | Limit | typ | slow_hot | slow_cold | fast_cold | Status |
|---|---|---|---|---|---|---|
| Single-pixel addresses at typ, codes 00 to 11 (function_typical) | at least 16 | 16 | | | | met |
| Single-pixel addresses, worst code | at least 16 | 16 | 16 | 16 | 0 at code 11, no figure at code 01 | open |
| Dead time, worst pixel and code | at most 30 ns | 11.65 | 9.02 | 14.32 | 13.68, no figure at code 01 | open |
| Latency, avalanche to ADDR valid, worst pixel and code | at most 8 ns | 3.97 | 3.81 | 4.88 | 5.06 at code 10, no figure at codes 01 and 11 | open |
| Two events 40 ns apart | at least 16 | 16 | 16 | 16 | 16 | met |
| Setup margin, code 01, worst of 30 mismatch samples | at least 200 ps | 1718 | 1695 | | | met |
| Setup margin, code 00, worst of 30 mismatch samples (project row) | at least 200 ps | | 1391 | | | met |
| Power at 1 Mcount/s, VDDH and VDDL | at most 80 uW | 15.43 | | | | met |
| Bias branch currents, total | at most 8 uA | 4.17 | 5.41 | 3.38 | 3.55 | met |
| Bias start-up, worst of six cases | at most 20 us | 1.68 | 1.52 | 5.62 | 1.06 | met |
| Release race, wrong addresses (project row) | at most 0 | | 0 | | 0 | met |
| Release race, shortest EVT low (project row) | at least 0.5 ns | | 1.98 | | 2.81 | met |
| Dead time, stretch | at most 15 ns | 11.65 | 9.02 | 14.32 | 13.68 | printed |
| Model against transistors, count error | at most 5% | not built | | | | open |
| Counter rows (model, addresses, reset, slack, routing) | see the specification | not built | | | | open |
| Maximum column rate, stretch | at least 25 Mcount/s | not built | | | | printed |

The figures come from the run of `.ci/run` (`make test`, which runs `signoff run signoff/caecol.toml`) on a
clean clone of commit ac1bd37, read from the run logs under its `build/signoff/caecol/spec/`. The release race was swept over 151 offsets at each of
its two corners. Bias start-up takes the worst of the start from rest and the 1 us and 1 ms ramps, with VDDL
before and after VDDH. The reasons for every open row are in `signoff/pending`, and the open design
failures are in `doc/failures.rst`.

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
is the register clock itself, so ADDR changes about 0.2 ns after EVT rises. The photon counters (not built
yet) sample ADDR on EVT falling and are constrained with the contract below. The shortest EVT low time and
period come after a release that another pixel interrupts, and the shortest EVT high time comes at code 11
when the bus hold is shortest (fast_cold).

| Parameter | Minimum | Worst measured | Rows |
|---|---|---|---|
| EVT high time | 1.5 ns | 2.13 ns (fast_cold, code 11, interrupted release) | contract_evt_high, contract_evt_high_race |
| EVT low time | 1.0 ns | 1.31 ns (fast_cold, code 00) | contract_evt_low |
| EVT falling-to-falling period | 4.0 ns | 5.53 ns (fast_cold, code 00) | contract_evt_period |
| ADDR valid before EVT falls | 1.2 ns | 1.98 ns (fast_cold, code 11, interrupted release) | contract_addr_valid, contract_addr_valid_race |
| ADDR hold after EVT falls | 1.0 ns | 1.45 ns (fast_cold, code 00) | contract_addr_hold, contract_addr_hold_race |

The rows hold single_pixel at every code and corner, and release_race at codes 00 and 11 at slow_hot and
fast_cold. The worst figures come from the schematic with estimated wire loads, in `signoff sim` runs of
those benches on commit 950172c, and at code 11 on commit a1d72e4, which changes only the last timing cap
of the delay line. At fast_cold, single_pixel at codes 01 and 10 stops with Timestep too small and gives
no figure, so those two runs stand in `signoff/pending`.

## Running it

You need ngspice 45, the IHP SG13G2 PDK under `$PDK_ROOT` (`ihp-sg13g2`), Python 3 with NumPy and pytest,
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

Every bench is a plain ngspice deck that writes the waveforms it needs to its run folder, and a
measurement in `caecol/` reads them. Each run uses one ngspice thread, so the CI budget is counted in
core-minutes, the number of runs times the minutes of a run. The minutes are the wall time of one run at
typ, measured with three runs sharing three cores, from `signoff sim` runs of the schematic with the sign-off
options of commit 74b31e3. In the CI run named under the results, runs of the same benches took 1.5 (bias) to
4.6 (single_pixel) times as long, partly because the older options cost about 1.3 times as much, so a CI
machine can be slower.

| Bench | What it does | Runs in CI | Minutes a run at typ | Budget, core-minutes |
|---|---|---|---|---|
| single_pixel | an unscored pixel-15 event, then every pixel once, 100 ns apart, in the order 0, 15, 1, 14, ... | 4 codes at 4 corners | 1.2 | 20 |
| two_events | the same sequence 40 ns apart | 4 corners | 1.1 | 5 |
| setup_margin | pixel 15 once, with a setup-time search from 170 to 30 ps on a spare register in the same run | 30 mismatch samples at typ and slow_hot, and 30 at slow_hot and code 00 | 0.5 | 45 |
| stress | 40 seeded single events in every pixel, 25 to 200 ns apart (`bench/make_stress_triggers.py`) | 4 corners | 2.7 | 11 |
| power | a seeded 1 Mcount/s Poisson input for 20 us (`bench/make_power_triggers.py`) | typ | 2.1 | 3 |
| bias | the bias alone under its gate loads, from a transient | 4 corners | 0.1 | 0.5 |
| bias_startup | the bias from rest with the core held at zero current, or after a VDDH ramp of 1 us or 1 ms, VDDL before or after VDDH | 6 cases at 4 corners | 0.1 | 2 |
| release_race | pixel 10 swept in 20 ps steps across the bus release of pixel 5, in 8 segments | slow_hot and fast_cold | 2.0 to 2.5 a segment, at slow_hot and fast_cold | 8 |
| planted faults | function_typical at typ and 4 codes for each of the two pixel faults, bias_startup at every corner for the start-up fault | 8 and 24 | 1.2 and 0.1 | 12 |
| pixel_array, extracted | DRC, LVS and extraction once it is drawn | 1 | not built | 4 |
| Total | | | | 110.5 |

The budget must stay within 120 core-minutes, so that `.ci/run` finishes within two hours on a machine with
two cores. The time-out of each bench (`minutes` in `signoff/caecol.toml`) is much longer than its run,
because a time-out is a failure. `.ci/run` prints its wall time and the number of cores it had when it ends,
so you can check the budget against each CI run. The planted faults (`tests/faults/`) rerun function_typical
and bias_startup with a patched copy of the cells (and of the layout script for the pixel array), and the LVS
of the drawn array with one via left out.

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit per block, and `column.spice`, which connects them |
| `bench/` | ngspice decks, the SPAD bench model and the trigger generators |
| `caecol/` | Python measurements that read the waveforms the decks write |
| `signoff/` | the sign-off configuration, the locked copy of the limits and the pending list |
| `tests/` | unit tests, their cases and the planted faults |
| `doc/` | design review and design failures |
| `layout/` | the klayout.db script that draws the pixel array |

The model (`model/`), the photon counters (`rtl/`, `tb/`) and their flow (`flow/`) are not built yet. Each stands in `signoff/pending`.
