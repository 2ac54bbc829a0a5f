"""Counter read checks"""

import numpy as np
import pytest

from caecol import counters
from caecol.measure import MeasureError
from test_measure import NS, PS, VDDH, VDDL, Wave, write_columns

SLOT = 1 * NS
SPACING = 40 * NS


def gray(number):
    return number ^ (number >> 1)


def counter_wave(pixels, counts_after, reset_counts=None):
    """Reads after reset, then one event a pixel of pixels, SPACING apart, the first one priming.
    counts_after[n] is the list of 16 counts read after event n."""
    wave = Wave(**{"v(vddh)": VDDH, "v(vddl)": VDDL, "v(trigger)": 0.0, "v(evt)": 0.0},
                **{f"v(k{pixel})": VDDH for pixel in range(16)},
                **{f"v(rd_sel{bit})": 0.0 for bit in range(4)}, **{f"v(rd_data{bit})": 0.0 for bit in range(16)})

    def read_window(start, counts):
        for slot in range(17):
            address = gray(slot) if slot < 16 else 0
            at = start + slot * SLOT
            for bit in range(4):
                level = VDDL if address >> bit & 1 else 0.0
                if wave.points[f"v(rd_sel{bit})"][-1][1] != level:
                    wave.step(f"v(rd_sel{bit})", at, level)
            if slot < 16:
                for bit in range(16):
                    level = VDDL if counts[address] >> bit & 1 else 0.0
                    if wave.points[f"v(rd_data{bit})"][-1][1] != level:
                        wave.step(f"v(rd_data{bit})", at + 50 * PS, level)

    read_window(5 * NS, reset_counts or [0] * 16)
    for number, (pixel, counts) in enumerate(zip(pixels, counts_after)):
        at = 30 * NS + number * SPACING
        wave.pulse("v(trigger)", at, 1.0, 200 * PS)
        wave.corner(f"v(k{pixel})", at, VDDH)
        wave.corner(f"v(k{pixel})", at + 0.2 * NS, VDDH - 2.9)
        wave.corner(f"v(k{pixel})", at + 11 * NS, VDDH)
        wave.pulse("v(evt)", at + 3 * NS, VDDL, 2 * NS)
        read_window(at + 18 * NS, counts)
    return wave, 30 * NS + len(pixels) * SPACING


def good_counts(pixels):
    counts, after = [0] * 16, []
    for pixel in pixels:
        counts = counts.copy()
        counts[pixel] += 1
        after.append(counts)
    return after


PIXELS = [15, 0, 15, 3, 12]


def figures(path, capsys):
    code = counters.main([str(path)])
    out = capsys.readouterr().out
    values = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    return code, values, out


def test_every_event_counted(tmp_path, capsys):
    wave, end = counter_wave(PIXELS, good_counts(PIXELS))
    code, values, out = figures(wave.write(tmp_path / "column.dat", end), capsys)
    assert code == 0
    assert values["counted_events"] == "4"
    assert "MISCOUNTED" not in out


def test_double_count_and_wrong_counter_miss(tmp_path, capsys):
    after = good_counts(PIXELS)

    # event 2 adds two, event 3 also moves counter 7
    after[2] = after[2].copy()
    after[2][15] += 1
    for counts in after[3:]:
        counts[15] += 1
    after[3][7] += 1
    after[4][7] += 1
    wave, end = counter_wave(PIXELS, after)
    code, values, out = figures(wave.write(tmp_path / "column.dat", end), capsys)
    assert code == 0
    assert values["counted_events"] == "2"
    assert out.count("MISCOUNTED") == 2


def test_counter_of_another_pixel_misses(tmp_path, capsys):
    after = good_counts([15, 0, 15, 3, 13])
    wave, end = counter_wave(PIXELS, after)
    code, values, _ = figures(wave.write(tmp_path / "column.dat", end), capsys)
    assert values["counted_events"] == "3"


def test_priming_event_is_not_scored(tmp_path, capsys):
    wave, end = counter_wave(PIXELS, good_counts([14] + PIXELS[1:]))
    code, values, out = figures(wave.write(tmp_path / "column.dat", end), capsys)
    assert values["counted_events"] == "4"
    assert "priming event" in out and "MISCOUNTED" in out


def test_large_counts_read_in_full(tmp_path, capsys):
    start = [40000 + 1000 * address for address in range(16)]
    after, counts = [], start
    for pixel in PIXELS:
        counts = counts.copy()
        counts[pixel] += 1
        after.append(counts)
    wave, end = counter_wave(PIXELS, after, reset_counts=start)
    code, values, _ = figures(wave.write(tmp_path / "column.dat", end), capsys)
    assert values["counted_events"] == "4"


def test_missing_file_fails(tmp_path, capsys):
    code, values, _ = figures(tmp_path / "none.dat", capsys)
    assert code == 1 and values["counted_events"] == "nan"


def test_missing_vector_fails(tmp_path, capsys):
    wave, end = counter_wave(PIXELS, good_counts(PIXELS))
    code, values, _ = figures(wave.write(tmp_path / "column.dat", end, drop=["v(rd_data9)"]), capsys)
    assert code == 1 and values["counted_events"] == "nan"


def test_cut_run_fails(tmp_path, capsys):
    wave, end = counter_wave(PIXELS, good_counts(PIXELS))
    table = wave.table(end)
    keep = table["time"] < end - 25 * NS
    write_columns(tmp_path / "column.dat", {name: values[keep] for name, values in table.items()})
    code, values, _ = figures(tmp_path / "column.dat", capsys)
    assert code == 1 and values["counted_events"] == "nan"


def test_unknown_bit_fails(tmp_path, capsys):
    wave, end = counter_wave(PIXELS, good_counts(PIXELS))
    table = wave.table(end)
    table["v(rd_data4)"] = np.full_like(table["time"], VDDL / 2)
    write_columns(tmp_path / "column.dat", table)
    code, values, _ = figures(tmp_path / "column.dat", capsys)
    assert code == 1 and values["counted_events"] == "nan"


def test_garbled_file_fails(tmp_path, capsys):
    wave, end = counter_wave(PIXELS, good_counts(PIXELS))
    path = wave.write(tmp_path / "column.dat", end)
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    code, values, _ = figures(path, capsys)
    assert code == 1 and values["counted_events"] == "nan"


def test_read_while_evt_high_fails():
    wave, end = counter_wave(PIXELS, good_counts(PIXELS))
    wave.pulse("v(evt)", 30 * NS + 4 * SPACING + 20 * NS, VDDL, 3 * NS)
    with pytest.raises(MeasureError):
        counters.counter_reads(wave.table(end))
