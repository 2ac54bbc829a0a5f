"""Counter constraints from the port timing table"""

import argparse
import re
import sys

PARAMETERS = {
    "EVT high time": "high",
    "EVT low time": "low",
    "EVT falling-to-falling period": "period",
    "ADDR valid before EVT falls": "valid",
    "ADDR hold after EVT falls": "hold",
}
HEADING = re.compile(r"^#+\s+Port timing\s*$")
VALUE = re.compile(r"^(\d+(?:\.\d+)?) ns$")
SEPARATOR = re.compile(r"^\|(\s*:?-+:?\s*\|)+$")
DERATE = 0.05


class TableError(Exception):
    """A port timing table that can't be read."""


def cells(line):
    return [cell.strip() for cell in line.strip().strip("|").split("|")]


def read_table(text):
    """The five contract minima in ns, from the first table under the Port timing heading."""
    lines = text.splitlines()
    starts = [number for number, line in enumerate(lines) if HEADING.match(line)]
    if len(starts) != 1:
        raise TableError(f"expected one Port timing heading, found {len(starts)}")

    # take the first table after the heading, before the next heading
    table = []
    for line in lines[starts[0] + 1:]:
        if line.startswith("#"):
            break
        if line.startswith("|"):
            table.append(line)
        elif table:
            break
    if len(table) < 3:
        raise TableError("no table under the Port timing heading")
    header = cells(table[0])
    if header[:2] != ["Parameter", "Minimum"]:
        raise TableError(f"the table's first columns must be Parameter and Minimum, not {header[:2]}")
    if not SEPARATOR.match(table[1].strip()):
        raise TableError(f"the second line of the table is not a separator: {table[1]}")

    # one known parameter a row, each once, with a value in ns
    values = {}
    for line in table[2:]:
        row = cells(line)
        if len(row) != len(header):
            raise TableError(f"a row has {len(row)} cells, the header {len(header)}: {line}")
        key = PARAMETERS.get(row[0])
        if key is None:
            raise TableError(f"unknown parameter: {row[0]}")
        if key in values:
            raise TableError(f"{row[0]} is given twice")
        match = VALUE.match(row[1])
        if not match:
            raise TableError(f"{row[0]}: minimum {row[1]!r} is not a number of ns")
        values[key] = float(match.group(1))
    if missing := [name for name, key in PARAMETERS.items() if key not in values]:
        raise TableError(f"missing from the table: {', '.join(missing)}")

    if values["high"] + values["low"] > values["period"]:
        raise TableError("EVT high and low times add up to more than the period")
    if values["valid"] > values["high"]:
        raise TableError("ADDR valid time is longer than the EVT high time in which ADDR changes")
    if min(values.values()) <= 0:
        raise TableError("every minimum must be positive")
    return values


def sdc(values):
    """SDC text for the counters."""
    period, high, low, valid, hold = (values[key] for key in ("period", "high", "low", "valid", "hold"))
    return f"""\
# Photon counter constraints
current_design photon_counters

# EVT clocks
# The shortest EVT high and low times don't fit one period of {period:g} ns together, so EVT carries two clocks,
# one with each. Every register and clock gate acts on EVT falling, so the two differ only in pulse widths.
# The tree builder stops at a second clock on one pin, so the second is created once the tree is built.
create_clock -name evt_short_high -period {period:g} -waveform {{0 {high:g}}} [get_ports EVT]
set clocks evt_short_high
if {{[info exists ::clock_tree_built] && $::clock_tree_built}} {{
    create_clock -name evt_short_low -period {period:g} -waveform {{0 {period - low:g}}} -add [get_ports EVT]
    set_clock_groups -physically_exclusive -group evt_short_high -group evt_short_low
    lappend clocks evt_short_low
}}

# ADDR around EVT falling
foreach clock $clocks {{
    set_input_delay -clock $clock -clock_fall -max {period - valid:g} -add_delay [get_ports {{ADDR[*]}}]
    set_input_delay -clock $clock -clock_fall -min {hold:g} -add_delay [get_ports {{ADDR[*]}}]
}}

# derate
set_timing_derate -early {1 - DERATE:g}
set_timing_derate -late {1 + DERATE:g}

# The counts are read only while the column is idle, so no path through the read multiplexer is timed.
set_false_path -from [get_ports {{RD_SEL[*]}}]
set_false_path -to [get_ports {{RD_DATA[*]}}]

# RST_N is asynchronous and is released only while the column is idle.
set_false_path -from [get_ports RST_N]
"""


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the counters' SDC from the README's port timing table.")
    parser.add_argument("readme")
    parser.add_argument("sdc")
    args = parser.parse_args(argv)
    try:
        with open(args.readme) as stream:
            values = read_table(stream.read())
    except (OSError, TableError) as error:
        print(f"make_sdc: {args.readme}: {error}", file=sys.stderr)
        return 1
    print("make_sdc: " + ", ".join(f"{name} {values[key]:g} ns" for name, key in PARAMETERS.items()))
    with open(args.sdc, "w") as stream:
        stream.write(sdc(values))
    print(f"make_sdc: wrote {args.sdc}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
