"""Counter read sources for two_events"""

import argparse
import sys

BITS = 4
ADDRESSES = 16


def window_starts():
    """Start of each read window as a deck expression: after reset, then after the priming and every scored event."""
    return ["reset_release+read_delay", "prime+read_delay"] + [f"first+{index}*spacing+read_delay" for index in range(16)]


def gray(number):
    return number ^ (number >> 1)


def source(bit):
    """PWL source for one RD_SEL bit, one slot an address in every window, low between windows.

    The addresses follow a Gray code, so one bit changes a slot and the column sees fewer time steps.
    """
    points = ["0 0"]
    level = "0"
    for start in window_starts():
        slots = [(f"{start}+{slot}*read_slot", "{vddl}" if gray(slot) >> bit & 1 else "0") for slot in range(ADDRESSES)]
        slots.append((f"{start}+{ADDRESSES}*read_slot", "0"))

        # a corner only where the bit changes, since every PWL corner is a time step
        for slot, new_level in slots:
            if new_level != level:
                points += [f"{{{slot}}} {level}", f"{{{slot}+read_edge}} {new_level}"]
                level = new_level
    body = "\n".join(f"+ {point}" for point in points)
    return f"vrd_sel{bit} rd_sel{bit} 0 pwl(\n{body})"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the RD_SEL sources that read every counter in each idle window.")
    parser.add_argument("path")
    args = parser.parse_args(argv)
    lines = ["* counter reads, written by bench/make_counter_reads.py",
             "* RD_SEL steps through every address in Gray code, one read_slot each, read_delay after reset and after each event."]
    lines += [source(bit) for bit in range(BITS)]
    with open(args.path, "w") as stream:
        stream.write("\n".join(lines) + "\n")
    print(f"wrote {args.path}: {len(window_starts())} windows of {ADDRESSES} reads")
    return 0


if __name__ == "__main__":
    sys.exit(main())
