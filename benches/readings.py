"""Figures that ngspice prints as 'name = number' lines."""

import math
import os


def read_values(path, error):
    """Lines of the form 'name = number' as a dict, names in lower case; a bad file raises error."""
    if not os.path.isfile(path):
        raise error(f"{path}: missing")
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip():
                continue
            name, equals, text = line.partition("=")
            try:
                value = float(text)
            except ValueError:
                raise error(f"{path}:{number}: garbled line: {line.strip()}")
            if not equals or not math.isfinite(value):
                raise error(f"{path}:{number}: garbled line: {line.strip()}")
            values[name.strip().lower()] = value
    return values


def read_named_rows(path, error, last=False):
    """The first time point of a wrdata file with vector names on its first line, and with last also
    its last time point, each as a dict with the names in lower case and v(...) unwrapped. A bad
    file raises error; with last, a file of fewer than two time points is bad too."""
    if not os.path.isfile(path):
        raise error(f"{path}: missing")
    with open(path) as handle:
        names = [name.lower() for name in handle.readline().split()]
        names = [name[2:-1] if name.startswith("v(") and name.endswith(")") else name for name in names]
        first = final = None
        for number, line in enumerate(handle, 2):
            if not line.strip():
                continue
            if first is None:
                first = (number, line)
                if not last:
                    break
            else:
                final = (number, line)
    if first is None:
        raise error(f"{path}:2: garbled line: no time point")
    if last and final is None:
        raise error(f"{path}: fewer than two time points")
    kept = [first, final] if last else [first]
    rows = []
    for number, line in kept:
        try:
            row = [float(field) for field in line.split()]
        except ValueError:
            raise error(f"{path}:{number}: garbled line: {line.strip()}")
        if not names or len(row) != len(names) or not all(math.isfinite(value) for value in row):
            raise error(f"{path}:{number}: garbled line: {line.strip()}")
        rows.append(dict(zip(names, row)))
    return rows
