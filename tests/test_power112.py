"""112-pixel power post script checks"""

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from caecol import power112

ROOT = Path(__file__).resolve().parents[1]
HEADER = "time i(vsupply_h) i(vsupply_l) v(supply_h) v(supply_l) v(trigger)"
IDLE_H = -4e-6
IDLE_L = -1e-6
PULSE = 20e-9
PER_LINE = 0.5e-3


def waveform(step=0.5e-9, triggers=None, stop=power112.STOP, late=0.0, unset_l=-84e-6):
    """Idle supply currents, and a VDDL pulse of 0.5 mA a held line for 20 ns at each planned event.

    VDDL draws unset_l until the priming event. late moves the end of every pulse into the next slot's tail.
    """
    time = np.arange(0.0, stop + step / 2, step)
    supply_h = np.full_like(time, IDLE_H)
    supply_l = np.full_like(time, IDLE_L)
    trigger = np.zeros_like(time)
    supply_l[time < power112.PRIME] = unset_l
    planned = [power112.PRIME] + [at for at, _ in power112.EVENTS] if triggers is None else triggers
    for at in planned:
        trigger[(time >= at) & (time < at + 0.3e-9)] = 1.0
    for at, pixel in power112.EVENTS:
        held = (time >= at) & (time < at + PULSE + late)
        supply_l[held] -= PER_LINE * power112.lines_held(pixel)
    return np.column_stack([time, supply_h, supply_l, np.full_like(time, 3.3), np.full_like(time, 1.2), trigger])


def write(tmp_path, data, header=HEADER):
    path = tmp_path / "power112.dat"
    lines = [header] + [" ".join(f"{value:.10e}" for value in row) for row in data]
    path.write_text("\n".join(lines) + "\n")
    return path


def figures(capsys):
    out = capsys.readouterr().out
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in out.splitlines() if "=" in line)}


def test_mean_lines_of_112_pixels():
    print("a uniformly hit 112-pixel column holds NOUT and 368/112 address lines an event")
    assert power112.MEAN_LINES == pytest.approx(1 + 368 / 112)
    assert [power112.lines_held(pixel) for pixel in (0, 42, 111)] == [1, 4, 7]


def test_known_answer(tmp_path, capsys):
    print("idle power, the energy of a line held for 20 ns at 1.2 V, and the power at 1 Mcount/s")
    assert power112.main([str(write(tmp_path, waveform()))]) == 0
    values = figures(capsys)
    idle = -(IDLE_H * 3.3 + IDLE_L * 1.2)
    energy = PER_LINE * PULSE * 1.2 * power112.MEAN_LINES
    assert values["idle_power_uw"] == pytest.approx(idle * 1e6, rel=1e-6)
    assert values["idle_power_vddh_uw"] == pytest.approx(13.2, rel=1e-6)
    assert values["event_energy_pj"] == pytest.approx(energy * 1e12, rel=0.01)
    assert values["power_uw"] == pytest.approx((idle + energy * 1e6) * 1e6, rel=0.01)


def test_unsettled_event_fails(tmp_path, capsys):
    print("an event still drawing current at the end of its slot must fail")
    assert power112.main([str(write(tmp_path, waveform(late=power112.SLOT)))]) == 1
    assert math.isnan(figures(capsys)["power_uw"])


@pytest.mark.parametrize("triggers", [
    [at for at, _ in power112.EVENTS],
    [power112.PRIME] + [at for at, _ in power112.EVENTS[:-1]],
    [power112.PRIME] + [at + 5e-9 for at, _ in power112.EVENTS],
])
def test_unplanned_triggers_fail(tmp_path, capsys, triggers):
    print("a missing priming event, a missing event or a moved event must fail")
    assert power112.main([str(write(tmp_path, waveform(triggers=triggers)))]) == 1
    assert math.isnan(figures(capsys)["power_uw"])


def test_short_run_fails(tmp_path, capsys):
    print("a run that ends inside the last slot must fail")
    assert power112.main([str(write(tmp_path, waveform(stop=power112.STOP - 100e-9)))]) == 1
    assert math.isnan(figures(capsys)["power_uw"])


def test_missing_file_fails(tmp_path, capsys):
    print("a missing waveform file must fail")
    assert power112.main([str(tmp_path / "absent.dat")]) == 1
    assert math.isnan(figures(capsys)["power_uw"])


def test_missing_vector_fails(tmp_path, capsys):
    print("a waveform file without the trigger marker must fail")
    path = write(tmp_path, waveform()[:, :5], header=HEADER.rsplit(" ", 1)[0])
    assert power112.main([str(path)]) == 1
    assert math.isnan(figures(capsys)["power_uw"])


def generator():
    spec = importlib.util.spec_from_file_location("make_column112_bench", ROOT / "bench/make_column112_bench.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_committed_bench_files_match_their_generator():
    print("the committed 112-pixel harness, noise deck and trigger files equal what their generator writes")
    module = generator()
    assert (ROOT / "bench/column112_harness.inc").read_text() == module.harness()
    assert (ROOT / "bench/model_noise112.sp").read_text() == module.noise_deck()
    assert (ROOT / "bench/power112_triggers.inc").read_text() == module.power_triggers()
    assert (ROOT / "bench/power112_check_triggers.inc").read_text() == module.check_triggers()[0]


def test_power_triggers_follow_the_plan():
    print("the power112 triggers fire the priming pixel and each planned pixel at its time")
    text = (ROOT / "bench/power112_triggers.inc").read_text()
    assert f"vtrigger{power112.PRIME_PIXEL} t{power112.PRIME_PIXEL} 0 pwl(0.0000n 0 20.0000n 0 " in text
    for at, pixel in power112.EVENTS:
        assert f"{at * 1e9:.4f}n 0 {at * 1e9 + 0.05:.4f}n 1" in text.split(f"vtrigger{pixel} ")[1].splitlines()[0]


def test_harness_supply_nodes_named_apart():
    print("the harness names no node vddl or vddh, which the column112 line could read as a parameter")
    text = (ROOT / "bench/column112_harness.inc").read_text()
    for line in text.splitlines():
        if line.startswith(("x", "r", "v", "c", "+")):
            assert " vddl " not in f" {line} " and " vddh " not in f" {line} ", line
