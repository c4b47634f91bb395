#!/usr/bin/env python3
"""Copy the kit's sky130_fd_sc_hd cells under new names, with junction areas and perimeters on every transistor."""

import argparse
import os
import re
import sys

KIT_PREFIX = "sky130_fd_sc_hd__"
KIT_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# source or drain length of a contacted end: poly to licon 0.055, licon 0.17, diff around licon 0.06
END_UM = 0.29

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class KitError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not match:
        raise KitError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def joined_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    return lines


def read_kit(path):
    """Subcircuits of the kit SPICE as name -> list of lines, .subckt and .ends included."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise KitError(f"cannot read kit SPICE {path}: {error}") from error

    cells, current = {}, None
    for line in joined_lines(text):
        words = line.split()
        if not words:
            continue
        key = words[0].lower()
        if key == ".subckt":
            if len(words) < 3:
                raise KitError(f"garbled .subckt line in {path}: {line!r}")
            current = words[1]
            cells[current] = [line]
        elif key == ".ends":
            if current:
                cells[current].append(".ends")
            current = None
        elif current and not key.startswith("*"):
            cells[current].append(line)
    if not cells:
        raise KitError(f"no subcircuits in kit SPICE {path}")
    return cells


def transistor(words):
    """Model name and width in um of a transistor line, or None for any other line."""
    nodes = [word for word in words[1:] if "=" not in word]
    if len(nodes) != 5 or not re.search(r"[np]fet", nodes[4]):
        return None
    model = nodes[4]
    params = dict(word.lower().split("=", 1) for word in words if "=" in word)
    if "w" not in params or "l" not in params:
        raise KitError(f"transistor without w or l: {' '.join(words)}")
    width = number(params["w"])
    if not width > 0:
        raise KitError(f"transistor of width {width}: {' '.join(words)}")
    return model, width


def with_areas(lines):
    """The cell's lines, each transistor given ad, as, pd and ps.

    A diffusion net that two or more transistors of one type share is taken as shared between
    neighbours, so each gets half of a contacted end; otherwise a transistor gets the whole end."""
    devices = []
    for index, line in enumerate(lines[1:-1], 1):
        words = line.split()
        if words and words[0][0].lower() in "xm":
            found = transistor(words)
            if found:
                devices.append((index, words, found[0], found[1]))

    terminals = {}
    for _, words, model, _ in devices:
        kind = "p" if "pfet" in model else "n"
        for node in (words[1], words[3]):
            terminals[(kind, node)] = terminals.get((kind, node), 0) + 1

    result = list(lines)
    for index, words, model, width in devices:
        if any(word.lower().startswith(("ad=", "as=", "pd=", "ps=")) for word in words):
            raise KitError(f"transistor already has junction areas: {' '.join(words)}")
        kind = "p" if "pfet" in model else "n"
        extra = []
        for name, node in (("d", words[1]), ("s", words[3])):
            share = 0.5 if terminals[(kind, node)] > 1 else 1.0
            area = width * END_UM * share
            perimeter = 2 * (width + END_UM) * share
            extra += [f"a{name}={area:.6g}", f"p{name}={perimeter:.6g}"]
        result[index] = " ".join(words + extra)
    if not devices:
        raise KitError(f"cell {lines[0].split()[1]} has no transistor")
    return result


def used_cells(paths, prefix):
    """Names, without the prefix, of the cells that instance lines in the files call by the prefix."""
    names = set()
    for path in paths:
        try:
            with open(path) as handle:
                text = handle.read()
        except OSError as error:
            raise KitError(f"cannot read {path}: {error}") from error
        for line in joined_lines(text):
            words = [word for word in line.split() if "=" not in word]
            if len(words) > 1 and words[0][0].lower() == "x" and words[-1].startswith(prefix):
                names.add(words[-1][len(prefix):])
    if not names:
        raise KitError(f"no instance of a {prefix} cell in {', '.join(paths)}")
    return sorted(names)


def write_cells(path, kit, names, prefix):
    lines = ["* kit hd cells with junction areas, generated by scripts/kit_cells.py"]
    for name in names:
        kit_name = KIT_PREFIX + name
        if kit_name not in kit:
            raise KitError(f"{kit_name} is absent from the kit SPICE")
        cell = with_areas(kit[kit_name])
        header = cell[0].split()
        header[1] = prefix + name
        lines += ["", " ".join(header)] + cell[1:]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--prefix", required=True, help="name of the copies in place of sky130_fd_sc_hd__")
    parser.add_argument("--uses", nargs="+", required=True, help="netlists whose instances name the cells")
    parser.add_argument("--kit", help="kit hd SPICE library (default under $PDK_ROOT)")
    args = parser.parse_args(argv)

    kit_path = args.kit
    if kit_path is None:
        root = os.environ.get("PDK_ROOT")
        if not root:
            print("kit_cells: error: PDK_ROOT is not set and --kit is not given", file=sys.stderr)
            return 1
        kit_path = os.path.join(root, KIT_SPICE)

    try:
        names = used_cells(args.uses, args.prefix)
        write_cells(args.output, read_kit(kit_path), names, args.prefix)
    except KitError as error:
        print(f"kit_cells: error: {error}", file=sys.stderr)
        return 1
    print(f"kit_cells: {len(names)} cells written to {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
