"""112-pixel release race measurement"""

import sys

from caecol import race

ADDRESS_BITS = 7
FIRST_PIXEL = 42
SECOND_PIXEL = 85


def configure():
    """Point the release race measurement at seven address bits and pixel 85 across the release of pixel 42."""
    race.ADDRESS_BITS = ADDRESS_BITS
    race.FIRST_ADDRESS = FIRST_PIXEL
    race.SECOND_ADDRESS = SECOND_PIXEL
    race.VECTORS = ["time", "v(vddl)", "v(trigger)", "v(evt)", "v(xcolumn.event)"] + \
        [f"v(addr{bit})" for bit in range(ADDRESS_BITS)]


def main(argv=None):
    configure()
    return race.main(argv)


if __name__ == "__main__":
    sys.exit(main())
