"""Figures of the hold leakage testbench, from the files its deck writes."""

import argparse
import os
import re
import sys

import readings

HALVES = {"xlow": "ungated", "xgated": "gated"}
ROWS = 8
COLUMNS = 16
FOOTER_SHARES = 16
DEVICES_PER_SHARE = 1

CELL_NODE = re.compile(r"^(?:v\()?(xlow|xgated)\.xr(\d+)\.x(\d+)\.(q|qb)\)?$")


class LeakageError(Exception):
    pass


def read_values(path):
    values = readings.read_values(path, LeakageError)
    if not values:
        raise LeakageError(f"{path}: empty")
    return values


def read_start(path):
    """First row of a wrdata file with vector names, as a dict, names in lower case."""
    return readings.read_named_rows(path, LeakageError)[0]


def need(values, name, path):
    if name not in values:
        raise LeakageError(f"{path}: no value for {name}")
    return values[name]


def check_log(path):
    """Refuse an operating point that ngspice found by its transient fallback."""
    if not os.path.isfile(path):
        raise LeakageError(f"{path}: missing")
    with open(path, errors="replace") as handle:
        text = handle.read()
    if "Transient op started" in text:
        raise LeakageError("the operating point failed and ngspice fell back to a transient one")
    notes = []
    if re.search(r"gmin stepping", text, re.IGNORECASE):
        notes.append("gmin stepping, which drops the nodesets")
    if re.search(r"source stepping", text, re.IGNORECASE):
        notes.append("source stepping")
    return notes


def check_cells(values, supply, vgnd):
    """Every cell must hold its checkerboard bit with at least half of its own swing."""
    nodes = cell_nodes(values)

    problems = []
    count = 0
    for half in HALVES:
        ground = vgnd if half == "xgated" else 0.0
        swing = supply - ground
        for row in range(ROWS):
            for column in range(COLUMNS):
                key = (half, row, column)
                if key + ("q",) not in nodes or key + ("qb",) not in nodes:
                    problems.append(f"{half} row {row} column {column}: node missing")
                    continue
                count += 1
                split = nodes[key + ("q",)] - nodes[key + ("qb",)]
                if (row + column) % 2:
                    split = -split
                if split < 0:
                    problems.append(f"{half} row {row} column {column}: flipped ({split:.3f} V)")
                elif split < 0.5 * swing:
                    problems.append(f"{half} row {row} column {column}: near mid-rail ({split:.3f} V)")
    return count, problems


def gmin_current(nodes, half, supply, vgnd):
    """Largest current that gmin can carry in one half, from every junction's voltage.

    ngspice puts gmin across each drain and source junction of a MOSFET and across each diode, and
    nowhere else in a static circuit, so the sum of gmin times each junction voltage bounds its share.
    """
    ground = vgnd if half == "xgated" else 0.0
    volts = 0.0
    for row in range(ROWS):
        for column in range(COLUMNS):
            q = nodes[(half, row, column, "q")]
            qb = nodes[(half, row, column, "qb")]
            # pull-ups, pull-downs, access devices with their bitline at VDD
            volts += abs(supply - q) + abs(supply - qb)
            volts += abs(q) + abs(qb) + 2 * abs(ground)
            volts += 2 * abs(supply) + abs(q) + abs(qb)
    # n-well diode of the half, then the drain of each footer share
    volts += abs(supply)
    if half == "xgated":
        volts += FOOTER_SHARES * DEVICES_PER_SHARE * abs(vgnd)
    return volts


def cell_nodes(values):
    nodes = {}
    for name, value in values.items():
        match = CELL_NODE.match(name)
        if match:
            half, row, column, side = match.groups()
            nodes[(half, int(row), int(column), side)] = value
    return nodes


def figures(start, transient, gmin):
    supply = need(transient, "supply", "hold_tran.txt")
    vgnd = need(transient, "vgnd_end", "hold_tran.txt")
    currents = {}
    for name in ("low", "gated"):
        current = -need(transient, f"current_{name}", "hold_tran.txt")
        if current <= 0:
            raise LeakageError(f"current of the {name} half is {current:g} A, not drawn from VDD")
        currents[name] = current

    start_vgnd = need(start, "vgnd", "hold_start.txt")
    nodes = cell_nodes(start)
    shares = []
    for half, name in (("xlow", "low"), ("xgated", "gated")):
        shares.append(gmin * gmin_current(nodes, half, supply, start_vgnd) / currents[name])

    cells = ROWS * COLUMNS
    gated_array = currents["low"] + currents["gated"]
    bypassed_array = 2 * currents["low"]
    return {
        "cut_pct": 100 * (1 - gated_array / bypassed_array),
        "half_cut_pct": 100 * (1 - currents["gated"] / currents["low"]),
        "vgnd_mv": 1000 * vgnd,
        "leak_per_cell_pa": 1e12 * gated_array / (2 * cells),
        "leak_ungated_per_cell_pa": 1e12 * currents["low"] / cells,
        "leak_gated_per_cell_pa": 1e12 * currents["gated"] / cells,
        "gmin_share_pct": 100 * max(shares),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    if not args.folder:
        print("leakage: no run folder (SIGNOFF_DIR or --folder)", file=sys.stderr)
        return 2

    def path(name):
        return os.path.join(args.folder, name)

    try:
        notes = check_log(path("run.log"))
        start = read_start(path("hold_start.txt"))
        transient = read_values(path("hold_tran.txt"))
        gmin = need(read_values(path("hold_gmin.txt")), "gmin", "hold_gmin.txt")
        count, problems = check_cells(start, need(transient, "supply", "hold_tran.txt"),
                                      need(start, "vgnd", "hold_start.txt"))
        if problems:
            for problem in problems[:20]:
                print(f"leakage: {problem}", file=sys.stderr)
            raise LeakageError(f"{len(problems)} of {ROWS * COLUMNS * len(HALVES)} cells lost their state")
        results = figures(start, transient, gmin)
    except LeakageError as error:
        print(f"leakage: {error}", file=sys.stderr)
        return 1

    for note in notes:
        print(f"note: the operating point needed {note}")
    print(f"cells_checked = {count}")
    for name, value in results.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
