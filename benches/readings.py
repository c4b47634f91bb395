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
