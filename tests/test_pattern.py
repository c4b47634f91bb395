import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import pattern  # noqa: E402

VDD = 1.8


def short_sequence():
    slots = [pattern.Slot("write", 4, 0x5A), pattern.Slot("read", 4, 0x5A),
             pattern.Slot("write", 30, 0xC3), pattern.Slot("read", 30, 0xC3)]
    return pattern.Sequence("short", slots)


def waves(sequence, words, wordlines=None, step_ns=0.5):
    """Samples of Q held at each read's word from 4 ns after its edge 0, and wordlines at 0 V unless given."""
    end = sequence.end_ns()
    times = [index * step_ns for index in range(int(end / step_ns) + 1)]
    columns = [[0.0] * len(times) for _ in range(pattern.BITS + 16)]
    reads = [(sequence.edge0_ns(index) + 4.0, word) for index, word in words.items()]
    for at, time in enumerate(times):
        current = [word for start, word in reads if start <= time]
        if current:
            for bit in range(pattern.BITS):
                columns[bit][at] = VDD * ((current[-1] >> bit) & 1)
    for (row, time), level in (wordlines or {}).items():
        columns[pattern.BITS + row][min(range(len(times)), key=lambda at: abs(times[at] - time))] = level
    return times, columns


def write_file(path, times, columns):
    rows = [" ".join(f"{time * 1e-9:.12e} {column[at]:.6e}" for column in columns) for at, time in enumerate(times)]
    path.write_text("\n".join(rows) + "\n")


def test_every_word_read_back():
    sequence = short_sequence()
    times, columns = waves(sequence, {1: 0x5A, 3: 0xC3})
    good, peak = pattern.check(sequence, times, columns, VDD)
    assert good == 2
    assert peak == 0.0


def test_one_wrong_bit_loses_one_word():
    sequence = short_sequence()
    times, columns = waves(sequence, {1: 0x5A ^ 0x10, 3: 0xC3})
    assert pattern.check(sequence, times, columns, VDD)[0] == 1


def test_q_is_judged_at_half_vdd():
    sequence = short_sequence()
    times, columns = waves(sequence, {1: 0x5A, 3: 0xC3})
    high = [[value * 0.6 for value in column] for column in columns[:pattern.BITS]]
    assert pattern.check(sequence, times, high + columns[pattern.BITS:], VDD)[0] == 2
    low = [[value * 0.4 for value in column] for column in columns[:pattern.BITS]]
    assert pattern.check(sequence, times, low + columns[pattern.BITS:], VDD)[0] == 0


def test_inverse_flips_the_expected_words():
    sequence = pattern.Sequence("inverted", short_sequence().slots, inverted_data=True)
    times, columns = waves(sequence, {1: 0x5A ^ 0xFF, 3: 0xC3 ^ 0xFF})
    assert pattern.check(sequence, times, columns, VDD, inverse=1)[0] == 2
    assert pattern.check(sequence, times, columns, VDD, inverse=0)[0] == 0


@pytest.mark.parametrize("first, second", [(0.3, 0.7), (0.7, 0.3)])
def test_peak_is_the_highest_unselected_wordline(first, second):
    sequence = short_sequence()
    edge = sequence.edge0_ns(1) + 2.0
    # row 2 is the selected row of word 4, so its full swing is left out
    times, columns = waves(sequence, {1: 0x5A, 3: 0xC3}, {(5, edge): first, (9, edge + 4): second, (2, edge): VDD})
    assert pattern.check(sequence, times, columns, VDD)[1] == pytest.approx(0.7)


def test_rw_pattern_moves_row_and_half_between_accesses():
    slots = pattern.rw_pattern().slots
    addresses = [slot.address for slot in slots]
    assert sorted(set(addresses)) == list(range(pattern.WORDS))
    assert len({slot.data for slot in slots}) == pattern.WORDS
    for before, after in zip(slots, slots[1:]):
        assert pattern.row_of(before.address) != pattern.row_of(after.address)
    written = set()
    for slot in slots:
        if slot.kind == "write":
            written.add(slot.address)
        else:
            assert slot.address in written


def test_checkerboard_alternates_by_row_and_column():
    assert pattern.checkerboard(0) == 0x00
    assert pattern.checkerboard(1) == 0xFF
    assert pattern.checkerboard(2) == 0xFF
    assert pattern.checkerboard(3) == 0x00


def marks(text):
    """Start and end in ns of every time-step mark source of a stimulus."""
    spans = []
    for line in text.splitlines():
        if line.startswith("VMARK"):
            fields = line.split("PULSE(")[1].rstrip(")").split()
            start = float(fields[2].rstrip("n"))
            period = float(fields[6].rstrip("p")) / 1000
            spans.append((start, start + period * int(fields[7])))
    return spans


def test_marks_cover_the_measured_edges_of_read_path():
    sequence = pattern.read_path()
    spans = marks(pattern.stimulus(sequence))
    # the ungated read is slot 4 and the gated one slot 6; predecode, wordline, split and Q lie
    # 0.6 to 4.0 ns after edge 0 over the corners
    for slot, (start, end) in zip((4, 6), spans):
        edge0 = sequence.edge0_ns(slot)
        assert start <= edge0 + 0.5 and end >= edge0 + 4.4


def test_marks_are_as_many_as_the_window_needs():
    sequence = pattern.Sequence("short", [pattern.Slot("read", 0, 0)], fine=((0, 1.0, 1.45),))
    (start, end), = marks(pattern.stimulus(sequence))
    assert start == pytest.approx(11.0)
    assert end == pytest.approx(11.5)


def test_no_marks_without_windows():
    assert marks(pattern.stimulus(pattern.rw_pattern())) == []


@pytest.mark.parametrize("name", sorted(pattern.SEQUENCES))
def test_committed_stimulus_is_current(name):
    committed = (ROOT / "benches" / "stim" / f"{name}.spice").read_text()
    assert committed == pattern.stimulus(pattern.SEQUENCES[name]())


def run_check(tmp_path, text):
    samples = tmp_path / "waves.txt"
    if text is not None:
        samples.write_text(text)
    return subprocess.run([sys.executable, str(ROOT / "benches" / "pattern.py"), "check", "rw_pattern", str(samples),
                           "--vdd", "1.8"], capture_output=True, text=True)


def test_missing_file_fails(tmp_path):
    done = run_check(tmp_path, None)
    assert done.returncode == 1
    assert "words_ok" not in done.stdout


def test_garbled_file_fails(tmp_path):
    done = run_check(tmp_path, "0 1.8 0 1.8\n1e-9 1.8 1e-9 oops\n")
    assert done.returncode == 1
    assert "not a row of numbers" in done.stderr


def test_short_row_fails(tmp_path):
    done = run_check(tmp_path, "0 1.8 0 1.8\n1e-9 1.8\n")
    assert done.returncode == 1


def test_wrong_vector_count_fails(tmp_path):
    done = run_check(tmp_path, "0 1.8 0 1.8\n1e-9 1.8 1e-9 1.8\n")
    assert done.returncode == 1
    assert "expected 24 vectors" in done.stderr


def test_run_that_ends_early_fails(tmp_path):
    sequence = short_sequence()
    times, columns = waves(sequence, {1: 0x5A, 3: 0xC3})
    cut = len(times) // 2
    with pytest.raises(ValueError, match="outside the run"):
        pattern.check(sequence, times[:cut], [column[:cut] for column in columns], VDD)


def test_whole_check_from_file(tmp_path):
    sequence = pattern.rw_pattern()
    reads = {index: slot.data for index, slot in enumerate(sequence.slots) if slot.kind == "read"}
    times, columns = waves(sequence, reads, step_ns=2.0)
    write_file(tmp_path / "waves.txt", times, columns)
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "pattern.py"), "check", "rw_pattern",
                           str(tmp_path / "waves.txt"), "--vdd", "1.8"], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "words_ok = 32" in done.stdout


def start_log(sequence, vdd, inverse=0, changes=None, note=""):
    """An ngspice log with an initial transient solution that holds the power-up state of every cell."""
    lines = [note, "Initial Transient Solution", "--------------------------", "",
             "Node                                   Voltage", "----                                   -------",
             f"vdd {vdd}"]
    for column in range(16):
        for row in range(16):
            bit = (row + (column & 1) + inverse) & 1
            for node, level in zip(pattern.cell_nodes(sequence, column, row), (bit, 1 - bit)):
                lines.append(f"{node} {(changes or {}).get(node, level * vdd)}")
    return "\n".join(lines + ["", "Source                                 Current", "vdd#branch -1e-9", ""])


def test_start_state_of_both_patterns_is_accepted():
    sequence = pattern.hold_pattern_settled()
    for inverse in (0, 1):
        nodes = pattern.read_start_text(start_log(sequence, 1.62, inverse))
        assert pattern.check_start(sequence, nodes, 1.62, inverse) == []


def test_start_state_of_the_other_pattern_is_refused():
    sequence = pattern.hold_pattern_settled()
    nodes = pattern.read_start_text(start_log(sequence, 1.62, 1))
    assert len(pattern.check_start(sequence, nodes, 1.62, 0)) == 512


def test_one_flipped_cell_is_found():
    sequence = pattern.hold_pattern_settled()
    q, _ = pattern.cell_nodes(sequence, 14, 15)
    nodes = pattern.read_start_text(start_log(sequence, 1.62, changes={q: 0.8}))
    assert pattern.check_start(sequence, nodes, 1.62) == [f"{q} = 0.800 V"]


def test_missing_cell_node_fails():
    sequence = pattern.hold_pattern_settled()
    q, _ = pattern.cell_nodes(sequence, 3, 8)
    text = "\n".join(line for line in start_log(sequence, 1.62).splitlines() if not line.startswith(q + " "))
    with pytest.raises(ValueError, match="no cell node"):
        pattern.check_start(sequence, pattern.read_start_text(text), 1.62)


def test_run_from_initial_conditions_has_no_start_to_check():
    log = "Note: Simulation executed from .control section\nOperating point simulation skipped by 'uic',\n"
    assert pattern.read_start_text(log) is None


def test_settled_stimulus_starts_from_its_initial_conditions():
    first = pattern.stimulus(pattern.hold_pattern_settled()).splitlines()[1]
    assert first.startswith(".tran ") and first.endswith(" uic")
    assert not pattern.stimulus(pattern.hold_pattern()).splitlines()[1].endswith(" uic")


def test_transient_fallback_and_missing_solution_fail():
    sequence = pattern.hold_pattern_settled()
    with pytest.raises(ValueError, match="fell back"):
        pattern.read_start_text(start_log(sequence, 1.62, note="Note: Transient op started"))
    with pytest.raises(ValueError, match="no initial transient solution"):
        pattern.read_start_text("Doing analysis at TEMP = -40.0\n")


def test_settled_check_refuses_a_flipped_start(tmp_path):
    sequence = pattern.hold_pattern_settled()
    q, _ = pattern.cell_nodes(sequence, 0, 15)
    (tmp_path / "run.log").write_text(start_log(sequence, 1.62, changes={q: 0.0}))
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "pattern.py"), "check", "hold_pattern_settled",
                           str(tmp_path / "waves.txt"), "--vdd", "1.62", "--log", str(tmp_path / "run.log")],
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert "1 cell nodes off their power-up state" in done.stderr
    assert "words_ok" not in done.stdout
