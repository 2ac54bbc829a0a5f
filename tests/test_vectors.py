"""Model vectors and sequence checks"""

import subprocess
import sys
from pathlib import Path

import pytest

from caecol.pulses import Pulse
from model import __main__ as command
from model import sequence

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests/cases/model_parameters.json"
NS = 1e-9


def run_vectors(*arguments):
    return subprocess.run([sys.executable, "-m", "model", "vectors", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True)


def data_lines(path):
    return [line for line in path.read_text().splitlines() if not line.startswith("//")]


def test_vectors_files(tmp_path):
    print("vectors: hex addresses in time order and 16 counts that add up to them")
    events, counts = tmp_path / "events.hex", tmp_path / "counts.hex"
    result = run_vectors(CASE, events, counts)
    assert result.returncode == 0, result.stderr
    addresses = [int(line, 16) for line in data_lines(events)]
    totals = [int(line, 16) for line in data_lines(counts)]
    assert len(totals) == 16
    assert sum(totals) == len(addresses)
    assert all(totals[pixel] == addresses.count(pixel) for pixel in range(16))
    assert events.read_text().startswith("//") and counts.read_text().startswith("//")

    # a 10 us sequence at 10 Mcount/s loses a few percent at most
    assert 80 <= len(addresses) <= 110


def test_counts_saturate():
    print("counts: an address past 65535 events stays at 65535, the others are untouched")
    pulses = [Pulse(0.0, 1.0, 7)] * 65537 + [Pulse(0.0, 1.0, 3)] * 2
    counts = command.counts_by_address(pulses)
    assert counts[7] == 65535
    assert counts[3] == 2
    assert sum(counts) == 65537


@pytest.mark.parametrize("text", [None, "{", '{"parameters": {"hold_ns": 5.0}}'])
def test_vectors_bad_parameters_fail(tmp_path, text):
    print("vectors: a missing, garbled or incomplete parameter file fails")
    path = tmp_path / "parameters.json"
    if text is not None:
        path.write_text(text)
    result = run_vectors(path, tmp_path / "events.hex", tmp_path / "counts.hex")
    assert result.returncode != 0
    assert not (tmp_path / "events.hex").exists()


def test_sequence_seeded():
    print("sequence: one seed, one sequence; 10 us at 10 Mcount/s holds about 100 photons")
    first, second = sequence.ColumnSequence(), sequence.ColumnSequence()
    assert first.photons == second.photons
    assert 70 <= len(first.column) <= 130
    assert all(pixel == sequence.SATURATION_PIXEL for _, pixel in first.saturation)
    assert len(first.saturation) == sequence.SATURATION_PHOTONS
    assert first.column[-1][0] < first.split <= first.saturation[0][0]


def test_trigger_pulses_merge():
    print("triggers: a photon inside the last pulse of its pixel stretches that pulse")
    lines = sequence.trigger_sources([(10 * NS, 2), (10.2 * NS, 2), (20 * NS, 2), (15 * NS, 4)], pixels=5)
    assert lines[0] == "vtrigger0 t0 0 0"
    assert lines[2] == ("vtrigger2 t2 0 pwl(0.0000n 0 10.0000n 0 10.0500n 1 10.4500n 1 10.5000n 0 "
                        "20.0000n 0 20.0500n 1 20.2500n 1 20.3000n 0)")
    assert lines[4].startswith("vtrigger4 t4 0 pwl(0.0000n 0 15.0000n 0 15.0500n 1")


def test_trigger_length_matches_model():
    print("triggers: the model's avalanche length is the bench pulse between its half-level crossings")
    from model import column
    assert column.TRIGGER_ON == pytest.approx(sequence.EDGE + sequence.WIDTH)
