"""Seeded photon sequences"""

import numpy as np

from model.column import PIXELS

SEED = 1
LEAD = 50e-9
COLUMN_RATE = 10e6
COLUMN_LENGTH = 10e-6
PAUSE = 100e-9
SATURATION_RATE = 50e6
SATURATION_PHOTONS = 70
SATURATION_PIXEL = 5
TAIL = 60e-9
EDGE = 50e-12
WIDTH = 200e-12


def poisson(rng, rate, start, length=None, count=None, pixels=tuple(range(PIXELS))):
    """Photons as (time in s, pixel), a Poisson stream over a length or of a count, each in a pixel drawn evenly."""
    if count is None:
        count = int(rate * length * 2 + 20)
    times = start + np.cumsum(rng.exponential(1.0 / rate, count))
    if length is not None:
        times = times[times < start + length]
    chosen = rng.choice(pixels, size=times.size)
    return [(float(time), int(pixel)) for time, pixel in zip(times, chosen)]


class ColumnSequence:
    """The 10 us sequence over the column, then a run of photons into one pixel at 50 Mcount/s."""

    def __init__(self, seed=SEED, pixels=PIXELS):
        rng = np.random.default_rng(seed)
        self.pixels = pixels
        self.column = poisson(rng, COLUMN_RATE, LEAD, length=COLUMN_LENGTH, pixels=tuple(range(pixels)))
        self.split = LEAD + COLUMN_LENGTH + PAUSE
        self.saturation = poisson(rng, SATURATION_RATE, self.split, count=SATURATION_PHOTONS,
                                  pixels=(SATURATION_PIXEL,))
        self.stop = self.saturation[-1][0] + TAIL

    @property
    def photons(self):
        return self.column + self.saturation


def trigger_sources(photons, pixels=PIXELS):
    """One PWL trigger source a pixel, with a pulse a photon, merged where a pulse starts inside the last one."""
    points = {pixel: [(0.0, 0)] for pixel in range(pixels)}
    for time, pixel in sorted(photons):
        own = points[pixel]
        if len(own) > 1 and time <= own[-1][0]:
            del own[-2:]
        else:
            own += [(time, 0), (time + EDGE, 1)]
        own += [(time + EDGE + WIDTH, 1), (time + 2 * EDGE + WIDTH, 0)]
    lines = []
    for pixel in range(pixels):
        if len(points[pixel]) == 1:
            lines.append(f"vtrigger{pixel} t{pixel} 0 0")
        else:
            text = " ".join(f"{time * 1e9:.4f}n {level}" for time, level in points[pixel])
            lines.append(f"vtrigger{pixel} t{pixel} 0 pwl({text})")
    return lines
