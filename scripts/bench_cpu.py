#!/usr/bin/env python3
"""CPU time of each bench of a signoff run, sampled from the processes that work in its run folders."""

import argparse
import json
import os
import sys
import time
from pathlib import Path

TICKS = os.sysconf("SC_CLK_TCK")


def stat_fields(stat_text):
    """Fields of /proc/PID/stat after the command name, which may hold spaces: the state is field 0."""
    fields = stat_text[stat_text.rindex(")") + 2:].split()
    if len(fields) < 20:
        raise ValueError("short stat line")
    return fields


def process_cpu(stat_text):
    """User plus system seconds of a process from the text of /proc/PID/stat."""
    fields = stat_fields(stat_text)
    return (int(fields[11]) + int(fields[12])) / TICKS


def sample(root):
    """CPU seconds of every live process whose working folder lies under root, by pid and folder."""
    seen = {}
    for entry in os.scandir("/proc"):
        if not entry.name.isdigit():
            continue
        try:
            folder = os.readlink(f"/proc/{entry.name}/cwd")
            start = Path(f"/proc/{entry.name}/stat").read_text()
        except OSError:
            continue
        if folder.startswith(root + os.sep):
            key = f"{entry.name}:{stat_fields(start)[19]}"
            seen[key] = (os.path.relpath(folder, root), process_cpu(start))
    return seen


def watch(root, out, interval, stop):
    """Sample until the stop file appears, keeping the last CPU figure of every process."""
    root = os.path.realpath(root)
    processes = {}
    while True:
        processes.update(sample(root))
        Path(out).write_text(json.dumps(processes))
        if os.path.exists(stop):
            return 0
        time.sleep(interval)


def bench_of(folder):
    """Configuration and bench of a run folder: CONFIG/spec/BENCH/..., CONFIG/<check>/... otherwise."""
    parts = Path(folder).parts
    if len(parts) >= 3 and parts[1] == "spec":
        return f"{parts[0]} {parts[2]}"
    if len(parts) >= 2:
        return f"{parts[0]} {parts[1]}"
    return parts[0] if parts else "."


def totals(processes):
    """CPU seconds and process count by bench, largest first."""
    sums = {}
    for folder, seconds in processes.values():
        cpu, count = sums.get(bench_of(folder), (0.0, 0))
        sums[bench_of(folder)] = (cpu + seconds, count + 1)
    return sorted(sums.items(), key=lambda item: -item[1][0])


def report(path):
    processes = json.loads(Path(path).read_text())
    if not processes:
        raise ValueError(f"{path}: no process was sampled")
    rows = totals({key: tuple(value) for key, value in processes.items()})
    lines = ["CPU by bench (sampled once a second, processes in the run folders)"]
    lines += [f"  {name:40s} {cpu / 60:7.1f} CPU-minutes in {count} processes" for name, (cpu, count) in rows]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    sampler = commands.add_parser("watch", help="sample the processes until the stop file appears")
    sampler.add_argument("root", help="folder of the signoff runs, such as build/signoff")
    sampler.add_argument("out", help="JSON file of the samples")
    sampler.add_argument("--stop", required=True, help="file whose appearance ends the sampling")
    sampler.add_argument("--interval", type=float, default=1.0)
    table = commands.add_parser("report", help="print the CPU of each bench from the samples")
    table.add_argument("samples")
    args = parser.parse_args(argv)

    if args.command == "watch":
        return watch(args.root, args.out, args.interval, args.stop)
    try:
        print(report(args.samples))
    except (OSError, ValueError) as error:
        print(f"bench_cpu: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
