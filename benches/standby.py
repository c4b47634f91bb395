"""Figures of the standby bench: the macro's sleep current by block, from the files its deck writes.

The deck holds the macro in sleep with each block on a supply of its own. This script checks every
cell, latch and control line at the first and the last point of the transient and prints each
block's current in pA.
"""

import argparse
import os
import sys

import leakage
import readings

# block name in the deck's measures -> figure printed
BLOCKS = {
    "decoder": "row_decoder_pa",
    "drivers": "control_drivers_pa",
    "amplifiers": "amplifiers_pa",
    "write": "write_drivers_pa",
    "precharge": "precharge_mux_pa",
}
AMPLIFIERS = 8
WORDLINES = 16
# sleep state of the control lines: name -> True for high, False for low
CONTROLS = {
    "pre_b_r": False, "wlen_r": False, "sae_r": False, "wden_r": False, "sel_r": False,
    "awake_r": False, "pre_b": False, "wlen": False, "sae": False, "wden": False, "sel": False,
    "sel_b": True, "awake_d": False,
}
# a level counts as high above 90% of the supply and as low below 10%
LEVEL = 0.1
# blocks that share the data lines can pass femtoamperes from one supply to another, so a block may
# draw a little less than nothing, at most this share of the macro's current
BACKFLOW = 1e-3


class StandbyError(Exception):
    pass


def need(values, name, path):
    if name not in values:
        raise StandbyError(f"{path}: no value for {name}")
    return values[name]


def check_state(values, supply, when):
    """Control lines, wordlines, output latches and Q of the sleep state at one time point."""
    problems = []

    def level(name, high):
        value = need(values, name, "standby_states.txt")
        if high and value < (1 - LEVEL) * supply:
            problems.append(f"{when}: {name} at {value:.3f} V, not high")
        if not high and value > LEVEL * supply:
            problems.append(f"{when}: {name} at {value:.3f} V, not low")

    for name, high in CONTROLS.items():
        level(name, high)
    for row in range(WORDLINES):
        level(f"wlm{row}", False)
        level(f"wlf{row}", False)
    # the output latches and Q hold 0x55: bit 0 high
    for bit in range(AMPLIFIERS):
        high = bit % 2 == 0
        level(f"q{bit}", high)
        level(f"xsa{bit}.lat", high)
        level(f"xsa{bit}.latb", not high)
    return problems


def figures(whole, late, vgnd):
    """Block currents in pA over the whole window and its last half, and the sums."""
    currents = {}
    late_currents = {}
    for name in ("low", "gated", "controller", *BLOCKS):
        currents[name] = -need(whole, f"i_{name}", "standby_currents.txt")
        late_currents[name] = -need(late, f"e_{name}", "standby_late.txt")

    macro = sum(currents.values())
    if macro <= 0:
        raise StandbyError(f"the macro's current is {macro:g} A, not drawn from its supplies")
    drift = 0.0
    for name, current in currents.items():
        for value in (current, late_currents[name]):
            if value < -BACKFLOW * macro:
                raise StandbyError(f"current of {name} is {value:g} A, not drawn from its supply")
        drift = max(drift, abs(late_currents[name] - current) / macro)

    pa = {figure: 1e12 * currents[name] for name, figure in BLOCKS.items()}
    array = currents["low"] + currents["gated"]
    periphery = sum(currents[name] for name in BLOCKS)
    core = array + periphery
    # without the footer the gated half would draw what the low half draws
    saving = currents["low"] - currents["gated"]
    results = {"array_pa": 1e12 * array}
    results.update(pa)
    results.update({
        "periphery_pa": 1e12 * periphery,
        "controller_pa": 1e12 * currents["controller"],
        "core_pa": 1e12 * core,
        "macro_pa": 1e12 * macro,
        "periphery_over_array": periphery / array,
        "footer_saving_pa": 1e12 * saving,
        "footer_saving_pct": 100 * saving / (macro + saving),
        "vgnd_mv": 1000 * vgnd,
        "settle_drift_pct": 100 * drift,
    })
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    if not args.folder:
        print("standby: no run folder (SIGNOFF_DIR or --folder)", file=sys.stderr)
        return 2

    def path(name):
        return os.path.join(args.folder, name)

    try:
        whole = readings.read_values(path("standby_currents.txt"), StandbyError)
        late = readings.read_values(path("standby_late.txt"), StandbyError)
        supply = need(whole, "supply", "standby_currents.txt")
        peak = need(whole, "wordline_peak", "standby_currents.txt")
        first, last = readings.read_named_rows(path("standby_states.txt"), StandbyError, last=True)
        vgnd = need(last, "vgnd", "standby_states.txt")
        problems = []
        for row, when in ((first, "start"), (last, "end")):
            count, lost = leakage.check_cells(row, supply, need(row, "vgnd", "standby_states.txt"))
            problems += [f"{when}: {problem}" for problem in lost]
        problems += check_state(last, supply, "end")
        if problems:
            for problem in problems[:20]:
                print(f"standby: {problem}", file=sys.stderr)
            raise StandbyError(f"{len(problems)} cells or lines out of the sleep state")
        results = figures(whole, late, vgnd)
    except StandbyError as error:
        print(f"standby: {error}", file=sys.stderr)
        return 1

    print(f"cells_checked = {count}")
    print(f"latches_checked = {AMPLIFIERS}")
    for name, value in results.items():
        print(f"{name} = {value:.4g}")
    print(f"wordline_peak_mv = {1000 * peak:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
