import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import path_array  # noqa: E402

CASES = Path(__file__).parent / "cases"


def subcircuits(text):
    return {line.split()[0]: line.split()[-1] for line in text.splitlines() if line.startswith("XC")}


def test_far_pair_whole_others_sliced():
    text = path_array.path_array((CASES / "path_array_karso.spice").read_text())
    kinds = subcircuits(text)
    assert kinds["XC14"] == "column" and kinds["XC15"] == "column_peer"
    assert kinds["XC0"] == "column_slice" and kinds["XC13"] == "column_slice_peer"
    assert sum(kind.startswith("column_slice") for kind in kinds.values()) == 14
    assert ".subckt karso_array_path PRE_B VGND VDD VSS" in text
    assert "XWPRE1 PRE_B PRE_B_F VSS wire_pi3 r=17 c=3.5f" in text


def test_missing_column_fails(capsys, tmp_path):
    output = tmp_path / "array.spice"
    assert path_array.main([str(CASES / "path_array_garbled.spice"), str(output)]) == 1
    assert "expected columns XC0 to XC15" in capsys.readouterr().err
    assert not output.exists()


def test_no_array_fails(capsys, tmp_path):
    assert path_array.main([str(CASES / "kit_cells_uses.spice"), str(tmp_path / "array.spice")]) == 1
    assert "no subcircuit karso_array" in capsys.readouterr().err
