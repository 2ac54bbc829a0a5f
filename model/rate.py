"""Column output rate sweep"""

from dataclasses import dataclass

import numpy as np

from caecol.pulses import match
from model.column import PIXELS, run
from model.sequence import poisson

SEED = 2
LOWEST = 1e6
HIGHEST = 3e9
POINTS = 25
PHOTONS = 4000


@dataclass
class Point:
    input_mcps: float
    detected_mcps: float
    correct_mcps: float


def sweep(parameters, seed=SEED, lowest=LOWEST, highest=HIGHEST, points=POINTS, photons=PHOTONS, pixels=PIXELS):
    """Detected and correct output rates over a log sweep of the input rate, a fixed photon count a point."""
    rng = np.random.default_rng(seed)
    results = []
    for rate in np.geomspace(lowest, highest, points):
        stream = poisson(rng, rate, 0.0, count=photons, pixels=tuple(range(pixels)))
        length = stream[-1][0]
        pulses = run(stream, parameters, seed=seed, pixels=pixels)
        outcomes, _ = match(stream, pulses, parameters.evt_delay)
        results.append(Point(rate / 1e6, len(pulses) / length / 1e6, outcomes.count("correct") / length / 1e6))
    return results


def peak(results):
    """The highest detected rate in Mcount/s, which must lie inside the sweep."""
    rates = [point.detected_mcps for point in results]
    best = int(np.argmax(rates))
    if best == len(rates) - 1:
        raise ValueError("the detected rate still rises at the top of the sweep")
    return rates[best]
