"""112-pixel setup margin measurement"""

import sys

from caecol import measure

SCORED_PIXEL = 111
ADDRESS_BITS = 7


def configure():
    """Point the setup measurement at pixel 111 and the registers whose bit it sets.

    The column search keeps only D changes that rise, so bit 4, which pixel 111 leaves low, is left out.
    """
    measure.SCORED_TRIGGER = f"v(t{SCORED_PIXEL})"
    measure.REGISTER_INPUTS = measure.register_inputs(bit for bit in range(ADDRESS_BITS) if SCORED_PIXEL >> bit & 1)


def main(argv=None):
    configure()
    argv = sys.argv[1:] if argv is None else argv
    print(f"setup margin of pixel {SCORED_PIXEL}: registers {', '.join(measure.REGISTER_INPUTS)}")
    return measure.main(["setup", *argv])


if __name__ == "__main__":
    sys.exit(main())
