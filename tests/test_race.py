"""Release race measurement checks"""

import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

from caecol import race

VDDL = 1.2
PRIME = 1.0
FIRST = 5.0
SETTLE = 8.0
RISE = 0.1
FALL = 0.2
BIT_EDGE = 0.05
NAMES = ["time", "v(vddl)", "v(trigger)", "v(evt)", "v(addr0)", "v(addr1)", "v(addr2)", "v(addr3)", "v(xcolumn.event)"]


def edges(changes, start, edge):
    """Breakpoints in ns of a signal that starts at start and ramps to each (mid time, level) over edge."""
    points = [(0.0, start)]
    level = start
    for middle, target in changes:
        points += [(middle - edge / 2, level), (middle + edge / 2, target)]
        level = target
    return points


def pulses(*spans):
    """EVT breakpoints for (rise, fall) pairs in ns at their VDDL/2 crossings; fall None stays high."""
    changes = []
    for rise, fall in spans:
        changes.append((rise, VDDL))
        if fall is not None:
            changes.append((fall, 0.0))
    points = [(0.0, 0.0)]
    for middle, target in changes:
        edge = RISE if target else FALL
        points += [(middle - edge / 2, points[-1][1]), (middle + edge / 2, target)]
    return points


def point(offset, evt, addresses, end=None):
    """Columns of one sweep point, primed by pixel 15; addresses are (time, value) changes from 15."""
    end = FIRST + offset + SETTLE if end is None else end
    trigger = edges([(PRIME, 1.0), (PRIME + 0.25, 0.0), (FIRST, 1.0), (FIRST + 0.25, 0.0), (FIRST + offset, 1.0),
                     (FIRST + offset + 0.25, 0.0)], 0.0, 0.05)
    bits = [edges([(moment, VDDL * (value >> bit & 1)) for moment, value in addresses], VDDL, BIT_EDGE)
            for bit in range(4)]
    event = edges([(FIRST + 0.5, VDDL), (FIRST + 5.8, 0.0)], 0.0, 0.05)
    signals = [[(0.0, VDDL)], trigger, evt, *bits, event]

    # sample every breakpoint plus a coarse grid, so linear interpolation is exact
    grid = {round(moment, 6) for signal in signals for moment, _ in signal}
    grid |= set(np.round(np.arange(0.0, end, 1.0), 6))
    time = np.array(sorted(moment for moment in grid if 0.0 <= moment <= end) + ([end] if end not in grid else []))
    columns = [np.interp(time, *zip(*signal)) for signal in signals]
    return np.column_stack([time * 1e-9] + columns)


def write_case(name, points, plan=None):
    """A run folder with one file per point; plan overrides the listed (index, offset ns, stop ns)."""
    folder = CASES / name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    listed = []
    for index, (offset, data) in enumerate(points):
        with open(folder / f"race_{index}.dat", "w") as file:
            file.write(" " + " ".join(f"{name:<17}" for name in NAMES) + "\n")
            for row in data:
                file.write(" " + " ".join(f"{value: .7e}" for value in row) + "\n")
        listed.append((index, offset, data[-1, 0] * 1e9))
    lines = ["release race on a grid of 2E-11 s from the centre"] + [f"point {index} offset {offset * 1e-9:.6e} stop {stop * 1e-9:.6e}"
                                  for index, offset, stop in (plan or listed)]
    (folder / "race_plan.txt").write_text("\n".join(lines) + "\n")
    return folder


def run(folder):
    result = subprocess.run([sys.executable, "-m", "caecol.race", str(folder)], cwd=ROOT, capture_output=True, text=True)
    print(result.stdout, result.stderr)
    return result


def figures(result):
    found = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            found[name] = float(value)
    return found


# build points whose address settles 0.4 ns after each EVT rise
def separate(offset, low, high=4.3, second_high=4.0):
    rise = FIRST + 2.0
    second = rise + high + low
    return offset, point(offset, pulses((rise, rise + high), (second, second + second_high)),
                         [(rise + 0.4, 5), (second + 0.4, 10)])


def merged(offset):
    rise = FIRST + 2.0
    return offset, point(offset, pulses((rise, rise + 9.0)), [(rise + 0.4, 5)])


def test_known_low_width():
    result = run(write_case("race_low_width", [separate(6.5, low=1.2)]))
    assert result.returncode == 0
    found = figures(result)
    assert found["min_clk_low_ns"] == pytest.approx(1.2, abs=1e-3)
    assert found["wrong_addresses"] == 0
    assert found["two_pulse_points"] == 1


def test_known_period_and_hold():
    result = run(write_case("race_period", [separate(6.5, low=1.2, second_high=3.1)]))
    assert result.returncode == 0
    found = figures(result)
    assert found["min_period_ns"] == pytest.approx(1.2 + 3.1, abs=1e-3)
    assert found["addr_hold_ns"] == pytest.approx(1.2 + 0.4, abs=1e-3)
    assert found["min_clk_high_ns"] == pytest.approx(3.1, abs=1e-3)
    assert found["addr_valid_ns"] == pytest.approx(3.1 - 0.4, abs=1e-3)


@pytest.mark.parametrize("name, shapes", [("race_period_first", ((0.7, 2.5), (1.9, 3.0))),
                                          ("race_period_last", ((1.9, 3.0), (0.7, 2.5)))])
def test_shortest_period_and_hold_over_points(name, shapes):
    points = [separate(6.0 + index, low, second_high=high) for index, (low, high) in enumerate(shapes)]
    found = figures(run(write_case(name, points)))
    assert found["min_period_ns"] == pytest.approx(0.7 + 2.5, abs=1e-3)
    assert found["addr_hold_ns"] == pytest.approx(0.7 + 0.4, abs=1e-3)
    assert found["min_clk_high_ns"] == pytest.approx(2.5, abs=1e-3)
    assert found["addr_valid_ns"] == pytest.approx(2.5 - 0.4, abs=1e-3)


def test_addr_valid_without_a_change_runs_from_the_rise():
    # pixel 10 latches 5 again, so ADDR holds from before its rise and its pulse counts whole
    rise = FIRST + 2.0
    second = rise + 4.3 + 1.0
    data = point(7.0, pulses((rise, rise + 4.3), (second, second + 1.7)), [(rise + 0.4, 5)])
    found = figures(run(write_case("race_same_address", [(7.0, data)])))
    assert found["addr_valid_ns"] == pytest.approx(1.7, abs=1e-3)
    assert found["addr_hold_ns"] == pytest.approx(math.nan, nan_ok=True)


def test_run_ending_inside_the_last_pulse_fails():
    rise = FIRST + 2.0
    second = rise + 5.5
    data = point(7.0, pulses((rise, rise + 4.3), (second, None)), [(rise + 0.4, 5), (second + 0.4, 10)])
    expect_failure(write_case("race_open_pulse", [(7.0, data)]), "before the release that ends that pulse")


def test_low_width_is_not_the_high_width():
    found = figures(run(write_case("race_low_high", [separate(7.0, low=2.7, high=0.9)])))
    assert found["min_clk_low_ns"] == pytest.approx(2.7, abs=1e-3)
    assert found["min_clk_high_ns"] == pytest.approx(0.9, abs=1e-3)


def test_runt_counts_with_its_width():
    # the dip from 1.2 V to 0.36 V crosses 0.6 V 0.142857 ns into its 0.2 ns fall and 0.057143 ns into its rise
    rise = FIRST + 2.0
    evt = [(0.0, 0.0), (rise - 0.05, 0.0), (rise + 0.05, VDDL), (11.0, VDDL), (11.2, 0.36), (11.4, VDDL),
           (12.0, VDDL), (12.2, 0.8), (12.4, VDDL), (14.0, VDDL), (14.2, 0.0)]
    data = point(6.0, evt, [(rise + 0.4, 5), (11.6, 5)])
    result = run(write_case("race_runt", [(6.0, data)]))
    found = figures(result)
    assert found["min_clk_low_ns"] == pytest.approx(0.2 - 0.142857 + 0.057143, abs=1e-4)
    assert found["min_period_ns"] == pytest.approx(14.1 - 11.142857, abs=1e-4)
    assert found["two_pulse_points"] == 1
    assert found["wrong_addresses"] == 0


@pytest.mark.parametrize("name, lows", [("race_worst_first", (0.8, 1.5)), ("race_worst_last", (1.5, 0.8))])
def test_shortest_low_over_points(name, lows):
    points = [separate(6.0 + index, low) for index, low in enumerate(lows)]
    assert figures(run(write_case(name, points)))["min_clk_low_ns"] == pytest.approx(0.8, abs=1e-3)


@pytest.mark.parametrize("name, lows", [("race_inner_first", (0.9, 1.6)), ("race_inner_last", (1.6, 0.9))])
def test_shortest_low_inside_a_point(name, lows):
    rise = FIRST + 2.0
    second = rise + 3.0 + lows[0]
    third = second + 0.6 + lows[1]
    data = point(7.0, pulses((rise, rise + 3.0), (second, second + 0.6), (third, third + 2.0)),
                 [(rise + 0.4, 5), (second + 0.4, 10), (third + 0.4, 10)], end=third + 3.0)
    found = figures(run(write_case(name, [(7.0, data)])))
    assert found["min_clk_low_ns"] == pytest.approx(0.9, abs=1e-3)
    assert found["one_pulse_points"] == 0 and found["two_pulse_points"] == 0


def test_merged_point_adds_no_low():
    found = figures(run(write_case("race_merged", [merged(4.0), separate(7.0, low=2.0)])))
    assert found["min_clk_low_ns"] == pytest.approx(2.0, abs=1e-3)
    assert (found["points"], found["one_pulse_points"], found["two_pulse_points"]) == (2, 1, 1)


def test_no_low_anywhere_fails():
    result = run(write_case("race_no_low", [merged(4.0), merged(4.5)]))
    assert result.returncode != 0
    assert math.isnan(figures(result)["min_clk_low_ns"])


def test_mixed_address_is_wrong():
    rise = FIRST + 2.0
    second = rise + 5.5
    mixed = point(7.0, pulses((rise, rise + 4.3), (second, second + 4.0)), [(rise + 0.4, 5), (second + 0.4, 15)])
    found = figures(run(write_case("race_mixed", [(7.0, mixed), separate(7.5, low=1.0)])))
    assert found["wrong_addresses"] == 1


def test_latched_value_is_read_before_the_next_rise():
    # pixel 5's address arrives 0.4 ns after the first rise, so a read too early would see the idle 15
    found = figures(run(write_case("race_read_late", [separate(6.5, low=0.6, high=0.5)])))
    assert found["wrong_addresses"] == 0


def test_wrong_final_address_is_caught():
    rise = FIRST + 2.0
    data = point(4.0, pulses((rise, None)), [(rise + 0.4, 5), (rise + 3.0, 4)])
    assert figures(run(write_case("race_final", [(4.0, data)])))["wrong_addresses"] == 1


def test_unsettled_bit_is_wrong():
    rise = FIRST + 2.0
    data = point(4.0, pulses((rise, None)), [(rise + 0.4, 5)])
    data[data[:, 0] > (rise + 1.0) * 1e-9, 4] = VDDL / 2
    assert figures(run(write_case("race_unsettled", [(4.0, data)])))["wrong_addresses"] == 1


def expect_failure(folder, message):
    result = run(folder)
    assert result.returncode != 0
    assert message in result.stderr
    found = figures(result)
    assert math.isnan(found["min_clk_low_ns"]) and math.isnan(found["wrong_addresses"])
    assert math.isnan(found["min_period_ns"]) and math.isnan(found["addr_hold_ns"])
    assert math.isnan(found["min_clk_high_ns"]) and math.isnan(found["addr_valid_ns"])


def test_evt_never_rising_fails():
    data = point(4.0, [(0.0, 0.0)], [])
    expect_failure(write_case("race_no_evt", [(4.0, data), separate(7.0, low=2.0)]), "EVT never rises")


def test_point_without_priming_event_fails():
    offset, data = separate(6.0, low=1.0)
    early = data[:, 0] < (PRIME + 1.0) * 1e-9
    data[early, 2] = 0.0
    expect_failure(write_case("race_unprimed", [(offset, data)]), "a priming event comes first")


def test_missing_point_file_fails():
    folder = write_case("race_missing", [separate(6.0, low=1.0), separate(7.0, low=2.0)])
    (folder / "race_1.dat").unlink()
    expect_failure(folder, "point 1")


def test_file_cut_mid_line_fails():
    folder = write_case("race_cut", [separate(6.0, low=1.0)])
    path = folder / "race_0.dat"
    text = path.read_text()
    path.write_text(text[: len(text) // 2 + 5])
    expect_failure(folder, "race_0.dat")


def test_file_cut_at_a_line_fails():
    offset, data = separate(6.0, low=1.0)
    folder = write_case("race_short", [(offset, data[: len(data) * 3 // 4])],
                        plan=[(0, offset, data[-1, 0] * 1e9)])
    expect_failure(folder, "before the planned")


def test_garbled_file_fails():
    folder = write_case("race_garbled", [separate(6.0, low=1.0)])
    path = folder / "race_0.dat"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    expect_failure(folder, "not a number")


def test_missing_plan_fails():
    folder = write_case("race_no_plan", [separate(6.0, low=1.0)])
    (folder / "race_plan.txt").unlink()
    expect_failure(folder, "race_plan.txt")


def test_garbled_plan_fails():
    folder = write_case("race_bad_plan", [separate(6.0, low=1.0)])
    path = folder / "race_plan.txt"
    path.write_text(path.read_text().replace("offset", "offest"))
    expect_failure(folder, "is not a point")


def test_empty_plan_fails():
    folder = write_case("race_empty_plan", [separate(6.0, low=1.0)])
    (folder / "race_plan.txt").write_text("release race on a grid of 2E-11 s from the centre\n")
    expect_failure(folder, "no points")


def test_offset_unlike_the_plan_fails():
    offset, data = separate(6.0, low=1.0)
    folder = write_case("race_offset", [(offset, data)], plan=[(0, offset + 0.1, data[-1, 0] * 1e9)])
    expect_failure(folder, "where the plan has")


def test_run_ending_at_the_last_rise_fails():
    rise = FIRST + 2.0
    second = rise + 5.5
    data = point(7.0, pulses((rise, rise + 4.3), (second, None)), [(rise + 0.4, 5), (second + 0.4, 10)],
                 end=second + 0.5)
    expect_failure(write_case("race_early_end", [(7.0, data)]), "before ADDR can settle")


def test_measure_point_reads_offset_and_pulses():
    offset, data = separate(6.5, low=1.2)
    waves = {name: data[:, index] for index, name in enumerate(NAMES)}
    result = race.measure_point(waves)
    assert result["offset"] == pytest.approx(6.5e-9, abs=1e-13)
    assert result["pulses"] == 2
    assert result["addresses"] == [5, 10]
