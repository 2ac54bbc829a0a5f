"""caecol count-loss model"""

import json
import math
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from caecol.pulses import Pulse

PIXELS = 16
NS = 1e-9

# SPAD bench model: excess bias, the latch level below which a trigger is ignored, and the recharge
# from the quenched cathode to 90% of the excess bias
EXCESS_BIAS = 3.0
LATCH_LEVEL = 0.1
RECHARGE_SPAN = 2.6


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


def excess_bias(share):
    """Excess bias in V after a share of the dead time since the last avalanche, recharging linearly."""
    return min(EXCESS_BIAS, LATCH_LEVEL + RECHARGE_SPAN * share)


def run(photons, parameters, seed=1):
    """EVT pulses, in time order, for photons given as (time in s, pixel)."""
    rng = np.random.default_rng(seed)
    hold = parameters.hold_ns * NS
    release = parameters.release_ns * NS
    window = parameters.window_ns * NS
    gap = parameters.gap_ns * NS
    take_delay = parameters.take_ns * NS
    dead_time = parameters.dead_time_ns * NS
    sigma = parameters.timing_sigma

    let_go = [-math.inf] * PIXELS
    avalanche = [-math.inf] * PIXELS
    pulses = []
    event = None

    def close(event):
        pulses.append(Pulse(event.start + window, event.free + parameters.evt_fall_ns * NS, event.address))

    for time, pixel in sorted(photons):
        # ignore a trigger while the excess bias is under the latch level
        if excess_bias((time - avalanche[pixel]) / dead_time) <= LATCH_LEVEL:
            continue
        avalanche[pixel] = time
        free = time + hold + release

        # extend the hold of a pixel that still holds the bus
        if time < let_go[pixel]:
            let_go[pixel] = time + hold
            event.free = max(event.free, free)
            continue
        let_go[pixel] = time + hold

        # take the bus after the front end and the timing spread
        take = time + take_delay + (rng.normal(0.0, sigma) if sigma > 0 else 0.0)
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
