"""caecol model command line"""

import argparse
import sys

from model.column import PIXELS, Parameters, run
from model.sequence import COLUMN_LENGTH, COLUMN_RATE, SEED, ColumnSequence

COUNT_LIMIT = 65535


def counts_by_address(pulses):
    """Detected events a pixel address, saturating like a 16-bit counter."""
    counts = [0] * PIXELS
    for pulse in pulses:
        counts[pulse.address] = min(COUNT_LIMIT, counts[pulse.address] + 1)
    return counts


def write_vectors(parameters_path, events_path, counts_path, seed=SEED):
    parameters = Parameters.load(parameters_path)
    plan = ColumnSequence(seed)
    pulses = run(plan.column, parameters)
    header = [f"// caecol model events, seed {seed}, {len(plan.column)} photons at {COLUMN_RATE / 1e6:g} Mcount/s "
              f"over {COLUMN_LENGTH * 1e6:g} us, parameters from {parameters_path}",
              "// written by python3 -m model vectors, do not edit"]

    # one address a detected event, in time order
    with open(events_path, "w") as stream:
        stream.write("\n".join(header + [f"// {len(pulses)} detected events, one hex address a line"]) + "\n")
        stream.writelines(f"{pulse.address:x}\n" for pulse in pulses)

    # count a pixel, address 0 first
    counts = counts_by_address(pulses)
    with open(counts_path, "w") as stream:
        stream.write("\n".join(header + ["// 16 hex counts, address 0 first, saturating at ffff"]) + "\n")
        stream.writelines(f"{count:04x}\n" for count in counts)
    print(f"model vectors: {len(plan.column)} photons, {len(pulses)} detected events, wrote {events_path} and "
          f"{counts_path}")


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m model", description="Run the caecol count-loss model.")
    commands = parser.add_subparsers(dest="command", required=True)
    vectors = commands.add_parser("vectors", help="detected events and counts of the seeded 10 us sequence")
    vectors.add_argument("parameters", help="parameter file, such as model/typical.json")
    vectors.add_argument("events", help="event list to write, one hex address a line")
    vectors.add_argument("counts", help="count list to write, 16 hex counts")
    vectors.add_argument("--seed", type=int, default=SEED)
    args = parser.parse_args(argv)
    try:
        write_vectors(args.parameters, args.events, args.counts, args.seed)
    except (OSError, ValueError, KeyError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
