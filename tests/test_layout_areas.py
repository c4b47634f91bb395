import os
import re
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "layout"))
import column  # noqa: E402


def schematic_areas(path):
    areas = {}
    with open(path) as handle:
        for line in handle:
            if line.startswith("X") and "sky130_fd_pr__" in line:
                params = dict(re.findall(r"(\w+)=(\S+)", line))
                areas[line.split()[0]] = tuple(
                    float(params[key]) for key in ("ad", "as", "pd", "ps"))
    return areas


def drawn_areas(sizes):
    layout, bitcell, cell = column.build_bitcell(sizes)
    return {name: (ad, as_, pd, ps)
            for name, ((ad, pd), (as_, ps)) in bitcell.junctions(cell).items()}


@pytest.mark.parametrize("block", ["bitcell", "footer_share", "precharge", "mux_leg",
                                   "sense_amp"])
def test_schematic_matches_drawing(block):
    drawn = {name: values for (owner, name), values in
             column.drawn_junctions(column.schematic()).items() if owner == block}
    written = schematic_areas(os.path.join(ROOT, "cells", f"{block}.spice"))
    assert set(drawn) == set(written)
    for name, values in drawn.items():
        assert written[name] == pytest.approx(values, abs=1e-4), name


def test_shared_contacts_are_halved():
    sizes = column.schematic()
    bitcell = column.Bitcell(sizes)
    drawn = drawn_areas(sizes)

    # the ground contact sits on the cell edge, 0.145 um from the pull-down gate
    w_pd = sizes["bitcell"]["XNL"]["w"]
    assert drawn["XNL"][1] == pytest.approx(w_pd * 0.145, abs=1e-6)
    assert drawn["XNL"][3] == pytest.approx(w_pd + 2 * 0.145, abs=1e-6)

    # the bitline drain runs from the access gate to the top edge
    w_acc = sizes["bitcell"]["XAL"]["w"]
    length = bitcell.height - bitcell.wordline - bitcell.l_acc
    assert drawn["XAL"][0] == pytest.approx(w_acc * length, abs=1e-6)


def test_single_device_takes_both_ends():
    # equaliser: one gate, each side 0.06 + 0.17 + 0.12 um long
    sizes = column.schematic()
    drawn = column.drawn_junctions(sizes)
    width = sizes["precharge"]["XEQ"]["w"]
    ad, as_, pd, ps = drawn["precharge", "XEQ"]
    assert ad == pytest.approx(width * 0.35, abs=1e-6)
    assert ps == pytest.approx(2 * (width + 0.35), abs=1e-6)


def test_footer_follows_its_width():
    sizes = column.schematic()
    wide = column.drawn_junctions(sizes)["footer_share", "XF"]
    sizes["footer_share"]["XF"]["w"] /= 2
    narrow = column.drawn_junctions(sizes)["footer_share", "XF"]
    assert narrow[0] < 0.6 * wide[0]


def test_drawing_follows_pull_up_length():
    sizes = column.schematic()
    for length in (0.35, 0.5):
        for name in ("XPL", "XPR"):
            sizes["bitcell"][name]["l"] = length
        drawn = drawn_areas(sizes)
        assert drawn["XPL"][0] == pytest.approx(0.42 * 0.29, abs=1e-6)
        assert column.Bitcell(sizes).l_pu == length


def test_garbled_netlist_fails(tmp_path):
    path = tmp_path / "bitcell.spice"
    path.write_text(".subckt bitcell BL BLB WL VDD VGND VSS\n"
                    "XNL Q QB VGND VSS sky130_fd_pr__nfet_01v8 l=0.15\n.ends\n")
    with pytest.raises(KeyError):
        column.read_devices(path)


def test_fingers_follow_m():
    # each finger takes its share, since ngspice multiplies an instance's junctions by m
    sizes = column.schematic()
    tail = sizes["sense_amp"]["XT"]
    drawn = column.drawn_junctions(sizes)["sense_amp", "XT"]
    tail["w"], tail["m"] = tail["w"] * tail["m"], 1
    whole = column.drawn_junctions(sizes)["sense_amp", "XT"]
    row = next(row for row in column.periphery(sizes) if row.name == "tail")
    assert len(row.islands[0]) // 2 == 3
    assert drawn == pytest.approx(tuple(value / 3 for value in whole), abs=1e-6)


def test_row_refuses_two_models():
    sizes = column.schematic()
    sizes["sense_amp"]["XOR2"]["model"] = "sky130_fd_pr__pfet_01v8"
    with pytest.raises(ValueError):
        column.periphery(sizes)


def test_hvt_rows_get_hvtp():
    rows = column.periphery(column.schematic())
    assert {row.name for row in rows if row.hvt} == {"buffer_p", "latch_out_p", "driver_p"}
