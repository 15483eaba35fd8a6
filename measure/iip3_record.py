"""ANSLO IIP3 records of the model and the extracted transistors"""

import re
import subprocess
import sys
from pathlib import Path

CONFIG = "signoff/anslo.toml"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
CODES = tuple(range(16))
DEFAULT_CODE = 8
OUT = Path("build/iip3_record")
MODEL_RECORD = Path("doc/iip3_model.txt")
EXTRACTED_RECORD = Path("doc/iip3_extracted.txt")
CORES = 4


class RecordError(Exception):
    """A run that failed or printed no figure."""


def figures_of(output, bench, corner):
    """Figures of each run from the printed lines 'BENCH CORNER[ code=N]: name=value, ...'."""
    pattern = re.compile(rf"^{bench} {re.escape(corner)}(?: code=(\d+)(?:\.0)?)?: (.*)$")
    runs = {}
    for line in output.splitlines():
        match = pattern.match(line.strip())
        if not match:
            continue
        values = {}
        for item in match.group(2).split(", "):
            name, equals, text = item.partition("=")
            if not equals:
                raise RecordError(f"{bench} {corner}: unreadable figure '{item}'")
            try:
                values[name.strip()] = float(text)
            except ValueError:
                raise RecordError(f"{bench} {corner}: '{item}' is not a number") from None
        code = int(match.group(1)) if match.group(1) is not None else None
        runs[code] = values
    return runs


def simulate(bench, corner, extra=()):
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0",
               "-j", str(CORES), "--out", str(OUT / bench / corner), *extra]
    line = " ".join(command)
    print(f"iip3_record: {line}", flush=True)
    result = subprocess.run(command, capture_output=True, text=True)
    (OUT / bench).mkdir(parents=True, exist_ok=True)
    (OUT / bench / f"{corner}.log").write_text(result.stdout + result.stderr)
    print(result.stdout + result.stderr, end="", flush=True)
    if result.returncode != 0:
        raise RecordError(f"{line} exited with status {result.returncode}")
    return result.stdout


def need(values, names, where):
    missing = [name for name in names if name not in values]
    if missing:
        raise RecordError(f"{where}: no {', '.join(missing)} in the printed figures")
    return [values[name] for name in names]


def model_record():
    """The model's IIP3 against code at every corner, with its gain against the transistors."""
    names = [f"iip3_code{code}_dbm" for code in CODES]
    table = {}
    summary = {}
    for corner in CORNERS:
        runs = figures_of(simulate("model", corner), "model", corner)
        if None not in runs:
            raise RecordError(f"model {corner}: signoff sim printed no line for this run")
        values = runs[None]
        table[corner] = need(values, names, f"model {corner}")
        summary[corner] = need(values, ["gain_err_db", "gain_model_db", "gain_transistor_db",
                                        "best_code", "iip3_dc_dbm"], f"model {corner}")

    lines = ["# Written by measure/iip3_record.py (make iip3-model) from signoff sim of bench model,",
             "# the Verilog-A model fitted at each corner to the extracted core, two tones at 2.42 and",
             "# 2.46 GHz of -30 dBm available each, worst IM3 side, IIP3 in dBm",
             "code " + " ".join(f"{corner:>8}" for corner in CORNERS)]
    for index, code in enumerate(CODES):
        lines.append(f"{code:>4} " + " ".join(f"{table[corner][index]:>8.2f}" for corner in CORNERS))
    lines.append("")
    lines.append("# Gain at 2.44 GHz in dB, model against transistors, best code, and the DC sweep's own IIP3")
    lines.append(f"{'corner':<8} {'model':>7} {'trans':>7} {'error':>6} {'best':>5} {'dc_dbm':>7}")
    for corner in CORNERS:
        error, model, transistor, best, direct = summary[corner]
        lines.append(f"{corner:<8} {model:>7.2f} {transistor:>7.2f} {error:>6.2f} {best:>5.0f} {direct:>7.2f}")
    return "\n".join(lines) + "\n"


def read_model_record():
    """IIP3 of the model at tt against code, from the committed record."""
    if not MODEL_RECORD.is_file():
        raise RecordError(f"{MODEL_RECORD} is missing: run make iip3-model first")
    rows = {}
    for line in MODEL_RECORD.read_text().splitlines():
        fields = line.split()
        if len(fields) == len(CORNERS) + 1 and fields[0].isdigit():
            rows[int(fields[0])] = float(fields[1 + CORNERS.index("tt")])
    if sorted(rows) != list(CODES):
        raise RecordError(f"{MODEL_RECORD} does not hold every code at tt")
    return rows


def extracted_record():
    """Transistor two-tone at tt, default and best code, beside the model."""
    model = read_model_record()
    best = max(CODES, key=lambda code: model[code])
    codes = sorted({DEFAULT_CODE, best})
    at = ["--at", "code=" + ",".join(str(code) for code in codes)]
    runs = figures_of(simulate("twotone", "tt", at), "twotone", "tt")
    lines = ["# Written by measure/iip3_record.py (make two-tone-extracted) from signoff sim of bench",
             "# twotone at tt, the whole LNA with lna_core extracted, two tones at 2.42 and 2.46 GHz of",
             "# -30 dBm available each, worst IM3 side, beside the model's record, IIP3 in dBm",
             f"{'code':>4} {'extracted':>9} {'model':>7} {'model_minus_extracted':>21}"]
    for code in codes:
        if code not in runs:
            raise RecordError(f"twotone tt code={code}: signoff sim printed no line for this run")
        (extracted,) = need(runs[code], ["iip3_dbm"], f"twotone tt code={code}")
        lines.append(f"{code:>4} {extracted:>9.2f} {model[code]:>7.2f} {model[code] - extracted:>21.2f}")
    return "\n".join(lines) + "\n"


def main():
    kinds = {"model": (model_record, MODEL_RECORD), "extracted": (extracted_record, EXTRACTED_RECORD)}
    if len(sys.argv) != 2 or sys.argv[1] not in kinds:
        sys.exit("usage: iip3_record.py model|extracted")
    make, target = kinds[sys.argv[1]]
    try:
        text = make()
    except RecordError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
    target.write_text(text)
    print(f"iip3_record: wrote {target}")
    print(text, end="")


if __name__ == "__main__":
    main()
