"""112-pixel stress, race and setup set-up checks"""

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_stress_triggers_match_their_generator(tmp_path):
    output = tmp_path / "triggers.inc"
    subprocess.run([sys.executable, "bench/make_column112_stress.py", "--output", str(output)], cwd=ROOT, check=True)
    assert output.read_text() == (ROOT / "bench/column112_stress_triggers.inc").read_text()


def test_stress_fires_every_pixel_once_after_the_prime():
    text = (ROOT / "bench/column112_stress_triggers.inc").read_text()
    pulses = {int(pixel): len(re.findall(r"\+2\*edge\+width\}", body))
              for pixel, body in re.findall(r"^vtrigger(\d+) t\d+ 0 pwl\((.*)\)$", text, re.MULTILINE)}
    assert sorted(pulses) == list(range(112))
    assert sum(pulses.values()) == 113
    assert len(re.findall(r"^xspad\d+ ", text, re.MULTILINE)) == 112


def configured(module, names):
    """Values of the measurement's settings after the 112-pixel module configures it, in a fresh process."""
    code = (f"from caecol import {module}; {module}.configure(); "
            f"print(repr([getattr({module}.{names[0]}, name) for name in {names[1:]!r}]))")
    done = subprocess.run([sys.executable, "-c", code], cwd=ROOT, check=True, capture_output=True, text=True)
    return eval(done.stdout)


def test_race_reads_seven_bits_and_its_two_pixels():
    bits, first, second, vectors = configured("race112", ["race", "ADDRESS_BITS", "FIRST_ADDRESS", "SECOND_ADDRESS",
                                                          "VECTORS"])
    assert bits == 7
    assert first ^ second == 0b1111111
    assert [name for name in vectors if name.startswith("v(addr")] == [f"v(addr{bit})" for bit in range(7)]


def test_race_without_a_plan_fails(tmp_path):
    done = subprocess.run([sys.executable, "-m", "caecol.race112", str(tmp_path)], cwd=ROOT, capture_output=True,
                          text=True)
    assert done.returncode != 0
    assert "wrong_addresses = nan" in done.stdout


def test_setup_reads_the_bits_that_pixel_111_sets():
    inputs, trigger = configured("setup112", ["measure", "REGISTER_INPUTS", "SCORED_TRIGGER"])
    assert inputs == [f"v(xcolumn.bit{bit})" for bit in (0, 1, 2, 3, 5, 6)]
    assert trigger == "v(t111)"


def test_setup_without_waveforms_fails(tmp_path):
    done = subprocess.run([sys.executable, "-m", "caecol.setup112", str(tmp_path / "setup.dat"), "--search",
                           str(tmp_path / "search.dat")], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    assert "margin_ps = 0" not in done.stdout
