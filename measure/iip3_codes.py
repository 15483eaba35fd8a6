"""ANSLO two-tone IIP3 against the well code"""

import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

# Put the project root on the path, because make starts this file as a script
if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.reader import InputError, jobs, sim_figures

CONFIG = "signoff/anslo.toml"
BENCH = "twotone"
OUT = Path("build/iip3")
# The model's record gives every code at every corner. Each transistor two-tone takes 16 to 28 minutes
# with every drawn cell extracted, so tt takes five codes across the range.
SWEEPS = [
    ("tt", [0, 4, 8, 12, 15]),
    ("ss_cold", [0, 8, 15]),
    ("ff_hot", [0, 8, 15]),
]
FIGURES = ("iip3_dbm", "iip3_low_dbm", "iip3_high_dbm")
CORES = 2
DESCRIPTION = ("two-tone IIP3 of the whole LNA, netlists as signoff/anslo.toml gives them, tones at 2.42 and 2.46 GHz, "
               "-30 dBm available each from 2 x 100 ohm, worst of the two IM3 sides, no mismatch")


class TableError(Exception):
    """A run of the sweep that failed or printed no figure."""


def command(corner, code):
    return ["signoff", "sim", CONFIG, BENCH, "--corner", corner, "--samples", "0",
            "-j", "1", "--out", str(OUT / corner / f"code_{code}"), "--at", f"code={code}"]


def parse_figures(output, corner, codes):
    """Figures of each code from the printed lines 'twotone CORNER code=N: name=value, ...'."""
    try:
        figures = sim_figures(output, BENCH, corner)
    except InputError as error:
        raise TableError(str(error)) from None
    rows = []
    for code in codes:
        values = figures.get(code)
        if values is None:
            raise TableError(f"{corner} code={code}: signoff sim printed no line for this run")
        missing = [name for name in FIGURES if name not in values]
        if missing:
            raise TableError(f"{corner} code={code}: no {', '.join(missing)} in the printed figures")
        rows.append((corner, code) + tuple(values[name] for name in FIGURES))
    return rows


def run_code(corner, code):
    line = " ".join(command(corner, code))
    print(f"iip3_codes: {line}", flush=True)
    result = subprocess.run(command(corner, code), capture_output=True, text=True)
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / f"{corner}_code_{code}.log").write_text(result.stdout + result.stderr)
    print(result.stdout + result.stderr, end="", flush=True)
    if result.returncode != 0:
        raise TableError(f"{line} exited with status {result.returncode}")
    return parse_figures(result.stdout, corner, [code])


def table(rows):
    lines = [f"# {DESCRIPTION}",
             f"{'corner':<8} {'code':>4} {'iip3_dbm':>9} {'low_dbm':>9} {'high_dbm':>9}"]
    for corner, code, worst, low, high in rows:
        lines.append(f"{corner:<8} {code:>4} {worst:>9.3f} {low:>9.3f} {high:>9.3f}")
    return "\n".join(lines) + "\n"


def main():
    # Run each code on its own, JOBS at a time, two unless it is set
    runs = [(corner, code) for corner, codes in SWEEPS for code in codes]
    rows = []
    try:
        with ThreadPoolExecutor(max_workers=jobs(CORES)) as pool:
            for found in pool.map(lambda run: run_code(*run), runs):
                rows += found
    except (TableError, InputError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
    text = table(rows)
    (OUT / "codes.txt").write_text(text)
    print(f"iip3_codes: wrote {OUT / 'codes.txt'}")
    print(text, end="")


if __name__ == "__main__":
    main()
