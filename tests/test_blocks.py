"""Model parameter measurement checks"""

import math

import numpy as np
import pytest

from caecol import blocks
from caecol.measure import MeasureError

NS = 1e-9
VDDH = 3.3
VDDL = 1.2
EDGE = 0.05 * NS
PIXELS = (0, 15, 5, 10)
LATENCIES = (2.6, 2.8, 2.7, 2.65)
TRIGGERS = (20.0, 60.0, 90.0, 120.0, 150.0)
END = 180.0


class Waves:
    """Piecewise-linear vectors, sampled on a grid that holds every corner."""

    def __init__(self):
        self.points = {}

    def add(self, name, points):
        self.points.setdefault(name, []).extend((time * NS, value) for time, value in points)

    def steps(self, name, start, changes):
        """A level from start, then steps of EDGE centred on each (time, level)."""
        points = [(0.0, start)]
        for time, level in changes:
            points += [(time - EDGE / NS / 2, points[-1][1]), (time + EDGE / NS / 2, level)]
        self.add(name, points)

    def table(self):
        corners = [time for points in self.points.values() for time, _ in points]
        grid = np.unique(np.round(np.concatenate([corners, np.arange(0.0, END * NS, 0.25 * NS), [END * NS]]), 15))
        columns = {"time": grid}
        for name, points in self.points.items():
            times, values = zip(*sorted(points))
            columns[name] = np.interp(grid, times, values)
        return columns


def single_event_waves(latencies=LATENCIES, drop=None):
    """A priming pixel-15 event, then pixels 0, 15, 5 and 10 with known timing from each trigger."""
    waves = Waves()
    waves.add("v(vddh)", [(0.0, VDDH), (END, VDDH)])
    waves.add("v(vddl)", [(0.0, VDDL), (END, VDDL)])
    waves.steps("v(trigger)", 0.0, [change for time in TRIGGERS for change in ((time, 1.0), (time + 0.25, 0.0))])
    waves.steps("v(xcolumn.event)", 0.0, [change for time in TRIGGERS for change in ((time + 0.5, VDDL), (time + 5.9, 0.0))])
    waves.steps("v(xcolumn.nout)", VDDL, [change for time in TRIGGERS for change in ((time + 0.3, 0.0), (time + 5.2, VDDL))])
    waves.steps("v(evt)", 0.0, [change for time in TRIGGERS for change in ((time + 2.4, VDDL), (time + 6.1, 0.0))])

    # ADDR steps to each pixel's address, one latency after its trigger
    addresses = [(TRIGGERS[0] + 2.7, 15)] + [(time + latency, pixel)
                                             for time, latency, pixel in zip(TRIGGERS[1:], latencies, PIXELS)]
    for bit in range(4):
        waves.steps(f"v(addr{bit})", 0.0, [(time, VDDL * (value >> bit & 1)) for time, value in addresses])

    # each cathode quenches to 0.4 V, then recharges at 0.25 V/ns to VDDH
    for pixel in sorted(set(PIXELS)):
        points = [(0.0, VDDH)]
        for time, fired in zip(TRIGGERS, (15,) + PIXELS):
            if fired == pixel:
                points += [(time, VDDH), (time + 0.3, 0.4), (time + 0.3 + (VDDH - 0.4) / 0.25, VDDH)]
        waves.add(f"v(k{pixel})", points + [(END, VDDH)])
    columns = waves.table()
    if drop:
        columns.pop(drop)
    return columns


def write(path, columns, cut=False):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    text = " ".join(names) + "\n" + "".join(" ".join(f"{value:.12e}" for value in row) + "\n" for row in rows)
    path.write_text(text[:-25] if cut else text)
    return path


def test_single_event_timing():
    print("single events: each time from its own edge pair")
    records = blocks.single_events(single_event_waves())
    assert [record["pixel"] for record in records] == list(PIXELS)
    for record, latency in zip(records, LATENCIES):
        assert record["take"] == pytest.approx(0.5 * NS, abs=1e-12)
        assert record["window"] == pytest.approx(1.9 * NS, abs=1e-12)
        assert record["hold"] == pytest.approx(5.2 * NS, abs=1e-12)
        assert record["release"] == pytest.approx(0.7 * NS, abs=1e-12)
        assert record["evt_fall"] == pytest.approx(0.2 * NS, abs=1e-12)
        assert record["latency"] == pytest.approx(latency * NS, abs=1e-12)
        assert record["dead_time"] == pytest.approx((0.3 + 2.6 / 0.25) * NS, abs=1e-12)
        assert record["trip"] == pytest.approx(0.4 + 0.25 * 4.9, abs=1e-6)
        assert record["slew"] == pytest.approx(0.25e9, rel=1e-6)


@pytest.mark.parametrize("latencies", [LATENCIES, LATENCIES[::-1]])
def test_summary_worst_and_spread(latencies):
    print(f"summary: worst latency and spread with latencies {latencies} ns")
    values = blocks.summary(blocks.single_events(single_event_waves(latencies)))
    assert values["latency"] == pytest.approx(2.8 * NS, abs=1e-12)
    assert values["latency_spread"] == pytest.approx(0.2 * NS, abs=1e-12)
    assert values["hold"] == pytest.approx(5.2 * NS, abs=1e-12)


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_summary_worst_dead_time(order):
    print(f"summary: the longer dead time wins in order {order}")
    records = [{name: 1.0 for name in blocks.TIMES + ("trip", "slew")} for _ in order]
    for record, dead_time in zip(records, order):
        record["dead_time"] = dead_time
    assert blocks.summary(records)["dead_time"] == 2


def test_missing_edge_fails():
    print("single events: an EVT that never rises must fail")
    columns = single_event_waves()
    columns["v(evt)"] = np.zeros_like(columns["v(evt)"])
    with pytest.raises(MeasureError, match="EVT rise"):
        blocks.single_events(columns)


def test_wrong_trigger_count_fails():
    print("single events: a trigger missing must fail")
    columns = single_event_waves()
    columns["v(trigger)"] = np.where(columns["time"] > 140 * NS, 0.0, columns["v(trigger)"])
    with pytest.raises(MeasureError, match="triggers"):
        blocks.single_events(columns)


@pytest.mark.parametrize("damage, message", [
    ("missing", "No such file"), ("cut", "cut short"), ("vector", "no vector")])
def test_bad_file_fails(tmp_path, damage, message):
    print(f"single events file {damage}: must fail")
    path = tmp_path / "events.dat"
    if damage == "cut":
        write(path, single_event_waves(), cut=True)
    elif damage == "vector":
        write(path, single_event_waves(drop="v(xcolumn.nout)"))
    with pytest.raises(MeasureError, match=message):
        blocks.read_single_events(path)


def write_noise(path, frequency, density, text=None):
    lines = ["frequency onoise_spectrum"] + [f"{f:.8e} {d:.8e}" for f, d in zip(frequency, density)]
    path.write_text(text if text is not None else "\n".join(lines) + "\n")
    return path


def test_noise_white_density(tmp_path):
    print("noise: a flat 10 nV/rtHz from 1 MHz to 1 GHz, integrated from 100 MHz, is 300 uV")
    frequency = np.geomspace(1e6, 1e9, 61)
    path = write_noise(tmp_path / "noise.dat", frequency, np.full(frequency.size, 1e-8))
    assert blocks.noise_rms(path, 1e8) == pytest.approx(1e-8 * math.sqrt(9e8), rel=1e-6)


def test_noise_falling_density(tmp_path):
    print("noise: a 1/f density in V/rtHz from 1 MHz integrates to A sqrt(1/low - 1/high)")
    frequency = np.geomspace(1e6, 1e10, 801)
    path = write_noise(tmp_path / "noise.dat", frequency, 1e-3 / frequency)
    expected = 1e-3 * math.sqrt(1 / 1e7 - 1 / 1e10)
    assert blocks.noise_rms(path, 1e7) == pytest.approx(expected, rel=0.01)
    assert blocks.noise_rms(path, 1e8) == pytest.approx(1e-3 * math.sqrt(1 / 1e8 - 1 / 1e10), rel=0.01)


@pytest.mark.parametrize("damage, message", [
    ("outside", "outside"), ("negative", "negative"), ("garbled", "not a number"), ("header", "beginning with")])
def test_noise_bad_input_fails(tmp_path, damage, message):
    print(f"noise {damage}: must fail")
    frequency = np.geomspace(1e6, 1e9, 31)
    density = np.full(frequency.size, 1e-8)
    path = tmp_path / "noise.dat"
    low = 1e8
    if damage == "outside":
        low = 1e5
        write_noise(path, frequency, density)
    elif damage == "negative":
        density[5] = -1e-8
        write_noise(path, frequency, density)
    elif damage == "garbled":
        write_noise(path, frequency, density)
        path.write_text(path.read_text().replace("e-08", "e-0x", 1))
    else:
        write_noise(path, frequency, density)
        path.write_text(path.read_text().replace("frequency", "time", 1))
    with pytest.raises(MeasureError, match=message):
        blocks.noise_rms(path, low)
