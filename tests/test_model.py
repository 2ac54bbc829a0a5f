"""Count-loss model checks"""

import json
import math

import pytest

from caecol.pulses import match, tally
from model import column
from model.column import Parameters, run

NS = 1e-9

# round figures near the typical corner, with no timing spread so every case is exact
TYPICAL = dict(dead_time_ns=11.0, hold_ns=5.0, release_ns=0.5, window_ns=2.0, gap_ns=0.3, take_ns=1.2,
               evt_fall_ns=0.3, latency_ns=3.6, latency_spread_ns=0.0, jitter_estimate_ps=0.0, slew_v_per_ns=0.25,
               cathode_ff=60.0)


def lead(excess):
    """Head start in ns of an avalanche from this excess bias, through 1 kOhm x 60 fF."""
    return 0.06 * math.log(3.0 / excess)


@pytest.fixture
def typical():
    return Parameters(**TYPICAL)


def photons_at(times_ns, pixel):
    return [(time * NS, pixel) for time in times_ns]


def outcomes(photons, pulses, parameters):
    return match(photons, pulses, parameters.evt_delay)[0]


def test_single_event_edges(typical):
    print("single event: EVT rises after take and window, falls after hold, release and EVT fall")
    pulses = run(photons_at([100.0], 9), typical)
    assert len(pulses) == 1
    assert pulses[0].rise == pytest.approx(103.2 * NS)
    assert pulses[0].fall == pytest.approx(105.8 * NS)
    assert pulses[0].address == 9


def test_single_pixel_far_below_dead_time(typical):
    print("one pixel every 100 ns: every photon is an event of its own")
    photons = photons_at([100.0 * index for index in range(1, 11)], 3)
    pulses = run(photons, typical)
    assert len(pulses) == 10
    assert tally(outcomes(photons, pulses, typical)) == {"correct": 10, "wrong_address": 0, "lost": 0}


def test_single_pixel_far_above_dead_time(typical):
    print("one pixel every 3 ns, inside its 5 ns hold: one event that lasts to the last photon's release")
    photons = photons_at([100.0 + 3.0 * index for index in range(20)], 6)
    pulses = run(photons, typical)
    assert len(pulses) == 1

    # every photon finds about 0.85 V of excess bias, above the latch level, and restarts the hold early
    head = 0.0
    for _ in range(19):
        head = lead(1.35 - 0.25 * (2.0 - head))
    assert pulses[0].fall == pytest.approx((157.0 + 5.0 - head + 0.8) * NS, abs=1e-12)
    assert pulses[0].fall == pytest.approx(162.7256 * NS, abs=1e-13)
    assert tally(outcomes(photons, pulses, typical)) == {"correct": 1, "wrong_address": 0, "lost": 19}


def test_single_pixel_just_after_release(typical):
    print("one pixel every 7 ns, after its release: each photon starts an event")
    photons = photons_at([100.0 + 7.0 * index for index in range(10)], 6)
    assert len(run(photons, typical)) == 10


def test_retrigger_before_release(typical):
    print("pixel 4 again 4.5 ns later, before its 5 ns release, at 1.225 V of excess: one event, its hold restarted early")
    pulses = run(photons_at([100.0, 104.5], 4), typical)
    assert len(pulses) == 1
    assert pulses[0].fall == pytest.approx((110.3 - lead(1.225)) * NS)


def test_low_retrigger_before_release(typical):
    print("pixel 4 again 2 ns later, at 0.6 V of excess: a full avalanche that restarts the hold")
    pulses = run(photons_at([100.0, 102.0], 4), typical)
    assert len(pulses) == 1
    assert pulses[0].fall == pytest.approx((107.8 - lead(0.6)) * NS)


def test_retrigger_just_over_latch_level(typical):
    print("pixel 4 again 0.3 ns later, after its trigger, at 0.175 V of excess: a full avalanche that restarts the hold")
    pulses = run(photons_at([100.0, 100.3], 4), typical)
    assert len(pulses) == 1
    assert pulses[0].fall == pytest.approx((106.1 - lead(0.175)) * NS)


def test_photon_inside_trigger_merged(typical):
    print("pixel 4 again 0.2 ns later, inside its trigger: the pulse is stretched and the hold is not restarted")
    pulses = run(photons_at([100.0, 100.2, 100.4], 4), typical)
    assert len(pulses) == 1
    assert pulses[0].fall == pytest.approx(105.8 * NS)


def test_retrigger_after_release(typical):
    print("pixel 4 again 7 ns later, after its release: two events")
    pulses = run(photons_at([100.0, 107.0], 4), typical)
    assert [pulse.address for pulse in pulses] == [4, 4]
    assert pulses[1].rise == pytest.approx((110.2 - lead(1.8)) * NS)


def test_trigger_under_latch_level_ignored(typical):
    print("a second photon at the same instant finds the excess bias at the latch level and is ignored")
    pulses = run([(100 * NS, 4), (100 * NS, 4)], typical)
    assert len(pulses) == 1
    assert pulses[0].fall == pytest.approx(105.8 * NS)


def test_two_pixels_inside_window(typical):
    print("pixel 2 takes the bus 1.5 ns after pixel 1, inside the 2 ns window: bits OR to 3")
    photons = [(100 * NS, 1), (101.5 * NS, 2)]
    pulses = run(photons, typical)
    assert [pulse.address for pulse in pulses] == [3]
    assert outcomes(photons, pulses, typical) == ["wrong_address", "lost"]


def test_two_pixels_outside_window(typical):
    print("pixel 2 takes the bus 2.5 ns after pixel 1, after the window but while busy: lost, busy extended")
    photons = [(100 * NS, 1), (102.5 * NS, 2)]
    pulses = run(photons, typical)
    assert [pulse.address for pulse in pulses] == [1]
    assert pulses[0].fall == pytest.approx(108.3 * NS)
    assert outcomes(photons, pulses, typical) == ["correct", "lost"]


def test_pixel_inside_gap_lost(typical):
    print("pixel 2 takes the bus 0.1 ns after the bus is free, inside the 0.3 ns gap: lost")
    photons = [(100 * NS, 1), (104.4 * NS, 2)]
    pulses = run(photons, typical)
    assert [pulse.address for pulse in pulses] == [1]
    assert pulses[0].fall == pytest.approx(110.2 * NS)


def test_pixel_after_gap_new_event(typical):
    print("pixel 2 takes the bus 0.4 ns after the bus is free, after the gap: a new event")
    pulses = run([(100 * NS, 1), (104.7 * NS, 2)], typical)
    assert [pulse.address for pulse in pulses] == [1, 2]


def test_order_of_photons_does_not_matter(typical):
    print("the same photons given out of order give the same pulses")
    photons = [(100 * NS, 1), (101.5 * NS, 2), (150 * NS, 7)]
    assert run(photons, typical) == run(photons[::-1], typical)


def test_timing_spread_is_seeded():
    print("with a timing spread, one seed gives one answer")
    parameters = Parameters(**{**TYPICAL, "latency_spread_ns": 0.4, "jitter_estimate_ps": 20.0})
    photons = [(100 * NS * index, index % 16) for index in range(1, 50)]
    assert run(photons, parameters, seed=3) == run(photons, parameters, seed=3)
    assert parameters.timing_sigma == pytest.approx(((0.4 ** 2 / 12 + 0.02 ** 2) ** 0.5) * NS)


def test_parameters_checked(tmp_path):
    print("parameters: a missing, negative or inconsistent value fails")
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps({"parameters": {**TYPICAL}}))
    assert Parameters.load(path) == Parameters(**TYPICAL)
    path.write_text(json.dumps({"parameters": {key: value for key, value in TYPICAL.items() if key != "gap_ns"}}))
    with pytest.raises(ValueError, match="gap_ns"):
        Parameters.load(path)
    path.write_text(json.dumps({"parameters": {**TYPICAL, "hold_ns": -1.0}}))
    with pytest.raises(ValueError):
        Parameters.load(path)
    path.write_text(json.dumps({"parameters": {**TYPICAL, "hold_ns": 3.0}}))
    with pytest.raises(ValueError, match="outlast"):
        Parameters.load(path)
    path.write_text(json.dumps({"parameters": {**TYPICAL, "slew_v_per_ns": 0.0}}))
    with pytest.raises(ValueError, match="above zero"):
        Parameters.load(path)


def test_excess_bias(typical):
    print("excess bias: latch level after the avalanche, 1.35 V at release, 2.7 V after one dead time, then 3.0 V")
    cathode = column.Cathode(typical)
    cathode.release, head = cathode.trigger(100 * NS)
    assert head == 0.0
    assert cathode.release == pytest.approx(105 * NS)
    assert cathode.excess(100 * NS) == pytest.approx(0.1)
    assert cathode.excess(103 * NS) == pytest.approx(0.85)
    assert cathode.excess(105 * NS) == pytest.approx(1.35)
    assert cathode.excess(111 * NS) == pytest.approx(2.7)
    assert cathode.excess(150 * NS) == pytest.approx(3.0)
