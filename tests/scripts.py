"""Measurement script runner"""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def run_measure(script, folder, vdd="1.8", temperature="27"):
    """Run measure/SCRIPT.py as signoff does, after a deck wrote into folder."""
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    for name, value in (("SIGNOFF_VDD", vdd), ("SIGNOFF_TEMP", temperature)):
        environment.pop(name, None)
        if value is not None:
            environment[name] = value
    return subprocess.run([sys.executable, f"measure/{script}.py"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def printed(output):
    """Figures printed as name = number."""
    figures = {}
    for line in output.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = float(value)
    return figures
