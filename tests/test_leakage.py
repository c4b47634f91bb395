import os
import shutil

import pytest

import benchrun

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "leakage.py")
CASES = os.path.join(ROOT, "tests", "cases")

SUPPLY = 1.8


def cell_values(vgnd, flip=None, weak=None):
    values = {}
    for half in ("xlow", "xgated"):
        ground = vgnd if half == "xgated" else 0.0
        for row in range(8):
            for column in range(16):
                high, low = SUPPLY, ground
                if (row + column) % 2:
                    high, low = low, high
                if (half, row, column) == flip:
                    high, low = low, high
                if (half, row, column) == weak:
                    high = low = (SUPPLY + ground) / 2
                values[f"{half}.xr{row}.x{column}.q"] = high
                values[f"{half}.xr{row}.x{column}.qb"] = low
    return values


def write_start(path, values, wrap=False):
    # wrdata with vector names and one scale, two time points
    names = ["time"] + [f"v({name})" if wrap else name for name in values]
    rows = [[0.0] + list(values.values()), [1e-8] + list(values.values())]
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.7e}" for value in row) + "\n")


def write_run(folder, low=10e-12, gated=4e-12, vgnd=0.5, gmin=1e-18,
              flip=None, weak=None, wrap=False, log="Note: Simulation executed from .control section\n"):
    values = {"vgnd": vgnd, "low": SUPPLY, "gated": SUPPLY, "vlow#branch": -low}
    values.update(cell_values(vgnd, flip, weak))
    write_start(folder / "hold_start.txt", values, wrap)
    (folder / "hold_tran.txt").write_text(
        f"supply = {SUPPLY:.7e}\nvgnd_end = {vgnd:.7e}\n"
        f"current_low = {-low:.7e}\ncurrent_gated = {-gated:.7e}\n"
    )
    (folder / "hold_gmin.txt").write_text(f"gmin = {gmin:g}\n")
    (folder / "run.log").write_text(log)


def run_script(folder, *extra):
    return benchrun.run_script(SCRIPT, folder, *extra)


printed = benchrun.printed


def test_known_cut(tmp_path):
    write_run(tmp_path)
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    values = printed(result.stdout)
    # 1 - (10 + 4) / (10 + 10)
    assert values["cut_pct"] == pytest.approx(30.0, abs=0.01)
    assert values["half_cut_pct"] == pytest.approx(60.0, abs=0.01)
    assert values["vgnd_mv"] == pytest.approx(500, abs=0.1)
    assert values["leak_per_cell_pa"] == pytest.approx(14 / 256, rel=1e-3)
    assert values["leak_gated_per_cell_pa"] == pytest.approx(4 / 128, rel=1e-3)
    assert values["leak_ungated_per_cell_pa"] == pytest.approx(10 / 128, rel=1e-3)
    assert values["cells_checked"] == 256


def test_wrapped_vector_names_are_read(tmp_path):
    write_run(tmp_path, wrap=True)
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    assert printed(result.stdout)["cells_checked"] == 256


# junction volts per held cell are 5 VDD + 3 VGND, the n-well diode of each half adds VDD, and each
# footer share adds VGND
GATED_VOLTS = 128 * (5 * SUPPLY + 3 * 0.5) + SUPPLY + 16 * 0.5
UNGATED_VOLTS = 128 * 5 * SUPPLY + SUPPLY


def test_gmin_share_of_the_gated_half(tmp_path):
    write_run(tmp_path, low=10e-12, gated=4e-12, gmin=1e-15)
    values = printed(run_script(tmp_path).stdout)
    assert values["gmin_share_pct"] == pytest.approx(100 * 1e-15 * GATED_VOLTS / 4e-12, rel=1e-3)


def test_gmin_share_of_the_ungated_half(tmp_path):
    write_run(tmp_path, low=10e-12, gated=100e-12, gmin=1e-15)
    values = printed(run_script(tmp_path).stdout)
    assert values["gmin_share_pct"] == pytest.approx(100 * 1e-15 * UNGATED_VOLTS / 10e-12, rel=1e-3)


def test_gmin_share_scales_with_gmin(tmp_path):
    write_run(tmp_path, gmin=1e-18)
    small = printed(run_script(tmp_path).stdout)["gmin_share_pct"]
    write_run(tmp_path, gmin=2e-18)
    assert printed(run_script(tmp_path).stdout)["gmin_share_pct"] == pytest.approx(2 * small, rel=1e-3)


def test_gated_above_bypassed_gives_a_negative_cut(tmp_path):
    write_run(tmp_path, low=10e-12, gated=20e-12)
    values = printed(run_script(tmp_path).stdout)
    assert values["cut_pct"] == pytest.approx(-50.0, abs=0.01)


def test_flipped_cell_fails(tmp_path):
    write_run(tmp_path, flip=("xgated", 3, 7))
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "flipped" in result.stderr
    assert "cut_pct" not in result.stdout


def test_mid_rail_cell_fails(tmp_path):
    write_run(tmp_path, weak=("xlow", 0, 0))
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "mid-rail" in result.stderr


def test_mid_rail_is_judged_against_the_gated_swing(tmp_path):
    # 0.8 V of split is the whole swing above a VGND of 1 V, though less than half of 1.8 V
    write_run(tmp_path, vgnd=1.0)
    assert run_script(tmp_path).returncode == 0


def test_transient_operating_point_fails(tmp_path):
    write_run(tmp_path, log="Warning: source stepping failed\nNote: Transient op started\n")
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "transient" in result.stderr


def test_missing_cell_fails(tmp_path):
    write_run(tmp_path)
    lines = (tmp_path / "hold_start.txt").read_text().splitlines()
    names = lines[0].split()
    column = names.index("xlow.xr5.x9.qb")
    kept = [" ".join(field for index, field in enumerate(line.split()) if index != column) for line in lines]
    (tmp_path / "hold_start.txt").write_text("\n".join(kept) + "\n")
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "missing" in result.stderr


def test_garbled_start_fails(tmp_path):
    write_run(tmp_path)
    lines = (tmp_path / "hold_start.txt").read_text().splitlines()
    lines[1] = lines[1].replace("e+00", "e+0#", 1)
    (tmp_path / "hold_start.txt").write_text("\n".join(lines) + "\n")
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "garbled" in result.stderr


def test_short_start_row_fails(tmp_path):
    write_run(tmp_path)
    lines = (tmp_path / "hold_start.txt").read_text().splitlines()
    lines[1] = " ".join(lines[1].split()[:-1])
    (tmp_path / "hold_start.txt").write_text("\n".join(lines) + "\n")
    assert run_script(tmp_path).returncode != 0


@pytest.mark.parametrize("name", ["hold_start.txt", "hold_tran.txt", "hold_gmin.txt", "run.log"])
def test_missing_file_fails(tmp_path, name):
    write_run(tmp_path)
    (tmp_path / name).unlink()
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "cut_pct" not in result.stdout


def test_garbled_currents_fail(tmp_path):
    write_run(tmp_path)
    shutil.copy(os.path.join(CASES, "leakage_garbled_tran.txt"), tmp_path / "hold_tran.txt")
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "garbled" in result.stderr


def test_missing_current_fails(tmp_path):
    write_run(tmp_path)
    shutil.copy(os.path.join(CASES, "leakage_short_tran.txt"), tmp_path / "hold_tran.txt")
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "current_gated" in result.stderr
