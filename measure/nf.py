"""ANSLO noise figure"""

import math
import sys
from pathlib import Path

# Put the project root on the path, because signoff starts this file as a script
if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.reader import InputError, read_named_values, report, run, run_folder

BOLTZMANN = 1.380649e-23
T0 = 290.0
NAMES = ("frequency_hz", "input_noise_v2_per_hz", "source_ohm")


def noise_figure_db(input_noise_v2_per_hz, source_ohm):
    """Noise figure from the input-referred density of a noiseless-source run."""
    if input_noise_v2_per_hz <= 0:
        raise InputError(f"input-referred density {input_noise_v2_per_hz} V2/Hz is not positive")
    if source_ohm <= 0:
        raise InputError(f"source resistance {source_ohm} ohm is not positive")
    factor = 1 + input_noise_v2_per_hz / (4 * BOLTZMANN * T0 * source_ohm)
    return 10 * math.log10(factor)


def read_noise(path):
    values = read_named_values(path, NAMES)
    if values["frequency_hz"] <= 0:
        raise InputError(f"{path}: frequency {values['frequency_hz']} Hz is not positive")
    return values


def main():
    path = run_folder() / "noise.txt"
    print(f"nf: reading {path}")
    values = read_noise(path)
    nf_db = noise_figure_db(values["input_noise_v2_per_hz"], values["source_ohm"])
    report({"nf_db": nf_db})


if __name__ == "__main__":
    run(main)
