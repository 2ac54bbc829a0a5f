"""Column supply power from a power.dat waveform file."""

import argparse
import sys

import numpy as np

from caecol.measure import MeasureError, crossings, read_wrdata

WINDOW = 20e-6
WINDOW_TOLERANCE = 2e-9
TRIGGER_LEVEL = 0.5
SUPPLIES = {"vddh": ("v(supply_h)", "i(vsupply_h)"), "vddl": ("v(supply_l)", "i(vsupply_l)")}


def average_power(waves):
    """Average power delivered by each supply source over the stored window, in W."""
    time = waves["time"]
    span = time[-1] - time[0]
    if abs(span - WINDOW) > WINDOW_TOLERANCE:
        raise MeasureError(f"the waveform spans {span * 1e6:.4f} us, not the {WINDOW * 1e6:g} us window")

    # ngspice counts a source's current into its positive node, so a delivering source reads negative
    power = {}
    for name, (voltage, current) in SUPPLIES.items():
        delivered = -waves[voltage] * waves[current]
        power[name] = np.trapezoid(delivered, time) / span
    return power


def report(path):
    waves = read_wrdata(path, ["time", "v(trigger)"] + [name for pair in SUPPLIES.values() for name in pair])
    print(f"read {waves['time'].size} points from {path}")

    # count the trigger pulses in the window
    triggers = crossings(waves["time"], waves["v(trigger)"], TRIGGER_LEVEL, +1).size
    if triggers == 0:
        raise MeasureError("no trigger pulse in the window")

    power = average_power(waves)
    print(f"window_triggers = {triggers}")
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
