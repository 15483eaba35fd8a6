"""ANSLO swing and compression"""

import math
import sys
from pathlib import Path

import numpy as np

# Put the project root on the path, because signoff starts this file as a script
if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.reader import InputError, finite_number, named_values, read_text, report, run, run_folder

NODES = ["outp", "outn", "xdut.inp", "xdut.inn", "xdut.gin", "xdut.gcas", "xdut.gtp", "xdut.gtn",
         "xdut.xcore.d1p", "xdut.xcore.d1n"]
COLUMNS = ["time", "pin"] + [f"v({node})" for node in NODES]

# Drain, gate and source of each core device on the signal path
DEVICES = {
    "m1": ("xdut.xcore.d1p", "xdut.gin", "xdut.inp"),
    "m3": ("xdut.xcore.d1n", "xdut.gin", "xdut.inn"),
    "m2": ("outp", "xdut.gcas", "xdut.xcore.d1p"),
    "m4": ("outn", "xdut.gcas", "xdut.xcore.d1n"),
    "mf1": ("xdut.inp", "xdut.gtp", None),
    "mf2": ("xdut.inn", "xdut.gtn", None),
}

RATING_V = 1.98
STRESS_DBM = -10.0
PERIODS = 50
SAMPLES_PER_PERIOD = 20
SOURCE_OHM = 200.0


def read_swing(path):
    """Tone frequency and, for each available power in the order run, its time and node voltages."""
    lines = [(number, line) for number, line in enumerate(read_text(path).splitlines(), start=1)
             if line.strip()]
    if not lines or "=" not in lines[0][1]:
        raise InputError(f"{path}: the first line does not give f0_hz")
    f0 = named_values(path, lines[:1], ("f0_hz",))["f0_hz"]
    if f0 <= 0:
        raise InputError(f"{path}: tone {f0:.6g} Hz is not positive")

    # Each power's record repeats the header, since the deck appends one record a power
    records = {}
    header_seen = False
    for number, line in lines[1:]:
        fields = line.split()
        where = f"{path}, line {number}"
        if fields == COLUMNS:
            header_seen = True
            continue
        if not header_seen:
            raise InputError(f"{where}: data before the header '{' '.join(COLUMNS)}'")
        if len(fields) != len(COLUMNS):
            raise InputError(f"{where}: {len(fields)} fields, expected {len(COLUMNS)}")
        row = [finite_number(field, where) for field in fields]
        records.setdefault(row[1], []).append(row)
    if not records:
        raise InputError(f"{path}: no record")
    return f0, {pin: np.array(rows) for pin, rows in records.items()}


def uniform(f0, record):
    """Node voltages on a grid of whole periods from the record's first sample, by name."""
    time = record[:, 0]
    if np.any(np.diff(time) <= 0):
        raise InputError(f"time does not rise through the record at {record[0, 1]:g} dBm")
    grid = time[0] + np.arange(PERIODS * SAMPLES_PER_PERIOD) / (SAMPLES_PER_PERIOD * f0)
    if grid[-1] > time[-1] * (1 + 1e-9):
        raise InputError(f"the record at {record[0, 1]:g} dBm is shorter than {PERIODS} periods")
    return {node: np.interp(grid, time, record[:, 2 + k]) for k, node in enumerate(NODES)}


def fundamental(signal):
    """Peak amplitude of the tone that makes PERIODS cycles over the signal."""
    spectrum = np.fft.rfft(signal) / len(signal)
    return 2 * abs(spectrum[PERIODS])


def stress(voltages):
    """Largest drain-source, gate-source and gate-drain voltage of each device, and of the mixer gates."""
    figures = {}
    for device, (drain, gate, source) in DEVICES.items():
        vd = voltages[drain]
        vg = voltages[gate]
        vs = voltages[source] if source else np.zeros_like(vd)
        figures[f"{device}_vds_v"] = float(np.max(np.abs(vd - vs)))
        figures[f"{device}_vgs_v"] = float(np.max(np.abs(vg - vs)))
        figures[f"{device}_vgd_v"] = float(np.max(np.abs(vg - vd)))
    figures["mixer_gate_v"] = float(max(np.max(voltages["outp"]), np.max(voltages["outn"])))
    return figures


def crossing(powers, values, level, rising):
    """Power at which values first pass level in the given direction, linear in dB between runs."""
    for k in range(1, len(powers)):
        before, after = values[k - 1] - level, values[k] - level
        if (rising and before <= 0 < after) or (not rising and before >= 0 > after):
            share = before / (before - after)
            return powers[k - 1] + share * (powers[k] - powers[k - 1])
    return None


def swing_figures(f0, records):
    """Small-signal gain, input 1 dB compression, the largest safe input and the stress at -10 dBm."""
    powers = sorted(records)
    if STRESS_DBM not in records:
        raise InputError(f"no record at {STRESS_DBM:g} dBm")
    gains = []
    worst = []
    for pin in powers:
        voltages = uniform(f0, records[pin])
        emf = math.sqrt(8 * SOURCE_OHM * 1e-3 * 10 ** (pin / 10))
        gains.append(20 * math.log10(fundamental(voltages["outp"] - voltages["outn"]) / emf))
        figures = stress(voltages)
        worst.append(max(value for name, value in figures.items() if name != "mixer_gate_v"))
        if pin == STRESS_DBM:
            at_stress = figures

    compressed = crossing(powers, [gain - gains[0] for gain in gains], -1.0, rising=False)
    if compressed is None:
        raise InputError(f"the gain does not fall 1 dB up to {powers[-1]:g} dBm")
    if worst[0] > RATING_V:
        raise InputError(f"a core device is over {RATING_V} V already at {powers[0]:g} dBm")
    safe = crossing(powers, worst, RATING_V, rising=True)
    if safe is None:
        print(f"swing: every core device stays within {RATING_V} V up to {powers[-1]:g} dBm")
        safe = powers[-1]

    print(f"swing: {len(powers)} powers from {powers[0]:g} to {powers[-1]:g} dBm")
    return {"gain_small_db": gains[0], "p1db_dbm": compressed, "safe_dbm": safe,
            "stress_max_v": max(value for name, value in at_stress.items() if name != "mixer_gate_v"),
            **at_stress}


def main():
    path = run_folder() / "swing.txt"
    print(f"swing: reading {path}")
    report(swing_figures(*read_swing(path)))


if __name__ == "__main__":
    run(main)
