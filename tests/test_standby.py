import os
import shutil
import subprocess
import sys

import pytest

import benchrun

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "standby.py")
CASES = os.path.join(ROOT, "tests", "cases")

SUPPLY = 1.8
BLOCKS = ("low", "gated", "decoder", "drivers", "write", "amplifiers", "precharge", "controller")
# pA, as the deck's measures would give them
CURRENTS = {"low": 60, "gated": 20, "decoder": 10, "drivers": 5, "write": 1, "amplifiers": 12,
            "precharge": 2, "controller": 100}
CONTROLS = {"pre_b_r": 0, "wlen_r": 0, "sae_r": 0, "wden_r": 0, "sel_r": 0, "awake_r": 0,
            "pre_b": 0, "wlen": 0, "sae": 0, "wden": 0, "sel": 0, "sel_b": SUPPLY, "awake_d": 0}


def state(vgnd, changes=None):
    values = {"vgnd": vgnd, "low": SUPPLY}
    for half in ("xlow", "xgated"):
        ground = vgnd if half == "xgated" else 0.0
        for row in range(8):
            for column in range(16):
                high, low = SUPPLY, ground
                if (row + column) % 2:
                    high, low = low, high
                values[f"{half}.xr{row}.x{column}.q"] = high
                values[f"{half}.xr{row}.x{column}.qb"] = low
    values.update(CONTROLS)
    for row in range(16):
        values[f"wlm{row}"] = 0.0
        values[f"wlf{row}"] = 0.0
    for bit in range(8):
        high = SUPPLY if bit % 2 == 0 else 0.0
        values[f"q{bit}"] = high
        values[f"xsa{bit}.lat"] = high
        values[f"xsa{bit}.latb"] = SUPPLY - high
    values.update(changes or {})
    return values


def write_run(folder, currents=None, late=None, vgnd=0.4, start=None, end=None):
    currents = dict(CURRENTS, **(currents or {}))
    late = dict(currents, **(late or {}))
    (folder / "standby_currents.txt").write_text(
        f"supply = {SUPPLY:.7e}\ngmin = 1e-18\nwordline_peak = 0.05\n"
        + "".join(f"i_{name} = {-1e-12 * currents[name]:.7e}\n" for name in BLOCKS))
    (folder / "standby_late.txt").write_text(
        "".join(f"e_{name} = {-1e-12 * late[name]:.7e}\n" for name in BLOCKS))
    # VGND starts at 0 V and settles during the run
    first = state(0.0, start)
    last = state(vgnd, end)
    names = ["time"] + [f"v({name})" for name in first]
    with open(folder / "standby_states.txt", "w") as handle:
        handle.write(" ".join(names) + "\n")
        for time, values in ((0.0, first), (2.5e-5, last), (1e-4, last)):
            handle.write(" ".join(f"{value:.7e}" for value in [time, *values.values()]) + "\n")


def run_script(folder, *extra):
    return benchrun.run_script(SCRIPT, folder, *extra)


printed = benchrun.printed


def test_known_split(tmp_path):
    write_run(tmp_path)
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    values = printed(result.stdout)
    assert values["cells_checked"] == 256
    assert values["array_pa"] == pytest.approx(80)
    assert values["row_decoder_pa"] == pytest.approx(10)
    assert values["control_drivers_pa"] == pytest.approx(5)
    assert values["write_drivers_pa"] == pytest.approx(1)
    assert values["amplifiers_pa"] == pytest.approx(12)
    assert values["precharge_mux_pa"] == pytest.approx(2)
    assert values["periphery_pa"] == pytest.approx(30)
    assert values["controller_pa"] == pytest.approx(100)
    assert values["core_pa"] == pytest.approx(110)
    assert values["macro_pa"] == pytest.approx(210)
    assert values["periphery_over_array"] == pytest.approx(30 / 80, rel=1e-3)
    # the gated half would draw the low half's 60 pA without its footer
    assert values["footer_saving_pa"] == pytest.approx(40)
    assert values["footer_saving_pct"] == pytest.approx(100 * 40 / 250, rel=1e-3)
    assert values["vgnd_mv"] == pytest.approx(400)
    assert values["settle_drift_pct"] == pytest.approx(0, abs=1e-3)
    assert values["wordline_peak_mv"] == pytest.approx(50)


def test_drift_is_the_largest_block_change_against_the_macro(tmp_path):
    write_run(tmp_path, late={"controller": 90, "decoder": 10.5})
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    assert printed(result.stdout)["settle_drift_pct"] == pytest.approx(100 * 10 / 210, rel=1e-3)


def test_flipped_cell_at_the_end_fails(tmp_path):
    write_run(tmp_path, end={"xgated.xr3.x5.q": 0.4, "xgated.xr3.x5.qb": SUPPLY})
    result = run_script(tmp_path)
    assert result.returncode == 1
    assert "end: xgated row 3 column 5: flipped" in result.stderr


def test_wordline_high_fails(tmp_path):
    write_run(tmp_path, end={"wlf9": 0.9})
    result = run_script(tmp_path)
    assert result.returncode == 1
    assert "wlf9 at 0.900 V, not low" in result.stderr


def test_awake_footer_driver_fails(tmp_path):
    write_run(tmp_path, end={"awake_r": SUPPLY, "awake_d": SUPPLY})
    result = run_script(tmp_path)
    assert result.returncode == 1
    assert "awake_d" in result.stderr


def test_latch_lost_at_the_end_fails(tmp_path):
    write_run(tmp_path, end={"xsa2.lat": 0.0, "xsa2.latb": SUPPLY})
    result = run_script(tmp_path)
    assert result.returncode == 1
    assert "end: xsa2.lat at 0.000 V, not high" in result.stderr


def test_output_lost_fails(tmp_path):
    write_run(tmp_path, end={"q0": 0.0, "xsa0.lat": 0.0, "xsa0.latb": SUPPLY})
    result = run_script(tmp_path)
    assert result.returncode == 1
    assert "q0" in result.stderr


def test_current_into_a_supply_fails(tmp_path):
    write_run(tmp_path, currents={"write": -1})
    result = run_script(tmp_path)
    assert result.returncode == 1
    assert "not drawn from its supply" in result.stderr


def test_femtoamperes_back_into_a_supply_pass(tmp_path):
    # 0.1 fA against a macro of 209 pA, as between the blocks on the data lines at ss_cold
    write_run(tmp_path, currents={"write": -1e-4})
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    assert printed(result.stdout)["write_drivers_pa"] == pytest.approx(-1e-4)


def test_missing_wordline_peak_fails(tmp_path):
    write_run(tmp_path)
    text = (tmp_path / "standby_currents.txt").read_text()
    (tmp_path / "standby_currents.txt").write_text(text.replace("wordline_peak = 0.05\n", ""))
    result = run_script(tmp_path)
    assert result.returncode == 1
    assert "no value for wordline_peak" in result.stderr


def test_missing_block_fails(tmp_path):
    write_run(tmp_path)
    text = (tmp_path / "standby_late.txt").read_text()
    (tmp_path / "standby_late.txt").write_text(text.replace("e_precharge", "e_other"))
    result = run_script(tmp_path)
    assert result.returncode == 1
    assert "no value for e_precharge" in result.stderr


def test_garbled_currents_fail(tmp_path):
    write_run(tmp_path)
    shutil.copy(os.path.join(CASES, "standby_garbled_currents.txt"), tmp_path / "standby_currents.txt")
    result = run_script(tmp_path)
    assert result.returncode == 1
    assert "garbled line" in result.stderr


def test_single_time_point_fails(tmp_path):
    write_run(tmp_path)
    lines = (tmp_path / "standby_states.txt").read_text().splitlines()
    (tmp_path / "standby_states.txt").write_text("\n".join(lines[:2]) + "\n")
    result = run_script(tmp_path)
    assert result.returncode == 1
    assert "fewer than two time points" in result.stderr


def test_no_folder_fails():
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    result = subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True, env=env)
    assert result.returncode == 2
