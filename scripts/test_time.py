#!/usr/bin/env python3
"""Print the CPU and wall time of a make test run from the shell's `times` output and its start and end."""

import re
import sys
from pathlib import Path

CLOCK = re.compile(r"(\d+)m(\d+(?:\.\d+)?)s")


def seconds(text):
    match = CLOCK.fullmatch(text)
    if not match:
        raise ValueError(f"not a shell time: {text!r}")
    return 60 * int(match[1]) + float(match[2])


def children_cpu(times_text):
    """User plus system seconds of the waited-for children, the second line of bash's `times`."""
    lines = [line.split() for line in times_text.strip().splitlines()]
    if len(lines) != 2 or any(len(line) != 2 for line in lines):
        raise ValueError("expected two lines of user and system time")
    user, system = lines[1]
    return seconds(user) + seconds(system)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3:
        print("usage: test_time.py TIMES_FILE START_S END_S", file=sys.stderr)
        return 2
    try:
        cpu = children_cpu(Path(argv[0]).read_text())
        wall = int(argv[2]) - int(argv[1])
    except (OSError, ValueError) as error:
        print(f"test_time: {error}", file=sys.stderr)
        return 1
    if wall < 0:
        print("test_time: the run ends before it starts", file=sys.stderr)
        return 1
    print(f"make test: {cpu / 60:.1f} CPU-minutes, {wall / 60:.1f} minutes of wall time")
    return 0


if __name__ == "__main__":
    sys.exit(main())
