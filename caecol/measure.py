"""caecol waveform measurements"""

import argparse
import sys

import numpy as np

# 16-pixel column, for the setup, race, pulse, block and counter measurements
ADDRESS_BITS = 4
PIXELS = 16

EVENT_WINDOW = 8e-9
FIRE_WINDOW = 2e-9
BREAKDOWN = 10.0
LATCH_LEVEL = 0.1
QUENCH_TOLERANCE = 5e-3
SLOW_CAPTURE = 1.1
SCORED_TRIGGER = "v(t15)"


def register_inputs(bits):
    """Receiver output vectors of the address registers, bit 0 first."""
    return [f"v(xcolumn.bit{bit})" for bit in bits]


REGISTER_INPUTS = register_inputs(range(ADDRESS_BITS))
SPARE = ("v(spare_d)", "v(spare_clk)", "v(spare_q)")
SPARE_SUPPLY = "v(vddl_spare)"


class MeasureError(Exception):
    """A waveform that can't be measured."""


def read_wrdata(path, needed=(), scale="time"):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, by vector name."""
    try:
        with open(path) as stream:
            names = stream.readline().split()
            lines = stream.readlines()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise MeasureError(f"{path}: not a text file") from None

    # a cut inside the last number still splits into whole columns, so only the missing newline shows it
    if lines and not lines[-1].endswith("\n"):
        raise MeasureError(f"{path}: the last line is cut short")
    rows = [line.split() for line in lines if line.strip()]
    if not names or names[0] != scale:
        raise MeasureError(f"{path}: the first line must name the vectors, beginning with {scale}")
    if len(rows) < 10:
        raise MeasureError(f"{path}: only {len(rows)} rows of data")
    if bad := next((number for number, row in enumerate(rows, 2) if len(row) != len(names)), None):
        raise MeasureError(f"{path}: line {bad} has a different number of columns from the header")
    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        raise MeasureError(f"{path}: a value is not a number") from None
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: a value is not finite")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise MeasureError(f"{path}: {scale} does not increase")
    columns = {name.lower(): table[:, index] for index, name in enumerate(names)}
    if missing := [name for name in needed if name not in columns]:
        raise MeasureError(f"{path}: no vector {', '.join(missing)}")
    return columns


def crossings(time, signal, level, edge):
    """Times at which signal crosses level, rising (edge +1) or falling (edge -1), linearly interpolated."""
    above = signal > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == (edge > 0)]
    share = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + share * (time[index + 1] - time[index])


def first_after(times, start, stop=np.inf):
    inside = times[(times > start) & (times <= stop)]
    return inside[0] if inside.size else None


def last_before(times, start, stop):
    inside = times[(times > start) & (times <= stop)]
    return inside[-1] if inside.size else None


def count_vectors(waves, prefix):
    """Number of vectors prefix0, prefix1, ... in waves, which must run from 0 without a gap."""
    indices = sorted(int(name[len(prefix):-1]) for name in waves
                     if name.startswith(prefix) and name.endswith(")") and name[len(prefix):-1].isdigit())
    if not indices or indices[0] != 0:
        raise MeasureError(f"no vector {prefix}0)")
    if indices != list(range(len(indices))):
        missing = next(index for index, found in enumerate(indices) if index != found)
        raise MeasureError(f"no vector {prefix}{missing}), though {prefix}{indices[-1]}) is there")
    return len(indices)


def column_size(waves):
    """Address bits and pixels of the column, from its v(addrN) and v(kN) vectors."""
    bits = count_vectors(waves, "v(addr")
    pixels = count_vectors(waves, "v(k")
    if not 1 << (bits - 1) < pixels <= 1 << bits:
        raise MeasureError(f"{pixels} cathodes do not fit {bits} address bits")
    return bits, pixels


def receiver_outputs(bits):
    return ["v(xcolumn.event)"] + register_inputs(range(bits))


def column_events(waves, timing=False):
    """One record a scored event: trigger time, pixel, EVT rise, address read, latency and dead time.

    With timing, each record also holds the EVT high time, the release margin (EVT rise to the first receiver
    output that falls) and the ADDR valid time before and hold time after EVT falls.
    """
    time, vddh, vddl = waves["time"], waves["v(vddh)"], waves["v(vddl)"]
    address_bits, pixels = column_size(waves)
    half = float(np.median(vddl)) / 2
    high = float(np.median(vddh))
    triggers = crossings(time, waves["v(trigger)"], 0.5, +1)
    if triggers.size < 2:
        raise MeasureError(f"found {triggers.size} triggers; the priming event and at least one scored event are needed")

    # edges of the outputs and cathodes
    evt_rises = crossings(time, waves["v(evt)"], half, +1)
    evt_falls = crossings(time, waves["v(evt)"], half, -1)
    receiver_falls = [crossings(time, waves[name], half, -1) for name in receiver_outputs(address_bits)] if timing else []
    bit_edges = [edges(time, waves[f"v(addr{bit})"], half)[0] for bit in range(address_bits)]
    cathode_falls = [crossings(time, waves[f"v(k{pixel})"], high - 1.5, -1) for pixel in range(pixels)]
    cathode_returns = [crossings(time, waves[f"v(k{pixel})"], high - 0.3, +1) for pixel in range(pixels)]

    events = []
    ends = list(triggers[1:]) + [time[-1]]
    for start, end in zip(triggers, ends):
        record = {"trigger": start, "pixel": None, "evt": None, "address": None, "latency": None, "dead_time": None,
                  "address_after_evt": None, "evt_fall": None, "evt_high": None, "release_margin": None,
                  "address_valid": None, "address_hold": None}
        fired = [pixel for pixel in range(pixels) if first_after(cathode_falls[pixel], start, start + FIRE_WINDOW) is not None]
        if len(fired) == 1:
            record["pixel"] = fired[0]
            recharged = first_after(cathode_returns[fired[0]], start)
            record["dead_time"] = None if recharged is None else recharged - start
        record["evt"] = first_after(evt_rises, start, start + EVENT_WINDOW)

        # address held just before the next trigger
        sample = np.searchsorted(time, end - 0.5e-9)
        bits = [waves[f"v(addr{bit})"][min(sample, time.size - 1)] > half for bit in range(address_bits)]
        record["address"] = sum(1 << bit for bit, value in enumerate(bits) if value)

        # last address bit that changed after the trigger
        changes = [change for times in bit_edges if (change := last_before(times, start, end)) is not None]
        if changes:
            record["latency"] = max(changes) - start
            if record["evt"] is not None:
                record["address_after_evt"] = max(changes) - record["evt"]
        if timing and record["evt"] is not None:
            add_timing(record, evt_falls, receiver_falls, bit_edges, changes, end)
        events.append(record)
    return events[1:]


def add_timing(record, evt_falls, receiver_falls, bit_edges, changes, end):
    """EVT high time, release margin and ADDR valid and hold times of one event whose EVT rose."""
    rise = record["evt"]

    # first receiver output to fall on release
    released = [fall for falls in receiver_falls if (fall := first_after(falls, record["trigger"], end)) is not None]
    if released:
        record["release_margin"] = min(released) - rise

    # EVT high, and ADDR around its fall
    fall = first_after(evt_falls, rise, end)
    if fall is None:
        return
    record["evt_fall"] = fall
    record["evt_high"] = fall - rise
    record["address_valid"] = fall - (max(changes) if changes else rise)
    later = [change for times in bit_edges if (change := first_after(times, fall)) is not None]
    if later:
        record["address_hold"] = min(later) - fall


def correct(event):
    return event["pixel"] is not None and event["evt"] is not None and event["address"] == event["pixel"]


def worst(values):
    """The largest value, or None where any is missing."""
    return None if not values or any(value is None for value in values) else max(values)


def least(values):
    """The smallest value, or None where any is missing."""
    return None if not values or any(value is None for value in values) else min(values)


def show(name, value, scale=1.0):
    print(f"{name} = {'nan' if value is None else f'{value * scale:.6g}'}")


def lowest_excess(waves, event):
    """Lowest excess bias of the fired pixel within the fire window after its trigger."""
    time = waves["time"]
    inside = (time >= event["trigger"]) & (time <= event["trigger"] + FIRE_WINDOW)
    excess = waves[f"v(k{event['pixel']})"][inside] - waves["v(anode)"][inside] - BREAKDOWN
    return float(excess.min())


def check_quench(waves, events):
    """Fail unless every fired pixel's avalanche ended at the latching level."""
    for event in events:
        if event["pixel"] is None:
            continue
        lowest = lowest_excess(waves, event)
        print(f"event at {event['trigger'] * 1e9:.2f} ns: pixel {event['pixel']} quenched at {lowest * 1e3:.1f} mV "
              f"of excess bias")
        if abs(lowest - LATCH_LEVEL) > QUENCH_TOLERANCE:
            raise MeasureError(f"pixel {event['pixel']} quenched at {lowest * 1e3:.1f} mV of excess bias, more than "
                               f"{QUENCH_TOLERANCE * 1e3:.0f} mV off the {LATCH_LEVEL * 1e3:.0f} mV latching level")


def report_events(path, figure, timing=False, quench=False):
    waves = read_wrdata(path, ["time", "v(vddh)", "v(vddl)", "v(trigger)", "v(evt)"] + (["v(anode)"] if quench else []))
    try:
        address_bits, pixels = column_size(waves)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None
    if timing and (missing := [name for name in receiver_outputs(address_bits) if name not in waves]):
        raise MeasureError(f"{path}: no vector {', '.join(missing)}")
    print(f"{path}: {pixels} pixels, {address_bits} address bits")
    events = column_events(waves, timing)
    print(f"measured {len(events)} scored events in {path}")
    if quench:
        check_quench(waves, events)
    for event in events:
        label = "none" if event["pixel"] is None else event["pixel"]
        print(f"event at {event['trigger'] * 1e9:.2f} ns: pixel {label}, address read {event['address']}, "
              f"{'correct' if correct(event) else 'WRONG'}")
        if event["pixel"] is not None:
            show(f"latency_pixel{event['pixel']}_ns", event["latency"], 1e9)
            show(f"addr_after_evt_pixel{event['pixel']}_ns", event["address_after_evt"], 1e9)
        if timing:
            print("  " + ", ".join(f"{label} {'none' if event[key] is None else f'{event[key] * 1e9:.3f} ns'}"
                                   for key, label in TIMING_LABELS))
    show(figure, sum(map(correct, events)))
    show("latency_ns", worst([event["latency"] for event in events]), 1e9)
    show("dead_time_ns", worst([event["dead_time"] for event in events]), 1e9)
    if timing:
        show("release_margin_ns", least([event["release_margin"] for event in events]), 1e9)
        show("evt_high_ns", least([event["evt_high"] for event in events]), 1e9)
        show("addr_valid_ns", least([event["address_valid"] for event in events]), 1e9)

        # the last event has no later ADDR change, so its hold is unbounded
        holds = [event["address_hold"] for event in events if event["address_hold"] is not None]
        show("addr_hold_ns", min(holds) if holds else None, 1e9)


TIMING_LABELS = [("release_margin", "release margin"), ("evt_high", "EVT high"), ("address_valid", "ADDR valid"),
                 ("address_hold", "ADDR hold")]


def edges(time, signal, level):
    """Crossings of level in time order, and their directions (+1 rising, -1 falling)."""
    rising = crossings(time, signal, level, +1)
    falling = crossings(time, signal, level, -1)
    times = np.concatenate([rising, falling])
    directions = np.concatenate([np.ones(rising.size), -np.ones(falling.size)])
    order = np.argsort(times, kind="stable")
    return times[order], directions[order]


def last_edge(changes, start, stop):
    """Time and direction of the last crossing in (start, stop], or None."""
    times, directions = changes
    inside = np.nonzero((times > start) & (times <= stop))[0]
    return (times[inside[-1]], directions[inside[-1]]) if inside.size else None


def search_tests(time, data, clock, output, level):
    """One record a clock that has a D change since the clock before and a Q that must follow it."""
    clocks = crossings(time, clock, level, +1)
    data_edges = edges(time, data, level)
    output_edges = {direction: crossings(time, output, level, direction) for direction in (+1, -1)}
    tests = []
    for index, rise in enumerate(clocks):
        change = last_edge(data_edges, clocks[index - 1] if index else -np.inf, rise)
        if change is None:
            continue

        # skip a clock whose Q already holds the new D, as after a missed capture
        target = change[1] > 0
        if (np.interp(rise, time, output) > level) == target:
            continue
        stop = clocks[index + 1] if index + 1 < clocks.size else np.inf
        follow = first_after(output_edges[change[1]], rise, stop)
        tests.append({"clock": rise, "separation": rise - change[0], "direction": int(change[1]),
                      "clock_to_q": None if follow is None else follow - rise})
    return tests


def setup_time(tests):
    """Shortest separation with clock-to-Q within SLOW_CAPTURE of its long-setup value, worse D direction."""
    found = []
    for direction in (+1, -1):
        own = sorted((test for test in tests if test["direction"] == direction), key=lambda test: -test["separation"])
        if not own:
            continue
        reference = own[0]["clock_to_q"]
        if reference is None:
            print(f"setup search: Q missed D {'rising' if direction > 0 else 'falling'} at the longest separation")
            return None
        shortest = None
        for test in own:
            if test["clock_to_q"] is None or test["clock_to_q"] > SLOW_CAPTURE * reference:
                break
            shortest = test["separation"]
        else:
            print(f"setup search: no slow capture down to {shortest * 1e12:.1f} ps with D "
                  f"{'rising' if direction > 0 else 'falling'}, taken as its setup time")

        # reject a search already slow at its first swept separation, which bounds nothing
        if len(own) > 1 and shortest == own[0]["separation"]:
            print(f"setup search: Q was slow at the longest swept separation with D "
                  f"{'rising' if direction > 0 else 'falling'}, so the search starts too late")
            return None
        found.append(shortest)
    return max(found) if found else None


def register_separations(waves, level):
    """D-to-CLK separation of each column register, one list a scored event; None where an edge is missing."""
    time = waves["time"]
    clocks = crossings(time, waves["v(evt)"], level, +1)
    inputs = [edges(time, waves[name], level) for name in REGISTER_INPUTS]
    events = []
    for start in crossings(time, waves[SCORED_TRIGGER], 0.5, +1):
        clock = first_after(clocks, start, start + EVENT_WINDOW)
        separations = []
        for data_edges in inputs:
            # every bit of the scored pixel is set, so the last D change must be a rise
            change = None if clock is None else last_edge(data_edges, start, clock)
            separations.append(clock - change[0] if change is not None and change[1] > 0 else None)
        events.append({"trigger": start, "clock": clock, "separations": separations})
    return events


def report_setup(path, search_path=None):
    """Setup margin of the column registers, with the spare register's search in the same file or its own."""
    column_vectors = ["time", "v(vddl)", SCORED_TRIGGER, "v(evt)"] + REGISTER_INPUTS
    waves = read_wrdata(path, column_vectors + ([] if search_path else list(SPARE)))
    level = float(np.median(waves["v(vddl)"])) / 2

    # spare register search
    search, search_level = waves, level
    if search_path:
        search = read_wrdata(search_path, ["time", SPARE_SUPPLY] + list(SPARE))
        search_level = float(np.median(search[SPARE_SUPPLY])) / 2
    tests = search_tests(search["time"], *(search[name] for name in SPARE), search_level)
    print(f"setup search: {len(tests)} clocks with a capture to judge in {search_path or path}")
    setup = setup_time(tests)
    show("setup_time_ps", setup, 1e12)

    # column registers at each scored event
    events = register_separations(waves, level)
    print(f"setup margin: {len(events)} scored events")
    if not events:
        print("setup margin: no scored trigger on pixel 15")
    margins = []
    for number, event in enumerate(events, 1):
        listed = ", ".join("missing" if value is None else f"{value * 1e12:.1f}" for value in event["separations"])
        print(f"event {number} at {event['trigger'] * 1e9:.2f} ns: D to CLK of registers 0 to 3 {listed} ps")
        smallest = None if None in event["separations"] else min(event["separations"])
        show(f"d_to_clk_event{number}_ps", smallest, 1e12)
        margins.append(None if smallest is None or setup is None else smallest - setup)
    show("margin_ps", None if not margins or None in margins else min(margins), 1e12)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure a caecol column waveform.")
    parser.add_argument("what", choices=["events", "setup"])
    parser.add_argument("path")
    parser.add_argument("--figure", default="correct_addresses", help="name of the correct-event count (events)")
    parser.add_argument("--search", help="spare register search waveform, when it is not in path (setup)")
    parser.add_argument("--timing", action="store_true",
                        help="also print EVT high, release margin and ADDR valid and hold times (events)")
    parser.add_argument("--quench", action="store_true",
                        help="fail unless every avalanche ends at the latching level (events)")
    args = parser.parse_args(argv)
    try:
        if args.what == "setup":
            report_setup(args.path, args.search)
        else:
            report_events(args.path, args.figure, args.timing, args.quench)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
