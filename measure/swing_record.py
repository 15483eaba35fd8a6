"""ANSLO swing record at every corner"""

import subprocess
import sys
from pathlib import Path

# Put the project root on the path, because make starts this file as a script
if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.reader import InputError, jobs, run, sim_figures
from measure.swing import DEVICES, RATING_V, STRESS_DBM

CONFIG = "signoff/anslo.toml"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
OUT = Path("build/swing")
RECORD = Path("doc/swing.txt")
TABLE = Path("doc/swing.rst")
CORES = 5
SUMMARY = ("gain_small_db", "p1db_dbm", "safe_dbm", "stress_max_v", "mixer_gate_v")

# Highest power of the swing deck, where a safe figure means no device reached the rating
HIGHEST_DBM = -5.0


def worst_device(values):
    """Name and voltage of the largest terminal voltage among the core devices."""
    names = [f"{device}_{pair}_v" for device in DEVICES for pair in ("vds", "vgs", "vgd")]
    missing = [name for name in names if name not in values]
    if missing:
        raise InputError(f"no {', '.join(missing)} in the printed figures")
    name = max(names, key=lambda key: values[key])
    return name[:-2], values[name]


def record(output):
    """Record text and datasheet table from signoff sim's output over the corners."""
    rows = {}
    for corner in CORNERS:
        runs = sim_figures(output, "swing", corner)
        if None not in runs:
            raise InputError(f"swing {corner}: signoff sim printed no line for this run")
        values = runs[None]
        missing = [name for name in SUMMARY if name not in values]
        if missing:
            raise InputError(f"swing {corner}: no {', '.join(missing)} in the printed figures")
        rows[corner] = [values[name] for name in SUMMARY] + list(worst_device(values))

    lines = ["# Written by measure/swing_record.py (make swing) from signoff sim of bench swing, the whole",
             "# LNA with its drawn cells extracted, one tone at 2.44 GHz, well code 8. Gain from source EMF",
             f"# to the mixer gates at -30 dBm, input 1 dB compression, the largest input with every core",
             f"# device within {RATING_V} V, and at {STRESS_DBM:g} dBm the largest device voltage and the",
             "# mixer gates' peak against vss",
             f"{'corner':<8} {'gain_db':>7} {'p1db':>6} {'safe':>6} {'v_max':>6} {'mixer':>6}  worst"]
    table = [".. Written by measure/swing_record.py (make swing) with doc/swing.txt", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Corner", "     - Input P1dB (dBm)", "     - Largest safe input (dBm)",
             f"     - Largest device voltage at {STRESS_DBM:g} dBm (V)", "     - Mixer gate peak (V)"]
    for corner, (gain, p1db, safe, stress, mixer, device, _) in rows.items():
        lines.append(f"{corner:<8} {gain:>7.2f} {p1db:>6.2f} {safe:>6.2f} {stress:>6.3f} {mixer:>6.3f}  {device}")
        safe_text = f"{safe:.1f} or more" if safe >= HIGHEST_DBM - 1e-6 else f"{safe:.1f}"
        table += [f"   * - {corner}", f"     - {p1db:.1f}", f"     - {safe_text}", f"     - {stress:.2f} ({device})",
                  f"     - {mixer:.2f}"]
    return "\n".join(lines) + "\n", "\n".join(table) + "\n"


def main():
    command = ["signoff", "sim", CONFIG, "swing", "-j", str(jobs(CORES)), "--out", str(OUT)]
    print(f"swing_record: {' '.join(command)}", flush=True)
    result = subprocess.run(command, capture_output=True, text=True)
    print(result.stdout + result.stderr, end="", flush=True)
    if result.returncode != 0:
        raise InputError(f"signoff sim exited with status {result.returncode}")
    text, table = record(result.stdout)
    RECORD.write_text(text)
    TABLE.write_text(table)
    print(f"swing_record: wrote {RECORD} and {TABLE}")
    print(text, end="")


if __name__ == "__main__":
    run(main)
