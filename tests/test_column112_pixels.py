"""112-pixel bench pixel sets"""

import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def generator():
    spec = importlib.util.spec_from_file_location("make_column112_pixels", ROOT / "bench/make_column112_pixels.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.mark.parametrize("file_name", ["column112_events_pixels.inc", "column112_positions_pixels.inc"])
def test_committed_pixel_files_match_their_generator(file_name):
    print(f"pixel sets: bench/{file_name} as generated")
    module = generator()
    name, prime, order = module.FILES[file_name]
    assert (ROOT / "bench" / file_name).read_text() == module.pixels_file(
        name, prime, order, "python3 bench/make_column112_pixels.py")


def test_chosen_events_set_and_clear_every_line():
    print("pixel sets: every address line set and cleared by the chosen events, pixel 111 among them")
    module = generator()
    addresses = [module.EVENTS_PRIME] + module.EVENTS_ORDER
    assert 111 in module.EVENTS_ORDER
    assert all(before != after for before, after in zip(addresses, addresses[1:]))
    for bit in range(7):
        levels = [address >> bit & 1 for address in addresses]
        moves = {(before, after) for before, after in zip(levels, levels[1:]) if before != after}
        assert moves == {(0, 1), (1, 0)}, bit


def test_chosen_events_reach_both_ends():
    print("pixel sets: chosen events near the column end and at its far end")
    module = generator()
    assert min(module.EVENTS_ORDER) == 0 and max(module.EVENTS_ORDER) == 111
    assert sum(pixel < 32 for pixel in module.EVENTS_ORDER) >= 3
    assert sum(pixel >= 80 for pixel in module.EVENTS_ORDER) >= 3


def test_positions_fire_every_pixel_once():
    print("pixel sets: every position once")
    module = generator()
    assert sorted(module.POSITIONS_ORDER) == list(range(112))


@pytest.mark.parametrize("file_name", ["column112_events_pixels.inc", "column112_positions_pixels.inc"])
def test_every_fired_pixel_has_a_detector(file_name):
    print(f"pixel sets: a SPAD on each fired pixel and a junction capacitance on every other, bench/{file_name}")
    text = (ROOT / "bench" / file_name).read_text()
    triggered = {int(pixel) for pixel in re.findall(r"^vtrigger(\d+) t\1 0 pwl", text, re.MULTILINE)}
    detectors = {int(pixel) for pixel in re.findall(r"^xspad(\d+) k\1 anode t\1 spad$", text, re.MULTILINE)}
    junctions = {int(pixel) for pixel in re.findall(r"^cjunction(\d+) k\1 anode 50f$", text, re.MULTILINE)}
    assert triggered == detectors
    assert detectors | junctions == set(range(112)) and not detectors & junctions
    marker = re.search(r"^btrigger trigger 0 v = (.*?)\n(?!\+)", text, re.MULTILINE | re.DOTALL).group(1)
    assert {int(pixel) for pixel in re.findall(r"v\(t(\d+)\)", marker)} == triggered
