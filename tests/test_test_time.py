import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import test_time  # noqa: E402

CASES = Path(__file__).parent / "cases"


def test_children_cpu_known_answer():
    # 75 m 30.5 s user and 4 m 29.5 s system of the children, the shell's own line left out
    assert test_time.children_cpu((CASES / "test_times.txt").read_text()) == pytest.approx(80 * 60)


def test_main_prints_minutes(capsys):
    assert test_time.main([str(CASES / "test_times.txt"), "1000", "2800"]) == 0
    assert capsys.readouterr().out.strip() == "make test: 80.0 CPU-minutes, 30.0 minutes of wall time"


def test_garbled_times_fail(capsys):
    assert test_time.main([str(CASES / "test_times_garbled.txt"), "0", "60"]) == 1
    assert "not a shell time" in capsys.readouterr().err


def test_missing_file_fails():
    assert test_time.main([str(CASES / "no_such_times.txt"), "0", "60"]) == 1


def test_end_before_start_fails():
    assert test_time.main([str(CASES / "test_times.txt"), "60", "0"]) == 1
