"""Counter constraint checks"""

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "flow"))

import make_sdc


def numbers(text, pattern):
    return [float(value) for value in re.findall(pattern, text)]


def test_known_table_gives_known_constraints():
    values = make_sdc.read_table((CASES / "port_timing_good.md").read_text())
    assert values == {"high": 1.7, "low": 1.1, "period": 4.5, "valid": 1.3, "hold": 0.9}
    text = make_sdc.sdc(values)
    assert "create_clock -name evt_short_high -period 4.5 -waveform {0 1.7} [get_ports EVT]" in text
    assert "create_clock -name evt_short_low -period 4.5 -waveform {0 3.4} -add [get_ports EVT]" in text
    assert numbers(text, r"-clock_fall -max ([\d.]+)") == [3.2]
    assert numbers(text, r"-clock_fall -min ([\d.]+)") == [0.9]
    assert "set_timing_derate -early 0.95" in text and "set_timing_derate -late 1.05" in text


def test_readme_table_parses():
    values = make_sdc.read_table((ROOT / "README.md").read_text())
    assert set(values) == {"high", "low", "period", "valid", "hold"}


@pytest.mark.parametrize("case", ["missing", "garbled", "unknown", "twice", "short_row", "no_table"])
def test_bad_table_fails(case):
    with pytest.raises(make_sdc.TableError):
        make_sdc.read_table((CASES / f"port_timing_{case}.md").read_text())


def test_command_fails_on_a_missing_entry(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "flow" / "make_sdc.py"), str(CASES / "port_timing_missing.md"),
                             str(tmp_path / "out.sdc")], capture_output=True, text=True)
    assert result.returncode != 0
    assert "ADDR hold after EVT falls" in result.stderr
    assert not (tmp_path / "out.sdc").exists()


def test_command_fails_on_a_missing_file(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "flow" / "make_sdc.py"), str(tmp_path / "none.md"),
                             str(tmp_path / "out.sdc")], capture_output=True, text=True)
    assert result.returncode != 0
