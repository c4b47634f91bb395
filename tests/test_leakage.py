import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "leakage.py")
CASES = os.path.join(ROOT, "tests", "cases")

SUPPLY = 1.8


def cell_lines(vgnd, flip=None, weak=None):
    lines = []
    for half in ("xlow", "xgated", "xbypass"):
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
                lines.append(f"{half}.xr{row}.x{column}.q = {high:.7e}")
                lines.append(f"{half}.xr{row}.x{column}.qb = {low:.7e}")
    return lines


def butterfly_lines(threshold=0.9):
    # switch on, ramp, switch off, for Q and then QB, with step inverters
    lines = ["time v(ctrl_q) v(ctrl_qb) v(xhold.q) v(xhold.qb)"]
    time = 0.0
    for step in range(200):
        forced = SUPPLY * min(step, 180) / 180
        read = SUPPLY if forced < threshold else 0.5
        lines.append(f"{time:.7e} 1 0 {forced:.7e} {read:.7e}")
        time += 1e-8
    for step in range(200):
        forced = SUPPLY * min(step, 180) / 180
        read = SUPPLY if forced < threshold else 0.5
        lines.append(f"{time:.7e} 0 1 {read:.7e} {forced:.7e}")
        time += 1e-8
    return lines


def write_run(folder, low=10e-12, gated=4e-12, bypass=10e-12, vgnd=0.5,
              gmin_extra=0.009, flip=None, weak=None, log="Note: Simulation executed from .control section\n"):
    operating = [
        f"vgnd = {vgnd:.7e}",
        f"vlow#branch = {-low:.7e}",
        f"vgated#branch = {-gated:.7e}",
        f"vbypass#branch = {-bypass:.7e}",
    ] + cell_lines(vgnd, flip, weak)
    (folder / "hold_op.txt").write_text("\n".join(operating) + "\n")
    (folder / "hold_tran.txt").write_text(
        f"supply = {SUPPLY:.7e}\nvgnd_end = {vgnd:.7e}\n"
        f"current_low = {-low:.7e}\ncurrent_gated = {-gated:.7e}\ncurrent_bypass = {-bypass:.7e}\n"
    )
    # gmin ten times higher adds nine times its own share
    (folder / "hold_gmin.txt").write_text(
        f"i(vlow) = {-low * (1 + gmin_extra):.7e}\n"
        f"i(vgated) = {-gated * (1 + gmin_extra / 2):.7e}\n"
        f"i(vbypass) = {-bypass * (1 + gmin_extra / 3):.7e}\n"
        f"v(vgnd) = {vgnd:.7e}\n"
    )
    (folder / "run.log").write_text(log)
    (folder / "hold_butterfly.txt").write_text("\n".join(butterfly_lines()) + "\n")


def run_script(folder):
    return subprocess.run([sys.executable, SCRIPT, "--folder", str(folder)], capture_output=True, text=True)


def printed(output):
    values = {}
    for line in output.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            values[name] = float(value)
    return values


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
    assert values["cells_checked"] == 384


def test_gmin_share_takes_the_worst_half(tmp_path):
    write_run(tmp_path, gmin_extra=0.09)
    values = printed(run_script(tmp_path).stdout)
    # the ungated half gains 9% at ten times the gmin, so gmin carries 1% of it
    assert values["gmin_share_pct"] == pytest.approx(1.0, rel=1e-3)


def test_gmin_share_other_order(tmp_path):
    # same currents with the gated half carrying the largest share
    write_run(tmp_path, low=10e-12, gated=1e-12, bypass=10e-12, gmin_extra=0.0)
    text = (tmp_path / "hold_gmin.txt").read_text().splitlines()
    text[1] = f"i(vgated) = {-1e-12 * 1.18:.7e}"
    (tmp_path / "hold_gmin.txt").write_text("\n".join(text) + "\n")
    values = printed(run_script(tmp_path).stdout)
    assert values["gmin_share_pct"] == pytest.approx(2.0, rel=1e-3)


def test_gated_above_bypassed_gives_a_negative_cut(tmp_path):
    write_run(tmp_path, low=10e-12, gated=20e-12, bypass=10e-12)
    values = printed(run_script(tmp_path).stdout)
    assert values["cut_pct"] == pytest.approx(-50.0, abs=0.01)


def test_flipped_cell_fails(tmp_path):
    write_run(tmp_path, flip=("xgated", 3, 7))
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "flipped" in result.stderr
    assert "cut_pct" not in result.stdout


def test_mid_rail_cell_fails(tmp_path):
    write_run(tmp_path, weak=("xbypass", 0, 0))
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
    lines = (tmp_path / "hold_op.txt").read_text().splitlines()
    kept = [line for line in lines if not line.startswith("xlow.xr5.x9.qb ")]
    (tmp_path / "hold_op.txt").write_text("\n".join(kept) + "\n")
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "missing" in result.stderr


def test_butterfly_split_gives_known_hold_square(tmp_path):
    write_run(tmp_path)
    assert run_script(tmp_path).returncode == 0
    snm = subprocess.run(
        [sys.executable, os.path.join(ROOT, "benches", "snm.py"), "--folder", str(tmp_path),
         "--prefix", "hold", "--name", "hold_snm_mv"],
        capture_output=True, text=True,
    )
    assert snm.returncode == 0, snm.stderr
    # both inverters swing from 0.5 V to 1.8 V and trip at 0.9 V, so the square is 0.4 V
    assert printed(snm.stdout)["hold_snm_mv"] == pytest.approx(400, abs=12)


def test_garbled_butterfly_fails(tmp_path):
    write_run(tmp_path)
    with open(tmp_path / "hold_butterfly.txt", "a") as handle:
        handle.write("4.0e-06 1 0 nan 1.8\n")
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "garbled" in result.stderr


@pytest.mark.parametrize("name", ["hold_op.txt", "hold_tran.txt", "hold_gmin.txt", "run.log", "hold_butterfly.txt"])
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
    assert "current_bypass" in result.stderr
