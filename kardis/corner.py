# Corner pick for make bench

import argparse
import sys
from pathlib import Path

from kardis.tables import LIMITS, TableError, read_corners


class CornerError(RuntimeError):
    pass


def pick(corners, name, temp):
    # take a locked corner by its name, else the corner of that process nearest in temperature
    for corner in corners:
        if corner.name == name:
            return corner
    same = [corner for corner in corners if corner.process == name]
    if not same:
        names = ", ".join(corner.name for corner in corners)
        processes = ", ".join(sorted({corner.process for corner in corners}))
        raise CornerError(f"there is no corner or process '{name}': the corners are {names}, "
                          f"the processes {processes}")
    return min(same, key=lambda corner: (abs(corner.temp - temp), corner.name))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kardis.corner",
                                     description="Print the locked corner that make bench runs.")
    parser.add_argument("name", help="a corner name (ss_cold) or a process (ss)")
    parser.add_argument("temp", type=float, help="temperature in C")
    parser.add_argument("--limits", default=LIMITS, type=Path)
    options = parser.parse_args(argv)
    try:
        corner = pick(read_corners(options.limits), options.name, options.temp)
    except (CornerError, TableError) as error:
        print(f"corner: {error}", file=sys.stderr)
        return 1
    print(corner.name)
    return 0


if __name__ == "__main__":
    sys.exit(main())
