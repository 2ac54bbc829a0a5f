# caecol

caecol is an event-driven readout for a column of sixteen SPAD pixels on IHP SG13G2. A pixel that fires
pulls a shared wired bus low at once: the line NOUT tells that an event happened, and four address lines
carry the pixel's binary address. Schmitt receivers clean the slow bus edges, a current-starved delay line
turns the received event into the clock of four address registers, and a beta-multiplier bias sets the
quench current of every pixel and the delay. Nothing scans the column. The first pixel that fires owns the
bus until its own recharge releases it, and because the pixel inverter trips at about 40% of VDDH, the bus is
released after about a third of the recharge (early bus release).

```
 K0 ──┤quench├─┤inv├──┬─ NOUT driver ─┐
 K1 ──┤quench├─┤inv├──┼─ address drivers (set bits) ─┐
 ...                  │               │              │
 K15 ─┤quench├─┤inv├──┘               │              │
        ▲ VQ                   NOUT ──┴─[rppd]─VDDL  A0..A3 ─[rppd]─VDDL
        │                             │                     │
     ┌──┴──┐                    ┌─────┴──┐           ┌──────┴─────┐
     │bias │── VBN, VBP ───────▶│schmitt │           │ 4 x schmitt│
     └─────┘                    └────┬───┘           └──────┬─────┘
                                     │ EVENT                │ BIT0..3
                              ┌──────┴──────┐         ┌─────┴──────┐
                DSEL1,DSEL0 ─▶│ delay_line  │── EVT ─▶│4 x addr_latch├─▶ ADDR3..ADDR0
                              └─────────────┘    │    └────────────┘
                                                 └──────────────────────▶ EVT
```

## Results

Every figure below comes from transistor-level simulation of the schematic netlists in `cells/` with
estimated wire loads (no layout is drawn yet), made by the sign-off run named under the table. A figure
marked open is not met yet and stands in `signoff/pending` with its reason.

RESULTS_TABLE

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

Logic that counts events must take its timing from the column, not from an ordinary clock constraint. EVT
is the register clock itself, so ADDR changes about 0.2 ns after EVT rises, and after a release that another
pixel interrupts, EVT can stay low for as little as 0.5 ns. The photon counters (not built yet) will be
constrained with the minimum EVT high time, low time and period and the ADDR valid and hold times that the
column benches measure at every corner and code.

## Running it

You need ngspice 45, the IHP SG13G2 PDK under `$PDK_ROOT` (`ihp-sg13g2`), Python 3 with NumPy and pytest,
and `signoff`, the sign-off tool that judges every row of the specification. Only a run whose last line is
SIGNOFF PASS is signed off. While rows are still pending, the run ends with SIGNOFF OPEN.

To simulate the column at the typical corner and print its figures (about BENCH_TIME_TYP minutes):

    make sim

To pass the tests, which run the unit tests and `signoff run` on every configuration in `signoff/` and then
print the pending list (this is what CI runs through `.ci/run`):

    make test

`make sim DSEL=0` picks another delay code.

## Benches

BENCH_TABLE

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit per block, and `column.spice`, which connects them |
| `bench/` | ngspice decks, the SPAD bench model and the trigger generators |
| `caecol/` | Python measurements that read the waveforms the decks write |
| `signoff/` | the sign-off configuration, the locked copy of the limits and the pending list |
| `tests/` | unit tests, their cases and the planted faults |
| `doc/` | design review and design failures |
