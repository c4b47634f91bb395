"""Figures of the hold leakage testbench, from the files its deck writes."""

import argparse
import math
import os
import re
import sys

HALVES = {"xlow": "ungated", "xgated": "gated", "xbypass": "bypassed"}
ROWS = 8
COLUMNS = 16
GMIN_RATIO = 10

CELL_NODE = re.compile(r"^(xlow|xgated|xbypass)\.xr(\d+)\.x(\d+)\.(q|qb)$")


class LeakageError(Exception):
    pass


def read_values(path):
    """Lines of the form 'name = number' as a dict, names in lower case."""
    if not os.path.isfile(path):
        raise LeakageError(f"{path}: missing")
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip():
                continue
            name, equals, text = line.partition("=")
            try:
                value = float(text)
            except ValueError:
                raise LeakageError(f"{path}:{number}: garbled line: {line.strip()}")
            if not equals or not math.isfinite(value):
                raise LeakageError(f"{path}:{number}: garbled line: {line.strip()}")
            values[name.strip().lower()] = value
    if not values:
        raise LeakageError(f"{path}: empty")
    return values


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
    nodes = {}
    for name, value in values.items():
        match = CELL_NODE.match(name)
        if match:
            half, row, column, side = match.groups()
            nodes[(half, int(row), int(column), side)] = value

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


def split_butterfly(path, folder):
    """Cut the forced stretches of the hold transient into the two curves that snm.py reads."""
    if not os.path.isfile(path):
        raise LeakageError(f"{path}: missing")
    with open(path) as handle:
        names = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, 2):
            try:
                row = [float(field) for field in line.split()]
            except ValueError:
                raise LeakageError(f"{path}:{number}: garbled line: {line.strip()}")
            if len(row) != len(names) or not all(math.isfinite(v) for v in row):
                raise LeakageError(f"{path}:{number}: garbled line: {line.strip()}")
            rows.append(row)
    wanted = ["v(ctrl_q)", "v(ctrl_qb)", "v(xhold.q)", "v(xhold.qb)"]
    if any(name not in names for name in wanted):
        raise LeakageError(f"{path}: columns {names}, expected {wanted}")
    ctrl_q, ctrl_qb, q, qb = (names.index(name) for name in wanted)

    for switch, forced, read, side in ((ctrl_q, q, qb, "right"), (ctrl_qb, qb, q, "left")):
        points = []
        for row in rows:
            # keep the ramp only, one point per forced level
            if row[switch] > 0.9 and (not points or row[forced] > points[-1][0] + 1e-6):
                points.append((row[forced], row[read]))
        with open(os.path.join(folder, f"hold_{side}.txt"), "w") as handle:
            handle.write("forced read\n")
            for x, y in points:
                handle.write(f"{x:.7e} {y:.7e}\n")


def figures(operating, transient, raised_gmin):
    supply = need(transient, "supply", "hold_tran.txt")
    vgnd = need(transient, "vgnd_end", "hold_tran.txt")
    currents = {}
    for name in ("low", "gated", "bypass"):
        current = -need(transient, f"current_{name}", "hold_tran.txt")
        if current <= 0:
            raise LeakageError(f"current of the {name} half is {current:g} A, not drawn from VDD")
        currents[name] = current

    # gmin carries a current in proportion to its value, so two operating points give its share
    shares = []
    for name in ("low", "gated", "bypass"):
        base = -need(operating, f"v{name}#branch", "hold_op.txt")
        raised = -need(raised_gmin, f"i(v{name})", "hold_gmin.txt")
        if base <= 0:
            raise LeakageError(f"operating current of the {name} half is {base:g} A")
        shares.append(abs(raised - base) / ((GMIN_RATIO - 1) * base))

    cells = ROWS * COLUMNS
    gated_array = currents["low"] + currents["gated"]
    bypassed_array = currents["low"] + currents["bypass"]
    return {
        "cut_pct": 100 * (1 - gated_array / bypassed_array),
        "half_cut_pct": 100 * (1 - currents["gated"] / currents["bypass"]),
        "vgnd_mv": 1000 * vgnd,
        "leak_per_cell_pa": 1e12 * gated_array / (2 * cells),
        "leak_ungated_per_cell_pa": 1e12 * currents["low"] / cells,
        "leak_gated_per_cell_pa": 1e12 * currents["gated"] / cells,
        "leak_bypassed_per_cell_pa": 1e12 * currents["bypass"] / cells,
        "gmin_share_pct": 100 * max(shares),
    }, supply, vgnd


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
        operating = read_values(path("hold_op.txt"))
        transient = read_values(path("hold_tran.txt"))
        raised_gmin = read_values(path("hold_gmin.txt"))
        results, supply, vgnd = figures(operating, transient, raised_gmin)
        count, problems = check_cells(operating, supply, need(operating, "vgnd", "hold_op.txt"))
        split_butterfly(path("hold_butterfly.txt"), args.folder)
    except LeakageError as error:
        print(f"leakage: {error}", file=sys.stderr)
        return 1

    for note in notes:
        print(f"note: the operating point needed {note}")
    if problems:
        for problem in problems[:20]:
            print(f"leakage: {problem}", file=sys.stderr)
        print(f"leakage: {len(problems)} of {count} cells lost their state", file=sys.stderr)
        return 1

    print(f"cells_checked = {count}")
    for name, value in results.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
