import copy
import json
import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "sizing"))
import footer  # noqa: E402
import kit_devices  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
CASE = os.path.join(CASES, "footer_known.json")
BITCELL = os.path.join(CASES, "footer_bitcell.spice")


def load_case():
    with open(CASE) as handle:
        return json.load(handle)


def write(tmp_path, data):
    path = tmp_path / "devices.json"
    path.write_text(json.dumps(data))
    return str(path)


def test_access_width_known_answer():
    corners = footer.load_devices(CASE)

    # 16 cells of 60 uA at ff_hot, L = 0.5 um, mu Cox = 200 uA/V^2, V_tf = 0.5 V, V_X = 50 mV
    expected = 16 * 60e-6 * 0.5 / (200e-6 * ((1.8 - 0.5) * 0.05 - 0.05 ** 2 / 2))
    assert footer.access_width(corners["ff_hot"], 0) == pytest.approx(expected, rel=1e-6)
    assert expected == pytest.approx(37.65, rel=1e-3)

    option = footer.size_at_length(corners, 0)
    assert option["access_corner"] == "ff_hot"
    assert option["access_width"] == pytest.approx(expected, rel=1e-6)
    assert footer.access_lift(corners["ff_hot"], 0, expected) == pytest.approx(0.05, rel=1e-6)


def test_hold_width_known_answer():
    corners = footer.load_devices(CASE)
    corner = corners["tt"]
    vt = 8.617333e-5 * 300.15
    vdd = 1.8

    # snm bound 0.35 V at 0.5 V and 0.05 V at 1.0 V crosses 0.1 V at 0.9167 V
    high = 0.5 + 0.5 * (0.35 - 0.1) / 0.30
    assert footer.snm_vgnd(corner) == pytest.approx(high, rel=1e-9)

    def scale(vds):
        return (1 - math.exp(-vds / vt)) / (1 - math.exp(-vdd / vt))

    up = 2e-8 * 0.42 * math.exp(-0.06 * high / (1.8 * vt)) * scale(vdd - high)
    gidl = 1e-12 * 0.42 * math.exp(-high / 0.1)
    down = 1e-10 * 0.84 * math.exp((-0.18 * high - 0.05 * high) / (1.5 * vt)) * scale(vdd - high)
    bitline = 1e-10 * 0.42 * math.exp((-high - 0.2 * high - 0.05 * high) / (1.4 * vt)) * scale(vdd - high)
    channel = up + gidl + down + bitline
    assert footer.cell_hold_current(corner, high) == pytest.approx(channel + 1e-9, rel=1e-9)

    # the vgnd and q junctions take 1 nA of it straight to the substrate
    ground = channel - 1e-9 * (1 - math.exp(-high / vt))
    per_um = 1e-11 * math.exp(-0.01 * (vdd - high) / (1.5 * vt)) * scale(high)
    expected = 128 * ground / per_um
    assert footer.hold_width(corner, 0, high) == pytest.approx(expected, rel=1e-6)

    # the hold vgnd of that width sits at the snm limit
    assert footer.hold_vgnd(corner, 0, expected) == pytest.approx(high, abs=1e-6)


def test_clamp_width_known_answer():
    corners = footer.load_devices(CASE)
    corner = corners["tt"]
    high = footer.snm_vgnd(corner)

    # 1 nA at 0.5 V and 1 uA at 1.0 V on a log scale give 10^-6.5 A at 0.9167 V
    assert footer.clamp_current(corner, 0, high) == pytest.approx(10 ** -6.5, rel=1e-6)

    option = dict(footer.size_at_length(corners, 0), width=5.0)
    excess = 128 * footer.cell_ground_current(corner, high) - footer.footer_off_current(corner, 0, 5.0, high)
    needed = footer.clamp_width(corners, option, 0)
    assert needed["tt"] == pytest.approx(excess / 10 ** -6.5, rel=1e-6)

    # below sixteen drawable shares the clamp is widened to them, above it is kept
    choice = footer.clamp_choices(corners, option)[0]
    assert needed[choice["corner"]] < 16 * 0.42
    assert choice["width"] == pytest.approx(16 * 0.42)
    for name in footer.CORNERS:
        corners[name]["clamp"]["current"][0] = [value / 1000 for value in corners[name]["clamp"]["current"][0]]
    choice = footer.clamp_choices(corners, option)[0]
    assert choice["width"] == pytest.approx(1000 * needed[choice["corner"]], rel=1e-6)
    assert choice["width"] > 16 * 0.42


def test_clamp_holds_vgnd_lower():
    corners = footer.load_devices(CASE)
    option = dict(footer.size_at_length(corners, 0), width=5.0)
    bare = footer.corner_rows(corners, option)
    clamp = {"index": 0, "width": 16 * 0.42}
    clamped = footer.corner_rows(corners, option, clamp)
    wider = footer.corner_rows(corners, option, dict(clamp, width=2 * clamp["width"]))
    for first, second, third in zip(bare, clamped, wider):
        assert third["vgnd"] < second["vgnd"] < first["vgnd"]


def test_clamp_curves_must_match_lengths(tmp_path, capsys):
    data = load_case()
    data["corners"]["ff_hot"]["clamp"]["lengths"] = [0.5, 8.0]
    assert footer.main([write(tmp_path, data), "--out", str(tmp_path / "out.json")]) != 0
    assert "corners.ff_hot.clamp.current: expected one curve for each of 2 lengths" in capsys.readouterr().err

    data = load_case()
    data["corners"]["sf_hot"]["clamp"]["current"][0].append(1e-5)
    assert footer.main([write(tmp_path, data), "--out", str(tmp_path / "out.json")]) != 0
    assert "corners.sf_hot.clamp.current[0]: 4 values, expected 3" in capsys.readouterr().err


def test_junction_floor_limits_the_cut():
    corners = footer.load_devices(CASE)
    corner = corners["tt"]
    channel = footer.cell_channel_current
    for vgnd in (0.3, 0.9):
        expected = 1 - (channel(corner, vgnd) + 1e-9) / (channel(corner, 0.0) + 1e-9)
        assert footer.gated_cut(corner, vgnd) == pytest.approx(expected, rel=1e-9)
        assert footer.gated_cut(corner, vgnd) < 1 - channel(corner, vgnd) / channel(corner, 0.0) - 0.03

    # a floor above 40% of the cell current leaves the 60% cut out of reach
    corner["junction"]["floor"] = channel(corner, 0.0)
    assert footer.cut_vgnd(corner) == math.inf


def test_sigma_scales_with_gate_area():
    corners = footer.load_devices(CASE)
    corner = corners["tt"]
    assert footer.threshold_sigmas(corner) == pytest.approx((0.023, 0.013), rel=1e-9)
    corner["pull_up"]["length"] = 0.35
    assert footer.threshold_sigmas(corner)[0] == pytest.approx(0.023 * math.sqrt(0.15 / 0.35), rel=1e-9)


def test_factor_of_two_in_width_moves_the_answer():
    corners = footer.load_devices(CASE)
    width = footer.access_width(corners["ff_hot"], 0)
    assert footer.access_lift(corners["ff_hot"], 0, width / 2) > 0.095
    high = footer.snm_vgnd(corners["tt"])
    hold = footer.hold_width(corners["tt"], 0, high)
    assert footer.hold_vgnd(corners["tt"], 0, hold * 2) < high - 0.02


def test_swapped_threshold_sign_changes_answer():
    corners = footer.load_devices(CASE)
    nominal = footer.access_width(corners["ff_hot"], 0)
    swapped = copy.deepcopy(corners["ff_hot"])
    swapped["footer"]["threshold"][0] = -swapped["footer"]["threshold"][0]
    assert footer.access_width(swapped, 0) < 0.8 * nominal


def test_swapped_threshold_sign_is_refused(tmp_path, capsys):
    data = load_case()
    data["corners"]["fs_hot"]["footer"]["threshold"][0] = -0.5
    status = footer.main([write(tmp_path, data), "--out", str(tmp_path / "out.json")])
    assert status != 0
    assert "corners.fs_hot.footer.threshold[0]" in capsys.readouterr().err
    assert not (tmp_path / "out.json").exists()


def test_garbled_input_fails(tmp_path, capsys):
    path = tmp_path / "devices.json"
    path.write_text('{"corners": {"tt": {"vdd": 1.8,, }')
    assert footer.main([str(path), "--out", str(tmp_path / "out.json")]) != 0
    assert "not valid JSON" in capsys.readouterr().err


def test_non_numeric_field_fails(tmp_path, capsys):
    data = load_case()
    data["corners"]["tt"]["read_current"] = "60u"
    assert footer.main([write(tmp_path, data), "--out", str(tmp_path / "out.json")]) != 0
    assert "corners.tt.read_current" in capsys.readouterr().err


def test_missing_field_fails(tmp_path, capsys):
    data = load_case()
    del data["corners"]["sf_hot"]["pull_up"]["dibl"]
    assert footer.main([write(tmp_path, data), "--out", str(tmp_path / "out.json")]) != 0
    assert "corners.sf_hot.pull_up.dibl: missing field" in capsys.readouterr().err


def test_missing_corner_fails(tmp_path, capsys):
    data = load_case()
    del data["corners"]["ss_cold"]
    assert footer.main([write(tmp_path, data), "--out", str(tmp_path / "out.json")]) != 0
    assert "corners.ss_cold: missing corner" in capsys.readouterr().err


def test_missing_file_fails(tmp_path, capsys):
    assert footer.main([str(tmp_path / "absent.json"), "--out", str(tmp_path / "out.json")]) != 0
    assert "no such file" in capsys.readouterr().err


def test_worst_corner_both_orders():
    assert footer.worst({"ff_hot": 2.0, "sf_hot": 1.0}) == "ff_hot"
    assert footer.worst({"ff_hot": 1.0, "sf_hot": 2.0}) == "sf_hot"
    assert footer.worst({"ff_hot": 2.0, "sf_hot": 1.0}, larger=False) == "sf_hot"
    assert footer.worst({"ff_hot": 1.0, "sf_hot": 2.0}, larger=False) == "ff_hot"


def test_access_corner_follows_read_current_both_orders():
    corners = footer.load_devices(CASE)
    assert footer.size_at_length(corners, 0)["access_corner"] == "ff_hot"
    corners["ff_hot"]["read_current"] = 3e-5
    corners["ss_cold"]["read_current"] = 7e-5
    assert footer.size_at_length(corners, 0)["access_corner"] == "ss_cold"


def test_main_writes_result(tmp_path, capsys):
    out = tmp_path / "footer.json"
    assert footer.main([CASE, "--out", str(out)]) == 0
    result = json.loads(out.read_text())
    assert result["share_width"] == pytest.approx(result["width"] / 16, abs=1e-3)
    assert set(result["corners"]) == set(footer.CORNERS)
    assert "| fs_hot |" in capsys.readouterr().out


def test_cell_sizes_read_from_netlist():
    cell = kit_devices.read_cell(BITCELL)
    assert cell["pull_up"] == {"kind": "pfet", "w": 0.42, "l": 0.35, "ad": 0.1218, "as": 0.1218,
                               "pd": 1.42, "ps": 1.42}
    assert cell["pull_down"] == {"kind": "nfet", "w": 0.84, "l": 0.15, "ad": 0.2436, "as": 0.2436,
                                 "pd": 2.26, "ps": 2.26}
    assert cell["access"]["w"] == 0.42 and cell["access"]["l"] == 0.15


def test_garbled_cell_fails():
    with pytest.raises(kit_devices.CellError, match="XNL l=0,15 is not a number"):
        kit_devices.read_cell(os.path.join(CASES, "footer_bitcell_garbled.spice"))


@pytest.mark.parametrize("old, new, message", [
    ("XAR", "XAR", "no such cell file"),
    ("\nxal ", "\nXAX ", "no XAL device"),
    (" ps=1.42\nXPR", "\nXPR", "XPL has no ps="),
    ("w=0.42 l=0.35", "w=0.42 l=-0.35", "XPL l=-0.35 is outside"),
    ("sky130_fd_pr__pfet_01v8 w=0.42 l=0.35", "sky130_fd_pr__nfet_01v8 w=0.42 l=0.35", "XPL is not four nodes"),
    ("\nXNR", "\nXNL Q QB VGND VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=1 as=1 pd=1 ps=1\nXNR",
     "XNL defined twice"),
])
def test_broken_cell_fails(tmp_path, old, new, message):
    with open(BITCELL) as handle:
        text = handle.read()
    assert old in text
    path = tmp_path / "bitcell.spice"
    if message != "no such cell file":
        path.write_text(text.replace(old, new, 1))
    with pytest.raises(kit_devices.CellError, match=message):
        kit_devices.read_cell(str(path))
