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
MODEL_HEADER = ["source", "input_mcps", "detected_mcps"]
WAVEFORM_COLUMNS = ["time", "v(vddh)", "v(trigger)", "v(k5)", "v(xcolumn.nout)", "v(evt)",
                    "v(addr0)", "v(addr1)", "v(addr2)", "v(addr3)"]
PIXEL_SIZE = (800, 450)
DPI = 100
EXTRACTED_MARK = "pixel_array, extracted by Magic"

# results table: label, rows, limit text where one row's limit cannot stand for the group
RESULTS = [
    ("Single-pixel addresses at typ, codes 00 to 11 (function_typical)", ["function_typical"], None),
    ("Single-pixel addresses, every code", ["single_pixel_address"], None),
    ("Dead time, worst pixel and code (ns)", ["dead_time"], None),
    ("Latency, avalanche to ADDR valid (ns)", ["latency"], None),
    ("Two events 40 ns apart", ["two_events"], None),
    ("Setup margin, code 01, worst of 30 mismatch samples (ps)", ["setup_margin"], None),
    ("Setup margin, code 00, worst of 30 mismatch samples (ps, project row)", ["setup_margin_code0"], None),
    ("Power at 1 Mcount/s, VDDH and VDDL (uW)", ["power"], None),
    ("Bias branch currents, total (uA)", ["bias_current"], None),
    ("Bias start-up, worst of six cases (us)", ["bias_startup"], None),
    ("Stress, 40 events 25 to 200 ns apart (project row)", ["stress_events"], None),
    ("Release margin, every code (ns, project row)", ["release_margin"], None),
    ("Release race, wrong addresses (project row)", ["release_race_addresses"], None),
    ("Release race, shortest EVT low (ns, project row)", ["release_race_clock"], None),
    ("Timing contract (project rows)",
     ["contract_evt_high", "contract_evt_high_race", "contract_evt_low", "contract_evt_period",
      "contract_addr_valid", "contract_addr_valid_race", "contract_addr_hold", "contract_addr_hold_race"],
     "see the timing contract"),
    ("Dead time, stretch (ns)", ["dead_time_stretch"], None),
    ("Model against transistors, count error (%)", ["model_agreement"], None),
    ("Counter rows (model, addresses, reset, slack, routing)",
     ["counter_model", "counter_addresses", "counter_reset", "counter_setup_slow", "counter_hold_slow",
      "counter_setup_fast", "counter_hold_fast", "counter_routing"],
     "see the specification"),
    ("Maximum column rate, stretch (Mcount/s)", ["max_rate"], None),
]

# timing contract: label, and the single-event and release race rows whose worst it shows
CONTRACT = [
    ("EVT high time (ns)", ["contract_evt_high", "contract_evt_high_race"]),
    ("EVT low time (ns)", ["contract_evt_low"]),
    ("EVT falling-to-falling period (ns)", ["contract_evt_period"]),
    ("ADDR valid before EVT falls (ns)", ["contract_addr_valid", "contract_addr_valid_race"]),
    ("ADDR hold after EVT falls (ns)", ["contract_addr_hold", "contract_addr_hold_race"]),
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


def bench_netlist(spec_dir, bench):
    """Say whether the runs of a bench simulated the extracted pixel array or schematics alone."""
    decks = sorted(Path(spec_dir, bench).glob("*/cells.spice"))
    if not decks:
        return None
    extracted = [EXTRACTED_MARK in deck.read_text() for deck in decks]
    if all(extracted):
        return "extracted array"
    if not any(extracted):
        return "schematic"
    return "mixed"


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


def read_model_rates(path):
    """Read detected against input rate, model points and one transistor point."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path} does not exist")
    with path.open(newline="") as handle:
        lines = [fields for fields in csv.reader(handle) if fields]
    if not lines or [name.strip() for name in lines[0]] != MODEL_HEADER:
        raise InputError(f"{path} does not start with the header {','.join(MODEL_HEADER)}")
    model = []
    transistors = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(MODEL_HEADER):
            raise InputError(f"{path} line {number}: {len(fields)} fields, expected {len(MODEL_HEADER)}")
        source = fields[0].strip()
        try:
            point = (float(fields[1]), float(fields[2]))
        except ValueError:
            raise InputError(f"{path} line {number}: a rate is not a number") from None
        if not all(math.isfinite(value) and value >= 0 for value in point):
            raise InputError(f"{path} line {number}: a rate is negative or not finite")
        if source == "model":
            model.append(point)
        elif source in ("schematic", "extracted"):
            transistors.append((source,) + point)
        else:
            raise InputError(f"{path} line {number}: source '{source}' is not model, schematic or extracted")
    if len(model) < 2:
        raise InputError(f"{path} holds {len(model)} model points, at least 2 are needed")
    if len(transistors) != 1:
        raise InputError(f"{path} holds {len(transistors)} transistor points, exactly 1 is needed")
    model.sort()
    report(f"read {len(model)} model points and a {transistors[0][0]} point from {path}")
    return model, transistors[0]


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
    return "extracted array" if label == "extracted array" else "schematic"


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


def plot_rates(model, transistors, run, path):
    """Detected against input rate from the model, with the transistor point."""
    figure, axis = new_figure()
    axis.plot([point[0] for point in model], [point[1] for point in model], marker=".", label="model")
    source, input_rate, detected = transistors
    axis.plot([input_rate], [detected], marker="s", color="black", linestyle="none",
              label=f"transistors ({source})")
    top = max(point[0] for point in model)
    axis.plot([0, top], [0, top], color="gray", linestyle=":", linewidth=1, label="no loss")
    axis.set_xlabel("input rate into the column (Mcount/s)")
    axis.set_ylabel("detected rate (Mcount/s)")
    axis.set_title(f"Detected against input rate, model. {run}", fontsize=10)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=9)
    figure.tight_layout()
    save(figure, path)


def arguments(argv):
    parser = argparse.ArgumentParser(description="Datasheet plots and tables from a signoff run folder")
    parser.add_argument("run_dir", help="signoff run folder, such as build/signoff/caecol")
    parser.add_argument("--run", required=True, help="name of the run for titles and captions")
    parser.add_argument("--table", choices=["results", "contract", "latency", "dead_time"],
                        help="print a table and make no plot")
    parser.add_argument("--format", choices=["md", "rst"], default="md")
    parser.add_argument("--waveforms", help="run folder of event_waveforms")
    parser.add_argument("--waveforms-run", help="name of the event_waveforms run")
    parser.add_argument("--model", help="CSV of model rates and one transistor point")
    parser.add_argument("--model-run", help="name of the model run")
    parser.add_argument("--out", default=str(ROOT / "doc"), help="folder for the PNG files")
    return parser.parse_args(argv)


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
    command = f"python3 doc/make_plots.py RUN_DIR --run \"{options.run}\" --table {options.table}"
    if options.format == "md":
        print(markdown(header, rows))
    else:
        print(restructured(header, rows, title))
    print(f"\nmade by {command} --format {options.format}, from the {options.run}")


def main(argv=None):
    options = arguments(argv)
    spec_dir = Path(options.run_dir, "spec")
    try:
        # read the figures and the rows
        figures = read_values(spec_dir / "values.csv")
        specs = read_specs([ROOT / "signoff/caecol.limits.toml", ROOT / "signoff/caecol.toml"])
        statuses = read_statuses(spec_dir / "table.md")
        netlists = {}
        for name, spec in specs.items():
            label = bench_netlist(spec_dir, spec["figure"].split(".")[0])
            if label:
                netlists[name] = label

        if options.table:
            print_table(options, figures, specs, statuses, netlists)
            return 0

        # plot the corners
        out = Path(options.out)
        out.mkdir(parents=True, exist_ok=True)
        column = netlist_word(netlists.get("dead_time", ""))
        plot_corners(figures, specs, options.run, column, out / "corners.png")

        # plot one event
        if options.waveforms:
            if not options.waveforms_run:
                raise InputError("--waveforms needs --waveforms-run")
            waveforms = read_waveforms(Path(options.waveforms, "event.dat"))
            code = deck_code(options.waveforms)
            netlist = netlist_word(bench_netlist(Path(options.waveforms).parents[1],
                                                 Path(options.waveforms).parent.name))
            corner = Path(options.waveforms).name
            name = f"{options.waveforms_run}, {corner}, code {code:02b}, {netlist}"
            plot_event(waveforms, name, out / "event.png")

        # plot the model rates
        if options.model:
            if not options.model_run:
                raise InputError("--model needs --model-run")
            model, transistors = read_model_rates(options.model)
            plot_rates(model, transistors, options.model_run, out / "rates.png")
    except InputError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
