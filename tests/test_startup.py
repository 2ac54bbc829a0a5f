"""Start-up time post script checks."""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

from caecol import startup

STEP_US = 0.025
RAMP_US = 10.0
END_US = 22.0
VDD = 3.3
VDDL = 1.2


def waveform(core=None, vq=None, vbn=None, vbp=None, vddl=None):
    """Settled supplies and bias nodes, with any column replaced by a function of time in us."""
    time = np.arange(0.0, END_US, STEP_US)
    vddh = VDD * np.clip(time / RAMP_US, 0.0, 1.0)
    vddl = VDDL * np.clip(time / RAMP_US, 0.0, 1.0) if vddl is None else vddl(time)
    columns = {
        "core_ua": core(time) if core else np.full_like(time, 0.8),
        "vq": vq(time) if vq else vddh - 0.9,
        "vbn": vbn(time) if vbn else np.full_like(time, 0.3),
        "vbp": vbp(time) if vbp else np.full_like(time, 0.78),
    }
    return np.column_stack([time * 1e-6, vddh, vddl] + list(columns.values()))


def write_case(name, data, header=True):
    CASES.mkdir(exist_ok=True)
    path = CASES / name
    with open(path, "w") as file:
        if header:
            file.write(" time v(vddh) v(vddl) core_ua v(vq) v(vbn) v(vbp)\n")
        for row in data:
            file.write(" ".join(f"{value:.6g}" for value in row) + "\n")
    return path


def run(path, env=None):
    return subprocess.run([sys.executable, "-m", "caecol.startup", str(path)], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def figure(result):
    assert result.returncode == 0, result.stderr
    name, value = result.stdout.strip().split(" = ")
    assert name == "start_us"
    return float(value)


# VDDH reaches 95 % at 9.5 us, so each case below places its last band entry a known time later
T95 = 0.95 * RAMP_US


def exponential(start, final=0.8, tau=1.0):
    return lambda t: np.where(t < start, 0.0, final * (1 - np.exp(-(t - start) / tau)))


def test_known_settling_reads_three_us():
    # core enters the 10 % band tau * ln 10 after it starts
    core = exponential(T95 + 3.0 - math.log(10))
    assert figure(run(write_case("settle_3us.dat", waveform(core=core)))) == pytest.approx(3.00, abs=0.05)


def test_known_settling_reads_six_us():
    core = exponential(T95 + 6.0 - math.log(10))
    assert figure(run(write_case("settle_6us.dat", waveform(core=core)))) == pytest.approx(6.00, abs=0.05)


def test_latest_signal_sets_the_time():
    vbp = lambda t: np.where(t < T95 + 4.0, 1.2, 0.78)
    assert figure(run(write_case("vbp_late.dat", waveform(vbp=vbp)))) == pytest.approx(4.00, abs=0.05)


def test_late_lv_supply_moves_only_the_lv_reference():
    # VDDL reaches 95 % at 14.75 us, VBN settles 2 us later and the core 1 us after VDDH
    late_lv = lambda t: VDDL * np.clip((t - 10.0) / 5.0, 0.0, 1.0)
    vbn = lambda t: np.where(t < 14.75 + 2.0, 0.0, 0.3)
    core = lambda t: np.where(t < T95 + 1.0, 0.0, 0.8)
    path = write_case("vddl_late.dat", waveform(core=core, vbn=vbn, vddl=late_lv))
    assert figure(run(path)) == pytest.approx(2.00, abs=0.05)


def test_core_late_after_vddh_counts_from_vddh():
    late_lv = lambda t: VDDL * np.clip((t - 10.0) / 5.0, 0.0, 1.0)
    core = lambda t: np.where(t < T95 + 7.0, 0.0, 0.8)
    path = write_case("core_late.dat", waveform(core=core, vddl=late_lv))
    assert figure(run(path)) == pytest.approx(7.00, abs=0.05)


def test_overshoot_reads_late_entry():
    # core is inside the band early, overshoots to 1.2 uA, then decays back in
    ring = lambda t: 0.8 + np.where(t < T95 + 1.0, 0.0, 0.4 * np.exp(-(t - T95 - 1.0)))
    expected = 1.0 + math.log(0.4 / 0.08)
    assert figure(run(write_case("overshoot.dat", waveform(core=ring)))) == pytest.approx(expected, abs=0.05)


def test_settled_before_supply_reads_zero():
    assert figure(run(write_case("settled_early.dat", waveform()))) == pytest.approx(0.0, abs=1e-9)


def test_spike_that_dies_reads_nan():
    spike = lambda t: np.where((t > 11.0) & (t < 13.0), 2.0, 1e-6)
    result = run(write_case("spike_dies.dat", waveform(core=spike)))
    assert math.isnan(figure(result))
    assert "did not start" in result.stderr


def test_signoff_dir_resolves_bare_name():
    write_case("startup.dat", waveform(core=exponential(T95 + 3.0 - math.log(10))))
    env = dict(os.environ, SIGNOFF_DIR=str(CASES))
    assert figure(run("startup.dat", env=env)) == pytest.approx(3.00, abs=0.05)


def test_no_header_is_accepted():
    path = write_case("no_header.dat", waveform(core=exponential(T95 + 3.0 - math.log(10))), header=False)
    assert figure(run(path)) == pytest.approx(3.00, abs=0.05)


def bad_file(name, text):
    CASES.mkdir(exist_ok=True)
    path = CASES / name
    path.write_text(text)
    return path


def good_text():
    path = write_case("good.dat", waveform())
    return path.read_text()


@pytest.mark.parametrize("name, mangle, message", [
    ("truncated.dat", lambda text: text[: len(text) // 2 - 7], "is not 7 numbers"),
    ("garbled.dat", lambda text: text.replace("\n", "\nxx yy zz\n", 50).replace("\nxx yy zz\n", "\n", 49),
     "is not 7 numbers"),
    ("short.dat", lambda text: "\n".join(text.splitlines()[:4]) + "\n", "data rows"),
    ("backwards.dat", lambda text: "\n".join(text.splitlines()[:1] + text.splitlines()[1:][::-1]) + "\n",
     "not strictly increasing"),
    ("empty.dat", lambda text: "", "data rows"),
])
def test_broken_file_fails_clearly(name, mangle, message):
    result = run(bad_file(name, mangle(good_text())))
    assert result.returncode != 0
    assert message in result.stderr
    assert "start_us" not in result.stdout


def test_missing_file_fails_clearly():
    result = run(CASES / "absent.dat")
    assert result.returncode != 0
    assert "no such file" in result.stderr


def test_load_reads_columns():
    wave = startup.load(write_case("columns.dat", waveform()))
    assert set(wave) == set(startup.COLUMNS)
    assert wave["vddh"][-1] == pytest.approx(VDD)
