"""Column supply power from a power.dat waveform file."""

import argparse
import sys

import numpy as np

from caecol.measure import MeasureError, crossings, read_wrdata

WINDOW = 20e-6
LEAD = 500e-9
SPAN_TOLERANCE = 2e-9
SETTLE = 200e-9
IDLE = 100e-9
TRIGGER_LEVEL = 0.5
SUPPLIES = {"vddh": ("v(supply_h)", "i(vsupply_h)"), "vddl": ("v(supply_l)", "i(vsupply_l)")}


def window_start(waves):
    """Start of the window, the run's last WINDOW, after the deck's LEAD of settling time."""
    time = waves["time"]
    span = time[-1] - time[0]
    if abs(span - LEAD - WINDOW) > SPAN_TOLERANCE:
        raise MeasureError(f"the waveform spans {span * 1e6:.4f} us, not the {LEAD * 1e9:g} ns ahead of the "
                           f"{WINDOW * 1e6:g} us window and the window itself")
    return time[-1] - WINDOW


def average(time, values, start, stop):
    """Time average of a waveform from start to stop, interpolated at both ends."""
    inside = (time > start) & (time < stop)
    span = np.concatenate([[start], time[inside], [stop]])
    samples = np.concatenate([[np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]])
    return np.trapezoid(samples, span) / (stop - start)


def average_power(waves, start):
    """Average power delivered by each supply source over the window from start, in W."""
    time = waves["time"]

    # ngspice counts a source's current into its positive node, so a delivering source reads negative
    power = {}
    for name, (voltage, current) in SUPPLIES.items():
        power[name] = average(time, -waves[voltage] * waves[current], start, time[-1])
    return power


def report(path):
    waves = read_wrdata(path, ["time", "v(trigger)"] + [name for pair in SUPPLIES.values() for name in pair])
    print(f"read {waves['time'].size} points from {path}")

    time = waves["time"]
    start = window_start(waves)
    triggers = crossings(time, waves["v(trigger)"], TRIGGER_LEVEL, +1)
    early = triggers[triggers < start]
    inside = triggers[triggers >= start]

    # The column has no reset, so an event ahead of the window must set every register, and it must have
    # settled before the window opens.
    if not early.size:
        raise MeasureError("no priming event ahead of the window, so the registers start from an unset state")
    if start - early[-1] < SETTLE:
        raise MeasureError(f"the priming event at {early[-1] * 1e9:.1f} ns comes less than {SETTLE * 1e9:g} ns "
                           f"before the window opens at {start * 1e9:.1f} ns")
    if not inside.size:
        raise MeasureError("no trigger pulse in the window")
    print(f"priming event at {early[-1] * 1e9:.1f} ns, window from {start * 1e9:.1f} ns")

    # idle VDDL current just before the window, which shows the registers' state
    idle = -average(time, waves["i(vsupply_l)"], start - IDLE, start)

    power = average_power(waves, start)
    print(f"window_triggers = {inside.size}")
    print(f"idle_vddl_ua = {idle * 1e6:.6g}")
    print(f"power_vddh_uw = {power['vddh'] * 1e6:.6g}")
    print(f"power_vddl_uw = {power['vddl'] * 1e6:.6g}")
    print(f"power_uw = {sum(power.values()) * 1e6:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Average VDDH and VDDL source power of a caecol power run.")
    parser.add_argument("path")
    args = parser.parse_args(argv)
    try:
        report(args.path)
    except MeasureError as error:
        print(f"power: {error}", file=sys.stderr)
        print("power_uw = nan")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
