"""caecol count-loss model"""

import json
import math
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from caecol.pulses import Pulse

PIXELS = 16
NS = 1e-9

# SPAD bench model: excess bias, the latch level below which a trigger is ignored, and the series resistance
EXCESS_BIAS = 3.0
RECOVERED_SHARE = 0.9
LATCH_LEVEL = 0.1
SERIES = 1e3

# The bench holds the quench latch while a pixel's trigger is high, and a photon inside that pulse only stretches
# it, so it can't start an avalanche (250 ps between the pulse's half-level crossings).
TRIGGER_ON = 250e-12


def address_bits(pixels):
    """Width of the address of a column of this many pixels."""
    if pixels < 2:
        raise ValueError(f"a column needs at least two pixels, not {pixels}")
    return (pixels - 1).bit_length()


@dataclass(frozen=True)
class Parameters:
    """Column timing from the block runs of one corner, in ns (jitter in ps)."""

    dead_time_ns: float
    hold_ns: float
    release_ns: float
    window_ns: float
    gap_ns: float
    take_ns: float
    evt_fall_ns: float
    latency_ns: float
    latency_spread_ns: float
    jitter_estimate_ps: float
    slew_v_per_ns: float
    cathode_ff: float

    @classmethod
    def load(cls, path):
        values = json.loads(Path(path).read_text())["parameters"]
        missing = [name for name in cls.__dataclass_fields__ if name not in values]
        if missing:
            raise ValueError(f"{path}: no {', '.join(missing)}")
        parameters = cls(**{name: float(values[name]) for name in cls.__dataclass_fields__})
        parameters.check()
        return parameters

    def check(self):
        bad = [name for name, value in asdict(self).items() if not math.isfinite(value) or value < 0]
        if bad:
            raise ValueError(f"parameters not finite and positive: {', '.join(bad)}")
        if self.slew_v_per_ns == 0 or self.cathode_ff == 0 or self.dead_time_ns == 0:
            raise ValueError("the slew, the cathode capacitance and the dead time must be above zero")
        if self.hold_ns <= self.take_ns + self.window_ns:
            raise ValueError("the bus hold must outlast the take and the latch window")

    @property
    def evt_delay(self):
        """Trigger to EVT rise of a single event, in s."""
        return (self.take_ns + self.window_ns) * NS

    @property
    def timing_sigma(self):
        """Timing spread in s: the position spread, taken as uniform over its range, and the noise jitter."""
        return math.hypot(self.latency_spread_ns / math.sqrt(12), self.jitter_estimate_ps * 1e-3) * NS


@dataclass
class _Event:
    start: float
    address: int
    free: float


class Cathode:
    """Excess bias of one pixel's cathode, set by the moment it lets go of the bus (its release)."""

    def __init__(self, parameters):
        self.hold = parameters.hold_ns * NS
        self.slew = parameters.slew_v_per_ns / NS
        self.at_release = LATCH_LEVEL + self.slew * self.hold
        recovered = RECOVERED_SHARE * EXCESS_BIAS
        remaining = (parameters.dead_time_ns - parameters.hold_ns) * NS
        self.late_slew = (recovered - self.at_release) / remaining if recovered > self.at_release and remaining > 0 \
            else self.slew
        self.discharge = SERIES * parameters.cathode_ff * 1e-15
        self.release = -math.inf
        self.trigger_end = -math.inf

    def excess(self, time):
        """Excess bias in V: a linear recharge to the release, then the slower rest to 90% at the dead time."""
        if time < self.release:
            return max(LATCH_LEVEL, self.at_release - self.slew * (self.release - time))
        return min(EXCESS_BIAS, self.at_release + self.late_slew * (time - self.release))

    def trigger(self, time):
        """Release time and lead after a trigger, or None where the trigger leaves the bus as it was.

        The avalanche discharges the cathode exponentially through the series resistance, so a pixel that is
        triggered part way up its recharge crosses the inverter trip and the latch level earlier than from the
        full excess bias. Its take and its release come early by that head start.
        """
        inside = time < self.trigger_end
        self.trigger_end = time + TRIGGER_ON
        excess = self.excess(time)
        if inside or excess <= LATCH_LEVEL:
            return None
        lead = self.discharge * math.log(EXCESS_BIAS / excess)
        return time + self.hold - lead, lead


def run(photons, parameters, seed=1, pixels=PIXELS):
    """EVT pulses, in time order, for photons given as (time in s, pixel) on a column of this many pixels."""
    rng = np.random.default_rng(seed)
    release = parameters.release_ns * NS
    window = parameters.window_ns * NS
    gap = parameters.gap_ns * NS
    take_delay = parameters.take_ns * NS
    sigma = parameters.timing_sigma

    address_bits(pixels)
    cathodes = [Cathode(parameters) for _ in range(pixels)]
    pulses = []
    event = None

    def close(event):
        pulses.append(Pulse(event.start + window, event.free + parameters.evt_fall_ns * NS, event.address))

    for time, pixel in sorted(photons):
        if not 0 <= pixel < pixels:
            raise ValueError(f"photon in pixel {pixel}, outside a column of {pixels} pixels")
        cathode = cathodes[pixel]
        holding = time < cathode.release
        avalanche = cathode.trigger(time)
        if avalanche is None:
            continue
        let_go, lead = avalanche
        cathode.release = let_go
        free = let_go + release

        # keep the bus busy while a pixel that holds it is triggered again
        if holding:
            event.free = max(event.free, free)
            continue

        # take the bus after the front end and the timing spread
        take = time - lead + take_delay + (rng.normal(0.0, sigma) if sigma > 0 else 0.0)
        if event is None or take >= event.free + gap:
            if event is not None:
                close(event)
            event = _Event(take, pixel, free)
            continue

        # OR the bits inside the latch window, and lose the pixel after it
        if take < event.start + window:
            event.address |= pixel
        event.free = max(event.free, free)

    if event is not None:
        close(event)
    return pulses
