"""Datasheet table and input checks"""

import importlib.util
import shutil
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

loader = importlib.util.spec_from_file_location("make_plots", ROOT / "doc" / "make_plots.py")
make_plots = importlib.util.module_from_spec(loader)
loader.loader.exec_module(make_plots)

SPECS = make_plots.read_specs([ROOT / "signoff/caecol.limits.toml", ROOT / "signoff/caecol.toml"])


def run_folder(tmp_path, values, table="table_small.md"):
    """Lay out a signoff run folder with a values.csv and a table.md from the cases."""
    spec_dir = tmp_path / "caecol" / "spec"
    spec_dir.mkdir(parents=True)
    if values:
        shutil.copy(CASES / values, spec_dir / "values.csv")
    shutil.copy(CASES / table, spec_dir / "table.md")
    return tmp_path / "caecol"


def test_where_is_split():
    assert make_plots.parse_where("slow_hot dsel=0 sample 10") == ("slow_hot", {"dsel": "0"}, 10)
    assert make_plots.parse_where("typ lv_first=1 ramp_us=1000") == ("typ", {"lv_first": "1", "ramp_us": "1000"}, None)
    assert make_plots.parse_where("fast_cold") == ("fast_cold", {}, None)
    with pytest.raises(make_plots.InputError):
        make_plots.parse_where("typ dsel")


def test_known_values():
    figures = make_plots.read_values(CASES / "values_small.csv")
    assert len(figures) == 9
    assert figures[1] == {"row": "dead_time", "corner": "typ", "settings": {"dsel": "1"}, "sample": None,
                          "value": 12.5, "unit": "ns", "netlist": "schematic"}
    assert figures[5]["sample"] == 2 and figures[5]["value"] == 1600.0


@pytest.mark.parametrize("case", ["values_garbled.csv", "values_short_line.csv", "values_no_header.csv",
                                  "values_bad_corner.csv", "empty.dat"])
def test_garbled_values_fail(case):
    with pytest.raises(make_plots.InputError):
        make_plots.read_values(CASES / case)


def test_known_table(monkeypatch):
    # keep three groups, so the table of the cases is the whole table
    monkeypatch.setattr(make_plots, "RESULTS", [entry for entry in make_plots.RESULTS
                                                if entry[1][0] in ("dead_time", "setup_margin", "model_agreement")])
    figures = make_plots.read_values(CASES / "values_small.csv")
    statuses = make_plots.read_statuses(CASES / "table_small.md")
    rows = make_plots.results_rows(figures, SPECS, statuses, {"dead_time": "extracted array"})
    assert rows == [
        ["Dead time, worst pixel and code (ns)", "at most 30", "extracted array", "12.50", "9.50", "", "", "met"],
        ["Setup margin, code 01, worst of 30 mismatch samples (ps)", "at least 200", "schematic",
         "1600", "1800", "", "", "met"],
        ["Model against transistors, count error (%)", "at most 5", "", "not yet measured", "", "", "", "open"],
    ]
    markdown = make_plots.markdown(["Row", "Limit"], [row[:2] for row in rows])
    assert markdown.splitlines()[2] == "| Dead time, worst pixel and code (ns) | at most 30 |"
    text = make_plots.restructured(["Row", "typ"], [[rows[2][0], rows[2][3]]], "Results")
    assert "   * - Model against transistors, count error (%)\n     - not yet measured" in text


def test_worst_in_both_orders():
    assert make_plots.worst([3.0, 5.0], SPECS["dead_time"]) == 5.0
    assert make_plots.worst([5.0, 3.0], SPECS["dead_time"]) == 5.0
    assert make_plots.worst([3.0, 5.0], SPECS["setup_margin"]) == 3.0
    assert make_plots.worst([5.0, 3.0], SPECS["setup_margin"]) == 3.0
    assert np.isnan(make_plots.worst([5.0, float("nan")], SPECS["dead_time"]))


def test_missing_status_fails():
    figures = make_plots.read_values(CASES / "values_small.csv")
    statuses = make_plots.read_statuses(CASES / "table_small.md")
    with pytest.raises(make_plots.InputError):
        make_plots.results_rows(figures, SPECS, statuses, {})


def test_code_table(tmp_path, capsys):
    run = run_folder(tmp_path, "values_codes.csv")
    assert make_plots.main([str(run), "--run", "test run", "--table", "latency"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "| Code | typ | slow_hot | slow_cold | fast_cold |"
    assert lines[3] == "| 01 | 1.10 | 2.10 | 3.10 | 4.10 |"
    assert lines[5] == "| 11 | 1.30 | 2.30 | 3.30 | 4.30 |"
    assert lines[-1].endswith("from the test run")


def test_missing_code_fails(tmp_path):
    run = run_folder(tmp_path, "values_small.csv")
    assert make_plots.main([str(run), "--run", "test run", "--table", "latency"]) == 1


def test_missing_values_fail(tmp_path, capsys):
    run = run_folder(tmp_path, None)
    assert make_plots.main([str(run), "--run", "test run", "--table", "results"]) == 1
    assert "values.csv does not exist" in capsys.readouterr().err


def test_garbled_values_fail_main(tmp_path, capsys):
    run = run_folder(tmp_path, "values_garbled.csv")
    assert make_plots.main([str(run), "--run", "test run", "--table", "results"]) == 1
    assert "'twelve' is not a number" in capsys.readouterr().err


def test_known_model_rates():
    model, transistors = make_plots.read_model_rates(CASES / "model_rates.csv")
    assert model[0] == (1.0, 0.99) and model[-1] == (80.0, 44.4)
    assert len(model) == 6
    assert transistors == ("extracted", 10.0, 9.2)


@pytest.mark.parametrize("case", ["model_two_points.csv", "model_garbled.csv", "values_small.csv",
                                  "absent.csv"])
def test_bad_model_rates_fail(case):
    with pytest.raises(make_plots.InputError):
        make_plots.read_model_rates(CASES / case)


@pytest.mark.parametrize("case", ["event_short.dat", "event_no_nout.dat", "empty.dat", "absent.dat"])
def test_bad_waveforms_fail(case):
    with pytest.raises(make_plots.InputError):
        make_plots.read_waveforms(CASES / case)


def test_event_window():
    time = np.arange(0.0, 40.0, 0.01)
    trigger = np.where(((time > 5.0) & (time < 5.3)) | ((time > 20.0) & (time < 20.3)), 1.0, 0.0)
    shown, start = make_plots.event_window({"time": time, "v(trigger)": trigger})
    assert start == pytest.approx(20.0, abs=0.02)
    assert time[shown][0] == pytest.approx(18.0, abs=0.02)
    assert time[shown][-1] == pytest.approx(34.0, abs=0.02)
    with pytest.raises(make_plots.InputError):
        make_plots.event_window({"time": time[time < 30.0], "v(trigger)": trigger[time < 30.0]})
    with pytest.raises(make_plots.InputError):
        make_plots.event_window({"time": time, "v(trigger)": np.zeros_like(time)})


def test_deck_code(tmp_path):
    (tmp_path / "run.sp").write_text("title\n.param vdd=3.3\n.param dsel=2\n.param dsel=1 first=50n\n")
    assert make_plots.deck_code(tmp_path) == 2
    (tmp_path / "run.sp").write_text("title\n.param vdd=3.3\n")
    with pytest.raises(make_plots.InputError):
        make_plots.deck_code(tmp_path)
