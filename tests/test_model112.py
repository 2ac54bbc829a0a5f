"""112-pixel model checks"""

import importlib.util
import json
from pathlib import Path

import numpy as np
import pytest

from caecol import blocks, pulses
from caecol.measure import MeasureError
from model import column, rate, sequence
from model.column import Parameters, run

ROOT = Path(__file__).resolve().parents[1]
NS = 1e-9
TYPICAL = json.loads((ROOT / "model/typical.json").read_text())["parameters"]

# round figures near the typical corner, with no timing spread so every case is exact
ROUND = dict(dead_time_ns=11.0, hold_ns=5.0, release_ns=0.5, window_ns=2.0, gap_ns=0.3, take_ns=1.2,
             evt_fall_ns=0.3, latency_ns=3.6, latency_spread_ns=0.0, jitter_estimate_ps=0.0, slew_v_per_ns=0.25,
             cathode_ff=60.0)


@pytest.fixture
def typical():
    return Parameters(**ROUND)


@pytest.mark.parametrize("pixels, bits", [(2, 1), (16, 4), (17, 5), (112, 7), (128, 7)])
def test_address_bits(pixels, bits):
    print(f"address width of {pixels} pixels: {bits} bits")
    assert column.address_bits(pixels) == bits


def test_address_bits_of_one_pixel_fails():
    print("a column of one pixel has no address and must fail")
    with pytest.raises(ValueError, match="two pixels"):
        column.address_bits(1)


def test_last_pixel_of_112(typical):
    print("pixel 111 on a 112-pixel column: one event with address 111")
    pulses_out = run([(100 * NS, 111)], typical, pixels=112)
    assert [pulse.address for pulse in pulses_out] == [111]


@pytest.mark.parametrize("pixels, pixel", [(16, 16), (112, 112), (112, -1)])
def test_pixel_outside_column_fails(typical, pixels, pixel):
    print(f"a photon in pixel {pixel} on a {pixels}-pixel column must fail")
    with pytest.raises(ValueError, match="outside"):
        run([(100 * NS, pixel)], typical, pixels=pixels)


def test_bits_or_to_seven_bit_address(typical):
    print("pixels 96 and 15 inside one latch window: the bits OR to 111")
    photons = [(100 * NS, 96), (101.5 * NS, 15)]
    pulses_out = run(photons, typical, pixels=112)
    assert [pulse.address for pulse in pulses_out] == [111]
    assert pulses.match(photons, pulses_out, typical.evt_delay)[0] == ["wrong_address", "lost"]


def test_default_column_is_16_pixels(typical):
    print("the model, the sequence and the sweep default to 16 pixels, with the same draws as before")
    photons = [(100 * NS * index, index % 16) for index in range(1, 40)]
    assert run(photons, typical) == run(photons, typical, pixels=16)
    assert sequence.ColumnSequence().photons == sequence.ColumnSequence(pixels=16).photons
    parameters = Parameters(**TYPICAL)
    assert rate.sweep(parameters, points=5, photons=500) == rate.sweep(parameters, points=5, photons=500, pixels=16)


def test_typical_16_pixel_rate_unchanged():
    print("the 16-pixel sweep on model/typical.json still peaks at 64.18 Mcount/s")
    assert rate.peak(rate.sweep(Parameters(**TYPICAL))) == pytest.approx(64.18188648008483, rel=1e-12)


def test_112_pixel_sweep_uses_every_pixel():
    print("a 112-pixel sweep spreads its photons over all 112 pixels and has a peak inside the sweep")
    parameters = Parameters(**TYPICAL)
    results = rate.sweep(parameters, pixels=112)
    assert 25 < rate.peak(results) < 200
    stream = sequence.poisson(np.random.default_rng(2), 1e8, 0.0, count=4000, pixels=tuple(range(112)))
    assert max(pixel for _, pixel in stream) == 111
    assert len({pixel for _, pixel in stream}) == 112


def test_sequence_over_112_pixels():
    print("the seeded 10 us sequence over 112 pixels: its column part reaches beyond pixel 15, then pixel 5 alone")
    plan = sequence.ColumnSequence(pixels=112)
    assert plan.pixels == 112
    assert max(pixel for _, pixel in plan.column) > 15
    assert all(0 <= pixel < 112 for _, pixel in plan.column)
    assert {pixel for _, pixel in plan.saturation} == {sequence.SATURATION_PIXEL}
    lines = sequence.trigger_sources(plan.photons, 112)
    assert len(lines) == 112
    assert lines[111].startswith("vtrigger111 t111 0 ")


def pulse_waves(addresses, vddl=1.2, step=0.1 * NS):
    """EVT pulses 50 ns apart, 3 ns high, with ADDR set 1 ns into each pulse."""
    time = np.arange(0.0, 50 * NS * (len(addresses) + 1), step)
    evt = np.zeros_like(time)
    bits = np.zeros((7, time.size))
    for index, address in enumerate(addresses):
        rise = 50 * NS * (index + 1)
        evt[(time >= rise) & (time < rise + 3 * NS)] = vddl
        for bit in range(7):
            bits[bit, time >= rise + 1 * NS] = vddl * (address >> bit & 1)
    waves = {"time": time, "v(vddl)": np.full_like(time, vddl), "v(evt)": evt}
    waves.update({f"v(addr{bit})": bits[bit] for bit in range(7)})
    return waves


def test_seven_bit_pulses():
    print("EVT pulses read with 7 address bits: addresses up to 111")
    addresses = [111, 0, 95, 64, 32]
    found = pulses.evt_pulses(pulse_waves(addresses), bits=7)
    assert [pulse.address for pulse in found] == addresses
    assert pulses.pulse_vectors(7)[-1] == "v(addr6)"
    assert [pulse.address for pulse in pulses.evt_pulses(pulse_waves(addresses))] == [15, 0, 15, 0, 0]


def test_112_event_vectors():
    print("the 112-pixel block run reads seven ADDR bits and the cathodes of its scored pixels")
    names = blocks.event_vectors((111, 0, 95), 7)
    assert "v(addr6)" in names and "v(addr7)" not in names
    assert [name for name in names if name.startswith("v(k")] == ["v(k0)", "v(k95)", "v(k111)"]
    assert blocks.event_vectors() == blocks.event_vectors(blocks.SCORED_PIXELS, 4)


def model_bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "bench/model_bench.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_112_deck_takes_the_corner_netlist(tmp_path, monkeypatch):
    print("the 112-pixel events deck includes the corner's netlist and column112, and no cell file of its own")
    bench = model_bench()
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    target = tmp_path / "events.sp"
    bench.write_deck(ROOT / "bench/model_events112.sp", target, bench.COLUMNS[112], {"dsel": 3})
    text = target.read_text()
    includes = [line.split()[1] for line in text.splitlines() if line.startswith(".include")]
    assert includes[:2] == [str(tmp_path / "header.spice"), str(tmp_path / "cells.spice")]
    assert not any("cells/" in name or "harness" in name for name in includes)
    assert "events_triggers.inc" in includes
    assert ".subckt column112 " in text and "column112\n" in text
    assert text.rstrip().endswith(".param dsel=3\n.end".rstrip())


def test_112_waves_renamed(tmp_path):
    print("a 112-pixel run's supply vectors are read under the 16-pixel names, and a missing one fails")
    bench = model_bench()
    path = tmp_path / "column.dat"
    rows = "\n".join(f"{index * 1e-9:.3e} 1.2 0 {' '.join(['0'] * 7)}" for index in range(20))
    path.write_text("time v(vddl_column) v(evt) " + " ".join(f"v(addr{bit})" for bit in range(7)) + "\n" + rows + "\n")
    waves = bench.read_waves(path, bench.COLUMNS[112], pulses.pulse_vectors(7))
    assert "v(vddl)" in waves and "v(vddl_column)" not in waves
    with pytest.raises(MeasureError, match="vddh_column"):
        bench.read_waves(path, bench.COLUMNS[112], ["time", "v(vddh)"])


def test_112_events_plan_matches_its_deck():
    print("the 112-pixel events deck writes the cathode of every scored pixel, and the priming event comes first")
    bench = model_bench()
    decks = bench.COLUMNS[112]
    text = (ROOT / "bench" / decks.events).read_text()
    written = next(line for line in text.splitlines() if line.startswith("wrdata events.dat"))
    for pixel in decks.scored:
        assert f" v(k{pixel}) " in written
    assert [pixel for _, pixel in bench.EVENTS112[1:]] == list(decks.scored)
    assert all(later - earlier >= 30e-9 for (earlier, _), (later, _) in zip(bench.EVENTS112, bench.EVENTS112[1:]))
