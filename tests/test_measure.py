"""Column waveform measurement checks"""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]

from caecol import measure

VDDH = 3.3
VDDL = 1.2
NS = 1e-9
PS = 1e-12
EDGE = 40 * PS


class Wave:
    """Piecewise-linear vectors, written on a grid that holds every corner, so crossings interpolate exactly."""

    def __init__(self, **levels):
        self.points = {name: [(0.0, value)] for name, value in levels.items()}

    def step(self, name, at, to, width=EDGE):
        level = self.points[name][-1][1]
        self.points[name] += [(at - width / 2, level), (at + width / 2, to)]

    def pulse(self, name, at, high, length, width=EDGE):
        low = self.points[name][-1][1]
        self.step(name, at, high, width)
        self.step(name, at + length, low, width)

    def corner(self, name, at, value):
        self.points[name].append((at, value))

    def table(self, end):
        corners = [time for points in self.points.values() for time, _ in points]
        grid = np.unique(np.round(np.concatenate([corners, np.arange(0.0, end, 0.5 * NS), [end]]), 15))
        grid = grid[grid <= end]
        columns = {"time": grid}
        for name, points in self.points.items():
            times, values = zip(*points)
            columns[name] = np.interp(grid, times, values)
        return columns

    def write(self, path, end, drop=()):
        columns = {name: values for name, values in self.table(end).items() if name not in drop}
        write_columns(path, columns)
        return path


def write_columns(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    with open(path, "w") as stream:
        stream.write(" ".join(names) + "\n")
        for row in rows:
            stream.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def run_main(capsys, *arguments):
    code = measure.main([str(argument) for argument in arguments])
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = float(value)
    return code, figures, captured


# events measurement

RECEIVE = 0.6 * NS


def column_wave(events, prime=10 * NS, vddh=VDDH, bits=4, pixels=16):
    """A priming event in the last pixel, then each event dict: at, pixel, latency, evt, dead and optionally
    address, high (EVT high time), release (receiver outputs fall), bit_release (one address bit falls, bit and
    time) and quench (the lowest excess bias, 0.1 V unless given)."""
    wave = Wave(**{"v(vddh)": vddh, "v(vddl)": VDDL, "v(anode)": vddh - 13.0, "v(trigger)": 0.0, "v(evt)": 0.0},
                **{f"v(addr{bit})": 0.0 for bit in range(bits)}, **{f"v(k{pixel})": vddh for pixel in range(pixels)},
                **{name: 0.0 for name in measure.receiver_outputs(bits)})
    address = 0
    for event in [{"at": prime, "pixel": pixels - 1, "latency": 3 * NS, "evt": 2.7 * NS, "dead": 11 * NS}] + events:
        at = event["at"]
        wave.pulse("v(trigger)", at, 1.0, 200 * PS)

        # cathode falls at once and crosses 90 % of excess bias after the dead time
        cathode = f"v(k{event['pixel']})"
        wave.corner(cathode, at, vddh)
        wave.corner(cathode, at + 0.2 * NS, vddh - 3.0 + event.get("quench", 0.1))
        if event["dead"] is not None:
            wave.corner(cathode, at + event["dead"], vddh - 0.3)
            wave.corner(cathode, at + event["dead"] + 1 * NS, vddh)
        if event["evt"] is not None:
            wave.pulse("v(evt)", at + event["evt"], VDDL, event.get("high", 3 * NS))

        # receivers follow the bus, EVENT and every set bit
        release = event.get("release", 5.5 * NS)
        bit_release = event.get("bit_release", (None, None))
        for index, name in enumerate(measure.receiver_outputs(bits)):
            bit = index - 1
            if bit >= 0 and not event["pixel"] >> bit & 1:
                continue
            end = bit_release[1] if bit == bit_release[0] else release
            wave.pulse(name, at + RECEIVE, VDDL, end - RECEIVE)

        # the lowest changing bit settles last, the others 150 ps before it
        latched = event.get("address", event["pixel"])
        changing = [bit for bit in range(bits) if (latched ^ address) >> bit & 1]
        for bit in changing:
            settle = at + event["latency"] - (0 if bit == changing[0] else 150 * PS)
            wave.step(f"v(addr{bit})", settle, VDDL if latched >> bit & 1 else 0.0)
        address = latched
    return wave


EARLY = {"pixel": 0, "latency": 2.9 * NS, "evt": 2.6 * NS, "dead": 11.0 * NS}
SLOW = {"pixel": 5, "latency": 3.4 * NS, "evt": 3.0 * NS, "dead": 12.5 * NS}
LONG_DEAD = {"pixel": 10, "latency": 3.1 * NS, "evt": 2.8 * NS, "dead": 14.0 * NS}


def spaced(*events, first=50 * NS, spacing=50 * PS * 1000):
    return [dict(event, at=first + index * spacing) for index, event in enumerate(events)]


@pytest.mark.parametrize("order", [(SLOW, EARLY, LONG_DEAD), (LONG_DEAD, EARLY, SLOW)],
                         ids=["slowest first", "slowest last"])
def test_events_known_answers(tmp_path, capsys, order):
    print("events: three correct events with known latency, EVT and dead time")
    path = column_wave(spaced(*order)).write(tmp_path / "column.dat", 220 * NS)
    code, figures, _ = run_main(capsys, "events", path, "--figure", "correct_events")
    assert code == 0
    for event in order:
        pixel = event["pixel"]
        assert figures[f"latency_pixel{pixel}_ns"] == pytest.approx(event["latency"] / NS, abs=1e-4)
        after_evt = (event["latency"] - event["evt"]) / NS
        assert figures[f"addr_after_evt_pixel{pixel}_ns"] == pytest.approx(after_evt, abs=1e-4)
    assert figures["correct_events"] == 3
    assert figures["latency_ns"] == pytest.approx(3.4, abs=1e-4)
    assert figures["dead_time_ns"] == pytest.approx(14.0, abs=1e-4)


def test_events_column_records(tmp_path):
    print("events: records of each scored event")
    waves = measure.read_wrdata(column_wave(spaced(EARLY, SLOW)).write(tmp_path / "column.dat", 170 * NS))
    records = measure.column_events(waves)
    assert [record["pixel"] for record in records] == [0, 5]
    assert [record["address"] for record in records] == [0, 5]
    assert records[0]["trigger"] == pytest.approx(50 * NS, abs=1e-15)
    assert records[1]["evt"] - records[1]["trigger"] == pytest.approx(3.0 * NS, abs=1e-15)
    assert records[1]["dead_time"] == pytest.approx(12.5 * NS, abs=1e-15)


def test_events_wrong_address_is_not_counted(tmp_path, capsys):
    print("events: a pixel 5 event that latches 7")
    events = spaced(EARLY, dict(SLOW, address=7), LONG_DEAD)
    code, figures, captured = run_main(capsys, "events", column_wave(events).write(tmp_path / "column.dat", 220 * NS))
    assert code == 0
    assert figures["correct_addresses"] == 2
    assert "address read 7, WRONG" in captured.out


def test_events_late_evt_is_not_counted(tmp_path, capsys):
    print("events: EVT 9 ns after the trigger misses the 8 ns window")
    events = spaced(EARLY, dict(SLOW, evt=9 * NS, latency=9.3 * NS))
    code, figures, _ = run_main(capsys, "events", column_wave(events).write(tmp_path / "column.dat", 170 * NS))
    assert code == 0
    assert figures["correct_addresses"] == 1
    assert math.isnan(figures["addr_after_evt_pixel5_ns"])
    assert figures["latency_ns"] == pytest.approx(9.3, abs=1e-4)


def test_events_missing_recharge_reads_nan(tmp_path, capsys):
    print("events: a cathode that never recharges")
    events = spaced(EARLY, dict(SLOW, dead=None))
    code, figures, _ = run_main(capsys, "events", column_wave(events).write(tmp_path / "column.dat", 170 * NS))
    assert code == 0
    assert math.isnan(figures["dead_time_ns"])
    assert figures["latency_ns"] == pytest.approx(3.4, abs=1e-4)


# 112-pixel column, seven address bits

WIDE = {"bits": 7, "pixels": 112}
FAR = {"pixel": 111, "latency": 3.6 * NS, "evt": 2.9 * NS, "dead": 12.0 * NS, "high": 2.2 * NS, "release": 6.8 * NS}
NEAR = {"pixel": 0, "latency": 3.2 * NS, "evt": 2.7 * NS, "dead": 11.5 * NS, "high": 2.5 * NS, "release": 6.0 * NS}
HIGH_BIT = {"pixel": 64, "latency": 3.4 * NS, "evt": 2.8 * NS, "dead": 13.5 * NS, "high": 2.3 * NS, "release": 6.3 * NS}
MIDDLE = {"pixel": 42, "latency": 3.3 * NS, "evt": 2.8 * NS, "dead": 11.8 * NS, "high": 1.9 * NS, "release": 6.1 * NS,
          "bit_release": (5, 4.1 * NS)}


def test_wide_column_known_answers(tmp_path, capsys):
    print("events: four events on a 7-bit, 112-pixel column, with timing and quench")
    events = spaced(NEAR, FAR, MIDDLE, HIGH_BIT, spacing=40 * NS)
    path = column_wave(events, **WIDE).write(tmp_path / "column.dat", 220 * NS)
    code, figures, captured = run_main(capsys, "events", path, "--timing", "--quench")
    assert code == 0
    assert "112 pixels, 7 address bits" in captured.out
    assert figures["correct_addresses"] == 4
    assert figures["latency_pixel111_ns"] == pytest.approx(3.6, abs=1e-4)
    assert figures["latency_ns"] == pytest.approx(3.6, abs=1e-4)
    assert figures["dead_time_ns"] == pytest.approx(13.5, abs=1e-4)
    assert figures["evt_high_ns"] == pytest.approx(1.9, abs=1e-4)

    # pixel 42 lets A5 go first, 1.3 ns after its EVT
    assert figures["release_margin_ns"] == pytest.approx(4.1 - 2.8, abs=1e-4)
    assert figures["addr_valid_ns"] == pytest.approx(2.8 + 1.9 - 3.3, abs=1e-4)


def test_wide_column_records(tmp_path):
    print("events: records of 7-bit events above pixel 15")
    events = spaced(FAR, HIGH_BIT, dict(MIDDLE, address=42 + 64), spacing=40 * NS)
    waves = measure.read_wrdata(column_wave(events, **WIDE).write(tmp_path / "column.dat", 180 * NS))
    assert measure.column_size(waves) == (7, 112)
    records = measure.column_events(waves)
    assert [record["pixel"] for record in records] == [111, 64, 42]
    assert [record["address"] for record in records] == [111, 64, 106]
    assert [measure.correct(record) for record in records] == [True, True, False]
    assert records[1]["dead_time"] == pytest.approx(13.5 * NS, abs=1e-15)


@pytest.mark.parametrize("wrong", [111 - 64, 111 - 1, 0], ids=["top bit lost", "lowest bit lost", "nothing latched"])
def test_wide_column_wrong_address_is_not_counted(tmp_path, capsys, wrong):
    print(f"events: pixel 111 latches {wrong}")
    events = spaced(NEAR, dict(FAR, address=wrong), HIGH_BIT, spacing=40 * NS)
    code, figures, captured = run_main(capsys, "events", column_wave(events, **WIDE).write(tmp_path / "column.dat", 180 * NS))
    assert code == 0
    assert figures["correct_addresses"] == 2
    assert f"pixel 111, address read {wrong}, WRONG" in captured.out


def test_sixteen_pixel_column_is_read_as_four_bits(tmp_path, capsys):
    print("events: the 16-pixel column's file reads as 16 pixels and 4 address bits")
    path = column_wave(spaced(EARLY, SLOW)).write(tmp_path / "column.dat", 170 * NS)
    code, figures, captured = run_main(capsys, "events", path)
    assert code == 0
    assert "16 pixels, 4 address bits" in captured.out
    assert figures["correct_addresses"] == 2


@pytest.mark.parametrize("drop, message", [
    (["v(addr5)"], "no vector v(addr5), though v(addr6) is there"),
    (["v(k0)"], "no vector v(k0)"),
    (["v(k57)"], "no vector v(k57), though v(k111) is there"),
    (["v(addr4)", "v(addr5)", "v(addr6)"], "112 cathodes do not fit 4 address bits"),
    ([f"v(addr{bit})" for bit in range(7)], "no vector v(addr0)"),
], ids=["address gap", "first cathode", "cathode gap", "too few bits", "no address"])
def test_wide_column_needs_every_vector(tmp_path, capsys, drop, message):
    print(f"events: a 112-pixel file without {', '.join(drop)}")
    events = spaced(NEAR, FAR, spacing=40 * NS)
    path = column_wave(events, **WIDE).write(tmp_path / "column.dat", 140 * NS, drop=drop)
    code, figures, captured = run_main(capsys, "events", path)
    assert code == 1
    assert message in captured.err
    assert not figures


def test_wide_column_timing_needs_every_receiver(tmp_path, capsys):
    print("events: timing on a 7-bit file without the A6 receiver output")
    events = spaced(NEAR, FAR, spacing=40 * NS)
    path = column_wave(events, **WIDE).write(tmp_path / "column.dat", 140 * NS, drop=["v(xcolumn.bit6)"])
    code, figures, captured = run_main(capsys, "events", path, "--timing")
    assert code == 1
    assert "no vector v(xcolumn.bit6)" in captured.err
    assert not figures


# quench level

@pytest.mark.parametrize("vddh", [3.0, 3.3, 3.6])
def test_quench_at_the_latching_level_passes(tmp_path, capsys, vddh):
    print(f"events: every avalanche ends at 0.1 V of excess bias, VDDH {vddh} V")
    events = spaced(EARLY, dict(SLOW, quench=0.104), LONG_DEAD)
    path = column_wave(events, vddh=vddh).write(tmp_path / "column.dat", 220 * NS)
    code, figures, captured = run_main(capsys, "events", path, "--quench")
    assert code == 0
    assert figures["correct_addresses"] == 3
    assert "pixel 0 quenched at 100.0 mV" in captured.out
    assert "pixel 5 quenched at 104.0 mV" in captured.out


@pytest.mark.parametrize("vddh", [3.0, 3.3, 3.6])
@pytest.mark.parametrize("lowest", [0.094, 0.106, 0.130])
@pytest.mark.parametrize("place", [0, 2], ids=["off first", "off last"])
def test_quench_off_the_latching_level_fails(tmp_path, capsys, vddh, lowest, place):
    print(f"events: one avalanche ends at {lowest} V of excess bias, VDDH {vddh} V")
    events = [EARLY, SLOW, LONG_DEAD]
    events[place] = dict(events[place], quench=lowest)
    path = column_wave(spaced(*events), vddh=vddh).write(tmp_path / "column.dat", 220 * NS)
    code, _, captured = run_main(capsys, "events", path, "--quench")
    assert code == 1
    assert f"quenched at {lowest * 1e3:.1f} mV of excess bias, more than 5 mV off" in captured.err


def test_quench_needs_the_anode(tmp_path, capsys):
    print("events: a quench check without the anode fails")
    path = column_wave(spaced(EARLY)).write(tmp_path / "column.dat", 120 * NS, drop=["v(anode)"])
    code, _, captured = run_main(capsys, "events", path, "--quench")
    assert code == 1
    assert "no vector v(anode)" in captured.err


# column timing

TIMED = [
    {"pixel": 3, "latency": 2.9 * NS, "evt": 2.6 * NS, "dead": 11.0 * NS, "high": 3.0 * NS, "release": 5.4 * NS},
    {"pixel": 12, "latency": 3.3 * NS, "evt": 3.0 * NS, "dead": 11.0 * NS, "high": 1.6 * NS, "release": 4.4 * NS},
    {"pixel": 6, "latency": 3.1 * NS, "evt": 2.8 * NS, "dead": 11.0 * NS, "high": 2.4 * NS, "release": 5.0 * NS,
     "bit_release": (1, 3.9 * NS)},
]


@pytest.mark.parametrize("order", [(1, 0, 2), (0, 2, 1), (2, 0, 1)],
                         ids=["shortest high first, earliest release last", "shortest high last",
                              "earliest release first"])
def test_timing_known_answers(tmp_path, capsys, order):
    print("timing: EVT high, release margin and ADDR valid and hold of three events")
    events = spaced(*(TIMED[index] for index in order))
    path = column_wave(events).write(tmp_path / "column.dat", 220 * NS)
    code, figures, captured = run_main(capsys, "events", path, "--timing")
    assert code == 0
    assert figures["correct_addresses"] == 3

    # pixel 12 has the shortest EVT high, pixel 6 the earliest release after its EVT, on bit 1
    assert figures["evt_high_ns"] == pytest.approx(1.6, abs=1e-4)
    assert figures["release_margin_ns"] == pytest.approx(3.9 - 2.8, abs=1e-4)

    # ADDR valid is EVT fall less the last ADDR change, smallest for pixel 12
    assert figures["addr_valid_ns"] == pytest.approx(3.0 + 1.6 - 3.3, abs=1e-4)

    # ADDR hold runs from EVT fall to the next event's first ADDR change, 50 ns later and 150 ps before its last
    holds = [50 + events[index + 1]["latency"] / NS - 0.15 - (events[index]["evt"] + events[index]["high"]) / NS
             for index in range(2)]
    assert figures["addr_hold_ns"] == pytest.approx(min(holds), abs=1e-4)
    assert "release margin" in captured.out


def test_timing_records(tmp_path):
    print("timing: records of one event with a known EVT fall")
    waves = measure.read_wrdata(column_wave(spaced(TIMED[0], TIMED[1])).write(tmp_path / "column.dat", 170 * NS))
    records = measure.column_events(waves, timing=True)
    first = records[0]
    assert first["evt_fall"] - first["trigger"] == pytest.approx(5.6 * NS, abs=1e-15)
    assert first["evt_high"] == pytest.approx(3.0 * NS, abs=1e-15)
    assert first["release_margin"] == pytest.approx(2.8 * NS, abs=1e-15)
    assert first["address_valid"] == pytest.approx(2.7 * NS, abs=1e-15)
    assert first["address_hold"] == pytest.approx((50 + 3.3 - 0.15 - 5.6) * NS, abs=1e-15)
    assert records[1]["address_hold"] is None


def test_timing_pixel0_uses_event_alone(tmp_path, capsys):
    print("timing: pixel 0 drives no address line, so EVENT alone sets its release")
    events = spaced(dict(TIMED[0], pixel=0, release=4.1 * NS), TIMED[0])
    code, figures, _ = run_main(capsys, "events", column_wave(events).write(tmp_path / "column.dat", 170 * NS), "--timing")
    assert code == 0
    assert figures["release_margin_ns"] == pytest.approx(4.1 - 2.6, abs=1e-4)


def test_timing_release_before_clock_is_negative(tmp_path, capsys):
    print("timing: the bus released 0.4 ns before EVT rises")
    events = spaced(TIMED[0], dict(TIMED[1], release=2.6 * NS))
    code, figures, _ = run_main(capsys, "events", column_wave(events).write(tmp_path / "column.dat", 170 * NS), "--timing")
    assert code == 0
    assert figures["release_margin_ns"] == pytest.approx(-0.4, abs=1e-4)


def test_timing_address_after_fall_is_negative(tmp_path, capsys):
    print("timing: ADDR changes 0.2 ns after EVT falls")
    events = spaced(TIMED[0], dict(TIMED[1], latency=4.8 * NS))
    code, figures, _ = run_main(capsys, "events", column_wave(events).write(tmp_path / "column.dat", 170 * NS), "--timing")
    assert code == 0
    assert figures["addr_valid_ns"] == pytest.approx(-0.2, abs=1e-4)


def test_timing_without_evt_reads_nan(tmp_path, capsys):
    print("timing: an event whose EVT never rises")
    events = spaced(TIMED[0], dict(TIMED[1], evt=None), TIMED[2])
    code, figures, _ = run_main(capsys, "events", column_wave(events).write(tmp_path / "column.dat", 220 * NS), "--timing")
    assert code == 0
    assert figures["correct_addresses"] == 2
    for name in ["release_margin_ns", "evt_high_ns", "addr_valid_ns"]:
        assert math.isnan(figures[name])


def test_timing_needs_the_receiver_outputs(tmp_path, capsys):
    print("timing: a file without the EVENT receiver output")
    path = column_wave(spaced(TIMED[0], TIMED[1])).write(tmp_path / "column.dat", 170 * NS, drop=["v(xcolumn.event)"])
    code, figures, captured = run_main(capsys, "events", path, "--timing")
    assert code != 0
    assert "no vector v(xcolumn.event)" in captured.err
    assert not figures

    # the plain count does not read them
    code, figures, _ = run_main(capsys, "events", path)
    assert code == 0
    assert figures["correct_addresses"] == 2


# setup measurement

SEARCH_START = 3 * NS
SEARCH_PERIOD = 2 * NS
SEARCH = [1000, 1000] + list(range(290, -1, -10))


def rising_ok(separation):
    # slows to 215 ps at 90 ps, 240 ps (beyond 110 %) at 70 ps, then misses
    return 200 * PS if separation >= 110 else 215 * PS if separation >= 90 else 240 * PS if separation >= 70 else None


def falling_ok(separation):
    return 150 * PS if separation >= 30 else None


def rising_fast(separation):
    return 200 * PS if separation >= 20 else None


def falling_late(separation):
    # 160 ps is within 110 % of the rising reference but not of its own 140 ps
    return 140 * PS if separation >= 180 else 160 * PS if separation >= 160 else None


def add_search(wave, rising, falling, separations=SEARCH):
    """Alternating D edges before each clock after the first; Q follows with the given clock-to-Q or holds."""
    clocks = [SEARCH_START + index * SEARCH_PERIOD for index in range(len(separations) + 1)]
    for clock in clocks:
        wave.pulse("v(spare_clk)", clock, VDDL, 0.8 * NS)
    data = output = 0
    for clock, separation in zip(clocks[1:], separations):
        data ^= 1
        wave.step("v(spare_d)", clock - separation * PS, VDDL * data)
        delay = (rising if data else falling)(separation)
        if delay is not None and output != data:
            wave.step("v(spare_q)", clock + delay, VDDL * data)
            output = data
    return clocks[-1] + SEARCH_PERIOD


def setup_wave(register_separations, rising=rising_ok, falling=falling_ok, scored=(20 * NS, 45 * NS),
               clock_delay=3 * NS):
    """Column registers at each scored pixel-15 event, D to CLK in ps for bits 0 to 3, and the spare search."""
    wave = Wave(**{"v(vddl)": VDDL, "v(t15)": 0.0, "v(evt)": 0.0, "v(spare_d)": 0.0, "v(spare_clk)": 0.0,
                   "v(spare_q)": 0.0}, **{name: 0.0 for name in measure.REGISTER_INPUTS})
    for at, separations in zip(scored, register_separations):
        wave.pulse("v(t15)", at, 1.0, 200 * PS)
        wave.pulse("v(evt)", at + clock_delay, VDDL, 2 * NS)

        # bits fall again when the bus is released
        for name, separation in zip(measure.REGISTER_INPUTS, separations):
            if separation is not None:
                wave.pulse(name, at + clock_delay - separation * PS, VDDL, separation * PS + 2 * NS)
    end = add_search(wave, rising, falling)
    return wave, max([end] + [at + 10 * NS for at in scored])


def write_setup(tmp_path, *args, **kwargs):
    wave, end = setup_wave(*args, **kwargs)
    return wave.write(tmp_path / "setup.dat", end)


def test_search_tests_judge_each_capture(tmp_path):
    print("setup: search records, separations and clock-to-Q")
    wave, end = setup_wave([[2000] * 4])
    columns = wave.table(end)
    tests = measure.search_tests(columns["time"], columns["v(spare_d)"], columns["v(spare_clk)"], columns["v(spare_q)"],
                                 VDDL / 2)
    assert [test["direction"] for test in tests[:4]] == [1, -1, 1, -1]
    assert tests[0]["separation"] == pytest.approx(1000 * PS, abs=1e-15)
    assert tests[2]["separation"] == pytest.approx(290 * PS, abs=1e-15)
    assert tests[0]["clock_to_q"] == pytest.approx(200 * PS, abs=1e-15)
    assert tests[1]["clock_to_q"] == pytest.approx(150 * PS, abs=1e-15)

    # the falling test after the miss at 50 ps has nothing to capture and is skipped
    separations = [round(test["separation"] / PS) for test in tests]
    assert 60 in separations and 50 in separations and 40 not in separations


@pytest.mark.parametrize("rising, falling, expected", [
    (rising_ok, falling_ok, 90),
    (rising_fast, falling_late, 180),
], ids=["rising worse", "falling worse"])
def test_setup_time_known_answer(tmp_path, capsys, rising, falling, expected):
    print(f"setup: synthetic search with a setup time of {expected} ps")
    path = write_setup(tmp_path, [[2000] * 4], rising, falling, scored=(20 * NS,))
    code, figures, _ = run_main(capsys, "setup", path)
    assert code == 0
    assert figures["setup_time_ps"] == pytest.approx(expected, abs=0.01)
    assert figures["margin_ps"] == pytest.approx(2000 - expected, abs=0.01)


@pytest.mark.parametrize("registers, smallest, margin", [
    ([[1950, 2000, 2010, 2005], [1990, 2020, 2030, 1985]], [1950, 1985], 1860),
    ([[2000, 2010, 2005, 1990], [1985, 2020, 2030, 1940]], [1990, 1940], 1850),
    ([[700, 2010, 2005, 1990], [1985, 2020, 2030, 1940]], [700, 1940], 610),
], ids=["worst first register, first event", "worst last register, last event", "worst in the first event"])
def test_setup_margin_picks_the_worst(tmp_path, capsys, registers, smallest, margin):
    print(f"setup: margin {margin} ps from the smallest D to CLK")
    code, figures, _ = run_main(capsys, "setup", write_setup(tmp_path, registers))
    assert code == 0
    assert figures["setup_time_ps"] == pytest.approx(90, abs=0.01)
    assert figures["d_to_clk_event1_ps"] == pytest.approx(smallest[0], abs=0.01)
    assert figures["d_to_clk_event2_ps"] == pytest.approx(smallest[1], abs=0.01)
    assert figures["margin_ps"] == pytest.approx(margin, abs=0.01)


def write_split_setup(tmp_path, registers, search_level=VDDL):
    """The column registers in setup.dat and the spare search alone in search.dat, as the setup bench writes them."""
    wave, end = setup_wave(registers)
    column = wave.write(tmp_path / "setup.dat", end, drop=measure.SPARE)
    table = wave.table(end)
    scale = search_level / VDDL
    search = {"time": table["time"], measure.SPARE_SUPPLY: np.full(table["time"].size, search_level)}
    search.update({name: table[name] * scale for name in measure.SPARE})
    write_columns(tmp_path / "search.dat", search)
    return column, tmp_path / "search.dat"


@pytest.mark.parametrize("search_level", [VDDL, 1.32], ids=["same supply", "search at its own supply"])
def test_setup_search_in_its_own_file(tmp_path, capsys, search_level):
    print("setup: the spare search read from its own file at its own supply level")
    column, search = write_split_setup(tmp_path, [[1950, 2000, 2010, 2005]], search_level)
    code, figures, _ = run_main(capsys, "setup", column, "--search", search)
    assert code == 0
    assert figures["setup_time_ps"] == pytest.approx(90, abs=0.01)
    assert figures["margin_ps"] == pytest.approx(1860, abs=0.01)


@pytest.mark.parametrize("case", ["no search file", "search file without its supply"])
def test_setup_search_file_must_be_whole(tmp_path, capsys, case):
    print(f"setup: {case}")
    column, search = write_split_setup(tmp_path, [[2000] * 4])
    if case == "no search file":
        search.unlink()
    else:
        columns = {name: values for name, values in measure.read_wrdata(search).items() if name != measure.SPARE_SUPPLY}
        write_columns(search, columns)
    code, figures, captured = run_main(capsys, "setup", column, "--search", search)
    assert code == 1
    assert "search.dat" in captured.err


def test_setup_margin_goes_negative(tmp_path, capsys):
    print("setup: D 40 ps before CLK gives a negative margin")
    code, figures, _ = run_main(capsys, "setup", write_setup(tmp_path, [[2000, 40, 2000, 2000], [2000] * 4]))
    assert code == 0
    assert figures["margin_ps"] == pytest.approx(40 - 90, abs=0.01)


def test_search_without_a_slow_capture_is_bounded(tmp_path, capsys):
    print("setup: a search that never fails reports its shortest separation")
    always = lambda separation: 200 * PS
    code, figures, captured = run_main(capsys, "setup", write_setup(tmp_path, [[2000] * 4], always, always,
                                                                    scored=(20 * NS,)))
    assert code == 0
    assert figures["setup_time_ps"] == pytest.approx(10, abs=0.01)
    assert "no slow capture" in captured.out


@pytest.mark.parametrize("late", ["rising", "falling"])
def test_search_slow_from_its_start_reads_nan(tmp_path, capsys, late):
    print(f"setup: Q slow with D {late} at every swept separation")
    slow = lambda separation: 200 * PS if separation >= 500 else 300 * PS
    rising, falling = (slow, falling_ok) if late == "rising" else (rising_ok, slow)
    code, figures, captured = run_main(capsys, "setup", write_setup(tmp_path, [[2000] * 4], rising, falling,
                                                                    scored=(20 * NS,)))
    assert code == 0
    assert math.isnan(figures["setup_time_ps"])
    assert math.isnan(figures["margin_ps"])
    assert "starts too late" in captured.out


@pytest.mark.parametrize("case", ["bit never rises", "bit falls before CLK", "no EVT", "Q stuck", "no scored trigger"])
def test_setup_missing_edge_reads_nan(tmp_path, capsys, case):
    print(f"setup: {case}")
    registers = [[2000] * 4, [2000] * 4]
    kwargs = {}
    if case == "bit never rises":
        registers[1][2] = None
    if case == "no EVT":
        kwargs["clock_delay"] = 9 * NS
    if case == "Q stuck":
        kwargs["rising"] = kwargs["falling"] = lambda separation: None
    if case == "no scored trigger":
        kwargs["scored"] = ()
    wave, end = setup_wave(registers, **kwargs)
    if case == "bit falls before CLK":
        wave.step(measure.REGISTER_INPUTS[3], 45 * NS + 2.5 * NS, 0.0)
    code, figures, _ = run_main(capsys, "setup", wave.write(tmp_path / "setup.dat", max(end, 60 * NS)))
    assert code == 0
    assert math.isnan(figures["margin_ps"])
    if case == "Q stuck":
        assert math.isnan(figures["setup_time_ps"])
    elif case != "no scored trigger":
        assert figures["setup_time_ps"] == pytest.approx(90, abs=0.01)
        assert figures["d_to_clk_event1_ps"] == pytest.approx(2000 if case != "no EVT" else math.nan, abs=0.01,
                                                              nan_ok=True)


# broken files

def good_text(tmp_path):
    return write_setup(tmp_path, [[2000] * 4, [2000] * 4]).read_text()


def replace_value(text, row, column, value):
    lines = text.splitlines(keepends=True)
    fields = lines[row].split()
    fields[column] = value
    lines[row] = " ".join(fields) + "\n"
    return "".join(lines)


BROKEN = {
    "cut inside a row": (lambda text: text[: len(text) // 2], "cut short"),
    "row missing a value": (lambda text: replace_value(text, 40, 3, ""), "different number of columns"),
    "cut inside the last number": (lambda text: text[:-3], "cut short"),
    "garbled number": (lambda text: replace_value(text, 40, 3, "1.2e-0x3"), "not a number"),
    "missing column": (lambda text: "\n".join(" ".join(line.split()[:-1]) for line in text.splitlines()) + "\n",
                       "no vector"),
    "no header": (lambda text: text.split("\n", 1)[1], "must name the vectors"),
    "time backwards": (lambda text: replace_value(text, 30, 0, "1e-9"), "time does not increase"),
    "nan value": (lambda text: replace_value(text, 30, 2, "nan"), "not finite"),
    "empty": (lambda text: "", "must name the vectors"),
}


@pytest.mark.parametrize("what", ["events", "events --timing", "setup"])
@pytest.mark.parametrize("case", list(BROKEN))
def test_broken_file_fails_clearly(tmp_path, capsys, case, what):
    print(f"{what}: {case}")
    mangle, message = BROKEN[case]
    path = tmp_path / "broken.dat"
    path.write_text(mangle(good_text(tmp_path)))
    command, *options = what.split()
    code, figures, captured = run_main(capsys, command, path, *options)
    assert code != 0
    assert message in captured.err
    assert not figures


def test_missing_file_fails_clearly(tmp_path, capsys):
    print("setup: no file")
    code, figures, captured = run_main(capsys, "setup", tmp_path / "absent.dat")
    assert code != 0
    assert "No such file" in captured.err
    assert not figures


def test_command_line_exit_code(tmp_path):
    print("setup: the module run as a command")
    path = tmp_path / "short.dat"
    path.write_text(good_text(tmp_path)[:200])
    result = subprocess.run([sys.executable, "-m", "caecol.measure", "setup", str(path)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stderr.startswith("measure: ")
    assert "margin_ps" not in result.stdout
