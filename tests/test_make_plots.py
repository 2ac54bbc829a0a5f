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
        ["Model against transistors, 10 us at 10 Mcount/s, count error (%)", "at most 5", "", "not yet measured",
         "", "", "", "open"],
    ]
    markdown = make_plots.markdown(["Row", "Limit"], [row[:2] for row in rows])
    assert markdown.splitlines()[2] == "| Dead time, worst pixel and code (ns) | at most 30 |"
    text = make_plots.restructured(["Row", "typ"], [[rows[2][0], rows[2][3]]], "Results")
    assert "   * - Model against transistors, 10 us at 10 Mcount/s, count error (%)\n     - not yet measured" in text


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


def model_folder(tmp_path, benches=("model", "model_rate"), bad=None):
    """Copy the hand-written model run, keeping some benches and putting a bad log in at typ."""
    run = tmp_path / "model_run"
    for bench in benches:
        shutil.copytree(CASES / "model_run" / "spec" / bench, run / "spec" / bench)
    if bad:
        bench = "model_rate" if bad.startswith("rate_") else "model"
        shutil.copy(CASES / "model_logs" / bad, run / "spec" / bench / "typ" / "command.log")
    return run


def table_lines(capsys, run, table, *extra):
    assert make_plots.main([str(run), "--run", "test run", "--table", table, "--corners", "typ", "slow_cold",
                            *extra]) == 0
    return capsys.readouterr().out.splitlines()


def test_known_model_parameters(tmp_path, capsys):
    lines = table_lines(capsys, model_folder(tmp_path), "model_parameters")
    assert lines[0] == "| Parameter | Unit | typ | slow_cold |"
    assert lines[2] == "| Dead time, worst pixel | ns | 11.3 | 13.9 |"
    assert lines[3] == "| Bus hold, trigger to bus release | ns | 5.21 | 7.26 |"
    assert lines[6] == "| Latch window | ns | 1.88 | 3.01 |"
    assert lines[11] == "| Jitter, estimate from .noise | ps rms | 4.82 | 6.6 |"
    assert lines[-1].endswith("from the test run, block runs of the extracted array with the schematic column end "
                              "at code 01, model bench")


def test_parameters_from_model_rate(tmp_path, capsys):
    lines = table_lines(capsys, model_folder(tmp_path, ["model_rate"]), "model_parameters")
    assert lines[9] == "| Latency, worst pixel | ns | 2.68 | 4.05 |"
    assert lines[-1].endswith("model_rate bench")


def test_known_model_counts(tmp_path, capsys):
    lines = table_lines(capsys, model_folder(tmp_path), "model_counts", "--format", "rst")
    text = "\n".join(lines)
    assert lines[0] == ".. list-table:: Model against column by corner"
    assert "   * - 10 us sequence, 96 photons over the column\n     -\n     -\n" in text
    assert "   * - wrong address\n     - 1 / 2\n     - 3 / 1\n" in text
    assert "   * - lost\n     - 5 / 6\n     - 8 / 9\n" in text
    assert "   * - 70 photons into pixel 5 at 50 Mcount/s\n" in text
    assert "   * - count error (%)\n     - 1.11\n     - 1.15\n" in text
    assert "   * - count error (%)\n     - 4.17\n     - 2.44\n" in text
    assert "--table model_counts --corners typ slow_cold --format rst" in lines[-1]


def test_absent_bench_is_not_run(tmp_path, capsys):
    lines = table_lines(capsys, model_folder(tmp_path, ["model_rate"]), "model_counts")
    assert lines[2] == "| model bench | not run | not run |"
    assert lines[-1].endswith("the model bench is not in the run")
    lines = table_lines(capsys, model_folder(tmp_path / "none", []), "model_parameters")
    assert lines[2] == "| Dead time, worst pixel | ns | not run | not run |"


def test_missing_corner_fails(tmp_path, capsys):
    run = model_folder(tmp_path)
    for table in ("model_parameters", "model_counts"):
        assert make_plots.main([str(run), "--run", "test run", "--table", table]) == 1
        assert "has no run at slow_hot" in capsys.readouterr().err
    assert make_plots.main([str(run), "--run", "test run", "--plot", "rates"]) == 1


def test_corner_in_two_folders_fails(tmp_path, capsys):
    first = model_folder(tmp_path / "first")
    second = model_folder(tmp_path / "second", ["model"])
    assert make_plots.main([str(first), str(second), "--run", "test run", "--table", "model_counts",
                            "--corners", "typ"]) == 1
    assert "more than one run folder" in capsys.readouterr().err


@pytest.mark.parametrize("case, message", [
    ("model_garbled.log", "cannot read 'hold_ns = 5.2l'"),
    ("model_nan.log", "cannot read 'latency_ns = nan'"),
    ("model_other_corner.log", "was run at slow_hot, not typ"),
    ("model_no_lost.log", "no column_lost"),
    ("model_unbalanced.log", "do not add up to 96 photons"),
    ("model_twice.log", "model_detected is printed twice"),
    ("model_no_sequence.log", "sequence line"),
    ("empty.log", "heading"),
])
def test_bad_model_log_fails(tmp_path, capsys, case, message):
    run = model_folder(tmp_path, bad=case)
    table = "model_parameters" if case in ("model_garbled.log", "model_nan.log", "model_other_corner.log",
                                           "model_twice.log", "empty.log") else "model_counts"
    assert make_plots.main([str(run), "--run", "test run", "--table", table, "--corners", "typ"]) == 1
    assert message in capsys.readouterr().err


def test_missing_log_fails(tmp_path, capsys):
    run = model_folder(tmp_path)
    (run / "spec" / "model" / "typ" / "command.log").unlink()
    assert make_plots.main([str(run), "--run", "test run", "--table", "model_parameters", "--corners", "typ"]) == 1
    assert "command.log does not exist" in capsys.readouterr().err


def test_known_rates(tmp_path):
    curves, points, source = make_plots.model_rates([model_folder(tmp_path)], ["typ", "slow_cold"])
    assert list(curves) == ["typ", "slow_cold"]
    assert curves["typ"][1] == (10.0, 9.5, 9.4)
    assert curves["slow_cold"][2] == (100.0, 45.0, 38.0)
    assert points["typ"] == pytest.approx((9.6, 9.0, 9.1))
    assert points["slow_cold"] == pytest.approx((9.6, 8.7, 8.8))
    assert source == "block runs of the extracted array with the schematic column end at code 01"


def test_rates_without_model_bench(tmp_path):
    curves, points, _ = make_plots.model_rates([model_folder(tmp_path, ["model_rate"])], ["typ"])
    assert list(curves) == ["typ"] and points == {}
    with pytest.raises(make_plots.InputError):
        make_plots.model_rates([model_folder(tmp_path / "none", ["model"])], ["typ"])


@pytest.mark.parametrize("case", ["rate_garbled.log", "rate_falling.log", "rate_swapped.log",
                                  "rate_one_point.log", "rate_heading.log", "empty.log"])
def test_bad_rates_fail(tmp_path, case):
    run = model_folder(tmp_path, ["model", "model_rate"])
    shutil.copy(CASES / "model_logs" / case, run / "spec" / "model_rate" / "typ" / "command.log")
    with pytest.raises(make_plots.InputError):
        make_plots.model_rates([run], ["typ"])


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


@pytest.mark.parametrize("cells, label", [
    (("pixel_array", "schmitt", "delay_line", "addr_latch", "bias"), "extracted column"),
    (("pixel_array",), "extracted array"),
    (("delay_line", "bias"), "extracted delay line and bias"),
    ((), "schematic"),
])
def test_netlist_label_names_the_extracted_cells(cells, label):
    print(f"netlist label: {', '.join(cells) or 'no cell'} extracted")
    text = "".join(f"* {cell}, extracted by Magic\n.subckt {cell}\n.ends\n" for cell in cells)
    assert make_plots.netlist_label(text + "* schmitt\n") == label
