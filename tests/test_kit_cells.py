import os
import subprocess
import sys

from pytest import approx

HERE = os.path.dirname(__file__)
SCRIPT = os.path.join(HERE, "..", "scripts", "kit_cells.py")
CASES = os.path.join(HERE, "cases")
KIT = os.path.join(CASES, "kit_cells_kit.spice")
USES = os.path.join(CASES, "kit_cells_uses.spice")


def run(output, kit=KIT, uses=USES, prefix="test_hd_"):
    return subprocess.run([sys.executable, SCRIPT, str(output), "--prefix", prefix, "--uses", str(uses),
                           "--kit", str(kit)], capture_output=True, text=True)


def devices(text):
    cells, current = {}, None
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == ".subckt":
            current = words[1]
            cells[current] = {}
        elif words and words[0][0] == "X" and current:
            cells[current][words[0]] = dict(word.split("=") for word in words if "=" in word)
    return cells


def test_known_areas(tmp_path):
    output = tmp_path / "cells.spice"
    result = run(output)
    assert result.returncode == 0, result.stderr
    cells = devices(output.read_text())
    assert sorted(cells) == ["test_hd_inv_2", "test_hd_nand2_1"]

    # inv_2: both fingers share Y and VGND, so each side is half of a 0.29 um end
    inv = cells["test_hd_inv_2"]["X0"]
    assert float(inv["ad"]) == approx(0.65 * 0.29 / 2)
    assert float(inv["pd"]) == approx(0.65 + 0.29)

    # nand2_1: the series node joins two nfets, the nfet sources on VGND and Y stand alone
    nand = cells["test_hd_nand2_1"]
    assert float(nand["X2"]["ad"]) == approx(0.65 * 0.29)
    assert float(nand["X2"]["pd"]) == approx(2 * (0.65 + 0.29))
    assert float(nand["X2"]["as"]) == approx(0.65 * 0.29 / 2)
    assert float(nand["X3"]["ad"]) == approx(0.65 * 0.29 / 2)
    assert float(nand["X3"]["as"]) == approx(0.65 * 0.29)
    assert float(nand["X0"]["ad"]) == approx(1.0 * 0.29 / 2)
    assert nand["X3"]["l"] == "150000u"


def test_missing_kit(tmp_path):
    result = run(tmp_path / "cells.spice", kit=tmp_path / "absent.spice")
    assert result.returncode != 0
    assert "cannot read kit SPICE" in result.stderr


def test_garbled_kit(tmp_path):
    result = run(tmp_path / "cells.spice", kit=os.path.join(CASES, "kit_cells_garbled.spice"))
    assert result.returncode != 0
    assert "without w or l" in result.stderr


def test_cell_not_in_kit(tmp_path):
    uses = tmp_path / "uses.spice"
    uses.write_text("X1 A Y VDD VSS test_hd_inv_99\n")
    result = run(tmp_path / "cells.spice", uses=uses)
    assert result.returncode != 0
    assert "absent from the kit SPICE" in result.stderr


def test_no_instances(tmp_path):
    result = run(tmp_path / "cells.spice", prefix="none_hd_")
    assert result.returncode != 0
    assert "no instance" in result.stderr
