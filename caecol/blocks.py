"""Model parameters from single column events"""

import numpy as np

from caecol.measure import (ADDRESS_BITS, EVENT_WINDOW, MeasureError, crossings, first_after, last_before,
                            read_wrdata)

SCORED_PIXELS = (0, 15, 5, 10)
RECOVERED = 0.3
SLEW_SPAN = 100e-12
TIMES = ("take", "window", "hold", "release", "evt_fall", "latency", "dead_time")


def event_vectors(pixels=SCORED_PIXELS, bits=ADDRESS_BITS):
    return (["time", "v(vddh)", "v(vddl)", "v(trigger)", "v(xcolumn.nout)", "v(xcolumn.event)", "v(evt)"]
            + [f"v(addr{bit})" for bit in range(bits)] + [f"v(k{pixel})" for pixel in sorted(set(pixels))])


def required(value, what, start):
    if value is None:
        raise MeasureError(f"event at {start * 1e9:.2f} ns: no {what}")
    return value


def single_events(waves, pixels=SCORED_PIXELS, bits=ADDRESS_BITS):
    """Timing of each scored single event, in s, after an unscored priming event."""
    time = waves["time"]
    half = float(np.median(waves["v(vddl)"])) / 2
    high = float(np.median(waves["v(vddh)"]))
    triggers = crossings(time, waves["v(trigger)"], 0.5, +1)
    if triggers.size != len(pixels) + 1:
        raise MeasureError(f"found {triggers.size} triggers where a priming event and {len(pixels)} scored "
                           f"events were planned")

    # receiver, bus, EVT and ADDR edges
    event_rises = crossings(time, waves["v(xcolumn.event)"], half, +1)
    event_falls = crossings(time, waves["v(xcolumn.event)"], half, -1)
    bus_rises = crossings(time, waves["v(xcolumn.nout)"], half, +1)
    evt_rises = crossings(time, waves["v(evt)"], half, +1)
    evt_falls = crossings(time, waves["v(evt)"], half, -1)
    bit_changes = np.sort(np.concatenate([crossings(time, waves[f"v(addr{bit})"], half, edge)
                                          for bit in range(bits) for edge in (+1, -1)]))

    records = []
    ends = list(triggers[2:]) + [time[-1]]
    for start, end, pixel in zip(triggers[1:], ends, pixels):
        cathode = waves[f"v(k{pixel})"]
        taken = required(first_after(event_rises, start, start + EVENT_WINDOW), "receiver output rise", start)
        clocked = required(first_after(evt_rises, start, start + EVENT_WINDOW), "EVT rise", start)
        let_go = required(first_after(bus_rises, start, end), "bus release", start)
        freed = required(first_after(event_falls, start, end), "receiver output fall", start)
        ended = required(first_after(evt_falls, clocked, end), "EVT fall", start)
        changed = required(last_before(bit_changes, start, end), "ADDR change", start)
        # a pixel fires once after the priming event, so its recovery may come after the next trigger
        recharged = required(first_after(crossings(time, cathode, high - RECOVERED, +1), start),
                             "cathode recovery", start)

        # trip level and recharge slew at the bus release
        trip = float(np.interp(let_go, time, cathode))
        rise = np.interp([let_go - SLEW_SPAN, let_go + SLEW_SPAN], time, cathode)
        records.append({"pixel": pixel, "take": taken - start, "window": clocked - taken, "hold": let_go - start,
                        "release": freed - let_go, "evt_fall": ended - freed, "latency": changed - start,
                        "dead_time": recharged - start, "trip": trip,
                        "slew": float(rise[1] - rise[0]) / (2 * SLEW_SPAN)})
    return records


def summary(records):
    """Means over the positions, the worst latency and dead time, and the latency spread."""
    if not records:
        raise MeasureError("no scored events")
    values = {name: float(np.mean([record[name] for record in records])) for name in TIMES + ("trip", "slew")}
    latencies = [record["latency"] for record in records]
    values["latency"] = max(latencies)
    values["latency_spread"] = max(latencies) - min(latencies)
    values["dead_time"] = max(record["dead_time"] for record in records)
    if values["slew"] <= 0:
        raise MeasureError("the cathode does not rise through the trip")
    return values


def read_single_events(path, pixels=SCORED_PIXELS, bits=ADDRESS_BITS):
    return summary(single_events(read_wrdata(path, event_vectors(pixels, bits)), pixels, bits))


def noise_rms(path, low):
    """RMS noise in V of an onoise_spectrum density, integrated from low to the top of its sweep."""
    waves = read_wrdata(path, ["frequency", "onoise_spectrum"], scale="frequency")
    frequency, density = waves["frequency"], waves["onoise_spectrum"]
    if not frequency[0] <= low < frequency[-1]:
        raise MeasureError(f"{path}: {low:.3g} Hz is outside the sweep")
    if np.any(density < 0):
        raise MeasureError(f"{path}: a negative noise density")
    keep = frequency > low
    band = np.concatenate([[low], frequency[keep]])
    power = np.concatenate([[np.interp(low, frequency, density ** 2)], density[keep] ** 2])
    return float(np.sqrt(np.trapezoid(power, band)))
