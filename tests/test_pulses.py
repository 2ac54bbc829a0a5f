"""EVT pulse counting and matching checks"""

import numpy as np
import pytest

from caecol import pulses
from caecol.measure import MeasureError
from caecol.pulses import Pulse, match

NS = 1e-9
VDDL = 1.2
EDGE = 0.1 * NS
DELAY = 3.2 * NS


def write_waves(path, evt, addresses, end, cut=False):
    """A wrdata file with EVT pulses given as (rise, fall) and ADDR values given as (time, value)."""
    corners = [0.0, end] + [time + shift for rise, fall in evt for time in (rise, fall) for shift in (-EDGE / 2, EDGE / 2)]
    corners += [time + shift for time, _ in addresses for shift in (-EDGE / 2, EDGE / 2)]
    grid = np.unique(np.concatenate([corners, np.arange(0.0, end, 0.5 * NS)]))
    grid = grid[grid <= end]

    def levels(steps):
        times, values = [0.0], [0.0]
        for at, value in steps:
            times += [at - EDGE / 2, at + EDGE / 2]
            values += [values[-1], value]
        return np.interp(grid, times, values)

    columns = {"time": grid, "v(vddl)": np.full(grid.size, VDDL),
               "v(evt)": levels([step for rise, fall in evt for step in ((rise, VDDL), (fall, 0.0))])}
    for bit in range(4):
        columns[f"v(addr{bit})"] = levels([(time, VDDL * (value >> bit & 1)) for time, value in addresses])
    text = " ".join(columns) + "\n" + "".join(
        " ".join(f"{columns[name][row]:.9e}" for name in columns) + "\n" for row in range(grid.size))
    path.write_text(text[:-40] if cut else text)
    return path


@pytest.fixture
def two_pulses(tmp_path):
    return write_waves(tmp_path / "column.dat", [(10 * NS, 15 * NS), (30 * NS, 34 * NS)],
                       [(10.3 * NS, 5), (30.3 * NS, 10)], 40 * NS)


def test_pulses_and_addresses(two_pulses):
    print("two EVT pulses: edges at half VDDL and ADDR at each falling edge")
    found = pulses.read_pulses(two_pulses)
    assert [pulse.address for pulse in found] == [5, 10]
    assert [pulse.rise for pulse in found] == pytest.approx([10 * NS, 30 * NS])
    assert [pulse.fall for pulse in found] == pytest.approx([15 * NS, 34 * NS])


def test_address_read_at_fall_not_rise(tmp_path):
    print("ADDR changes after EVT rises: the value at the fall is the new one")
    path = write_waves(tmp_path / "late.dat", [(10 * NS, 15 * NS)], [(5 * NS, 3), (12 * NS, 12)], 20 * NS)
    assert [pulse.address for pulse in pulses.read_pulses(path)] == [12]


def test_moving_address_unknown(tmp_path):
    print("ADDR moving at the falling edge reads as no address")
    path = write_waves(tmp_path / "moving.dat", [(10 * NS, 15 * NS)], [(5 * NS, 0), (15 * NS, 15)], 20 * NS)
    assert [pulse.address for pulse in pulses.read_pulses(path)] == [None]


def test_pulses_window(two_pulses):
    print("only pulses whose fall lies inside the window are counted")
    assert len(pulses.read_pulses(two_pulses, stop=20 * NS)) == 1
    assert len(pulses.read_pulses(two_pulses, start=20 * NS)) == 1


def test_evt_high_at_end_fails(tmp_path):
    print("a run that ends with EVT high has a cut pulse and must fail")
    path = write_waves(tmp_path / "high.dat", [(10 * NS, 15 * NS), (18 * NS, 30 * NS)], [(10.3 * NS, 5)], 25 * NS)
    with pytest.raises(MeasureError, match="EVT is high"):
        pulses.read_pulses(path)


@pytest.mark.parametrize("damage, message", [
    ("missing", "No such file"), ("cut", "cut short"), ("garbled", "not a number"), ("no_evt", "no vector")])
def test_bad_input_fails(tmp_path, two_pulses, damage, message):
    print(f"input {damage}: must fail")
    text = two_pulses.read_text()
    path = tmp_path / "bad.dat"
    if damage == "cut":
        path.write_text(text[:-30])
    elif damage == "garbled":
        lines = text.splitlines(keepends=True)
        lines[20] = lines[20].replace("e", "x", 1)
        path.write_text("".join(lines))
    elif damage == "no_evt":
        path.write_text(text.replace("v(evt)", "v(out)", 1))
    with pytest.raises(MeasureError, match=message):
        pulses.read_pulses(path)


def pulse_at(rise, address):
    return Pulse(rise * NS, (rise + 3) * NS, address)


def test_match_one_event():
    print("matching: one trigger and its pulse, correct")
    assert match([(100 * NS, 7)], [pulse_at(103.2, 7)], DELAY) == (["correct"], 0)


def test_match_prefers_single_event_delay():
    print("matching: of two triggers before a pulse, the one at the single-event delay takes it, in both orders")
    triggers = [(100 * NS, 1), (101 * NS, 2)]
    assert match(triggers, [pulse_at(103.2, 3)], DELAY) == (["wrong_address", "lost"], 0)
    assert match(triggers[::-1], [pulse_at(103.2, 3)], DELAY) == (["lost", "wrong_address"], 0)
    later = [pulse_at(104.2, 2)]
    assert match(triggers, later, DELAY) == (["lost", "correct"], 0)
    assert match(triggers[::-1], later, DELAY) == (["correct", "lost"], 0)


def test_match_tie_takes_earlier():
    print("matching: two triggers equally far from the delay, the earlier takes the pulse")
    triggers = [(100 * NS, 1), (101 * NS, 2)]
    assert match(triggers, [pulse_at(103.7, 1)], 3.2 * NS)[0] == ["correct", "lost"]


def test_match_one_to_one():
    print("matching: two pulses and two triggers pair one to one, never both on one trigger")
    triggers = [(100 * NS, 1), (110 * NS, 2)]
    found = [pulse_at(103.2, 1), pulse_at(113.2, 2)]
    assert match(triggers, found, DELAY) == (["correct", "correct"], 0)
    assert match([triggers[0]], found, DELAY) == (["correct"], 1)


def test_match_window():
    print("matching: a trigger after the rise, or over 8 ns before it, takes no pulse")
    assert match([(104 * NS, 1)], [pulse_at(103.2, 1)], DELAY) == (["lost"], 1)
    assert match([(95 * NS, 1)], [pulse_at(103.2, 1)], DELAY) == (["lost"], 1)
    assert match([(95.5 * NS, 1)], [pulse_at(103.2, 1)], DELAY) == (["correct"], 0)


def test_match_unknown_address_is_wrong():
    print("matching: a pulse with no readable address counts as a wrong address")
    assert match([(100 * NS, 0)], [pulse_at(103.2, None)], DELAY) == (["wrong_address"], 0)
