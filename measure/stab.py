"""ANSLO stability from the four-port admittance"""

import re
import sys
from pathlib import Path

import numpy as np

# Put the project root on the path, because signoff starts this file as a script
if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.reader import InputError, read_columns, report, run, run_folder

PORTS = 4
SWEEP_HZ = (1e8, 2e10)
NAME = re.compile(r"y([1-4])([1-4])$")

# Map mixed-mode voltages to single-ended ones
# Rows are rf_inp, rf_inn, outp, outn and columns differential in, common in,
# differential out, common out. Differential voltage is v+ - v- with current (i+ - i-) / 2,
# common voltage is the mean with the summed current. The transpose maps the currents back.
MIXED = np.array([
    [0.5, 1.0, 0.0, 0.0],
    [-0.5, 1.0, 0.0, 0.0],
    [0.0, 0.0, 0.5, 1.0],
    [0.0, 0.0, -0.5, 1.0],
])


def mixed_mode(admittance):
    """Mixed-mode admittance, (frequencies, 4, 4), from the single-ended one."""
    return MIXED.T @ admittance @ MIXED


def rollett_k(two_port):
    """Rollett K of each (2, 2) admittance matrix along the first axis."""
    y11, y12 = two_port[:, 0, 0], two_port[:, 0, 1]
    y21, y22 = two_port[:, 1, 0], two_port[:, 1, 1]
    loop = y12 * y21
    if np.any(np.abs(loop) == 0):
        raise InputError("the differential two-port has no reverse or no forward transmission")
    return (2 * y11.real * y22.real - loop.real) / np.abs(loop)


def differential_two_port(admittance):
    """Differential-mode admittance, with the common-mode ports shorted."""
    return mixed_mode(admittance)[:, [0, 2]][:, :, [0, 2]]


def differential_k(admittance):
    return rollett_k(differential_two_port(admittance))


def differential_port_conductance(admittance):
    """The lesser of Re y11 and Re y22 of the differential two-port, in S."""
    two_port = differential_two_port(admittance)
    return np.minimum(two_port[:, 0, 0].real, two_port[:, 1, 1].real)


def common_mode_input_conductance(admittance):
    """Common-mode input conductance in S, with the outputs open and the differential input shorted."""
    mixed = mixed_mode(admittance)
    inputs, outputs = [0, 1], [2, 3]
    y_ii = mixed[:, inputs][:, :, inputs]
    y_io = mixed[:, inputs][:, :, outputs]
    y_oi = mixed[:, outputs][:, :, inputs]
    y_oo = mixed[:, outputs][:, :, outputs]
    loaded = y_ii - y_io @ np.linalg.solve(y_oo, y_oi)
    return loaded[:, 1, 1].real


def parse_admittance(header, rows, where):
    """Frequency and (frequencies, 4, 4) admittance from wrdata columns."""
    if header[0] != "frequency":
        raise InputError(f"{where}: the first column is '{header[0]}', not frequency")
    names = header[1:]
    if len(names) != 2 * PORTS * PORTS:
        raise InputError(f"{where}: {len(names)} data columns, expected {2 * PORTS * PORTS}")

    data = np.array(rows)
    frequency = data[:, 0]
    admittance = np.zeros((len(frequency), PORTS, PORTS), dtype=complex)
    seen = set()

    # Pair each real column with its imaginary column
    for column in range(0, len(names), 2):
        match = NAME.match(names[column])
        if not match or names[column + 1] != names[column]:
            raise InputError(f"{where}: columns '{names[column]}' and '{names[column + 1]}' are not one admittance")
        row, driven = int(match.group(1)) - 1, int(match.group(2)) - 1
        if (row, driven) in seen:
            raise InputError(f"{where}: {names[column]} is given twice")
        seen.add((row, driven))
        admittance[:, row, driven] = data[:, column + 1] + 1j * data[:, column + 2]

    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise InputError(f"{where}: frequencies are not positive and rising")
    if frequency[0] > SWEEP_HZ[0] * 1.001 or frequency[-1] < SWEEP_HZ[1] * 0.999:
        raise InputError(f"{where}: the sweep runs from {frequency[0]:.4g} to {frequency[-1]:.4g} Hz, "
                         f"short of {SWEEP_HZ[0]:.4g} to {SWEEP_HZ[1]:.4g} Hz")
    return frequency, admittance


def read_admittance(path):
    header, rows = read_columns(path, 1 + 2 * PORTS * PORTS)
    return parse_admittance(header, rows, path)


def stability_figures(frequency, admittance):
    k = differential_k(admittance)
    conductance = common_mode_input_conductance(admittance)
    print(f"stab: K is least at {frequency[np.argmin(k)] / 1e9:.3g} GHz, "
          f"common-mode conductance at {frequency[np.argmin(conductance)] / 1e9:.3g} GHz")

    # Report the port conductances beside K
    # K above 1 shows unconditional stability only while both are positive.
    port = differential_port_conductance(admittance)
    return {
        "k_min": float(k.min()),
        "gcm_min_ms": float(conductance.min()) * 1e3,
        "gdd_min_ms": float(port.min()) * 1e3,
    }


def main():
    path = run_folder() / "stab.txt"
    print(f"stab: reading {path}")
    frequency, admittance = read_admittance(path)
    report(stability_figures(frequency, admittance))


if __name__ == "__main__":
    run(main)
