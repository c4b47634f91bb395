"""Largest square in the butterfly of a bitcell.

The deck writes two DC sweeps of one cell in its run folder: PREFIX_right.txt
(Q forced, QB read) and PREFIX_left.txt (QB forced, Q read), each in
ngspice wrdata form with the forced voltage in the first column and the
read voltage in the second.
"""

import argparse
import math
import os
import re
import sys

import numpy as np

import readings


class CurveError(Exception):
    pass


def read_curve(path):
    if not os.path.isfile(path):
        raise CurveError(f"{path}: missing")
    forced = []
    read = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                values = [float(field) for field in fields[:2]]
            except ValueError:
                # wrdata puts the vector names on the first line
                if number == 1:
                    continue
                raise CurveError(f"{path}:{number}: not a number: {line.strip()}")
            if len(values) < 2 or not all(math.isfinite(v) for v in values):
                raise CurveError(f"{path}:{number}: garbled line: {line.strip()}")
            forced.append(values[0])
            read.append(values[1])
    if len(forced) < 10:
        raise CurveError(f"{path}: {len(forced)} points, too few for a sweep")
    forced = np.array(forced)
    read = np.array(read)
    if np.any(np.diff(forced) <= 0):
        raise CurveError(f"{path}: forced voltage does not rise monotonically")
    return forced, read


CELL_NODE = re.compile(r"^v\(x(\d+)\.(q|qb)\)$")
HALF_NODE = re.compile(r"^v\(xr(\d+)\.x(\d+)\.(q|qb)\)$")
MEASURED_NODE = re.compile(r"^v\(xm\.(q|qb)\)$")


def check_log(path):
    if not os.path.isfile(path):
        raise CurveError(f"{path}: missing")
    with open(path, errors="replace") as handle:
        if "Transient op started" in handle.read():
            raise CurveError("the operating point failed and ngspice fell back to a transient one")


def cell_nodes(values):
    """Cell nodes by (row, column, side): x<row> of a column, xr<row>.x<column> of a half, xm at row 0 column 0."""
    nodes = {}
    for name, value in values.items():
        if match := CELL_NODE.match(name):
            nodes[(int(match.group(1)), 0, match.group(2))] = value
        elif match := HALF_NODE.match(name):
            nodes[(int(match.group(1)), int(match.group(2)), match.group(3))] = value
        elif match := MEASURED_NODE.match(name):
            nodes[(0, 0, match.group(1))] = value
    return nodes


def check_cells(path):
    """Cells hold the checkerboard, Q high where row plus column is even.

    Returns the number of cells checked and the ground found.
    """
    values = readings.read_values(path, CurveError)
    for name in ("v(vdd)", "v(vgnd)"):
        if name not in values:
            raise CurveError(f"{path}: no value for {name}")
    supply = values["v(vdd)"]
    ground = values["v(vgnd)"]
    swing = supply - ground
    if swing <= 0:
        raise CurveError(f"{path}: VGND {ground:g} V is not below VDD {supply:g} V")

    nodes = cell_nodes(values)
    cells = sorted({(row, column) for row, column, _ in nodes})
    if not cells:
        raise CurveError(f"{path}: no cell nodes")

    problems = []
    for row, column in cells:
        where = f"row {row} column {column}"
        if (row, column, "q") not in nodes or (row, column, "qb") not in nodes:
            problems.append(f"{where}: node missing")
            continue
        split = nodes[(row, column, "q")] - nodes[(row, column, "qb")]
        if (row + column) % 2:
            split = -split
        if split < 0:
            problems.append(f"{where}: flipped ({split:.3f} V)")
        elif split < 0.5 * swing:
            problems.append(f"{where}: near mid-rail ({split:.3f} V)")
    if problems:
        raise CurveError(f"{len(problems)} cells lost their state: " + ", ".join(problems[:8]))
    return len(cells), ground


def lobes(right, left):
    """Sides of the largest squares in both lobes, in volts.

    right is (q, qb) with Q forced and left is (qb, q) with QB forced. On a
    line qb = q + c the square whose diagonal joins the two curves has a side
    equal to the difference of their q coordinates, and c is monotonic along
    each curve as long as the inverters do not rise.
    """
    q_right, qb_right = right
    qb_left, q_left = left

    offset_right = qb_right - q_right
    offset_left = qb_left - q_left

    # the offset falls along the right curve and rises along the left one
    if np.any(np.diff(offset_right) >= 0) or np.any(np.diff(offset_left) <= 0):
        raise CurveError("an inverter curve rises, so the butterfly is not a pair of inverters")
    offset_right = offset_right[::-1]
    q_right = q_right[::-1]

    low = max(offset_right[0], offset_left[0])
    high = min(offset_right[-1], offset_left[-1])
    if high <= low:
        raise CurveError("the two curves share no diagonal")
    grid = np.linspace(low, high, 20001)

    q_on_right = np.interp(grid, offset_right, q_right)
    q_on_left = np.interp(grid, offset_left, q_left)
    difference = q_on_right - q_on_left

    # QB high lobe has the left curve nearer Q = 0; a lobe that is gone gives a negative side
    upper = float(np.max(difference))
    lower = float(np.max(-difference))
    return upper, lower


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--prefix", default="read")
    parser.add_argument("--name", default="snm_mv")
    parser.add_argument("--cells", help="cell states at the operating point, checked before the butterfly")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    if not args.folder:
        print("snm: no run folder (SIGNOFF_DIR or --folder)", file=sys.stderr)
        return 2

    try:
        if args.cells:
            check_log(os.path.join(args.folder, "run.log"))
            cells, _ = check_cells(os.path.join(args.folder, args.cells))
        right = read_curve(os.path.join(args.folder, f"{args.prefix}_right.txt"))
        left = read_curve(os.path.join(args.folder, f"{args.prefix}_left.txt"))
        upper, lower = lobes(right, left)
    except (CurveError, OSError) as error:
        print(f"snm: {error}", file=sys.stderr)
        return 1

    if args.cells:
        print(f"{args.prefix}_cells_checked = {cells}")
    print(f"{args.prefix}_lobe_high_mv = {1000 * upper:.2f}")
    print(f"{args.prefix}_lobe_low_mv = {1000 * lower:.2f}")
    print(f"{args.name} = {1000 * min(upper, lower):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
