"""EVT pulse counting and trigger matching"""

from dataclasses import dataclass

import numpy as np

from caecol.measure import ADDRESS_BITS, EVENT_WINDOW, MeasureError, crossings, read_wrdata

OUTCOMES = ("correct", "wrong_address", "lost")
RESOLUTION = 1e-12


@dataclass
class Pulse:
    """One EVT pulse: rise and fall in s, and the address that ADDR holds at the fall (None if a bit is moving)."""

    rise: float
    fall: float
    address: int | None


def address_at(time, bits, moment, vddl):
    """ADDR at a moment, or None while a bit sits between a quarter and three quarters of VDDL."""
    levels = [float(np.interp(moment, time, bit)) for bit in bits]
    if any(0.25 * vddl < level < 0.75 * vddl for level in levels):
        return None
    return sum(1 << bit for bit, level in enumerate(levels) if level > vddl / 2)


def pulse_vectors(bits=ADDRESS_BITS):
    return ["time", "v(vddl)", "v(evt)"] + [f"v(addr{bit})" for bit in range(bits)]


def evt_pulses(waves, start=-np.inf, stop=np.inf, bits=ADDRESS_BITS):
    """EVT pulses whose falling edge lies in (start, stop], as a counter counts them."""
    time = waves["time"]
    vddl = float(np.median(waves["v(vddl)"]))
    half = vddl / 2
    evt = waves["v(evt)"]
    if evt[0] > half or evt[-1] > half:
        raise MeasureError("EVT is high at the start or the end of the run, so a pulse is cut")

    rises = crossings(time, evt, half, +1)
    falls = crossings(time, evt, half, -1)
    if rises.size != falls.size or np.any(rises >= falls):
        raise MeasureError("EVT rises and falls do not alternate")
    levels = [waves[f"v(addr{bit})"] for bit in range(bits)]
    return [Pulse(float(rise), float(fall), address_at(time, levels, fall, vddl))
            for rise, fall in zip(rises, falls) if start < fall <= stop]


def read_pulses(path, start=-np.inf, stop=np.inf, bits=ADDRESS_BITS):
    return evt_pulses(read_wrdata(path, pulse_vectors(bits)), start, stop, bits)


def match(triggers, pulses, delay, window=EVENT_WINDOW):
    """Pair triggers with pulses one to one, and give each trigger its outcome.

    Triggers are (time, pixel). In rise order, each pulse takes the unpaired trigger from 0 to window before
    its rise whose delay to the rise is nearest the single-event delay, to 1 ps, the earlier one on a tie. A paired
    trigger is correct when the pulse's address is its pixel and wrong_address otherwise. An unpaired
    trigger is lost. Returns the outcomes in trigger order and the number of pulses left unpaired.
    """
    order = sorted(range(len(triggers)), key=lambda index: triggers[index][0])
    times = np.array([triggers[index][0] for index in order], dtype=float)
    paired = [None] * len(triggers)
    taken = np.zeros(len(order), dtype=bool)
    unpaired = 0
    for pulse_index, pulse in sorted(enumerate(pulses), key=lambda item: item[1].rise):
        candidates = np.nonzero(~taken & (times < pulse.rise) & (times >= pulse.rise - window))[0]
        if not candidates.size:
            unpaired += 1
            continue
        # compare in whole picoseconds, so that equal distances tie exactly
        distance = np.round(np.abs(pulse.rise - times[candidates] - delay) / RESOLUTION)
        best = candidates[np.argmin(distance)]
        taken[best] = True
        paired[order[best]] = pulse_index

    outcomes = []
    for (time, pixel), pulse_index in zip(triggers, paired):
        if pulse_index is None:
            outcomes.append("lost")
        elif pulses[pulse_index].address == pixel:
            outcomes.append("correct")
        else:
            outcomes.append("wrong_address")
    return outcomes, unpaired


def tally(outcomes):
    return {outcome: outcomes.count(outcome) for outcome in OUTCOMES}
