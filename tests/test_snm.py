import os
import subprocess
import sys

import numpy as np
import pytest

import benchrun

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "snm.py")
CASES = os.path.join(ROOT, "tests", "cases")

sys.path.insert(0, os.path.join(ROOT, "benches"))
import snm  # noqa: E402

STEP = 1e-3


def step_inverter(threshold, supply):
    forced = np.arange(0, supply + STEP / 2, STEP)
    return forced, np.where(forced < threshold, supply, 0.0)


def linear_inverter(knee, supply):
    # output at supply below knee, falling straight to 0 at supply - knee
    forced = np.arange(0, supply + STEP / 2, STEP)
    slope = supply / (supply - 2 * knee)
    return forced, np.clip(supply - slope * (forced - knee), 0.0, supply)


def write_curve(path, curve, name):
    forced, read = curve
    with open(path, "w") as handle:
        handle.write(f" v-sweep        {name}\n")
        for x, y in zip(forced, read):
            handle.write(f" {x:.7e}  {y:.7e}\n")


def run_script(folder, *extra):
    return benchrun.run_script(SCRIPT, folder, *extra)


printed = benchrun.printed


# known squares

def test_step_inverters_give_half_the_supply():
    right = step_inverter(0.9, 1.8)
    left = step_inverter(0.9, 1.8)
    upper, lower = snm.lobes(right, left)
    assert upper == pytest.approx(0.9, abs=3e-3)
    assert lower == pytest.approx(0.9, abs=3e-3)


def test_straight_line_inverters_give_the_knee():
    # the largest square of a symmetric piecewise-linear pair has its corner at the knee
    right = linear_inverter(0.54, 1.8)
    left = linear_inverter(0.54, 1.8)
    upper, lower = snm.lobes(right, left)
    assert upper == pytest.approx(0.54, abs=3e-3)
    assert lower == pytest.approx(0.54, abs=3e-3)


def test_unequal_lobes_pick_the_smaller():
    # right trips at 0.6 V, left at 0.4 V, on a 1 V supply
    upper, lower = snm.lobes(step_inverter(0.6, 1.0), step_inverter(0.4, 1.0))
    assert upper == pytest.approx(0.6, abs=3e-3)
    assert lower == pytest.approx(0.4, abs=3e-3)


def test_unequal_lobes_other_order():
    upper, lower = snm.lobes(step_inverter(0.4, 1.0), step_inverter(0.6, 1.0))
    assert upper == pytest.approx(0.4, abs=3e-3)
    assert lower == pytest.approx(0.6, abs=3e-3)


# the script as the testbench runs it

@pytest.mark.parametrize("right_trip, left_trip", [(0.6, 0.4), (0.4, 0.6)])
def test_script_prints_the_worst_lobe(tmp_path, right_trip, left_trip):
    write_curve(tmp_path / "read_right.txt", step_inverter(right_trip, 1.0), "v(xcell.qb)")
    write_curve(tmp_path / "read_left.txt", step_inverter(left_trip, 1.0), "v(xcell.q)")
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    values = printed(result.stdout)
    assert values["snm_mv"] == pytest.approx(400, abs=3)
    assert values["read_lobe_high_mv"] == pytest.approx(1000 * right_trip, abs=3)
    assert values["read_lobe_low_mv"] == pytest.approx(1000 * left_trip, abs=3)


def test_swapped_files_swap_the_lobes(tmp_path):
    write_curve(tmp_path / "read_right.txt", step_inverter(0.4, 1.0), "v(xcell.qb)")
    write_curve(tmp_path / "read_left.txt", step_inverter(0.6, 1.0), "v(xcell.q)")
    values = printed(run_script(tmp_path).stdout)
    assert values["read_lobe_high_mv"] == pytest.approx(400, abs=3)
    assert values["read_lobe_low_mv"] == pytest.approx(600, abs=3)


def test_prefix_and_name(tmp_path):
    write_curve(tmp_path / "hold_right.txt", linear_inverter(0.3, 1.0), "v(xhold.qb)")
    write_curve(tmp_path / "hold_left.txt", linear_inverter(0.3, 1.0), "v(xhold.q)")
    result = run_script(tmp_path, "--prefix", "hold", "--name", "hold_snm_mv")
    assert result.returncode == 0, result.stderr
    assert printed(result.stdout)["hold_snm_mv"] == pytest.approx(300, abs=3)


def test_curve_with_exchanged_columns_fails(tmp_path):
    forced, read = step_inverter(0.5, 1.0)
    write_curve(tmp_path / "read_right.txt", (forced, read), "v(xcell.qb)")
    write_curve(tmp_path / "read_left.txt", (read, forced), "v(xcell.q)")
    assert run_script(tmp_path).returncode != 0


# inputs that must fail

def test_missing_curve_fails():
    result = run_script(os.path.join(CASES, "snm_missing"))
    assert result.returncode != 0
    assert "missing" in result.stderr
    assert "snm_mv" not in result.stdout


def test_garbled_curve_fails():
    result = run_script(os.path.join(CASES, "snm_garbled"))
    assert result.returncode != 0
    assert "snm_mv" not in result.stdout


def test_short_curve_fails(tmp_path):
    write_curve(tmp_path / "read_right.txt", (np.array([0.0, 1.0]), np.array([1.0, 0.0])), "v(xcell.qb)")
    write_curve(tmp_path / "read_left.txt", step_inverter(0.5, 1.0), "v(xcell.q)")
    assert run_script(tmp_path).returncode != 0


def test_no_folder_fails():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True, env=environment)
    assert result.returncode != 0


# cell states at the hold operating point

def write_cells(path, supply, ground, states):
    """A column of cells as ngspice prints them, Q high where the state is 1."""
    lines = [f"v(vdd) = {supply:.7e}", f"v(vgnd) = {ground:.7e}"]
    for row, state in enumerate(states):
        high, low = (supply, ground) if state else (ground, supply)
        lines += [f"v(x{row}.q) = {high:.7e}", f"v(x{row}.qb) = {low:.7e}"]
    path.write_text("\n".join(lines) + "\n")


def checkerboard_states(rows=8):
    return [1 - row % 2 for row in range(rows)]


def test_held_checkerboard_passes(tmp_path):
    write_cells(tmp_path / "cells.txt", 1.8, 0.35, checkerboard_states())
    count, ground = snm.check_cells(str(tmp_path / "cells.txt"))
    assert count == 8
    assert ground == pytest.approx(0.35)


def test_flipped_cell_fails(tmp_path):
    states = checkerboard_states()
    states[5] = 1 - states[5]
    write_cells(tmp_path / "cells.txt", 1.8, 0.35, states)
    with pytest.raises(snm.CurveError, match="row 5 column 0: flipped"):
        snm.check_cells(str(tmp_path / "cells.txt"))


def test_collapsed_column_fails(tmp_path):
    # the state that gmin stepping found once: VGND near VDD and every cell near mid-rail
    lines = ["v(vdd) = 1.8", "v(vgnd) = 1.38"]
    for row in range(8):
        lines += [f"v(x{row}.q) = {1.60 + 0.01 * row}", f"v(x{row}.qb) = {1.60 - 0.01 * (row % 2)}"]
    (tmp_path / "cells.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(snm.CurveError, match="lost their state"):
        snm.check_cells(str(tmp_path / "cells.txt"))


def test_cells_without_ground_fail(tmp_path):
    (tmp_path / "cells.txt").write_text("v(vdd) = 1.8\nv(x0.q) = 1.8\nv(x0.qb) = 0\n")
    with pytest.raises(snm.CurveError, match="no value for v\\(vgnd\\)"):
        snm.check_cells(str(tmp_path / "cells.txt"))


def test_garbled_cells_fail(tmp_path):
    (tmp_path / "cells.txt").write_text("v(vdd) = 1.8\nv(vgnd) = 0.3x\n")
    with pytest.raises(snm.CurveError, match="garbled"):
        snm.check_cells(str(tmp_path / "cells.txt"))


def test_script_checks_cells_before_the_butterfly(tmp_path):
    states = checkerboard_states()
    states[0] = 0
    write_cells(tmp_path / "hold_cells.txt", 1.8, 0.35, states)
    (tmp_path / "run.log").write_text("Note: Starting dynamic gmin stepping\n")
    write_curve(tmp_path / "hold_right.txt", linear_inverter(0.3, 1.0), "v(x0.qb)")
    write_curve(tmp_path / "hold_left.txt", linear_inverter(0.3, 1.0), "v(x0.q)")
    result = run_script(tmp_path, "--prefix", "hold", "--name", "hold_snm_mv", "--cells", "hold_cells.txt")
    assert result.returncode != 0
    assert "hold_snm_mv" not in result.stdout


def write_half(path, supply, ground, flipped=()):
    """The gated half as the hold deck prints it: xm at row 0 column 0, then xr<row>.x<column>."""
    lines = [f"v(vdd) = {supply:.7e}", f"v(vgnd) = {ground:.7e}"]
    for row in range(8):
        for column in range(16):
            high = (row + column) % 2 == 0
            if (row, column) in flipped:
                high = not high
            q, qb = (supply, ground) if high else (ground, supply)
            name = "xm" if (row, column) == (0, 0) else f"xr{row}.x{column}"
            lines += [f"v({name}.q) = {q:.7e}", f"v({name}.qb) = {qb:.7e}"]
    path.write_text("\n".join(lines) + "\n")


def test_held_half_passes(tmp_path):
    write_half(tmp_path / "cells.txt", 1.62, 0.5)
    count, ground = snm.check_cells(str(tmp_path / "cells.txt"))
    assert count == 128
    assert ground == pytest.approx(0.5)


@pytest.mark.parametrize("cell", [(3, 5), (0, 0)])
def test_flipped_cell_of_the_half_fails(tmp_path, cell):
    write_half(tmp_path / "cells.txt", 1.62, 0.5, flipped={cell})
    with pytest.raises(snm.CurveError, match=f"row {cell[0]} column {cell[1]}: flipped"):
        snm.check_cells(str(tmp_path / "cells.txt"))
