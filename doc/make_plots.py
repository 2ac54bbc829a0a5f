#!/usr/bin/env python3
"""Datasheet plots and tables"""

import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ["typ", "slow_hot", "slow_cold", "fast_cold"]
CODES = [0, 1, 2, 3]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
WAVEFORM_COLUMNS = ["time", "v(vddh)", "v(trigger)", "v(k5)", "v(xcolumn.nout)", "v(evt)",
                    "v(addr0)", "v(addr1)", "v(addr2)", "v(addr3)"]
PIXEL_SIZE = (800, 450)
DPI = 100
COLUMN_CELLS = ("pixel_array", "schmitt", "delay_line", "addr_latch", "bias")
MODEL_TABLES = ["model_parameters", "model_counts"]
MODEL_NETLISTS = {"model": "{} and model", "model_rate": "model ({})"}
BENCH_WORDS = {"model": "model", "model_rate": "rate"}

# model parameters: name printed by the bench, label, unit
MODEL_PARAMETERS = [
    ("dead_time_ns", "Dead time, worst pixel", "ns"),
    ("hold_ns", "Bus hold, trigger to bus release", "ns"),
    ("release_ns", "Release time", "ns"),
    ("take_ns", "Take time, trigger to receiver output", "ns"),
    ("window_ns", "Latch window", "ns"),
    ("evt_fall_ns", "EVT fall delay", "ns"),
    ("gap_ns", "Minimum gap after a release", "ns"),
    ("latency_ns", "Latency, worst pixel", "ns"),
    ("latency_spread_ns", "Latency spread over pixels 0, 5, 10 and 15", "ns"),
    ("jitter_estimate_ps", "Jitter, estimate from .noise", "ps rms"),
]

# model against column: label, name printed by the bench without its side
MODEL_COUNTS = [
    ("detected", "detected"),
    ("correct", "correct"),
    ("wrong address", "wrong_address"),
    ("lost", "lost"),
]

ASSIGNMENT = re.compile(r"^(\w+)\s*=\s*(.*)$")
SWEEP = re.compile(r"^input\s+(\S+) Mcount/s: detected\s+(\S+) Mcount/s, correct\s+(\S+) Mcount/s$")
SEQUENCE = re.compile(r"^sequence: (\d+) photons over the column in (\S+) us, then (\d+) into pixel (\d+) "
                      r"at (\S+) Mcount/s")

# results table: label, rows, limit text where one row's limit cannot stand for the group
RESULTS = [
    ("Single-pixel addresses at typ, codes 00 to 11 (function_typical)", ["function_typical"], None),
    ("Single-pixel addresses at typ, code 01 (project row)", ["function_default_code"], None),
    ("Single-pixel addresses, every code", ["single_pixel_address"], None),
    ("Dead time, worst pixel and code (ns)", ["dead_time"], None),
    ("Latency, avalanche to ADDR valid (ns)", ["latency"], None),
    ("Two events 40 ns apart", ["two_events"], None),
    ("Two events 40 ns apart, counted by the photon counters (project row)", ["two_events_counted"], None),
    ("Setup margin, code 01, worst of 30 mismatch samples (ps)", ["setup_margin"], None),
    ("Setup margin, code 00, worst of 30 mismatch samples (ps, project row)", ["setup_margin_code0"], None),
    ("Power at 1 Mcount/s, VDDH and VDDL (uW)", ["power"], None),
    ("Bias branch currents, total (uA)", ["bias_current"], None),
    ("Bias start-up, worst of six cases (us)", ["bias_startup"], None),
    ("Stress, 24 events 25 to 200 ns apart (project row)", ["stress_events"], None),
    ("Release margin, every code (ns, project row)", ["release_margin"], None),
    ("Release race, wrong addresses (project row)", ["release_race_addresses"], None),
    ("Release race, shortest EVT low (ns, project row)", ["release_race_clock"], None),
    ("EVT high held by the delay line's timer, code 11, worst of 30 mismatch samples (ns, project row)",
     ["contract_evt_high_timer"], None),
    ("Timing contract (project rows)",
     ["contract_evt_high", "contract_evt_high_race", "contract_evt_low", "contract_evt_period",
      "contract_addr_valid", "contract_addr_valid_race", "contract_addr_hold",
      "contract_addr_hold_race"],
     "see the timing contract"),
    ("Dead time, stretch (ns)", ["dead_time_stretch"], None),
    ("Model against transistors, 10 us at 10 Mcount/s, count error (%)", ["model_agreement"], None),
    ("Model against transistors, run into one pixel at 50 Mcount/s, count error (%, project row)",
     ["model_saturation"], None),
    ("Counter rows (model, addresses, reset, slack, routing)",
     ["counter_model", "counter_addresses", "counter_reset", "counter_setup_slow", "counter_hold_slow",
      "counter_setup_fast", "counter_hold_fast", "counter_routing"],
     "see the specification"),
    ("Maximum column rate, floor (Mcount/s, project row)", ["max_rate_floor"], None),
    ("Maximum column rate, stretch (Mcount/s)", ["max_rate"], None),
]

# timing contract: label, and the single-event and release race rows whose worst it shows
CONTRACT = [
    ("EVT high time (ns)", ["contract_evt_high", "contract_evt_high_race", "contract_evt_high_timer"]),
    ("EVT low time (ns)", ["contract_evt_low"]),
    ("EVT falling-to-falling period (ns)", ["contract_evt_period"]),
    ("ADDR valid before EVT falls (ns)", ["contract_addr_valid", "contract_addr_valid_race"]),
    # A single event holds ADDR until the next event, so only the race gives a hold worth showing
    ("ADDR hold after EVT falls (ns)", ["contract_addr_hold_race"]),
]


class InputError(Exception):
    pass


def report(text):
    print(text, file=sys.stderr)


def parse_where(text):
    """Split a values.csv place such as 'slow_hot dsel=0 sample 10' into corner, settings and sample."""
    words = text.split()
    if not words or words[0] not in CORNERS:
        raise InputError(f"unknown corner in '{text}'")
    settings = {}
    sample = None
    index = 1
    while index < len(words):
        word = words[index]
        if word == "sample" and index + 1 < len(words) and words[index + 1].isdigit():
            sample = int(words[index + 1])
            index += 2
            continue
        name, equals, value = word.partition("=")
        if not equals or not name or not value:
            raise InputError(f"cannot read '{word}' in '{text}'")
        settings[name] = value
        index += 1
    return words[0], settings, sample


def read_values(path):
    """Read signoff's values.csv into a list of figures, failing on anything it cannot read."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path} does not exist")
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != VALUES_HEADER:
        raise InputError(f"{path} does not start with the header {','.join(VALUES_HEADER)}")
    figures = []
    for number, fields in enumerate(lines[1:], start=2):
        if not fields:
            continue
        if len(fields) != len(VALUES_HEADER):
            raise InputError(f"{path} line {number}: {len(fields)} fields, expected {len(VALUES_HEADER)}")
        row, where, text, unit, netlist = fields
        if not row:
            raise InputError(f"{path} line {number}: no row name")
        try:
            value = float(text) if text.strip() else math.nan
        except ValueError:
            raise InputError(f"{path} line {number}: '{text}' is not a number") from None
        corner, settings, sample = parse_where(where)
        figures.append({"row": row, "corner": corner, "settings": settings, "sample": sample,
                        "value": value, "unit": unit, "netlist": netlist})
    if not figures:
        raise InputError(f"{path} holds no figure")
    report(f"read {len(figures)} figures from {path}")
    return figures


def read_specs(paths):
    """Collect the rows of the specification and of the project from the sign-off configuration."""
    specs = {}
    for path in paths:
        with Path(path).open("rb") as handle:
            config = tomllib.load(handle)
        for spec in config.get("spec", []):
            specs[spec["name"]] = spec
    return specs


def read_statuses(path):
    """Map each row's description to its status in signoff's table.md."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path} does not exist")
    statuses = {}
    for line in path.read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise InputError(f"{path}: cannot read the line '{line}'")
        statuses[cells[0]] = cells[7]
    if not statuses:
        raise InputError(f"{path} holds no row")
    return statuses


def netlist_label(text):
    """Name the netlist of one run from the cells that its deck took from an extraction."""
    drawn = [cell for cell in COLUMN_CELLS if f"* {cell}, extracted by Magic" in text]
    if len(drawn) == len(COLUMN_CELLS):
        return "extracted column"
    if drawn == ["pixel_array"]:
        return "extracted array"
    if not drawn:
        return "schematic"
    return "extracted " + " and ".join(cell.replace("_", " ") for cell in drawn)


def bench_netlist(spec_dir, bench):
    """Name the netlist that every run of a bench simulated, or "mixed" where they differ."""
    decks = sorted(Path(spec_dir, bench).glob("*/cells.spice"))
    if not decks:
        return None
    labels = {netlist_label(deck.read_text()) for deck in decks}
    return labels.pop() if len(labels) == 1 else "mixed"


def limit_text(spec):
    if "min" in spec:
        return f"at least {spec['min']:g}"
    return f"at most {spec['max']:g}"


def format_value(value, unit):
    if math.isnan(value):
        return "none"
    if unit == "ps" or not unit:
        return f"{value:.0f}"
    return f"{value:.2f}"


def worst(values, spec):
    """Pick the value nearest the limit, so the least against a minimum and the greatest against a maximum."""
    if any(math.isnan(value) for value in values):
        return math.nan
    return min(values) if "min" in spec else max(values)


def table_status(specs, statuses, rows):
    """Sum up signoff's status of every row in a group as met, open or printed."""
    words = []
    for row in rows:
        spec = specs[row]
        status = statuses.get(spec.get("about", ""))
        if status is None:
            raise InputError(f"table.md has no line for the row {row}")
        if spec.get("stretch"):
            words.append("printed")
        elif status.startswith("met"):
            words.append("met")
        elif status.startswith("not measured"):
            words.append("open")
        else:
            words.append(status)
    if "open" in words:
        return "open"
    unmet = [word for word in words if word not in ("met", "printed")]
    if unmet:
        return unmet[0]
    return words[0]


def results_rows(figures, specs, statuses, netlists):
    """Build the results table, one line for each group, worst figure at each corner."""
    table = []
    for label, rows, limit in RESULTS:
        missing = [row for row in rows if row not in specs]
        if missing:
            raise InputError(f"no row named {', '.join(missing)} in the configuration")
        status = table_status(specs, statuses, rows)
        measured = [figure for figure in figures if figure["row"] in rows]
        cells = []
        if not measured:
            cells = ["not yet measured"] + [""] * (len(CORNERS) - 1)
            netlist = ""
        elif len(rows) > 1:
            corners = {figure["corner"] for figure in measured}
            cells = [status if corner in corners else "" for corner in CORNERS]
            netlist = netlists.get(measured[0]["row"], measured[0]["netlist"])
        else:
            spec = specs[rows[0]]
            for corner in CORNERS:
                values = [figure["value"] for figure in measured if figure["corner"] == corner]
                cells.append(format_value(worst(values, spec), spec.get("unit", "")) if values else "")
            netlist = netlists.get(rows[0], measured[0]["netlist"])
        table.append([label, limit or limit_text(specs[rows[0]]), netlist] + cells + [status])
    return table


def contract_rows(figures, specs):
    """Build the timing contract table, worst figure at each corner over its rows."""
    table = []
    for label, rows in CONTRACT:
        spec = specs[rows[0]]
        cells = []
        for corner in CORNERS:
            values = [figure["value"] for figure in figures
                      if figure["row"] in rows and figure["corner"] == corner]
            cells.append(format_value(worst(values, spec), spec.get("unit", "")) if values else "")
        if not any(cells):
            raise InputError(f"no figure of {', '.join(rows)} in values.csv")
        table.append([label, f"{spec['min']:g}"] + cells)
    return table


def code_rows(figures, row):
    """Worst figure of a row at each corner and delay code."""
    table = []
    for code in CODES:
        cells = []
        for corner in CORNERS:
            values = [figure["value"] for figure in figures
                      if figure["row"] == row and figure["corner"] == corner
                      and figure["settings"].get("dsel") == str(code)]
            if not values:
                raise InputError(f"no {row} figure at {corner}, code {code:02b}")
            cells.append(f"{max(values):.2f}")
        table.append([f"{code:02b}"] + cells)
    return table


def markdown(header, rows):
    def line(cells):
        return "|" + "|".join(f" {cell} " if cell else " " for cell in cells) + "|"

    return "\n".join([line(header), "|" + "---|" * len(header)] + [line(row) for row in rows])


def restructured(header, rows, title):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" if cell else "     -" for cell in row[1:]]
    return "\n".join(lines)


def read_waveforms(path):
    """Read the event_waveforms deck's output, time in ns and every column by its name."""
    import numpy

    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path} does not exist")
    lines = path.read_text().splitlines()
    if not lines:
        raise InputError(f"{path} is empty")
    names = lines[0].split()
    missing = [name for name in WAVEFORM_COLUMNS if name not in names]
    if missing:
        raise InputError(f"{path} has no column {', '.join(missing)}")
    try:
        data = numpy.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise InputError(f"{path}: {error}") from None
    if data.shape[0] < 10 or data.shape[1] != len(names) or not numpy.all(numpy.isfinite(data)):
        raise InputError(f"{path} is truncated or holds a non-finite value")
    if numpy.any(numpy.diff(data[:, 0]) <= 0):
        raise InputError(f"{path}: time does not rise")
    report(f"read {data.shape[0]} points from {path}")
    columns = {name: data[:, index] for index, name in enumerate(names)}
    columns["time"] = columns["time"] * 1e9
    return columns


def read_bench_log(folder, bench, corner):
    """Read a model bench's command.log at one corner, failing on a line it cannot read."""
    path = Path(folder, "command.log")
    if not path.is_file():
        raise InputError(f"{path} does not exist")
    lines = path.read_text(errors="replace").splitlines()
    heading = re.fullmatch(rf"{BENCH_WORDS[bench]} bench at corner (\w+), delay code (\d)", lines[0] if lines else "")
    if not heading:
        raise InputError(f"{path} does not start with the {bench} bench's heading")
    if heading.group(1) != corner:
        raise InputError(f"{path} was run at {heading.group(1)}, not {corner}")
    record = {"code": int(heading.group(2)), "values": {}, "rates": [], "sequence": None,
              "netlist": corner_netlist(folder)}

    # take every printed figure, sweep point and the sequence
    for number, line in enumerate(lines[1:], start=2):
        line = line.strip()
        assignment = ASSIGNMENT.match(line)
        sweep = SWEEP.match(line)
        sequence = SEQUENCE.match(line)
        try:
            if assignment:
                name, text = assignment.groups()
                if name in record["values"]:
                    raise InputError(f"{path} line {number}: {name} is printed twice")
                record["values"][name] = finite(text)
            elif sweep:
                record["rates"].append(tuple(finite(text) for text in sweep.groups()))
            elif sequence:
                record["sequence"] = {"photons": int(sequence.group(1)), "length_us": finite(sequence.group(2)),
                                      "saturation_photons": int(sequence.group(3)),
                                      "pixel": int(sequence.group(4)), "rate_mcps": finite(sequence.group(5))}
            elif line.startswith("input "):
                raise InputError(f"{path} line {number}: cannot read the sweep point '{line}'")
        except ValueError:
            raise InputError(f"{path} line {number}: cannot read '{line}'") from None
    return record


def finite(text):
    value = float(text)
    if not math.isfinite(value):
        raise ValueError(text)
    return value


def corner_netlist(folder):
    deck = Path(folder, "cells.spice")
    if not deck.is_file():
        raise InputError(f"{deck} does not exist")
    return netlist_label(deck.read_text())


def bench_logs(run_dirs, bench, corners):
    """The logs of a bench at each corner, or None when no run folder holds the bench."""
    benches = [Path(run, "spec", bench) for run in run_dirs if Path(run, "spec", bench).is_dir()]
    if not benches:
        report(f"no {bench} bench in {', '.join(str(run) for run in run_dirs)}")
        return None
    logs = {}
    for corner in corners:
        found = [folder / corner for folder in benches if (folder / corner).is_dir()]
        if not found:
            raise InputError(f"the {bench} bench has no run at {corner} in {', '.join(map(str, benches))}")
        if len(found) > 1:
            raise InputError(f"{bench} at {corner} is in more than one run folder")
        logs[corner] = read_bench_log(found[0], bench, corner)
        report(f"read {bench} at {corner} from {found[0]}")
    return logs


def needed(log, name, corner):
    if name not in log["values"]:
        raise InputError(f"no {name} in the log at {corner}")
    return log["values"][name]


def model_source(logs):
    """Name the block runs behind a set of logs, which must share one delay code and netlist."""
    codes = {log["code"] for log in logs.values()}
    netlists = {log["netlist"] for log in logs.values()}
    if len(codes) != 1 or len(netlists) != 1:
        raise InputError("the corners were run at different delay codes or on different netlists")
    netlist = netlists.pop()
    if netlist == "extracted array":
        netlist = "extracted array with the schematic column end"
    return f"block runs of the {netlist} at code {codes.pop():02b}"


def parameter_rows(run_dirs, corners):
    """Model parameters by corner, from the model bench, or from model_rate in a run without it."""
    logs = bench_logs(run_dirs, "model", corners)
    bench = "model"
    if logs is None:
        logs = bench_logs(run_dirs, "model_rate", corners)
        bench = "model_rate"
    if logs is None:
        rows = [[label, unit] + ["not run"] * len(corners) for _, label, unit in MODEL_PARAMETERS]
        return rows, "neither the model nor the model_rate bench is in the run"
    rows = []
    for name, label, unit in MODEL_PARAMETERS:
        rows.append([label, unit] + [f"{needed(logs[corner], name, corner):.3g}" for corner in corners])
    return rows, f"{model_source(logs)}, {bench} bench"


def side_counts(log, corner, prefix, photons):
    """Detected, outcome counts and error of one sequence, model then column."""
    counts = {}
    for side in ("model", "column"):
        values = {name: needed(log, f"{prefix}{side}_{name}", corner)
                  for name in ["detected", "unpaired_pulses"] + [name for _, name in MODEL_COUNTS[1:]]}
        if values["correct"] + values["wrong_address"] + values["lost"] != photons:
            raise InputError(f"{prefix}{side} outcomes at {corner} do not add up to {photons} photons")
        if values["correct"] + values["wrong_address"] + values["unpaired_pulses"] != values["detected"]:
            raise InputError(f"{prefix}{side} pulses at {corner} do not add up to {values['detected']:g} detected")
        counts[side] = values
    return counts


def count_rows(run_dirs, corners):
    """Model against column at each corner, for the 10 us sequence and the run into one pixel."""
    logs = bench_logs(run_dirs, "model", corners)
    if logs is None:
        return [["model bench"] + ["not run"] * len(corners)], "the model bench is not in the run"
    sequences = {tuple(sorted(log["sequence"].items())) if log["sequence"] else None for log in logs.values()}
    if None in sequences or len(sequences) != 1:
        raise InputError("the model bench's sequence line is missing or differs between corners")
    sequence = logs[corners[0]]["sequence"]
    parts = [
        ("", sequence["photons"],
         f"{sequence['length_us']:g} us sequence, {sequence['photons']} photons over the column"),
        ("saturation_", sequence["saturation_photons"],
         f"{sequence['saturation_photons']} photons into pixel {sequence['pixel']} "
         f"at {sequence['rate_mcps']:g} Mcount/s"),
    ]
    rows = []
    for prefix, photons, title in parts:
        counts = {corner: side_counts(logs[corner], corner, prefix, photons) for corner in corners}
        rows.append([title] + [""] * len(corners))
        for label, name in MODEL_COUNTS:
            rows.append([label] + [f"{counts[corner]['model'][name]:.0f} / {counts[corner]['column'][name]:.0f}"
                                   for corner in corners])
        error = "count_error_pct" if not prefix else "saturation_error_pct"
        rows.append(["count error (%)"] + [f"{needed(logs[corner], error, corner):.2f}" for corner in corners])
    return rows, f"model bench, the whole column and the model's {model_source(logs)}"


def model_rates(run_dirs, corners):
    """Sweep of every corner from model_rate, and the points of the 10 us sequence from the model bench."""
    sweeps = bench_logs(run_dirs, "model_rate", corners)
    if sweeps is None:
        raise InputError("the run has no model_rate bench, so there is no rate sweep to plot")
    curves = {}
    for corner, log in sweeps.items():
        points = log["rates"]
        if len(points) < 2:
            raise InputError(f"model_rate at {corner} holds {len(points)} sweep points, at least 2 are needed")
        if any(later[0] <= earlier[0] for earlier, later in zip(points, points[1:])):
            raise InputError(f"model_rate at {corner}: the input rate does not rise")
        if any(correct > detected or correct < 0 for _, detected, correct in points):
            raise InputError(f"model_rate at {corner}: a correct rate is negative or above the detected rate")
        curves[corner] = points

    # transistor and model points of the 10 us sequence
    events = bench_logs(run_dirs, "model", corners)
    points = {}
    for corner, log in (events or {}).items():
        if not log["sequence"]:
            raise InputError(f"the model bench at {corner} printed no sequence line")
        length = log["sequence"]["length_us"]
        points[corner] = (log["sequence"]["photons"] / length, needed(log, "column_detected", corner) / length,
                          needed(log, "model_detected", corner) / length)
    report(f"read the sweep at {', '.join(curves)} and the sequence at {', '.join(points) or 'no corner'}")
    return curves, points, model_source(sweeps)


def deck_code(run_dir):
    """Read the delay code that a run folder's deck was simulated at."""
    deck = Path(run_dir, "run.sp")
    if not deck.is_file():
        raise InputError(f"{deck} does not exist")
    for line in deck.read_text().splitlines():
        found = re.match(r"\.param\s.*\bdsel=(\d)", line)
        if found:
            return int(found.group(1))
    raise InputError(f"{deck} sets no delay code")


def netlist_word(label):
    return label if label.startswith("extracted") else "schematic"


def new_figure(rows=1, columns=1, sharex=False):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    size = (PIXEL_SIZE[0] / DPI, PIXEL_SIZE[1] / DPI)
    return pyplot.subplots(rows, columns, figsize=size, dpi=DPI, sharex=sharex)


def save(figure, path):
    figure.savefig(path, dpi=DPI)
    import matplotlib.pyplot

    matplotlib.pyplot.close(figure)
    report(f"wrote {path}")


def plot_corners(figures, specs, run, netlist, path):
    """Dead time and latency against delay code, one line for each corner."""
    figure, axes = new_figure(1, 2)
    for axis, row, title in ((axes[0], "dead_time", "Dead time"), (axes[1], "latency", "Latency")):
        table = code_rows(figures, row)
        for index, corner in enumerate(CORNERS):
            axis.plot(CODES, [float(line[index + 1]) for line in table], marker="o", label=corner)
        axis.axhline(specs[row]["max"], color="black", linestyle="--", linewidth=1)
        axis.text(0, specs[row]["max"], " limit", va="bottom", fontsize=9)
        axis.set_xticks(CODES, [f"{code:02b}" for code in CODES])
        axis.set_xlabel("delay code DSEL1 DSEL0")
        axis.set_ylabel(f"{title.lower()} (ns)")
        axis.set_ylim(0, specs[row]["max"] * 1.15)
        axis.set_title(f"{title}, worst pixel")
        axis.grid(alpha=0.3)
    axes[1].legend(fontsize=9, loc="lower right")
    figure.suptitle(f"{run}, {netlist}", fontsize=10)
    figure.tight_layout()
    save(figure, path)


def event_window(columns, before=2.0, after=14.0):
    """Find the last trigger and the span around it, in ns, that the event plot shows."""
    import numpy

    time = columns["time"]
    trigger = columns["v(trigger)"]
    rising = numpy.flatnonzero((trigger[1:] >= 0.5) & (trigger[:-1] < 0.5))
    if not len(rising):
        raise InputError("the waveforms hold no trigger")
    start = time[rising[-1] + 1]
    if time[-1] < start + after:
        raise InputError(f"the waveforms end {time[-1] - start:.1f} ns after the last trigger, "
                         f"{after:g} ns are needed")
    return (time >= start - before) & (time <= start + after), start


def plot_event(columns, run, path):
    """Cathode, NOUT, EVT and ADDR around the last trigger of the event_waveforms run."""
    import numpy

    shown, start = event_window(columns)
    relative = columns["time"][shown] - start

    figure, axes = new_figure(3, 1, sharex=True)
    axes[0].plot(relative, columns["v(k5)"][shown], color="tab:red")
    recharged = numpy.median(columns["v(vddh)"][shown]) - 0.3
    axes[0].axhline(recharged, color="gray", linestyle="--", linewidth=1)
    axes[0].text(relative[0], recharged, "90% of excess bias", fontsize=8, va="top")
    axes[0].set_ylabel("K5 (V)")

    axes[1].plot(relative, columns["v(xcolumn.nout)"][shown], label="NOUT")
    axes[1].plot(relative, columns["v(evt)"][shown], label="EVT")
    axes[1].set_ylabel("VDDL lines (V)")
    axes[1].legend(fontsize=8, loc="right")

    for bit in range(4):
        axes[2].plot(relative, columns[f"v(addr{bit})"][shown] + 1.5 * bit)
    axes[2].set_yticks([1.5 * bit + 0.6 for bit in range(4)], [f"ADDR{bit}" for bit in range(4)], fontsize=8)
    axes[2].set_xlabel("time from the trigger of pixel 5 (ns)")
    for axis in axes:
        axis.grid(alpha=0.3)
    figure.suptitle(f"Pixel 5 after pixel 10, ADDR 1010 to 0101. {run}", fontsize=10)
    figure.tight_layout()
    save(figure, path)


def plot_rates(curves, points, source, run, path):
    """Detected and correct column rate against input rate, model sweep and the 10 us sequence."""
    import matplotlib
    import numpy

    figure, axis = new_figure()
    colors = matplotlib.colormaps["tab10"].colors
    for index, (corner, sweep) in enumerate(curves.items()):
        inputs = [point[0] for point in sweep]
        axis.plot(inputs, [point[1] for point in sweep], color=colors[index], label=f"{corner}, detected")
        axis.plot(inputs, [point[2] for point in sweep], color=colors[index], linestyle="--", linewidth=1,
                  label=f"{corner}, correct")
        if corner in points:
            rate, column, model = points[corner]
            axis.plot([rate], [column], marker="s", color=colors[index], linestyle="none")
            axis.plot([rate], [model], marker="o", markersize=10, markerfacecolor="none", color=colors[index],
                      linestyle="none")

    # mark the sequence points once in the legend
    if points:
        axis.plot([], [], marker="s", color="black", linestyle="none", label="column, 10 us sequence")
        axis.plot([], [], marker="o", markerfacecolor="none", color="black", linestyle="none",
                  label="model, 10 us sequence")
    top = max(point[1] for sweep in curves.values() for point in sweep) * 1.1
    lossless = numpy.geomspace(min(point[0] for sweep in curves.values() for point in sweep), top)
    axis.plot(lossless, lossless, color="gray", linestyle=":", linewidth=1, label="no loss")
    axis.set_xscale("log")
    axis.set_ylim(0, top)
    axis.set_xlabel("input rate into the column (Mcount/s)")
    axis.set_ylabel("column output rate (Mcount/s)")
    if not points:
        axis.text(0.02, 0.95, "no column point, the model bench is not in the run", transform=axis.transAxes,
                  fontsize=8, va="top")
    axis.set_title(f"Column output rate, model. {run}\nModel parameters from {source}",
                   fontsize=9)
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    save(figure, path)


def arguments(argv):
    parser = argparse.ArgumentParser(description="Datasheet plots and tables from a signoff run folder")
    parser.add_argument("run_dirs", nargs="+", metavar="run_dir",
                        help="signoff run folder, such as build/signoff/caecol; the model tables and the rate "
                             "plot take each bench's corners from every folder given")
    parser.add_argument("--run", required=True, help="name of the run for titles and captions")
    parser.add_argument("--table", choices=["results", "contract", "latency", "dead_time"] + MODEL_TABLES,
                        help="print a table and make no plot")
    parser.add_argument("--format", choices=["md", "rst"], default="md")
    parser.add_argument("--corners", nargs="+", choices=CORNERS, default=CORNERS,
                        help="corners of the model tables and the rate plot, every one by default")
    parser.add_argument("--plot", action="append", choices=["corners", "event", "rates"],
                        help="draw only these plots; corners and rates by default, and event with --waveforms")
    parser.add_argument("--waveforms", help="run folder of event_waveforms")
    parser.add_argument("--waveforms-run", help="name of the event_waveforms run")
    parser.add_argument("--out", default=str(ROOT / "doc"), help="folder for the PNG files")
    options = parser.parse_args(argv)
    options.corners = [corner for corner in CORNERS if corner in options.corners]
    if options.plot is None:
        options.plot = ["corners", "rates"] + (["event"] if options.waveforms else [])
    return options


def made_by(options, source=""):
    """The line under a table that names the command and the run."""
    folders = "RUN_DIR" if len(options.run_dirs) == 1 else " ".join(options.run_dirs)
    command = f"python3 doc/make_plots.py {folders} --run \"{options.run}\" --table {options.table}"
    if options.table in MODEL_TABLES and options.corners != CORNERS:
        command += f" --corners {' '.join(options.corners)}"
    command += f" --format {options.format}"
    line = f"from the {options.run}" + (f", {source}" if source else "")
    if options.format == "rst":
        return f"Made by ``{command}``, {line}."
    return f"made by {command}, {line}"


def print_model_table(options):
    if options.table == "model_parameters":
        header = ["Parameter", "Unit"] + options.corners
        rows, source = parameter_rows(options.run_dirs, options.corners)
        title = "Model parameters by corner"
    else:
        header = ["Figure, model / column"] + options.corners
        rows, source = count_rows(options.run_dirs, options.corners)
        title = "Model against column by corner"
    if options.format == "md":
        print(markdown(header, rows))
    else:
        print(restructured(header, rows, title))
    print(f"\n{made_by(options, source)}")


def print_table(options, figures, specs, statuses, netlists):
    header = ["Row", "Limit", "Netlist"] + CORNERS + ["Status"]
    if options.table == "results":
        rows = results_rows(figures, specs, statuses, netlists)
        title = "Results by corner"
    elif options.table == "contract":
        header = ["Parameter", "Minimum"] + CORNERS
        rows = contract_rows(figures, specs)
        title = "Timing contract, worst figure by corner"
    else:
        header = ["Code"] + CORNERS
        rows = code_rows(figures, options.table)
        title = f"Worst {options.table.replace('_', ' ')} by code and corner (ns)"
    if options.format == "md":
        print(markdown(header, rows))
    else:
        print(restructured(header, rows, title))
    print(f"\n{made_by(options)}")


def main(argv=None):
    options = arguments(argv)
    try:
        if options.table in MODEL_TABLES:
            print_model_table(options)
            return 0

        # read the figures and the rows
        if options.table or "corners" in options.plot:
            if len(options.run_dirs) != 1:
                raise InputError("the results tables and the corner plot read exactly one run folder")
            spec_dir = Path(options.run_dirs[0], "spec")
            figures = read_values(spec_dir / "values.csv")
            specs = read_specs([ROOT / "signoff/caecol.limits.toml", ROOT / "signoff/caecol.toml"])
            statuses = read_statuses(spec_dir / "table.md")
            netlists = {}
            for name, spec in specs.items():
                bench = spec["figure"].split(".")[0]
                label = bench_netlist(spec_dir, bench)
                if label:
                    netlists[name] = MODEL_NETLISTS.get(bench, "{}").format(label)

        if options.table:
            print_table(options, figures, specs, statuses, netlists)
            return 0
        out = Path(options.out)
        out.mkdir(parents=True, exist_ok=True)

        # plot the corners
        if "corners" in options.plot:
            column = netlist_word(netlists.get("dead_time", ""))
            plot_corners(figures, specs, options.run, column, out / "corners.png")

        # plot one event
        if "event" in options.plot:
            if not options.waveforms or not options.waveforms_run:
                raise InputError("the event plot needs --waveforms and --waveforms-run")
            waveforms = read_waveforms(Path(options.waveforms, "event.dat"))
            code = deck_code(options.waveforms)
            netlist = netlist_word(bench_netlist(Path(options.waveforms).parents[1],
                                                 Path(options.waveforms).parent.name))
            corner = Path(options.waveforms).name
            name = f"{options.waveforms_run}, {corner}, code {code:02b}, {netlist}"
            plot_event(waveforms, name, out / "event.png")

        # plot the column rate
        if "rates" in options.plot:
            curves, points, source = model_rates(options.run_dirs, options.corners)
            plot_rates(curves, points, source, options.run, out / "rates.png")
    except InputError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
