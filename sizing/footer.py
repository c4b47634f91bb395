#!/usr/bin/env python3
import argparse
import json
import math
import os
import sys

CORNERS = ["tt", "ss_cold", "ff_hot", "sf_hot", "fs_hot"]
BOLTZMANN_OVER_Q = 8.617333e-5

GATED_CELLS = 128
ARRAY_CELLS = 256
ROW_CELLS = 16
SHARES = 16

ACCESS_LIFT = 0.05
GATED_CUT = 0.60
ARRAY_CUT = 0.30
HOLD_SNM = 0.100
SIGMA_COUNT = 3

# narrowest clamp a footer share can hold, one for each of the 16 shares
CLAMP_SHARE_WIDTH = 0.42

# threshold mismatch of 13 mV at 0.84/0.15 (nfet) and 23 mV at 0.42/0.15 (pfet), scaled by gate area
PELGROM_NFET = 0.013 * math.sqrt(0.84 * 0.15)
PELGROM_PFET = 0.023 * math.sqrt(0.42 * 0.15)

FOOTER_FIELDS = ["lengths", "threshold", "mobility_cox", "swing_factor", "dibl", "off_current"]


class InputError(Exception):
    pass


# input checks

def number(data, path, low, high):
    key = path.split(".")[-1]
    if not isinstance(data, dict) or key not in data:
        raise InputError(f"{path}: missing field")
    return checked(data[key], path, low, high)


def numbers(data, path, low, high, length=None):
    key = path.split(".")[-1]
    if not isinstance(data, dict) or key not in data:
        raise InputError(f"{path}: missing field")
    return number_list(data[key], path, low, high, length)


def number_list(values, path, low, high, length=None):
    if not isinstance(values, list) or not values:
        raise InputError(f"{path}: not a list of numbers")
    if length is not None and len(values) != length:
        raise InputError(f"{path}: {len(values)} values, expected {length}")
    return [checked(value, f"{path}[{index}]", low, high) for index, value in enumerate(values)]


def checked(value, path, low, high):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise InputError(f"{path}: not a number ({value!r})")
    if not low <= value <= high:
        raise InputError(f"{path}: non-physical value {value} (expected {low} to {high})")
    return float(value)


def section(data, path):
    key = path.split(".")[-1]
    if not isinstance(data, dict) or not isinstance(data.get(key), dict):
        raise InputError(f"{path}: missing field")
    return data[key]


def cell_device(data, path, body):
    fields = {"width": number(data, f"{path}.width", 0.1, 10),
              "length": number(data, f"{path}.length", 0.1, 10),
              "off_current": number(data, f"{path}.off_current", 1e-22, 1e-5),
              "swing_factor": number(data, f"{path}.swing_factor", 1.0, 3.0),
              "dibl": number(data, f"{path}.dibl", 0.0, 0.3)}
    if body:
        fields["body_effect"] = number(data, f"{path}.body_effect", 0.0, 1.0)
    return fields


def load_corner(data, name):
    path = f"corners.{name}"
    data = section(data["corners"], path)
    corner = {"vdd": number(data, f"{path}.vdd", 0.5, 3.0),
              "temp": number(data, f"{path}.temp", -60, 200),
              "read_current": number(data, f"{path}.read_current", 1e-7, 1e-2)}

    footer = section(data, f"{path}.footer")
    lengths = numbers(footer, f"{path}.footer.lengths", 0.15, 20)
    count = len(lengths)
    corner["footer"] = {
        "lengths": lengths,
        "threshold": numbers(footer, f"{path}.footer.threshold", 0.1, 1.2, count),
        "mobility_cox": numbers(footer, f"{path}.footer.mobility_cox", 1e-6, 1e-2, count),
        "swing_factor": numbers(footer, f"{path}.footer.swing_factor", 1.0, 3.0, count),
        "dibl": numbers(footer, f"{path}.footer.dibl", 0.0, 0.3, count),
        "off_current": numbers(footer, f"{path}.footer.off_current", 1e-22, 1e-5, count),
    }

    pull_up = section(data, f"{path}.pull_up")
    corner["pull_up"] = cell_device(pull_up, f"{path}.pull_up", False)
    corner["pull_up"]["gidl_current"] = number(pull_up, f"{path}.pull_up.gidl_current", 0.0, 1e-6)
    corner["pull_up"]["gidl_voltage"] = number(pull_up, f"{path}.pull_up.gidl_voltage", 0.01, 1000)
    corner["pull_down"] = cell_device(section(data, f"{path}.pull_down"), f"{path}.pull_down", True)
    corner["access"] = cell_device(section(data, f"{path}.access"), f"{path}.access", True)

    junction = section(data, f"{path}.junction")
    corner["junction"] = {"floor": number(junction, f"{path}.junction.floor", 0.0, 1e-6),
                          "sink": number(junction, f"{path}.junction.sink", 0.0, 1e-6)}

    clamp = section(data, f"{path}.clamp")
    voltage = numbers(clamp, f"{path}.clamp.voltage", 0.0, 3.0)
    lengths = numbers(clamp, f"{path}.clamp.lengths", 0.15, 20)
    curves = clamp.get("current")
    if not isinstance(curves, list) or len(curves) != len(lengths):
        raise InputError(f"{path}.clamp.current: expected one curve for each of {len(lengths)} lengths")
    corner["clamp"] = {"width": number(clamp, f"{path}.clamp.width", 0.1, 100),
                       "lengths": lengths,
                       "voltage": voltage,
                       "current": [number_list(curve, f"{path}.clamp.current[{index}]", 0.0, 1.0, len(voltage))
                                   for index, curve in enumerate(curves)]}

    snm = section(data, f"{path}.hold_snm")
    vgnd = numbers(snm, f"{path}.hold_snm.vgnd", 0.0, 3.0)
    if any(later <= earlier for earlier, later in zip(vgnd, vgnd[1:])):
        raise InputError(f"{path}.hold_snm.vgnd: not increasing")
    corner["hold_snm"] = {
        "vgnd": vgnd,
        "nominal": numbers(snm, f"{path}.hold_snm.nominal", 0.0, 3.0, len(vgnd)),
        "pull_up_sensitivity": numbers(snm, f"{path}.hold_snm.pull_up_sensitivity", 0.0, 5.0, len(vgnd)),
        "pull_down_sensitivity": numbers(snm, f"{path}.hold_snm.pull_down_sensitivity", 0.0, 5.0, len(vgnd)),
    }
    return corner


def load_devices(path):
    if not os.path.isfile(path):
        raise InputError(f"{path}: no such file")
    try:
        with open(path) as handle:
            data = json.load(handle)
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise InputError(f"{path}: not valid JSON ({error})")
    corners = section(data, "corners")
    for name in CORNERS:
        if name not in corners:
            raise InputError(f"corners.{name}: missing corner")
    loaded = {name: load_corner(data, name) for name in CORNERS}
    for part in ("footer", "clamp"):
        reference = loaded[CORNERS[0]][part]["lengths"]
        for name in CORNERS:
            if loaded[name][part]["lengths"] != reference:
                raise InputError(f"corners.{name}.{part}.lengths: differ from corners.{CORNERS[0]}")
    return loaded


# device equations

def thermal_voltage(corner):
    return BOLTZMANN_OVER_Q * (corner["temp"] + 273.15)


def subthreshold(device, width, vgs, vsb, vds, corner):
    # off current is per um at vgs = 0, vsb = 0, vds = vdd
    vt = thermal_voltage(corner)
    vdd = corner["vdd"]
    n = device["swing_factor"]
    eta = device["dibl"]
    body = device.get("body_effect", 0.0)
    exponent = (vgs - body * vsb - eta * (vdd - vds)) / (n * vt)
    return (device["off_current"] * width * math.exp(exponent)
            * (1 - math.exp(-vds / vt)) / (1 - math.exp(-vdd / vt)))


def cell_channel_current(corner, vgnd):
    # held cell with q low: the off pull-up on q, the off pull-down under qb, the off access on q
    vdd = corner["vdd"]
    pull_up = corner["pull_up"]
    pull_down = corner["pull_down"]
    access = corner["access"]
    up = subthreshold(pull_up, pull_up["width"], 0.0, 0.0, vdd - vgnd, corner)
    gidl = pull_up["gidl_current"] * pull_up["width"] * math.exp(-vgnd / pull_up["gidl_voltage"])
    down = subthreshold(pull_down, pull_down["width"], 0.0, vgnd, vdd - vgnd, corner)
    bitline = subthreshold(access, access["width"], -vgnd, vgnd, vdd - vgnd, corner)
    return up + gidl + down + bitline


def cell_hold_current(corner, vgnd):
    # supply current of a held cell, the measure of the cut
    return cell_channel_current(corner, vgnd) + corner["junction"]["floor"]


def cell_ground_current(corner, vgnd):
    # current a held cell drives into vgnd, less its vgnd and q diffusions reverse biased to the substrate
    sink = corner["junction"]["sink"] * (1 - math.exp(-vgnd / thermal_voltage(corner)))
    return cell_channel_current(corner, vgnd) - sink


def footer_device(corner, index):
    footer = corner["footer"]
    return {key: footer[key][index] for key in FOOTER_FIELDS}


def footer_off_current(corner, index, width, vgnd):
    return subthreshold(footer_device(corner, index), width, 0.0, 0.0, vgnd, corner)


def access_width(corner, index, lift=ACCESS_LIFT):
    # linear region: I_row = mu Cox (W/L) [(VDD - V_tf) V_X - V_X^2 / 2]
    device = footer_device(corner, index)
    row_current = ROW_CELLS * corner["read_current"]
    drive = (corner["vdd"] - device["threshold"]) * lift - lift ** 2 / 2
    return row_current * device["lengths"] / (device["mobility_cox"] * drive)


def access_lift(corner, index, width):
    device = footer_device(corner, index)
    row_current = ROW_CELLS * corner["read_current"]
    overdrive = corner["vdd"] - device["threshold"]
    root = overdrive ** 2 - 2 * row_current * device["lengths"] / (device["mobility_cox"] * width)
    if root < 0:
        return math.inf
    return overdrive - math.sqrt(root)


# hold window

def bisect(function, low, high, steps=200):
    # function rises through zero between low and high
    if function(low) > 0 or function(high) < 0:
        return None
    for _ in range(steps):
        middle = (low + high) / 2
        if function(middle) > 0:
            high = middle
        else:
            low = middle
    return (low + high) / 2


def hold_vgnd(corner, index, width, extra=None):
    def balance(vgnd):
        sink = footer_off_current(corner, index, width, vgnd) + (extra(vgnd) if extra else 0.0)
        return sink - GATED_CELLS * cell_ground_current(corner, vgnd)
    found = bisect(balance, 0.0, corner["vdd"])
    return corner["vdd"] if found is None else found


def cut_vgnd(corner):
    # lowest vgnd giving the required cut of the gated half
    ungated = cell_hold_current(corner, 0.0)
    found = bisect(lambda vgnd: (1 - GATED_CUT) * ungated - cell_hold_current(corner, vgnd), 0.0, corner["vdd"])
    return math.inf if found is None else found


def threshold_sigmas(corner):
    pull_up, pull_down = corner["pull_up"], corner["pull_down"]
    return (PELGROM_PFET / math.sqrt(pull_up["width"] * pull_up["length"]),
            PELGROM_NFET / math.sqrt(pull_down["width"] * pull_down["length"]))


def snm_bound(corner):
    snm = corner["hold_snm"]
    sigma_pfet, sigma_nfet = threshold_sigmas(corner)
    bounds = []
    for nominal, up, down in zip(snm["nominal"], snm["pull_up_sensitivity"], snm["pull_down_sensitivity"]):
        sigma = math.hypot(up * sigma_pfet, down * sigma_nfet)
        bounds.append(nominal - SIGMA_COUNT * sigma)
    return bounds


def snm_vgnd(corner):
    # highest vgnd whose hold snm bound stays above the limit, by linear interpolation
    vgnd = corner["hold_snm"]["vgnd"]
    bounds = snm_bound(corner)
    if bounds[0] < HOLD_SNM:
        return 0.0
    for index in range(1, len(vgnd)):
        if bounds[index] < HOLD_SNM:
            fraction = (bounds[index - 1] - HOLD_SNM) / (bounds[index - 1] - bounds[index])
            return vgnd[index - 1] + fraction * (vgnd[index] - vgnd[index - 1])
    return vgnd[-1]


def gated_cut(corner, vgnd):
    return 1 - cell_hold_current(corner, vgnd) / cell_hold_current(corner, 0.0)


def array_cut(corner, vgnd):
    gated = GATED_CELLS * cell_hold_current(corner, vgnd)
    ungated = (ARRAY_CELLS - GATED_CELLS) * cell_hold_current(corner, 0.0)
    return 1 - (gated + ungated) / (ARRAY_CELLS * cell_hold_current(corner, 0.0))


def hold_width(corner, index, vgnd):
    # footer width whose off current carries the gated half at this vgnd, zero where the cells' own
    # junctions already hold vgnd below it
    carried = GATED_CELLS * cell_ground_current(corner, vgnd)
    return max(carried, 0.0) / footer_off_current(corner, index, 1.0, vgnd)


def worst(values, larger=True):
    # name of the largest value, or of the smallest
    pick = max if larger else min
    return pick(values, key=values.get)


# sizing

def size_at_length(corners, index):
    access = {name: access_width(corner, index) for name, corner in corners.items()}
    upper = {}
    lower = {}
    for name, corner in corners.items():
        low, high = cut_vgnd(corner), snm_vgnd(corner)
        upper[name] = hold_width(corner, index, high)
        lower[name] = hold_width(corner, index, low) if math.isfinite(low) and low < corner["vdd"] else 0.0
    access_corner = worst(access)
    hold_corner = worst(upper)
    cut_corner = worst(lower, larger=False)
    width = max(access[access_corner], upper[hold_corner])
    feasible = all(cut_vgnd(corner) <= snm_vgnd(corner) for corner in corners.values())
    return {"index": index, "length": corners[CORNERS[0]]["footer"]["lengths"][index], "width": width,
            "access_width": access[access_corner], "access_corner": access_corner,
            "hold_width": upper[hold_corner], "hold_corner": hold_corner,
            "cut_width": lower[cut_corner], "cut_corner": cut_corner,
            "closes": feasible and width <= lower[cut_corner]}


def choose(corners, options):
    # smallest gate area among lengths that close the window
    closing = [option for option in options if option["closes"]]
    if closing:
        return min(closing, key=lambda option: option["width"] * option["length"]), None

    # otherwise the footer is sized for access alone, and a clamp, if one is needed, holds vgnd under
    # the snm limit; among pairs with vgnd under the limit everywhere, the one meeting the array cut at
    # most corners wins, then the best cut, worst corner first, then the smaller gate area
    def score(option, clamp):
        rows = corner_rows(corners, option, clamp)
        kept = all(row["vgnd"] <= row["snm_high"] for row in rows)
        met = sum(row["array_cut"] >= ARRAY_CUT for row in rows)
        cuts = [round(cut, 3) for cut in sorted(row["array_cut"] for row in rows)]
        area = option["width"] * option["length"] + (clamp["width"] * clamp["length"] if clamp else 0.0)
        return kept, met, cuts, -area

    entries = []
    for option in options:
        option = dict(option, width=option["access_width"])
        for clamp in [None] + clamp_choices(corners, option):
            entries.append((score(option, clamp), option, clamp))
    best = max(entries, key=lambda entry: entry[0])
    return best[1], best[2]


def clamp_current(corner, index, vgnd):
    # kit curve of the diode-connected clamp per um, interpolated in log current
    clamp = corner["clamp"]
    voltage, current = clamp["voltage"], clamp["current"][index]
    if vgnd <= voltage[0]:
        return current[0] / clamp["width"]
    for point in range(1, len(voltage)):
        if vgnd <= voltage[point]:
            fraction = (vgnd - voltage[point - 1]) / (voltage[point] - voltage[point - 1])
            logarithm = (math.log(max(current[point - 1], 1e-30)) * (1 - fraction)
                         + math.log(max(current[point], 1e-30)) * fraction)
            return math.exp(logarithm) / clamp["width"]
    return current[-1] / clamp["width"]


def clamp_width(corners, option, index):
    # clamp width at one length that holds vgnd at the snm limit of every corner beside the footer
    needed = {}
    for name, corner in corners.items():
        high = snm_vgnd(corner)
        excess = (GATED_CELLS * cell_ground_current(corner, high)
                  - footer_off_current(corner, option["index"], option["width"], high))
        needed[name] = max(excess, 0.0) / clamp_current(corner, index, high)
    return needed


def clamp_choices(corners, option):
    # one clamp at each length, sized where vgnd runs highest, no narrower than a drawable share
    choices = []
    for index, length in enumerate(corners[CORNERS[0]]["clamp"]["lengths"]):
        needed = clamp_width(corners, option, index)
        corner = worst(needed)
        if needed[corner] <= 0:
            continue
        choices.append({"index": index, "length": length, "corner": corner, "needed": needed[corner],
                        "width": max(needed[corner], SHARES * CLAMP_SHARE_WIDTH)})
    return choices


def corner_rows(corners, option, clamp=None):
    rows = []
    for name, corner in corners.items():
        extra = None
        if clamp:
            extra = lambda vgnd, corner=corner: clamp["width"] * clamp_current(corner, clamp["index"], vgnd)
        vgnd = hold_vgnd(corner, option["index"], option["width"], extra)
        low, high = cut_vgnd(corner), snm_vgnd(corner)
        rows.append({"corner": name, "width": option["width"], "share": option["width"] / SHARES,
                     "length": option["length"], "lift": access_lift(corner, option["index"], option["width"]),
                     "vgnd": vgnd, "cut_low": low, "snm_high": high,
                     "gated_cut": gated_cut(corner, vgnd), "array_cut": array_cut(corner, vgnd),
                     "in_window": low <= vgnd <= high})
    return rows


def table(rows):
    header = ("| corner | W um | W/16 um | L um | V_X mV | hold VGND mV | 60% cut from mV | SNM limit mV "
              "| gated cut % | array cut % | in window |")
    lines = [header, "|" + "---|" * 11]
    for row in rows:
        low = "unreachable" if not math.isfinite(row["cut_low"]) else f"{row['cut_low'] * 1e3:.0f}"
        lines.append(f"| {row['corner']} | {row['width']:.1f} | {row['share']:.2f} | {row['length']:.2f} "
                     f"| {row['lift'] * 1e3:.1f} | {row['vgnd'] * 1e3:.0f} | {low} | {row['snm_high'] * 1e3:.0f} "
                     f"| {row['gated_cut'] * 100:.1f} | {row['array_cut'] * 100:.1f} "
                     f"| {'yes' if row['in_window'] else 'no'} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="size the shared sleep footer of the gated rows")
    parser.add_argument("devices", help="device parameters from kit_devices.py")
    parser.add_argument("--out", required=True, help="footer JSON to write")
    args = parser.parse_args(argv)

    try:
        corners = load_devices(args.devices)
    except InputError as error:
        print(f"footer: {error}", file=sys.stderr)
        return 2

    lengths = corners[CORNERS[0]]["footer"]["lengths"]
    options = [size_at_length(corners, index) for index in range(len(lengths))]
    chosen, clamp = choose(corners, options)
    rows = corner_rows(corners, chosen, clamp)
    print(table(rows))

    closes = all(row["in_window"] for row in rows)
    print()
    if clamp:
        print(f"no footer length closes the window alone: footer sized for access, with a diode-connected "
              f"nfet_01v8 clamp of W = {clamp['width']:.3g} um total ({clamp['width'] / SHARES:.3g} um a share) "
              f"at L = {clamp['length']} um, {clamp['needed']:.3g} um needed at {clamp['corner']}; "
              f"hold VGND above includes the clamp")
    elif not chosen["closes"]:
        print("no footer length closes the window alone: footer sized for access, no clamp needed "
              "for the SNM limit")
    print(f"access width {chosen['access_width']:.1f} um ({chosen['access_corner']}), "
          f"hold width {chosen['hold_width']:.1f} um ({chosen['hold_corner']}), "
          f"widest that keeps the cut {chosen['cut_width']:.1f} um ({chosen['cut_corner']})")
    if closes:
        print(f"window closes at every corner with W = {chosen['width']:.1f} um, L = {chosen['length']} um")
    else:
        missed = ", ".join(row["corner"] for row in rows if not row["in_window"])
        print(f"window does NOT close at every corner: hold VGND outside it at {missed}")

    pull_up = corners[CORNERS[0]]["pull_up"]
    print(f"bitcell pull-up {pull_up['width']}/{pull_up['length']} um")
    result = {"pull_up_width": pull_up["width"], "pull_up_length": pull_up["length"],
              "width": round(chosen["width"], 3), "share_width": round(chosen["width"] / SHARES, 3),
              "length": chosen["length"], "window_closes": closes,
              "clamp_width": round(clamp["width"], 4) if clamp else 0.0,
              "clamp_share_width": round(clamp["width"] / SHARES, 4) if clamp else 0.0,
              "clamp_length": clamp["length"] if clamp else None,
              "access_corner": chosen["access_corner"], "hold_corner": chosen["hold_corner"],
              "corners": {row["corner"]: {key: (None if isinstance(value, float) and not math.isfinite(value)
                                                else round(value, 6) if isinstance(value, float) else value)
                                          for key, value in row.items() if key != "corner"} for row in rows},
              "lengths": [{key: (round(value, 4) if isinstance(value, float) else value)
                           for key, value in option.items()} for option in options]}
    folder = os.path.dirname(os.path.abspath(args.out))
    os.makedirs(folder, exist_ok=True)
    with open(args.out, "w") as handle:
        json.dump(result, handle, indent=1)
        handle.write("\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
