"""112-pixel column power from its idle power and event energy"""

import argparse
import sys

import numpy as np

from caecol.measure import MeasureError, crossings, read_wrdata
from caecol.power import SUPPLIES, TRIGGER_LEVEL, average

PIXELS = 112
RATE = 1e6
PRIME = 20e-9
PRIME_PIXEL = 111
IDLE = (300e-9, 500e-9)
FIRST = 510e-9
SLOT = 250e-9
LEAD = 10e-9
TAIL = 50e-9
SETTLED = 0.05
TRIGGER_TOLERANCE = 1e-9
EVENT_PIXELS = (0, 42, 111)
EVENTS = tuple((FIRST + index * SLOT, pixel) for index, pixel in enumerate(EVENT_PIXELS))
STOP = EVENTS[-1][0] - LEAD + SLOT


def lines_held(pixel):
    """Bus lines that a pixel pulls low: NOUT and one a set address bit."""
    return 1 + bin(pixel).count("1")


MEAN_LINES = float(np.mean([lines_held(pixel) for pixel in range(PIXELS)]))


def supply_power(waves):
    """Power delivered by both supply sources, in W, at each time point."""
    # ngspice counts a source's current into its positive node, so a delivering source reads negative
    return sum(-waves[voltage] * waves[current] for voltage, current in SUPPLIES.values())


def check_triggers(waves):
    """The run's trigger pulses must be the priming event and the planned events, in that order."""
    found = crossings(waves["time"], waves["v(trigger)"], TRIGGER_LEVEL, +1)
    planned = np.array([PRIME] + [time for time, _ in EVENTS])
    if found.size != planned.size or np.any(np.abs(found - planned) > TRIGGER_TOLERANCE):
        raise MeasureError(f"found trigger pulses at {', '.join(f'{time * 1e9:.1f}' for time in found)} ns, "
                           f"not at the planned {', '.join(f'{time * 1e9:.1f}' for time in planned)} ns")


def event_energies(waves, idle):
    """Energy of each planned event over its slot above the idle power, in J, checked settled at the slot's end."""
    time = waves["time"]
    total = supply_power(waves)
    energies = []
    for at, pixel in EVENTS:
        start, stop = at - LEAD, at - LEAD + SLOT
        residual = average(time, total, stop - TAIL, stop) - idle
        if abs(residual) > SETTLED * idle:
            raise MeasureError(f"pixel {pixel}: the power is {residual * 1e6:.3g} uW off the idle power at the end "
                               f"of its slot, so the event has not settled")
        energies.append((average(time, total, start, stop) - idle) * SLOT)
    return energies


def report(path):
    needed = ["time", "v(trigger)"] + [name for pair in SUPPLIES.values() for name in pair]
    waves = read_wrdata(path, needed)
    time = waves["time"]
    print(f"read {time.size} points from {path}")
    if time[-1] < STOP - TRIGGER_TOLERANCE:
        raise MeasureError(f"the run ends at {time[-1] * 1e9:.1f} ns, before the last slot ends at "
                           f"{STOP * 1e9:.1f} ns")
    check_triggers(waves)

    # idle power once the priming event has settled
    idle = {name: average(time, -waves[voltage] * waves[current], *IDLE)
            for name, (voltage, current) in SUPPLIES.items()}
    idle_total = sum(idle.values())
    print(f"idle window {IDLE[0] * 1e9:g} to {IDLE[1] * 1e9:g} ns, after the priming event in pixel {PRIME_PIXEL}")

    # energy of each event, then a straight line over the lines held
    energies = event_energies(waves, idle_total)
    held = [lines_held(pixel) for _, pixel in EVENTS]
    for (_, pixel), lines, energy in zip(EVENTS, held, energies):
        print(f"pixel {pixel}, {lines} lines held: {energy * 1e12:.4g} pJ")
    slope, offset = np.polyfit(held, energies, 1)
    event = offset + slope * MEAN_LINES
    if not event > 0:
        raise MeasureError(f"the event energy at {MEAN_LINES:.3f} lines comes out at {event * 1e12:.3g} pJ")
    print(f"fit: {offset * 1e12:.4g} pJ and {slope * 1e12:.4g} pJ a line held, weighed at {MEAN_LINES:.4f} lines, "
          f"the mean of a uniformly hit {PIXELS}-pixel column")

    print(f"idle_power_vddh_uw = {idle['vddh'] * 1e6:.6g}")
    print(f"idle_power_vddl_uw = {idle['vddl'] * 1e6:.6g}")
    print(f"idle_power_uw = {idle_total * 1e6:.6g}")
    print(f"event_energy_pj = {event * 1e12:.6g}")
    print(f"power_uw = {(idle_total + event * RATE) * 1e6:.6g}")
    print(f"power at {RATE / 1e6:g} Mcount/s is the idle power plus the event energy times the rate")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Idle power, event energy and power at 1 Mcount/s of a "
                                                 "112-pixel column power run.")
    parser.add_argument("path")
    args = parser.parse_args(argv)
    try:
        report(args.path)
    except MeasureError as error:
        print(f"power112: {error}", file=sys.stderr)
        print("power_uw = nan")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
