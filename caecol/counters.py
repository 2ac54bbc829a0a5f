"""Photon counter reads in a column run"""

import argparse
import sys

import numpy as np

from caecol.measure import (FIRE_WINDOW, PIXELS, MeasureError, crossings, first_after, read_wrdata)

SELECT_BITS = 4
DATA_BITS = 16
SELECT = [f"v(rd_sel{bit})" for bit in range(SELECT_BITS)]
DATA = [f"v(rd_data{bit})" for bit in range(DATA_BITS)]
CATHODES = [f"v(k{pixel})" for pixel in range(PIXELS)]
NEEDED = ["time", "v(vddh)", "v(vddl)", "v(trigger)", "v(evt)"] + CATHODES + SELECT + DATA
READ_LEAD = 0.2e-9
UNKNOWN_BAND = 0.2


def bits_at(waves, names, at, supply):
    """Value of the bits named, least significant first, at time at; None where a bit is near mid-supply."""
    value = 0
    for bit, name in enumerate(names):
        level = np.interp(at, waves["time"], waves[name]) / supply
        if abs(level - 0.5) < UNKNOWN_BAND:
            return None
        value |= int(level > 0.5) << bit
    return value


def counter_reads(waves):
    """One read at the end of every RD_SEL step: time, address and count."""
    time = waves["time"]
    supply = float(np.median(waves["v(vddl)"]))
    changes = np.sort(np.concatenate([crossings(time, waves[name], supply / 2, direction)
                                      for name in SELECT for direction in (+1, -1)]))
    reads = []
    for change in changes:
        at = change - READ_LEAD
        address = bits_at(waves, SELECT, at, supply)
        count = bits_at(waves, DATA, at, supply)
        if address is None or count is None:
            raise MeasureError(f"an unknown RD_SEL or RD_DATA bit at {at * 1e9:.2f} ns")
        if np.interp(at, time, waves["v(evt)"]) > supply / 2:
            raise MeasureError(f"a counter read at {at * 1e9:.2f} ns while EVT is high")
        reads.append((at, address, count))
    return reads


def read_windows(reads, triggers):
    """Counts of every address, one dict a window: before the first trigger, then after each trigger."""
    windows = [dict() for _ in range(triggers.size + 1)]
    for at, address, count in reads:
        window = windows[int(np.searchsorted(triggers, at))]
        if address in window:
            raise MeasureError(f"address {address} is read twice between two triggers, at {at * 1e9:.2f} ns")
        window[address] = count
    for number, window in enumerate(windows):
        if len(window) != PIXELS:
            raise MeasureError(f"read window {number} holds {len(window)} addresses, not {PIXELS}")
    return windows


def fired_pixel(waves, trigger):
    """The one pixel whose cathode falls within FIRE_WINDOW of the trigger, or None."""
    high = float(np.median(waves["v(vddh)"]))
    fired = [pixel for pixel, name in enumerate(CATHODES)
             if first_after(crossings(waves["time"], waves[name], high - 1.5, -1), trigger, trigger + FIRE_WINDOW) is not None]
    return fired[0] if len(fired) == 1 else None


def counted(before, after, pixel):
    """True when the pixel's counter advanced by exactly one and no other counter moved."""
    return pixel is not None and all(after[address] == before[address] + (address == pixel) for address in range(PIXELS))


def report(path):
    waves = read_wrdata(path, NEEDED)
    triggers = crossings(waves["time"], waves["v(trigger)"], 0.5, +1)
    if triggers.size < 2:
        raise MeasureError(f"found {triggers.size} triggers; the priming event and at least one scored event are needed")
    windows = read_windows(counter_reads(waves), triggers)
    print(f"counters: {len(windows)} read windows of {PIXELS} addresses in {path}")
    print("after reset: " + " ".join(str(windows[0][address]) for address in range(PIXELS)))

    # the first trigger primes the column and is not scored
    total = 0
    for number, trigger in enumerate(triggers):
        pixel = fired_pixel(waves, trigger)
        before, after = windows[number], windows[number + 1]
        moved = [f"{address}: {before[address]} to {after[address]}" for address in range(PIXELS) if after[address] != before[address]]
        good = counted(before, after, pixel)
        label = "priming event" if number == 0 else "event"
        print(f"{label} at {trigger * 1e9:.2f} ns: pixel {'none' if pixel is None else pixel}, "
              f"counters moved {', '.join(moved) or 'none'}, {'counted' if good else 'MISCOUNTED'}")
        total += good and number > 0
    print(f"counted_events = {total}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check the photon counters' reads in a column run.")
    parser.add_argument("path")
    args = parser.parse_args(argv)
    try:
        report(args.path)
    except MeasureError as error:
        print(f"counters: {error}", file=sys.stderr)
        print("counted_events = nan")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
