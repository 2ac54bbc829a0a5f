"""Release race measurement"""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

from caecol.measure import ADDRESS_BITS, MeasureError, crossings, read_wrdata

FIRST_ADDRESS = 5
SECOND_ADDRESS = 10
PLAN = "race_plan.txt"
SETTLE = 1e-9
OFFSET_TOLERANCE = 10e-12
STOP_TOLERANCE = 1e-12
VECTORS = ["time", "v(vddl)", "v(trigger)", "v(evt)", "v(xcolumn.event)"] + [f"v(addr{bit})" for bit in range(ADDRESS_BITS)]

_PLAN_LINE = re.compile(r"point\s+(\d+)\s+offset\s+(\S+)\s+stop\s+(\S+)")


def read_plan(folder):
    """The plan's first line, and the points that the deck ran as (index, offset, stop) in seconds."""
    path = Path(folder) / PLAN
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    if not lines or not lines[0].startswith("release race "):
        raise MeasureError(f"{path}: the first line must name the release race grid")
    points = []
    for number, line in enumerate(lines[1:], 2):
        match = _PLAN_LINE.fullmatch(line.strip())
        try:
            points.append((int(match[1]), float(match[2]), float(match[3])))
        except (TypeError, ValueError):
            raise MeasureError(f"{path}: line {number} is not a point: {line[:80]}") from None
    if not points:
        raise MeasureError(f"{path}: no points planned")
    return lines[0], points


def address_at(waves, moment, vddl):
    """The ADDR value at a moment, or None while a bit sits between a quarter and three quarters of VDDL."""
    levels = [float(np.interp(moment, waves["time"], waves[f"v(addr{bit})"])) for bit in range(ADDRESS_BITS)]
    if any(0.25 * vddl < level < 0.75 * vddl for level in levels):
        return None
    return sum(1 << bit for bit, level in enumerate(levels) if level > vddl / 2)


def measure_point(waves):
    """EVT pulses, low times and latched addresses of one point, counted from the first trigger on."""
    time = waves["time"]
    vddl = float(np.median(waves["v(vddl)"]))
    half = vddl / 2
    triggers = crossings(time, waves["v(trigger)"], 0.5, +1)
    if triggers.size != 3:
        raise MeasureError(f"found {triggers.size} triggers where a priming event comes first and pixel 5 and "
                           f"pixel 10 fire once each")

    # skip the priming event, which sets every register before pixel 5
    triggers = triggers[1:]
    rises = crossings(time, waves["v(evt)"], half, +1)
    rises = rises[rises > triggers[0]]
    falls = crossings(time, waves["v(evt)"], half, -1)
    if rises.size == 0:
        raise MeasureError("EVT never rises")
    if time[-1] - rises[-1] < SETTLE:
        raise MeasureError(f"the run ends {(time[-1] - rises[-1]) * 1e9:.3g} ns after the last EVT rise, "
                           f"before ADDR can settle")

    changes = np.sort(np.concatenate([crossings(time, waves[f"v(addr{bit})"], half, direction)
                                      for bit in range(ADDRESS_BITS) for direction in (+1, -1)]))

    # time each complete pulse high, and ADDR valid from its last change in the pulse to the fall
    highs = []
    valids = []
    for rise in rises:
        following = falls[falls > rise]
        if not following.size:
            continue
        highs.append(following[0] - rise)
        inside = changes[(changes > rise) & (changes <= following[0])]
        valids.append(following[0] - (inside[-1] if inside.size else rise))

    # time each low from its fall to the next rise, and each period from its fall to the next fall
    lows = []
    periods = []
    holds = []
    for fall in falls[falls > rises[0]]:
        later = rises[rises > fall]
        if not later.size:
            continue
        lows.append(later[0] - fall)
        following = falls[falls > later[0]]
        if not following.size:
            raise MeasureError(f"the run ends with EVT high {(time[-1] - later[0]) * 1e9:.3g} ns after the rise that "
                               f"followed a low, before the release that ends that pulse")
        periods.append(following[0] - fall)

        # ADDR holds from the fall until the next register update
        moved = changes[changes > fall]
        if moved.size:
            holds.append(moved[0] - fall)

    # read what each rise latched, just before the next rise or at the end
    ends = list(rises[1:]) + [time[-1]]
    addresses = [address_at(waves, end, vddl) for end in ends]
    return {
        "offset": triggers[1] - triggers[0],
        "pulses": rises.size,
        "highs": highs,
        "valids": valids,
        "lows": lows,
        "periods": periods,
        "holds": holds,
        "addresses": addresses,
        "wrong": any(address not in (FIRST_ADDRESS, SECOND_ADDRESS) for address in addresses),
    }


def measure_folder(folder):
    """Per-point results in plan order. Raises MeasureError on the first point that can't be measured."""
    grid, plan = read_plan(folder)
    print(f"measuring {len(plan)} points of the {grid} in {folder}", flush=True)
    results = []
    for index, offset, stop in plan:
        path = Path(folder) / f"race_{index}.dat"
        try:
            waves = read_wrdata(path, VECTORS)
            if waves["time"][-1] < stop - STOP_TOLERANCE:
                raise MeasureError(f"ends at {waves['time'][-1] * 1e9:.4g} ns, before the planned "
                                   f"{stop * 1e9:.4g} ns")
            result = measure_point(waves)
            if abs(result["offset"] - offset) > OFFSET_TOLERANCE:
                raise MeasureError(f"pixel 10 fires {result['offset'] * 1e9:.4g} ns after pixel 5, where the plan "
                                   f"has {offset * 1e9:.4g} ns")
        except MeasureError as error:
            raise MeasureError(f"point {index}: {error}") from None
        result["index"] = index
        results.append(result)
        minima = {key: f"{min(result[key]) * 1e9:.3f} ns" if result[key] else "none"
                    for key in ("highs", "lows", "periods", "valids", "holds")}
        latched = " ".join("X" if address is None else str(address) for address in result["addresses"])
        print(f"point {index}, offset {result['offset'] * 1e9:.3f} ns: {result['pulses']} EVT pulses, "
              f"shortest high {minima['highs']}, low {minima['lows']}, period {minima['periods']}, "
              f"ADDR valid {minima['valids']}, hold {minima['holds']}, "
              f"latched {latched}, {'WRONG' if result['wrong'] else 'correct'}", flush=True)
    return results


def shortest(results, key):
    values = [value for result in results for value in result[key]]
    return min(values) * 1e9 if values else math.nan


def figures(results):
    """The figures of the grid; the times are nan where no point has a pulse of that kind."""
    return {
        "points": len(results),
        "one_pulse_points": sum(result["pulses"] == 1 for result in results),
        "two_pulse_points": sum(result["pulses"] == 2 for result in results),
        "wrong_addresses": sum(result["wrong"] for result in results),
        "min_clk_high_ns": shortest(results, "highs"),
        "min_clk_low_ns": shortest(results, "lows"),
        "min_period_ns": shortest(results, "periods"),
        "addr_valid_ns": shortest(results, "valids"),
        "addr_hold_ns": shortest(results, "holds"),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure the release race grid in a run folder.")
    parser.add_argument("folder")
    args = parser.parse_args(argv)
    try:
        found = figures(measure_folder(args.folder))
    except MeasureError as error:
        print(f"race: {error}", file=sys.stderr)
        found = dict.fromkeys(["points", "one_pulse_points", "two_pulse_points", "wrong_addresses", "min_clk_high_ns",
                               "min_clk_low_ns", "min_period_ns", "addr_valid_ns", "addr_hold_ns"], math.nan)
    for name, value in found.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0 if all(not (isinstance(value, float) and math.isnan(value)) for value in found.values()) else 1


if __name__ == "__main__":
    sys.exit(main())
