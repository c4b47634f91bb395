#!/usr/bin/env python3
"""Access sequences of the whole-macro testbenches: their pin stimulus and the check of what was read."""

import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

PERIOD_NS = 5.0
SLOT_NS = 4 * PERIOD_NS
EDGE_NS = 0.1
FIRST_EDGE_NS = 10.0
RESET_RELEASE_NS = 6.0
WORDS = 32
BITS = 8
MARK_NS = 0.025
ARRAY_ACTIVE_NS = PERIOD_NS + 2.7


@dataclass
class Slot:
    kind: str  # write, read, idle or sleep
    address: int = 0
    data: int = 0  # written word, or the word a read expects
    clock_stop_ns: float = 0.0  # clock held high this long after rising edge 3


@dataclass
class Sequence:
    name: str
    slots: list = field(default_factory=list)
    inverted_data: bool = False  # data bits follow the deck's inverse parameter
    macro: str = "xk.xcore.xarray."  # path of the array in the deck, for the power-up state of the cells
    max_step_ns: float = 1.0
    preset: bool = False  # cells start in the checkerboard instead of being written
    fine: tuple = ()  # (slot, from, to) in ns after the slot's edge 0, stepped at most mark_ns apart
    mark_ns: float = MARK_NS
    sliced_rows: tuple = ()  # rows held by the columns outside the far bit pair, where the deck slices them

    def edge0_ns(self, index):
        start = FIRST_EDGE_NS
        for slot in self.slots[:index]:
            start += SLOT_NS + slot.clock_stop_ns
        return start

    def end_ns(self):
        return self.edge0_ns(len(self.slots)) + PERIOD_NS


def row_of(address):
    return address >> 1


def checkerboard(address):
    """Word of a physical checkerboard: bit b sits in column 2b + A0 of row A[4:1], so a word is all 0 or all 1."""
    return 0xFF if (row_of(address) + (address & 1)) & 1 else 0x00


def distinct_word(address):
    """32 distinct words, each bit of each word used both ways across the set."""
    return (address * 0x4D + 0x1B) & 0xFF


def interleaved_order():
    """Word order that moves to another row and half on every step."""
    return [(13 * step + 5) % WORDS for step in range(WORDS)]


def rw_pattern():
    order = interleaved_order()
    slots = [Slot("write", order[0], distinct_word(order[0]))]
    for previous, address in zip(order, order[1:]):
        slots.append(Slot("write", address, distinct_word(address)))
        slots.append(Slot("read", previous, distinct_word(previous)))
    slots.append(Slot("read", order[-1], distinct_word(order[-1])))
    return Sequence("rw_pattern", slots)


def hold_pattern(hold_ns=1000.0):
    slots = [Slot("write", address, checkerboard(address)) for address in range(WORDS)]

    # sleep is sampled at falling edge 3 of the last awake slot, then the clock stops high in the sleeping slot
    slots.append(Slot("sleep"))
    slots.append(Slot("sleep", clock_stop_ns=hold_ns))

    slots += [Slot("read", address, checkerboard(address)) for address in range(WORDS)]
    return Sequence("hold_pattern", slots, inverted_data=True, max_step_ns=max(1.0, hold_ns / 50))


# rows of the sliced columns in the path benches' array, and the far bit pair, which is whole
PATH_ROWS = (0, 1, 15)
FAR_COLUMNS = (14, 15)


def read_path():
    """Far column reads of the same data from an ungated row (word 0) and a gated row (word 30), each changing Q."""
    slots = [Slot("write", 0, 0xFF), Slot("write", 30, 0xFF), Slot("write", 2, 0x00),
             Slot("read", 2, 0x00), Slot("read", 0, 0xFF), Slot("read", 2, 0x00), Slot("read", 30, 0xFF)]
    return Sequence("read_path", slots, fine=((4, 0.4, 4.5), (6, 0.4, 4.5)), sliced_rows=PATH_ROWS)


def write_path():
    """Write that flips a gated cell of the far column, right after a write to the other column with other data."""
    slots = [Slot("write", 30, 0x00), Slot("write", 31, 0x00), Slot("write", 30, 0xFF), Slot("read", 30, 0xFF)]
    return Sequence("write_path", slots, fine=((2, 0.2, 3.6), (2, 5.3, 8.0)), sliced_rows=PATH_ROWS)


def power():
    """Reads and writes alternating at one access a slot, over both halves, with every data bit moving."""
    slots = []
    for step in range(12):
        address = (7 * step + 3) % WORDS
        kind = "write" if step % 2 == 0 else "read"
        slots.append(Slot(kind, address, 0x55 if step % 4 < 2 else 0xAA))
    return Sequence("power", slots, macro="xcore.xarray.")


def hold_pattern_settled(hold_ns=1e10):
    """Checkerboard set at power-up, footer off until VGND has settled, the 16 gated words read first, then word 0."""
    slots = [Slot("sleep"), Slot("sleep", clock_stop_ns=hold_ns)]
    slots += [Slot("read", address, checkerboard(address)) for address in [*range(WORDS // 2, WORDS), 0]]

    # the largest step suits the hold, so marks every 1 ns hold the step within the largest of
    # rw_pattern, from the wake and then over the part of each read that moves the array, from
    # rising edge 0 until precharge is on after rising edge 1. Edges 2 and 3 move only the controller.
    fine = ((2, -2.7, ARRAY_ACTIVE_NS),) + tuple((index, -0.3, ARRAY_ACTIVE_NS) for index in range(3, len(slots)))

    # ngspice takes 1e-11 of the largest step as its smallest, so the step is kept far below the hold
    return Sequence("hold_pattern_settled", slots, inverted_data=True, max_step_ns=2e7, preset=True, fine=fine,
                    mark_ns=1.0)


SEQUENCES = {"rw_pattern": rw_pattern, "hold_pattern": hold_pattern, "hold_pattern_settled": hold_pattern_settled,
             "read_path": read_path, "write_path": write_path, "power": power}


class Waveform:
    """Piecewise-linear logic level with 10-90 edges of EDGE_NS."""

    def __init__(self, level=0):
        self.points = [(0.0, level)]

    def set(self, time_ns, level):
        if level != self.points[-1][1]:
            if time_ns <= self.points[-1][0]:
                raise ValueError(f"edge at {time_ns} ns is not after the last one at {self.points[-1][0]} ns")
            self.points += [(time_ns, self.points[-1][1]), (time_ns + EDGE_NS, level)]

    def pwl(self, level_text):
        return " ".join(f"{time:.12g}n {{{level_text(level)}}}" for time, level in self.points)


def stimulus(sequence):
    """ngspice sources for every pin, to be buffered by kit cells in the deck."""
    clock = Waveform()
    reset = Waveform()
    reset.set(RESET_RELEASE_NS, 1)
    pins = {name: Waveform() for name in ["CE", "WE", "SLEEP", *[f"A{bit}" for bit in range(5)]]}
    data = [Waveform() for _ in range(BITS)]

    for index, slot in enumerate(sequence.slots):
        edge0 = sequence.edge0_ns(index)
        for edge in range(4):
            clock.set(edge0 + edge * PERIOD_NS, 1)
            stop = slot.clock_stop_ns if edge == 3 else 0.0
            clock.set(edge0 + edge * PERIOD_NS + PERIOD_NS / 2 + stop, 0)

        # inputs move at the falling edge 2 of the slot before, so they meet setup and the old slot's hold
        change = edge0 - 1.5 * PERIOD_NS
        access = slot.kind in ("write", "read")
        pins["CE"].set(change, int(access))
        pins["WE"].set(change, int(slot.kind == "write"))
        for bit in range(5):
            pins[f"A{bit}"].set(change, (slot.address >> bit) & 1)
        # D carries the complement of the expected word during reads, so a stray load is seen
        word = slot.data if slot.kind == "write" else ~slot.data & 0xFF
        for bit in range(BITS):
            data[bit].set(change, (word >> bit) & 1)

        # sleep requested from the slot before the first sleeping one, released during the stop
        if slot.kind == "sleep":
            pins["SLEEP"].set(edge0 - 1.5 * PERIOD_NS, 1)
            if slot.clock_stop_ns:
                pins["SLEEP"].set(edge0 + 3 * PERIOD_NS + slot.clock_stop_ns / 2, 0)

    level = "vdd*{}".format
    flip = (lambda value: f"vdd*abs({value}-inverse)") if sequence.inverted_data else level
    lines = [f"* generated by benches/pattern.py stimulus {sequence.name}",
             f".tran 1n {sequence.end_ns():.12g}n 0 {sequence.max_step_ns:.12g}n" + (" uic" if sequence.preset else ""),
             f"VSRC_CLK SRC_CLK 0 PWL({clock.pwl(level)})",
             f"VSRC_RST_N SRC_RST_N 0 PWL({reset.pwl(level)})"]
    lines += [f"VSRC_{name} SRC_{name} 0 PWL({wave.pwl(level)})" for name, wave in pins.items()]
    lines += [f"VSRC_D{bit} SRC_D{bit} 0 PWL({wave.pwl(flip)})" for bit, wave in enumerate(data)]

    # time-step marks: a bitline splits by 100 mV in tens of ps, where ngspice would step 200 ps
    for number, (index, start, stop) in enumerate(sequence.fine):
        pulses = math.ceil((stop - start) / (4 * sequence.mark_ns))
        mark = f"{sequence.mark_ns * 1000:g}p"
        lines.append(f"VMARK{number} MARK{number} 0 PULSE(0 1m {sequence.edge0_ns(index) + start:.12g}n "
                     f"{mark} {mark} {mark} {4 * sequence.mark_ns * 1000:g}p {pulses})")
        lines.append(f"RMARK{number} MARK{number} 0 1k")

    # power-up state, so the operating point leaves no cell at its metastable point. A preset
    # sequence starts from it without an operating point, which at fs, -40 C took ngspice about
    # 26 CPU-minutes of gmin stepping
    lines.append("")
    for column in range(16):
        for row in range(16):
            if sequence.sliced_rows and column not in FAR_COLUMNS and row not in sequence.sliced_rows:
                continue
            q, qb = cell_nodes(sequence, column, row)
            if sequence.preset:
                bit = (row + (column & 1)) & 1
                lines.append(f".ic v({q})={{vdd*abs({bit}-inverse)}} v({qb})={{vdd*abs({1 - bit}-inverse)}}")
            else:
                lines.append(f".ic v({q})=0 v({qb})={{vdd}}")
    return "\n".join(lines) + "\n"


def cell_nodes(sequence, column, row):
    """Storage nodes of a cell. A whole even column is the drawn column, simulated flat from its
    extraction, where the node x1.n of the schematic is named x1_n. Sliced columns and the odd
    columns stay schematic."""
    cell = f"{sequence.macro}xc{column}.xb{row}"
    drawn = column % 2 == 0 and (not sequence.sliced_rows or column in FAR_COLUMNS)
    if drawn:
        return f"{cell}_q", f"{cell}_qb"
    return f"{cell}.q", f"{cell}.qb"


def read_samples(path):
    """Columns of a wrdata file: a time column before every vector, as ngspice writes them."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise ValueError(f"{path}:{number}: not a row of numbers") from None
        if rows and len(values) != len(rows[0]):
            raise ValueError(f"{path}:{number}: {len(values)} columns, not {len(rows[0])}")
        rows.append(values)
    if len(rows) < 2 or len(rows[0]) % 2:
        raise ValueError(f"{path}: no time and value columns")
    times = [row[0] * 1e9 for row in rows]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise ValueError(f"{path}: time does not increase")
    return times, [[row[column] for row in rows] for column in range(1, len(rows[0]), 2)]


def value_at(times, values, time_ns):
    if not times[0] <= time_ns <= times[-1]:
        raise ValueError(f"sample at {time_ns} ns lies outside the run ({times[0]:.4g} to {times[-1]:.4g} ns)")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        low, high = (middle, high) if times[middle] <= time_ns else (low, middle)
    share = (time_ns - times[low]) / (times[high] - times[low])
    return values[low] + share * (values[high] - values[low])


def check(sequence, times, columns, vdd, inverse=0):
    """Words read back exactly, and the highest wordline of an unselected row during any access slot.

    The columns are Q0 to Q7 then WL0 to WL15. Q is sampled 1 ns before the next slot's edge 0."""
    if len(columns) != BITS + 16:
        raise ValueError(f"expected {BITS + 16} vectors (Q0-Q7, WL0-WL15), got {len(columns)}")
    if not vdd > 0:
        raise ValueError("vdd must be positive")
    flip = 0xFF if inverse else 0
    good, peak = 0, -math.inf
    for index, slot in enumerate(sequence.slots):
        edge0 = sequence.edge0_ns(index)
        if slot.kind == "read":
            sample = edge0 + SLOT_NS - 1.0
            word = sum((value_at(times, columns[bit], sample) > vdd / 2) << bit for bit in range(BITS))
            good += word == slot.data ^ (flip if sequence.inverted_data else 0)
        if slot.kind in ("read", "write"):
            window = [at for at, time in enumerate(times) if edge0 <= time < edge0 + SLOT_NS]
            for row in range(16):
                if row != row_of(slot.address) and window:
                    peak = max(peak, max(columns[BITS + row][at] for at in window))
    return good, peak


UIC_NOTE = "Operating point simulation skipped by 'uic'"


def read_start_text(text):
    """Node voltages of the initial transient solution that ngspice prints in its log, or None for a
    run that started from its initial conditions, where every cell starts at its set level."""
    if UIC_NOTE in text and "Initial Transient Solution" not in text:
        return None
    if "Transient op started" in text:
        raise ValueError("the operating point failed and ngspice fell back to a transient one")
    lines = [line.strip() for line in text.splitlines()]
    try:
        first = lines.index("Initial Transient Solution")
    except ValueError:
        raise ValueError("no initial transient solution") from None
    nodes = {}
    for line in lines[first + 5:]:
        fields = line.split()
        if len(fields) != 2:
            break
        try:
            nodes[fields[0].lower()] = float(fields[1])
        except ValueError:
            raise ValueError(f"garbled node line: {line}") from None
    if not nodes:
        raise ValueError("empty initial transient solution")
    return nodes


def check_start(sequence, nodes, vdd, inverse=0):
    """Cells of a preset sequence that do not hold their power-up bit within a tenth of VDD."""
    wrong = []
    for column in range(16):
        for row in range(16):
            bit = (row + (column & 1) + inverse) & 1
            for node, level in zip(cell_nodes(sequence, column, row), (bit, 1 - bit)):
                if node not in nodes:
                    raise ValueError(f"no cell node {node} in the initial solution")
                if abs(nodes[node] - level * vdd) > 0.1 * vdd:
                    wrong.append(f"{node} = {nodes[node]:.3f} V")
    return wrong


def wake_ns(sequence):
    """Falling edge that ends the clock stop, where AWAKE rises again."""
    for index, slot in enumerate(sequence.slots):
        if slot.clock_stop_ns:
            return sequence.edge0_ns(index) + 3.5 * PERIOD_NS + slot.clock_stop_ns
    raise ValueError(f"{sequence.name} has no clock stop")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    write = commands.add_parser("stimulus", help="write the sources of a sequence")
    write.add_argument("sequence", choices=SEQUENCES)
    write.add_argument("output")
    judge = commands.add_parser("check", help="count the words read back from a run's samples")
    judge.add_argument("sequence", choices=SEQUENCES)
    judge.add_argument("samples")
    judge.add_argument("--vdd", type=float, required=True)
    judge.add_argument("--inverse", type=int, choices=(0, 1), default=0)
    judge.add_argument("--log", help="ngspice log, whose initial solution must hold the power-up state of the cells")
    args = parser.parse_args(argv)

    sequence = SEQUENCES[args.sequence]()
    if args.command == "stimulus":
        Path(args.output).write_text(stimulus(sequence))
        return 0
    try:
        if args.log:
            if not sequence.preset:
                raise ValueError(f"{sequence.name} sets no power-up state to check")
            nodes = read_start_text(Path(args.log).read_text(errors="replace"))
            wrong = [] if nodes is None else check_start(sequence, nodes, args.vdd, args.inverse)
            if wrong:
                raise ValueError(f"{len(wrong)} cell nodes off their power-up state, first {wrong[0]}")
        times, columns = read_samples(args.samples)
        vgnd = columns.pop() if len(columns) == BITS + 17 else None
        good, peak = check(sequence, times, columns, args.vdd, args.inverse)
        if vgnd is not None:
            vgnd_wake = value_at(times, vgnd, wake_ns(sequence) - 0.5)
    except (OSError, ValueError) as error:
        print(f"pattern: {error}", file=sys.stderr)
        return 1
    print(f"words_ok = {good}")
    print(f"unselected_wl_peak_mv = {peak * 1000:.1f}")
    if vgnd is not None:
        print(f"vgnd_wake_mv = {vgnd_wake * 1000:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
