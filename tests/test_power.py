"""Power post script checks."""

import math

import numpy as np
import pytest

from caecol import power

HEADER = "time i(vsupply_h) i(vsupply_l) v(supply_h) v(supply_l) v(trigger)"


def waveform(span=20e-6, step=1e-9, current_h=-10e-6, current_l=-2e-6, pulses=(1e-6, 5e-6), prime=50e-9,
             lead=0.5e-6, unset_l=-84e-6):
    """Constant supply currents with a 30 ns, 1 mA VDDH pulse at each trigger, window pulses from lead.

    VDDL draws unset_l until the priming event, as it does with the registers at their metastable point.
    """
    time = np.arange(0.0, lead + span + step / 2, step)
    supply_h = np.full_like(time, current_h)
    supply_l = np.full_like(time, current_l)
    trigger = np.zeros_like(time)
    starts = ([] if prime is None else [prime]) + [lead + at for at in pulses]
    for at in starts:
        supply_h[(time >= at) & (time < at + 30e-9)] -= 1e-3
        trigger[(time >= at) & (time < at + 0.3e-9 + step)] = 1.0
    supply_l[time < (lead if prime is None else prime)] = unset_l
    return np.column_stack([time, supply_h, supply_l, np.full_like(time, 3.3),
                            np.full_like(time, 1.2), trigger])


def write(tmp_path, data, header=HEADER):
    path = tmp_path / "power.dat"
    lines = [header] + [" ".join(f"{value:.10e}" for value in row) for row in data]
    path.write_text("\n".join(lines) + "\n")
    return path


def figures(capsys):
    out = capsys.readouterr().out
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in out.splitlines() if "=" in line)}


def test_known_answer(tmp_path, capsys):
    assert power.main([str(write(tmp_path, waveform()))]) == 0
    values = figures(capsys)
    pulse_uw = 2 * 1e-3 * 30e-9 * 3.3 / 20e-6 * 1e6
    assert values["power_vddh_uw"] == pytest.approx(33.0 + pulse_uw, rel=0.01)
    assert values["power_vddl_uw"] == pytest.approx(2.4, rel=1e-6)
    assert values["power_uw"] == pytest.approx(35.4 + pulse_uw, rel=0.01)
    assert values["window_triggers"] == 2
    assert values["idle_vddl_ua"] == pytest.approx(2.0, rel=1e-6)


def test_odd_steps_known_answer(tmp_path, capsys):
    data = waveform(step=0.7e-9)
    assert power.main([str(write(tmp_path, data))]) == 0
    values = figures(capsys)
    assert values["power_vddl_uw"] == pytest.approx(2.4, rel=1e-6)


def test_no_priming_event_fails(tmp_path, capsys):
    assert power.main([str(write(tmp_path, waveform(prime=None)))]) == 1
    assert math.isnan(figures(capsys)["power_uw"])


def test_late_priming_event_fails(tmp_path, capsys):
    assert power.main([str(write(tmp_path, waveform(prime=0.4e-6)))]) == 1
    assert math.isnan(figures(capsys)["power_uw"])


def test_priming_event_in_window_fails(tmp_path, capsys):
    assert power.main([str(write(tmp_path, waveform(prime=None, pulses=(0.05e-6, 1e-6, 5e-6))))]) == 1
    assert math.isnan(figures(capsys)["power_uw"])


def test_no_lead_in_fails(tmp_path, capsys):
    assert power.main([str(write(tmp_path, waveform(lead=0.1e-6, prime=20e-9)))]) == 1
    assert math.isnan(figures(capsys)["power_uw"])


def test_short_window_fails(tmp_path, capsys):
    assert power.main([str(write(tmp_path, waveform(span=10e-6)))]) == 1
    assert math.isnan(figures(capsys)["power_uw"])


def test_cut_short_fails(tmp_path, capsys):
    data = waveform()
    assert power.main([str(write(tmp_path, data[data[:, 0] <= 20.2e-6]))]) == 1
    assert math.isnan(figures(capsys)["power_uw"])


def test_no_trigger_fails(tmp_path, capsys):
    assert power.main([str(write(tmp_path, waveform(pulses=())))]) == 1
    assert math.isnan(figures(capsys)["power_uw"])


def test_missing_file_fails(tmp_path, capsys):
    assert power.main([str(tmp_path / "absent.dat")]) == 1
    assert math.isnan(figures(capsys)["power_uw"])


def test_truncated_row_fails(tmp_path, capsys):
    path = write(tmp_path, waveform())
    path.write_text(path.read_text() + "2.1e-05 -1e-05\n")
    assert power.main([str(path)]) == 1
    assert math.isnan(figures(capsys)["power_uw"])


def test_missing_vector_fails(tmp_path, capsys):
    path = write(tmp_path, waveform()[:, :5], header=HEADER.rsplit(" ", 1)[0])
    assert power.main([str(path)]) == 1
    assert math.isnan(figures(capsys)["power_uw"])
