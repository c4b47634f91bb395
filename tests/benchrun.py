"""Runs a bench's measurement script on a test folder and reads the figures that it prints."""

import subprocess
import sys


def run_script(script, folder, *extra):
    return subprocess.run([sys.executable, script, "--folder", str(folder), *extra],
                          capture_output=True, text=True)


def printed(output):
    """The 'name = value' lines of a script's output, as floats."""
    values = {}
    for line in output.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            values[name] = float(value)
    return values
