"""Bias start-up time from a startup.dat waveform file."""

import os
import sys

import numpy as np

CORE_DESIGN_UA = 0.8
BAND = 0.10
FINAL_WINDOW_US = 2.0
COLUMNS = ("time", "vddh", "vddl", "core_ua", "vq", "vbn", "vbp")
HV_NODES = ("core_ua", "vq")
LV_NODES = ("vbn", "vbp")


class WaveformError(ValueError):
    pass


def load(path):
    """Read the columns written by wrdata, with or without a header line."""
    if not os.path.exists(path):
        raise WaveformError(f"{path}: no such file")
    with open(path) as file:
        lines = [line.split() for line in file if line.strip()]
    if lines and not _numeric(lines[0]):
        lines = lines[1:]
    if len(lines) < 10:
        raise WaveformError(f"{path}: only {len(lines)} data rows")
    for number, row in enumerate(lines, 1):
        if len(row) != len(COLUMNS) or not _numeric(row):
            raise WaveformError(f"{path}: data row {number} is not {len(COLUMNS)} numbers: {' '.join(row)[:80]}")
    data = np.array(lines, dtype=float)
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: data holds nan or inf")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise WaveformError(f"{path}: time is not strictly increasing")
    return dict(zip(COLUMNS, data.T))


def _numeric(row):
    try:
        [float(value) for value in row]
    except ValueError:
        return False
    return True


def settle_time(time, signal, final):
    """Time at which the signal enters the band around final for good."""
    outside = np.flatnonzero(np.abs(signal - final) > BAND * abs(final))
    if outside.size == 0:
        return time[0]
    if outside[-1] == time.size - 1:
        return np.inf
    return time[outside[-1] + 1]


def start_us(wave):
    """Return (start time in us or nan, reason)."""
    time = wave["time"] * 1e6
    last = time >= time[-1] - FINAL_WINDOW_US
    final = {name: wave[name][last].mean() for name in COLUMNS[1:]}

    # check the core came up and stayed up
    if final["core_ua"] < CORE_DESIGN_UA / 2:
        return float("nan"), f"final core current {final['core_ua']:.3g} uA is below half of {CORE_DESIGN_UA} uA"

    # measure the hv core from VDDH first reaching 95 %
    t_hv = time[np.argmax(wave["vddh"] >= 0.95 * final["vddh"])]
    hv_late = max(settle_time(time, wave[name], final[name]) for name in HV_NODES) - t_hv

    # measure the lv branches from the later supply, because VBN and VBP can't settle before VDDL is up
    t_lv = max(t_hv, time[np.argmax(wave["vddl"] >= 0.95 * final["vddl"])])
    lv_late = max(settle_time(time, wave[name], final[name]) for name in LV_NODES) - t_lv
    return max(hv_late, lv_late, 0.0), ""


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: python3 -m caecol.startup STARTUP_DAT")
    path = argv[1]
    if not os.path.exists(path) and os.environ.get("SIGNOFF_DIR"):
        path = os.path.join(os.environ["SIGNOFF_DIR"], path)
    print(f"reading {path}", file=sys.stderr)
    try:
        value, reason = start_us(load(path))
    except WaveformError as error:
        sys.exit(f"startup: {error}")
    if reason:
        print(f"startup: bias did not start, {reason}", file=sys.stderr)
    print(f"start_us = {value:.4g}")


if __name__ == "__main__":
    main(sys.argv)
