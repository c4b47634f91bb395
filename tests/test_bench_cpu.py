import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import bench_cpu  # noqa: E402


def stat_line(command, user_ticks, system_ticks):
    fields = ["S", "1", "1", "1", "0", "-1", "4194304", "0", "0", "0", "0", str(user_ticks), str(system_ticks),
              "0", "0", "20", "0", "1", "0", "12345", "0"]
    return f"4242 ({command}) " + " ".join(fields)


def test_cpu_is_user_plus_system():
    ticks = bench_cpu.TICKS
    assert bench_cpu.process_cpu(stat_line("ngspice", 3 * ticks, ticks)) == pytest.approx(4.0)


def test_command_name_with_spaces_and_brackets():
    ticks = bench_cpu.TICKS
    assert bench_cpu.process_cpu(stat_line("a (b) c", 2 * ticks, 0)) == pytest.approx(2.0)


def test_short_stat_line_fails():
    with pytest.raises(ValueError):
        bench_cpu.process_cpu("4242 (ngspice) S 1 1")


def test_runs_are_summed_by_bench_and_sorted():
    processes = {"1:5": ("karso/spec/read_path/tt", 60.0), "2:5": ("karso/spec/read_path/ss_cold", 90.0),
                 "3:7": ("karso/spec/standby/tt", 240.0), "4:9": ("column/drc", 30.0)}
    assert bench_cpu.totals(processes) == [("karso standby", (240.0, 1)), ("karso read_path", (150.0, 2)),
                                           ("column drc", (30.0, 1))]


def test_report_of_no_samples_fails(tmp_path):
    (tmp_path / "samples.json").write_text("{}")
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "bench_cpu.py"), "report",
                           str(tmp_path / "samples.json")], capture_output=True, text=True)
    assert done.returncode == 1
    assert "no process was sampled" in done.stderr


def test_report_of_missing_or_garbled_file_fails(tmp_path):
    for text in (None, "{not json"):
        path = tmp_path / "samples.json"
        if text is not None:
            path.write_text(text)
        done = subprocess.run([sys.executable, str(ROOT / "scripts" / "bench_cpu.py"), "report", str(path)],
                              capture_output=True, text=True)
        assert done.returncode == 1


def test_watch_sees_a_process_in_the_run_folder(tmp_path):
    folder = tmp_path / "runs" / "karso" / "spec" / "busy" / "tt"
    folder.mkdir(parents=True)
    busy = subprocess.Popen([sys.executable, "-c", "import time\nend = time.process_time() + 0.5\n"
                             "while time.process_time() < end: pass\ntime.sleep(30)"], cwd=folder)
    try:
        watcher = subprocess.Popen([sys.executable, str(ROOT / "scripts" / "bench_cpu.py"), "watch",
                                    str(tmp_path / "runs"), str(tmp_path / "samples.json"), "--stop",
                                    str(tmp_path / "stop"), "--interval", "0.2"])
        subprocess.run([sys.executable, "-c", "import time; time.sleep(1.5)"])
        (tmp_path / "stop").touch()
        assert watcher.wait(timeout=30) == 0
    finally:
        busy.kill()
    samples = json.loads((tmp_path / "samples.json").read_text())
    rows = bench_cpu.totals({key: tuple(value) for key, value in samples.items()})
    assert rows[0][0] == "karso busy"
    assert rows[0][1][0] == pytest.approx(0.5, abs=0.3)
