import os
import shutil
import subprocess
import sys

ROOT = os.path.join(os.path.dirname(__file__), "..")
CHECK = os.path.join(ROOT, "layout", "implants.py")


def run_check(gds):
    return subprocess.run([sys.executable, CHECK, str(gds)], capture_output=True, text=True)


def test_planted_implant_edge_is_caught(tmp_path):
    """the planted bug fails at the four array edges of each column of cells"""
    (tmp_path / "layout").mkdir()
    shutil.copy(os.path.join(ROOT, "layout", "column.py"), tmp_path / "layout")
    os.symlink(os.path.abspath(os.path.join(ROOT, "cells")), tmp_path / "cells")
    patch = os.path.abspath(os.path.join(ROOT, "tests", "faults", "implant_edge.patch"))
    subprocess.run(["patch", "-s", "-p1", "-i", patch], cwd=tmp_path, check=True)
    gds = tmp_path / "column.gds"
    subprocess.run([sys.executable, str(tmp_path / "layout" / "column.py"), str(gds)], check=True)
    result = run_check(gds)
    assert result.returncode == 1
    assert "nsd.5a: 8 of" in result.stdout
    assert "psd.5a: 4 of" in result.stdout


def test_missing_layout_fails(tmp_path):
    result = run_check(tmp_path / "column.gds")
    assert result.returncode == 1
    assert "no layout" in result.stdout


def test_garbled_layout_fails():
    result = run_check(os.path.join(ROOT, "tests", "cases", "implants_garbled.txt"))
    assert result.returncode == 1
    assert "cannot be read" in result.stdout
