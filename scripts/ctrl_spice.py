#!/usr/bin/env python3
"""Type out the synthesised karso_ctrl netlist as a SPICE subcircuit of kit cells."""

import argparse
import json
import os
import re
import sys

import kit_cells
from kit_cells import KIT_SPICE

TOP = "karso_ctrl"
CELL_PREFIX = "sky130_fd_sc_hd__"

# pin order of the subcircuit, as (port, bit) pairs
PINS = (
    [("CLK", 0), ("RST_N", 0), ("CE", 0), ("WE", 0), ("SLEEP", 0)]
    + [("A", i) for i in range(5)]
    + [("D", i) for i in range(8)]
    + [("PRE_B", 0), ("WLEN", 0), ("SAE", 0), ("WDEN", 0), ("SEL", 0), ("AWAKE", 0)]
    + [("A_R", i) for i in range(1, 5)]
    + [("D_R", i) for i in range(8)]
)
BUSES = {"A": "A", "D": "D", "A_R": "AR", "D_R": "DR"}
SUPPLIES = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}


class NetlistError(Exception):
    pass


def pin_name(port, bit):
    if port in BUSES:
        return f"{BUSES[port]}{bit}"
    return port


def read_kit(path):
    """Port lists and device counts of every subcircuit in the kit SPICE."""
    try:
        subcircuits = kit_cells.read_kit(path)
    except kit_cells.KitError as error:
        raise NetlistError(str(error)) from error

    cells = {}
    for name, lines in subcircuits.items():
        ports = [word for word in lines[0].split()[2:] if "=" not in word]
        devices = sum(1 for line in lines[1:-1] if line.split() and line.split()[0][0].lower() in "xm")
        cells[name] = {"ports": ports, "devices": devices}
    return cells


def read_netlist(path):
    try:
        with open(path) as handle:
            design = json.load(handle)
    except OSError as error:
        raise NetlistError(f"cannot read netlist {path}: {error}") from error
    except json.JSONDecodeError as error:
        raise NetlistError(f"netlist {path} is not valid JSON: {error}") from error

    modules = design.get("modules") if isinstance(design, dict) else None
    if not isinstance(modules, dict) or TOP not in modules:
        raise NetlistError(f"netlist {path} has no module {TOP}")
    module = modules[TOP]
    for key in ("ports", "cells", "netnames"):
        if not isinstance(module.get(key), dict):
            raise NetlistError(f"module {TOP} in {path} has no {key}")
    return module


def bit_ids(bits, where):
    if not isinstance(bits, list) or not bits:
        raise NetlistError(f"{where} has no bits")
    for bit in bits:
        if not isinstance(bit, int) or isinstance(bit, bool):
            raise NetlistError(f"{where} is tied to constant {bit!r}, map it to a tie cell")
    return bits


def port_nets(module):
    """Map each port bit id to its pin name, checking the pin list exactly."""
    expected = {}
    for port, bit in PINS:
        expected.setdefault(port, set()).add(bit)

    ports = module["ports"]
    if set(ports) != set(expected):
        missing = sorted(set(expected) - set(ports))
        extra = sorted(set(ports) - set(expected))
        raise NetlistError(f"port mismatch, missing {missing}, unexpected {extra}")

    names = {}
    for port, info in ports.items():
        bits = bit_ids(info.get("bits"), f"port {port}")
        offset = info.get("offset", 0)
        indices = [offset + i for i in range(len(bits))]
        if info.get("upto"):
            indices.reverse()
        if set(indices) != expected[port]:
            raise NetlistError(f"port {port} has bits {indices}, expected {sorted(expected[port])}")
        for index, bit in zip(indices, bits):
            if bit in names:
                raise NetlistError(f"ports {names[bit]} and {pin_name(port, index)} share one net")
            names[bit] = pin_name(port, index)
    return names


def legal(name):
    name = re.sub(r"[^A-Za-z0-9_]+", "_", name).strip("_")
    name = re.sub(r"_+", "_", name)
    if name and not name[0].isalpha():
        name = "n" + name
    return name


def internal_nets(module, names):
    """Name the remaining nets from their public wire names where these are unique."""
    taken = {name.lower() for name in names.values()} | {"vdd", "vss"}
    for wire, info in sorted(module["netnames"].items()):
        if info.get("hide_name"):
            continue
        bits = [bit for bit in info.get("bits", []) if isinstance(bit, int)]
        for index, bit in enumerate(bits):
            if bit in names:
                continue
            name = legal(wire if len(info["bits"]) == 1 else f"{wire}_{index}")
            if name and name.lower() not in taken:
                names[bit] = name
                taken.add(name.lower())
    return names, taken


def net_of(names, taken, bit):
    if bit not in names:
        name = f"net{bit}"
        while name.lower() in taken:
            name += "_"
        names[bit] = name
        taken.add(name.lower())
    return names[bit]


def build(module, kit, prefix=CELL_PREFIX):
    names, taken = internal_nets(module, port_nets(module))

    instances = []
    used = set()
    devices = 0
    seen_bits = set()
    for index, (label, cell) in enumerate(module["cells"].items(), start=1):
        kind = cell.get("type", "")
        if not kind.startswith(CELL_PREFIX):
            raise NetlistError(f"cell {label} has type {kind!r}, not a kit hd cell")
        if kind not in kit:
            raise NetlistError(f"cell {label} of type {kind} is absent from the kit SPICE")
        connections = cell.get("connections")
        if not isinstance(connections, dict):
            raise NetlistError(f"cell {label} has no connections")

        ports = kit[kind]["ports"]
        unknown = sorted(set(connections) - set(ports))
        if unknown:
            raise NetlistError(f"cell {label} ({kind}) connects {unknown}, not ports of the kit cell")

        nodes = []
        for port in ports:
            if port in SUPPLIES:
                nodes.append(SUPPLIES[port])
                continue
            if port not in connections:
                raise NetlistError(f"cell {label} ({kind}) leaves port {port} unconnected")
            bits = bit_ids(connections[port], f"cell {label} port {port}")
            if len(bits) != 1:
                raise NetlistError(f"cell {label} port {port} has {len(bits)} bits")
            seen_bits.add(bits[0])
            nodes.append(net_of(names, taken, bits[0]))

        base = legal(label) if not cell.get("hide_name") else ""
        instance = f"X{base}" if base and f"x{base}".lower() not in used else f"X{index}"
        used.add(instance.lower())
        instances.append(f"{instance} {' '.join(nodes)} {prefix}{kind[len(CELL_PREFIX):]}")
        devices += kit[kind]["devices"]

    pins = port_nets(module)
    for bit, pin in pins.items():
        if bit not in seen_bits:
            raise NetlistError(f"pin {pin} reaches no cell")
    return instances, devices


def write_spice(path, source, instances):
    pins = [pin_name(port, bit) for port, bit in PINS] + ["VDD", "VSS"]
    header = [f".subckt {TOP}"]
    for pin in pins:
        if len(header[-1]) + len(pin) > 78:
            header.append("+")
        header[-1] += f" {pin}"

    lines = [f"* {TOP}, generated by scripts/ctrl_spice.py from the synthesised netlist {source}"]
    lines += header + instances + [".ends"]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="Yosys JSON netlist of karso_ctrl")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--kit", help="kit hd SPICE library (default under $PDK_ROOT)")
    parser.add_argument("--prefix", default=CELL_PREFIX, help="cell names in place of the kit's prefix")
    args = parser.parse_args(argv)

    kit_path = args.kit
    if kit_path is None:
        root = os.environ.get("PDK_ROOT")
        if not root:
            print("ctrl_spice: error: PDK_ROOT is not set and --kit is not given", file=sys.stderr)
            return 1
        kit_path = os.path.join(root, KIT_SPICE)

    try:
        kit = read_kit(kit_path)
        module = read_netlist(args.netlist)
        instances, devices = build(module, kit, args.prefix)
        write_spice(args.output, args.netlist, instances)
    except NetlistError as error:
        print(f"ctrl_spice: error: {error}", file=sys.stderr)
        return 1

    print(f"{TOP}: {len(instances)} cells, {devices} transistors, written to {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
