#!/usr/bin/env python3
import argparse
import json
import math
import os
import re
import subprocess
import sys
import tempfile

import numpy as np

CORNERS = {
    "tt": ("tt", 1.8, 27.0),
    "ss_cold": ("ss", 1.62, -40.0),
    "ff_hot": ("ff", 1.98, 125.0),
    "sf_hot": ("sf", 1.62, 125.0),
    "fs_hot": ("fs", 1.62, 125.0),
}

FOOTER_LENGTHS = [0.15, 0.2, 0.25, 0.3, 0.35, 0.5, 0.75, 1.0, 1.5, 2.0, 4.0]
FOOTER_WIDTH = 5.0
CLAMP_WIDTH = 1.0
CLAMP_LENGTHS = [0.5, 1.0, 2.0, 4.0, 8.0]
STRIP = 0.29
BOLTZMANN_OVER_Q = 8.617333e-5

# below the cold channel currents of the cell nfets, near 1e-17 A
GMIN = 1e-18
CHANNEL_FLOOR = 1e-16

CELL_FILE = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "cells", "bitcell.spice")
CELL_DEVICES = {"pull_up": ("XPL", "pfet"), "pull_down": ("XNL", "nfet"), "access": ("XAL", "nfet")}
GEOMETRY_LIMITS = {"w": (0.1, 100.0), "l": (0.15, 20.0), "ad": (0.0, 1000.0), "as": (0.0, 1000.0),
                   "pd": (0.0, 1000.0), "ps": (0.0, 1000.0)}

SNM_SHIFT = 0.02
BODY_FIT_LIMIT = 0.8
GIDL_FIT_LIMIT = 0.6
VGND_STEP = 0.1
SWEEP_STEP = 0.01
TRANSFER_STEP = 0.005


class CellError(Exception):
    pass


def cell_statements(text, path):
    # comment lines dropped, continuation lines joined
    statements = []
    for line in text.splitlines():
        line = re.split(r";|\s\$", line)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not statements:
                raise CellError(f"{path}: continuation line before any statement")
            statements[-1] += " " + line[1:]
        else:
            statements.append(line)
    return statements


def read_cell(path):
    if not os.path.isfile(path):
        raise CellError(f"{path}: no such cell file")
    with open(path) as handle:
        statements = cell_statements(handle.read(), path)

    names = {instance: name for name, (instance, _) in CELL_DEVICES.items()}
    cell = {}
    for statement in statements:
        tokens = re.sub(r"\s*=\s*", "=", statement).split()
        instance = tokens[0].upper()
        if instance not in names:
            continue
        name = names[instance]
        kind = CELL_DEVICES[name][1]
        if name in cell:
            raise CellError(f"{path}: {instance} defined twice")
        positional = [token for token in tokens[1:] if "=" not in token]
        model = f"sky130_fd_pr__{kind}_01v8"
        if len(positional) != 5 or positional[-1].lower() != model:
            raise CellError(f"{path}: {instance} is not four nodes and {model}")
        fields = {}
        for token in tokens[1:]:
            if "=" in token:
                key, _, value = token.partition("=")
                if key.lower() in fields:
                    raise CellError(f"{path}: {instance} gives {key}= twice")
                fields[key.lower()] = value
        geometry = {"kind": kind}
        for key, (low, high) in GEOMETRY_LIMITS.items():
            if key not in fields:
                raise CellError(f"{path}: {instance} has no {key}=")
            try:
                value = float(fields[key])
            except ValueError:
                raise CellError(f"{path}: {instance} {key}={fields[key]} is not a number")
            if not math.isfinite(value) or value <= 0 or not low <= value <= high:
                raise CellError(f"{path}: {instance} {key}={fields[key]} is outside {low} to {high}")
            geometry[key] = value
        cell[name] = geometry

    for name, (instance, _) in CELL_DEVICES.items():
        if name not in cell:
            raise CellError(f"{path}: no {instance} device")
    return cell


def library():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    path = os.path.join(root, "sky130A", "libs.tech", "combined", "sky130.lib.spice")
    if not os.path.isfile(path):
        sys.exit(f"kit_devices: model library not found: {path}")
    return path


def device(name, kind, drain, gate, source, body, width, length):
    # one contacted strip on each side of the gate
    area = width * STRIP
    perimeter = 2 * (width + STRIP)
    model = f"sky130_fd_pr__{kind}_01v8"
    return (f"X{name} {drain} {gate} {source} {body} {model} w={width} l={length} "
            f"ad={area:.4f} as={area:.4f} pd={perimeter:.4f} ps={perimeter:.4f}")


def cell_device(name, drain, gate, source, body, geometry):
    return (f"X{name} {drain} {gate} {source} {body} sky130_fd_pr__{geometry['kind']}_01v8 "
            + " ".join(f"{key}={geometry[key]:g}" for key in GEOMETRY_LIMITS))


def build_deck(process, vdd, temp, folder, cell):
    lines = [f"* device extraction at {process} {vdd} V {temp} C",
             f".lib {library()} {process}",
             f".temp {temp}",
             f".option gmin={GMIN}",
             f"VDD vdd 0 {vdd}",
             "VG g 0 0",
             "VD d 0 0",
             "VS s 0 0",
             "VP gp 0 0",
             "VPD pd 0 0"]

    # footer candidates, each source on its own ammeter
    for index, length in enumerate(FOOTER_LENGTHS):
        lines.append(f"VF{index} fs{index} 0 0")
        lines.append(device(f"F{index}", "nfet", "d", "g", f"fs{index}", "0", FOOTER_WIDTH, length))

    # cell nfets share the footer bias, with the source raised by VS for body effect
    lines.append("VNS ns s 0")
    lines.append("EGN gn s g 0 1")
    for name in ("pull_down", "access"):
        lines.append(f"VC_{name} cs_{name} ns 0")
        lines.append(f"VD_{name} d cd_{name} 0")
        lines.append(cell_device(f"C_{name}", f"cd_{name}", "gn", f"cs_{name}", "0", cell[name]))

    # cell pfet from vdd, gate on gp, drain on pd
    lines.append("VC_pull_up vdd cs_pull_up 0")
    lines.append("VB_pull_up vdd cb_pull_up 0")
    lines.append(cell_device("C_pull_up", "pd", "gp", "cs_pull_up", "cb_pull_up", cell["pull_up"]))

    # read path of one cell, bitline and wordline at vdd
    lines.append("VRB rb vdd 0")
    lines.append(cell_device("R_access", "rb", "vdd", "rq", "0", cell["access"]))
    lines.append(cell_device("R_pull_down", "rq", "vdd", "0", "0", cell["pull_down"]))

    # diode-connected clamp candidates, each source on its own ammeter
    lines.append("VK k 0 0")
    for index, length in enumerate(CLAMP_LENGTHS):
        lines.append(f"VKS{index} ks{index} 0 0")
        lines.append(device(f"K{index}", "nfet", "k", "k", f"ks{index}", "0", CLAMP_WIDTH, length))

    # hold transfer curves of one cell half, nominal and with gate offsets standing for threshold shifts
    lines.append("VIN in 0 0")
    lines.append("VGND vg 0 0")
    offsets = {"nominal": (0, 0), "pfet": (SNM_SHIFT, 0), "nfet": (0, -SNM_SHIFT)}
    for name, (pfet_offset, nfet_offset) in offsets.items():
        lines.append(f"VOP_{name} hp_{name} in {pfet_offset}")
        lines.append(f"VON_{name} hn_{name} in {nfet_offset}")
        lines.append(cell_device(f"H_p_{name}", f"o_{name}", f"hp_{name}", "vdd", "vdd", cell["pull_up"]))
        lines.append(cell_device(f"H_n_{name}", f"o_{name}", f"hn_{name}", "vg", "0", cell["pull_down"]))
        lines.append(cell_device(f"H_a_{name}", "vdd", "0", f"o_{name}", "0", cell["access"]))

    # whole bitcell leakage against vgnd, q low, nfet bodies on their own ammeter
    lines.append("VLB lb 0 0")
    lines.append("VLV lv 0 0")
    lines.append("VLG lg vg 0")
    lines.append("VLS ls 0 0")
    lines.append(cell_device("L_pl", "lq", "lqb", "lv", "lv", cell["pull_up"]))
    lines.append(cell_device("L_pr", "lqb", "lq", "lv", "lv", cell["pull_up"]))
    lines.append(cell_device("L_nl", "lq", "lqb", "lg", "ls", cell["pull_down"]))
    lines.append(cell_device("L_nr", "lqb", "lq", "lg", "ls", cell["pull_down"]))
    lines.append(cell_device("L_al", "lb", "0", "lq", "ls", cell["access"]))
    lines.append(cell_device("L_ar", "lb", "0", "lqb", "ls", cell["access"]))
    lines.append(".nodeset v(lq)=0 v(lqb)={}".format(vdd))

    def out(name):
        return os.path.join(folder, name)

    vgnd_points = np.arange(0.0, vdd - 0.3 + 1e-9, VGND_STEP)
    probes_footer = " ".join(f"i(VF{i})" for i in range(len(FOOTER_LENGTHS)))
    commands = [
        f"alter VLV dc={vdd}", f"alter VLB dc={vdd}",
        # footer linear region and subthreshold slope, drain at 50 mV
        "alter VD dc=0.05",
        f"dc VG 0 {vdd} {SWEEP_STEP}",
        f"wrdata {out('footer_vgs.txt')} {probes_footer} i(VC_pull_down) i(VC_access)",
        # off current against drain voltage
        "alter VG dc=0",
        f"dc VD 0.05 {vdd} {SWEEP_STEP}",
        f"wrdata {out('footer_vds.txt')} {probes_footer} i(VC_pull_down) i(VC_access)",
        # source raised with gate at source, drain at vdd
        f"alter VD dc={vdd}",
        f"dc VS 0 {vdd - 0.3:.3f} {SWEEP_STEP}",
        f"wrdata {out('cell_vsb.txt')} i(VC_pull_down) i(VC_access) i(VD_pull_down) i(VD_access)",
        # pfet, gate swept at 50 mV drain, then drain swept with gate at vdd
        f"alter VPD dc={vdd - 0.05}",
        f"dc VP 0 {vdd} {SWEEP_STEP}",
        f"wrdata {out('pfet_vgs.txt')} i(VC_pull_up)",
        f"alter VP dc={vdd}",
        f"dc VPD 0 {vdd - 0.05:.3f} {SWEEP_STEP}",
        f"wrdata {out('pfet_vds.txt')} i(VC_pull_up) i(VB_pull_up)",
        # read current and clamp curve
        "op",
        f"print -i(VRB) > {out('read.txt')}",
        f"dc VK 0 {vdd} {SWEEP_STEP}",
        f"wrdata {out('clamp.txt')} " + " ".join(f"i(VKS{i})" for i in range(len(CLAMP_LENGTHS))),
    ]
    for index, vgnd in enumerate(vgnd_points):
        commands += [
            f"alter VGND dc={vgnd:.4f}",
            f"dc VIN {vgnd:.4f} {vdd} {TRANSFER_STEP}",
            f"wrdata {out(f'transfer_{index}.txt')} " + " ".join(f"v(o_{name})" for name in offsets),
        ]
    commands += [
        f"dc VGND 0 {vgnd_points[-1]:.4f} {VGND_STEP}",
        f"wrdata {out('cell_leak.txt')} i(VLV) i(VLB) i(VLG) v(lq) v(lqb) i(VLS)",
    ]
    lines += [".control", "set wr_singlescale", "set wr_vecnames"] + commands + [".endc", ".end"]
    return "\n".join(lines) + "\n", vgnd_points, list(offsets)



def read_table(path):
    if not os.path.isfile(path):
        sys.exit(f"kit_devices: ngspice wrote no {os.path.basename(path)}")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[0] < 2 or not np.all(np.isfinite(data)):
        sys.exit(f"kit_devices: {os.path.basename(path)} is empty or garbled")
    return data


def linear_threshold(vgs, current, vds):
    # maximum transconductance extrapolation
    gm = np.gradient(current, vgs)
    peak = int(np.argmax(gm))
    return vgs[peak] - current[peak] / gm[peak] - vds / 2


def log_slope(x, current, low, high):
    keep = (x >= low - 1e-9) & (x <= high + 1e-9)
    slope, _ = np.polyfit(x[keep], np.log(np.abs(current[keep])), 1)
    return slope


def swing_factor(vgs, current, thermal):
    # slope of the off region, gate between 0 and 100 mV
    return 1 / (thermal * log_slope(vgs, current, 0.0, 0.1))


def drain_factor(vds, thermal):
    return 1 - np.exp(-vds / thermal)


def dibl(vds, current, swing, thermal, vdd):
    # drain swept from 0.3 V to vdd, gate and source at 0
    corrected = current / drain_factor(vds, thermal)
    return swing * thermal * log_slope(vds, corrected, 0.3, vdd)


def at_vdd(vds, current, vdd):
    # the sweep may stop one step short of vdd
    slope = log_slope(vds, current, vdd - 0.2, vdd)
    return float(current[-1] * math.exp(slope * (vdd - vds[-1])))


def butterfly_lobes(vin, right, left):
    # right: output of one inverter against vin; left: the other, mirrored across the diagonal
    root = math.sqrt(2)
    u_right = (vin - right) / root
    v_right = (vin + right) / root
    u_left = (left - vin) / root
    v_left = (left + vin) / root
    order_right = np.argsort(u_right)
    order_left = np.argsort(u_left)
    low = max(u_right.min(), u_left.min())
    high = min(u_right.max(), u_left.max())
    if high <= low:
        return 0.0, 0.0
    grid = np.linspace(low, high, 2001)
    difference = (np.interp(grid, u_right[order_right], v_right[order_right])
                  - np.interp(grid, u_left[order_left], v_left[order_left]))
    upper = max(float(difference.max()), 0.0) / root
    lower = max(float(-difference.min()), 0.0) / root
    return upper, lower


def hold_snm(folder, vgnd_points):
    nominal, pull_up, pull_down = [], [], []
    for index, vgnd in enumerate(vgnd_points):
        data = read_table(os.path.join(folder, f"transfer_{index}.txt"))
        vin, base, pfet, nfet = data[:, 0], data[:, 1], data[:, 2], data[:, 3]
        reference = butterfly_lobes(vin, base, base)
        lobe = int(np.argmin(reference))
        margin = reference[lobe]

        # one device of either inverter shifted by SNM_SHIFT, lobe sensitivities added in quadrature
        def sensitivity(shifted):
            first = butterfly_lobes(vin, shifted, base)[lobe] - margin
            second = butterfly_lobes(vin, base, shifted)[lobe] - margin
            return math.hypot(first, second) / SNM_SHIFT

        nominal.append(round(margin, 5))
        pull_up.append(round(sensitivity(pfet), 4))
        pull_down.append(round(sensitivity(nfet), 4))
    return {"vgnd": [round(float(v), 4) for v in vgnd_points], "nominal": nominal,
            "pull_up_sensitivity": pull_up, "pull_down_sensitivity": pull_down}


def extract_corner(name, folder, cell):
    process, vdd, temp = CORNERS[name]
    deck, vgnd_points, _ = build_deck(process, vdd, temp, folder, cell)
    deck_path = os.path.join(folder, "devices.sp")
    with open(deck_path, "w") as handle:
        handle.write(deck)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    run = subprocess.run(["ngspice", "-b", deck_path], cwd=folder, capture_output=True, text=True)
    if run.returncode != 0:
        sys.exit(f"kit_devices: ngspice failed at {name}:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")

    thermal = BOLTZMANN_OVER_Q * (temp + 273.15)
    gate = read_table(os.path.join(folder, "footer_vgs.txt"))
    drain = read_table(os.path.join(folder, "footer_vds.txt"))
    source = read_table(os.path.join(folder, "cell_vsb.txt"))
    pfet_gate = read_table(os.path.join(folder, "pfet_vgs.txt"))
    pfet_drain = read_table(os.path.join(folder, "pfet_vds.txt"))
    clamp = read_table(os.path.join(folder, "clamp.txt"))
    leakage = read_table(os.path.join(folder, "cell_leak.txt"))
    with open(os.path.join(folder, "read.txt")) as handle:
        read_current = float(handle.read().split("=")[1])

    # footer at every swept length
    footer = {"width": FOOTER_WIDTH, "lengths": FOOTER_LENGTHS, "threshold": [], "mobility_cox": [],
              "swing_factor": [], "dibl": [], "off_current": []}
    vgs = gate[:, 0]
    for index, length in enumerate(FOOTER_LENGTHS):
        linear = gate[:, 1 + index]
        threshold = linear_threshold(vgs, linear, 0.05)
        overdrive = (vgs[-1] - threshold) * 0.05 - 0.05 ** 2 / 2
        mobility_cox = linear[-1] / (FOOTER_WIDTH / length * overdrive)
        swing = swing_factor(vgs, linear, thermal)
        off = drain[:, 1 + index]
        footer["threshold"].append(round(threshold, 5))
        footer["mobility_cox"].append(float(f"{mobility_cox:.5g}"))
        footer["swing_factor"].append(round(swing, 4))
        footer["dibl"].append(round(dibl(drain[:, 0], off, swing, thermal, vdd), 5))
        footer["off_current"].append(float(f"{at_vdd(drain[:, 0], off, vdd) / FOOTER_WIDTH:.5g}"))

    # cell devices, currents per um of width
    fits = {}
    columns = {"pull_down": 1 + len(FOOTER_LENGTHS), "access": 2 + len(FOOTER_LENGTHS)}
    for name, column in columns.items():
        width, length = cell[name]["w"], cell[name]["l"]
        swing = swing_factor(vgs, gate[:, column], thermal)
        drain_induced = dibl(drain[:, 0], drain[:, column], swing, thermal, vdd)
        # the raised source junction leaks to the body, so the channel current is taken at the drain
        # less the drain junction, which is fixed with the drain at vdd
        at_drain = source[:, 3 if name == "pull_down" else 4]
        at_source = source[:, 1 if name == "pull_down" else 2]
        channel = at_drain - (at_drain[0] - at_source[0])
        combined = -log_slope(source[:, 0], channel, 0.0, BODY_FIT_LIMIT) * swing * thermal
        if name == "access" and channel[0] < CHANNEL_FLOOR:
            # the narrow access channel at cold sits under the junction leakage, so it takes
            # the body effect of the pull-down, which is the same device type
            combined = fits["pull_down"]["body_effect"] + drain_induced
        fits[name] = {"width": width, "length": length,
                      "off_current": float(f"{at_vdd(drain[:, 0], drain[:, column], vdd) / width:.5g}"),
                      "swing_factor": round(swing, 4), "dibl": round(drain_induced, 5),
                      "body_effect": round(combined - drain_induced, 5)}
    width, length = cell["pull_up"]["w"], cell["pull_up"]["l"]
    source_gate = vdd - pfet_gate[:, 0]
    order = np.argsort(source_gate)
    source_gate, gate_current = source_gate[order], np.abs(pfet_gate[order, 1])
    source_drain = vdd - pfet_drain[:, 0]
    order = np.argsort(source_drain)
    source_drain, drain_current = source_drain[order], pfet_drain[order, 1]
    if np.min(np.abs(drain_current)) > CHANNEL_FLOOR:
        swing = swing_factor(source_gate, gate_current, thermal)
        drain_induced = dibl(source_drain, drain_current, swing, thermal, vdd)
        off_current = at_vdd(source_drain, drain_current, vdd)
    else:
        # a long pull-up at cold sits below the solver's resolution with its gate off, so the swing is
        # fitted over the first 100 mV of resolved gate drive and extrapolated back, without dibl
        resolved = gate_current > 100 * CHANNEL_FLOOR
        if not resolved.any():
            sys.exit(f"kit_devices: pull-up current never resolved at {name}")
        start = float(source_gate[np.argmax(resolved)])
        slope = log_slope(source_gate, gate_current, start, start + 0.1)
        swing = 1 / (thermal * slope)
        drain_induced = 0.0
        off_current = (float(np.interp(start, source_gate, gate_current)) * math.exp(-slope * start)
                       / drain_factor(0.05, thermal))
    # gate-induced drain leakage of the off pull-up flows from its well into the low node, and at
    # cold it outweighs the channel, so it is fitted as an exponential in the low node voltage
    low_node = pfet_drain[:, 0]
    body = np.abs(pfet_drain[:, 2])
    keep = low_node <= GIDL_FIT_LIMIT + 1e-9
    gidl_slope, gidl_intercept = np.polyfit(low_node[keep], np.log(body[keep]), 1)
    fits["pull_up"] = {"width": width, "length": length,
                       "off_current": float(f"{off_current / width:.5g}"),
                       "swing_factor": round(swing, 4), "dibl": round(drain_induced, 5),
                       "gidl_current": float(f"{math.exp(gidl_intercept) / width:.5g}"),
                       "gidl_voltage": round(-1 / gidl_slope, 5)}

    # kit figures kept beside the fits, for checks of the model
    supply = -(leakage[:, 1] + leakage[:, 2])
    substrate = leakage[:, 6]
    return {
        "process": process, "vdd": vdd, "temp": temp,
        "footer": footer, **fits,
        "read_current": float(f"{read_current:.5g}"),
        # n+ diffusions leak to the substrate: those at vdd (qb, both bitlines) add a floor that the
        # footer can't cut, those on vgnd and q sink part of the gated current beside the footer
        "junction": {"floor": float(f"{substrate[0]:.5g}"),
                     "sink": float(f"{substrate[-1] - substrate[0]:.5g}")},
        "hold_snm": hold_snm(folder, vgnd_points),
        "clamp": {"width": CLAMP_WIDTH, "lengths": CLAMP_LENGTHS,
                  "voltage": [round(float(v), 4) for v in clamp[::5, 0]],
                  "current": [[float(f"{abs(i):.5g}") for i in clamp[::5, 1 + index]]
                              for index in range(len(CLAMP_LENGTHS))]},
        "cell_leakage": {"vgnd": [round(float(v), 4) for v in leakage[:, 0]],
                         "current": [float(f"{i:.5g}") for i in supply],
                         "substrate": [float(f"{i:.5g}") for i in substrate],
                         "q": [round(float(v), 4) for v in leakage[:, 4]]},
    }


def main():
    parser = argparse.ArgumentParser(description="fit nfet_01v8 and pfet_01v8 parameters for the footer sizing")
    parser.add_argument("out", help="devices JSON to write")
    parser.add_argument("--corner", action="append", choices=sorted(CORNERS),
                        help="extract only this corner (repeatable)")
    parser.add_argument("--cell", default=CELL_FILE, help="bitcell netlist giving the cell device sizes")
    args = parser.parse_args()

    try:
        cell = read_cell(args.cell)
    except CellError as error:
        sys.exit(f"kit_devices: {error}")

    corners = {}
    for name in args.corner or list(CORNERS):
        with tempfile.TemporaryDirectory(prefix="kit_devices_") as folder:
            corners[name] = extract_corner(name, folder, cell)
        print(f"kit_devices: {name} done", file=sys.stderr)

    folder = os.path.dirname(os.path.abspath(args.out))
    os.makedirs(folder, exist_ok=True)
    with open(args.out, "w") as handle:
        json.dump({"gmin": GMIN, "cell": {"path": os.path.relpath(os.path.abspath(args.cell)), "devices": cell},
                   "corners": corners}, handle, indent=1)
        handle.write("\n")


if __name__ == "__main__":
    main()
