"""ANSLO IIP3 records of the model and the extracted transistors"""

import subprocess
import sys
from pathlib import Path

# Put the project root on the path, because make starts this file as a script
if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.reader import InputError, jobs, sim_figures
from model.fit import read_sweep

CONFIG = "signoff/anslo.toml"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
CODES = tuple(range(16))
DEFAULT_CODE = 8
OUT = Path("build/iip3_record")
MODEL_RECORD = Path("doc/iip3_model.txt")
EXTRACTED_RECORD = Path("doc/iip3_extracted.txt")
TRIM_TABLE = Path("doc/trim.rst")
COMPARE_TABLE = Path("doc/iip3_compare.rst")
MIXER_RECORD = Path("doc/iip3_mixer.txt")
MIXER_CORNERS = ("tt", "ss_cold")
CORES = 4


class RecordError(Exception):
    """A run that failed or printed no figure."""


def figures_of(output, bench, corner):
    try:
        return sim_figures(output, bench, corner)
    except InputError as error:
        raise RecordError(str(error)) from None


def simulate(bench, corner, extra=()):
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0",
               "-j", str(jobs(CORES)), "--out", str(OUT / bench / corner), *extra]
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
    wells = {}
    for corner in CORNERS:
        runs = figures_of(simulate("model", corner), "model", corner)

        # Read the well at every code from the run's own DC sweep
        sweep = OUT / "model" / corner / "spec" / "model" / corner / "dc_sweep.txt"
        try:
            wells[corner] = {code: values["well"] for code, values in read_sweep(sweep).items()}
        except InputError as error:
            raise RecordError(str(error)) from None
        if None not in runs:
            raise RecordError(f"model {corner}: signoff sim printed no line for this run")
        values = runs[None]
        table[corner] = need(values, names, f"model {corner}")
        summary[corner] = need(values, ["gain_err_db", "gain_model_db", "gain_transistor_db",
                                        "best_code", "iip3_dc_dbm"], f"model {corner}")

    lines = ["# Written by measure/iip3_record.py (make iip3-model) from signoff sim of bench model,",
             "# the Verilog-A model fitted at each corner to the extracted cells, two tones at 2.42 and",
             "# 2.46 GHz of -30 dBm available each, worst IM3 side, IIP3 in dBm, then the well in V",
             "code " + " ".join(f"{corner:>8}" for corner in CORNERS) + " "
             + " ".join(f"{'well_' + corner:>12}" for corner in CORNERS)]
    for index, code in enumerate(CODES):
        lines.append(f"{code:>4} " + " ".join(f"{table[corner][index]:>8.2f}" for corner in CORNERS) + " "
                     + " ".join(f"{wells[corner][code]:>12.4f}" for corner in CORNERS))
    lines.append("")
    lines.append("# Gain at 2.44 GHz in dB, model against transistors, best code, and the DC sweep's own IIP3")
    lines.append(f"{'corner':<8} {'model':>7} {'trans':>7} {'error':>6} {'best':>5} {'dc_dbm':>7}")
    for corner in CORNERS:
        error, model, transistor, best, direct = summary[corner]
        lines.append(f"{corner:<8} {model:>7.2f} {transistor:>7.2f} {error:>6.2f} {best:>5.0f} {direct:>7.2f}")

    # Tabulate the trim for the datasheet
    trim = [".. Written by measure/iip3_record.py (make iip3-model) with doc/iip3_model.txt", "",
            ".. list-table::", "   :header-rows: 1", "",
            "   * - Code", "     - Well at tt (V)", "     - IIP3 at tt (dBm)", "     - Lowest IIP3 (dBm)",
            "     - At"]
    for index, code in enumerate(CODES):
        lowest = min(CORNERS, key=lambda corner: table[corner][index])
        trim += [f"   * - {code}", f"     - {wells['tt'][code]:.3f}", f"     - {table['tt'][index]:+.2f}",
                 f"     - {table[lowest][index]:+.2f}", f"     - {lowest}"]
    return {MODEL_RECORD: "\n".join(lines) + "\n", TRIM_TABLE: "\n".join(trim) + "\n"}


def read_model_table():
    """IIP3 of the model against code at every corner, from the committed record."""
    if not MODEL_RECORD.is_file():
        raise RecordError(f"{MODEL_RECORD} is missing: run make iip3-model first")
    table = {corner: {} for corner in CORNERS}
    for line in MODEL_RECORD.read_text().splitlines():
        fields = line.split()
        if len(fields) == 2 * len(CORNERS) + 1 and fields[0].isdigit():
            for corner, text in zip(CORNERS, fields[1:]):
                table[corner][int(fields[0])] = float(text)
    for corner in CORNERS:
        if sorted(table[corner]) != list(CODES):
            raise RecordError(f"{MODEL_RECORD} does not hold every code at {corner}")
    return table


def read_model_record():
    """IIP3 of the model at tt against code."""
    return read_model_table()["tt"]


def read_extracted_record():
    """Transistor IIP3 at tt against code, from the committed record."""
    if not EXTRACTED_RECORD.is_file():
        raise RecordError(f"{EXTRACTED_RECORD} is missing: run make two-tone-extracted first")
    rows = {}
    for line in EXTRACTED_RECORD.read_text().splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[0].isdigit():
            rows[int(fields[0])] = float(fields[1])
    if DEFAULT_CODE not in rows:
        raise RecordError(f"{EXTRACTED_RECORD} holds no figure at code {DEFAULT_CODE}")
    return rows


def extracted_record():
    """Transistor two-tone at tt, default and best code, beside the model."""
    model = read_model_record()
    best = max(CODES, key=lambda code: model[code])
    codes = sorted({DEFAULT_CODE, best})
    at = ["--at", "code=" + ",".join(str(code) for code in codes)]
    runs = figures_of(simulate("twotone", "tt", at), "twotone", "tt")
    compare = [".. Written by measure/iip3_record.py (make two-tone-extracted) with doc/iip3_extracted.txt", "",
               ".. list-table::", "   :header-rows: 1", "",
               "   * - Code at tt", "     - Transistors, extracted cells (dBm)", "     - Model (dBm)",
               "     - Model minus transistors (dB)"]
    lines = ["# Written by measure/iip3_record.py (make two-tone-extracted) from signoff sim of bench",
             "# twotone at tt, the whole LNA with its drawn cells extracted with their resistance, two",
             "# tones at 2.42 and 2.46 GHz of -30 dBm available each, worst IM3 side, beside the model's",
             "# record, IIP3 in dBm",
             f"{'code':>4} {'extracted':>9} {'model':>7} {'model_minus_extracted':>21}"]
    for code in codes:
        if code not in runs:
            raise RecordError(f"twotone tt code={code}: signoff sim printed no line for this run")
        (extracted,) = need(runs[code], ["iip3_dbm"], f"twotone tt code={code}")
        lines.append(f"{code:>4} {extracted:>9.2f} {model[code]:>7.2f} {model[code] - extracted:>21.2f}")
        compare += [f"   * - {code}", f"     - {extracted:+.2f}", f"     - {model[code]:+.2f}",
                    f"     - {model[code] - extracted:.2f}"]
    return {EXTRACTED_RECORD: "\n".join(lines) + "\n", COMPARE_TABLE: "\n".join(compare) + "\n"}


def mixer_record():
    """Transistor two-tone at code 8 into the static gate load and into a switching mixer."""
    at = ["--at", f"code={DEFAULT_CODE}"]
    lines = ["# Written by measure/iip3_record.py (make mixer) from signoff sim of benches twotone and",
             "# twotone_mixer, the whole LNA with its drawn cells extracted, two tones at 2.42 and 2.46 GHz",
             "# of -30 dBm available each at code 8, worst IM3 side, IIP3 in dBm. The static load is one",
             "# switch gate a side with its channel at vss, the mixer four switches with the LO running.",
             f"{'corner':<8} {'static':>7} {'mixer':>7} {'change':>7}"]

    # Start the four runs together, one core each, since each takes about half an hour
    runs = {}
    for corner in MIXER_CORNERS:
        for bench in ("twotone", "twotone_mixer"):
            command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "-j", "1",
                       "--out", str(OUT / bench / corner), *at]
            print(f"iip3_record: {' '.join(command)}", flush=True)
            runs[corner, bench] = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                                   text=True)
    outputs = {}
    for (corner, bench), process in runs.items():
        output, _ = process.communicate()
        (OUT / bench).mkdir(parents=True, exist_ok=True)
        (OUT / bench / f"{corner}.log").write_text(output)
        print(output, end="", flush=True)
        if process.returncode != 0:
            raise RecordError(f"signoff sim of {bench} at {corner} exited with status {process.returncode}")
        outputs[corner, bench] = output

    for corner in MIXER_CORNERS:
        figures = []
        for bench in ("twotone", "twotone_mixer"):
            found = figures_of(outputs[corner, bench], bench, corner)
            if DEFAULT_CODE not in found:
                raise RecordError(f"{bench} {corner} code={DEFAULT_CODE}: signoff sim printed no line for this run")
            figures += need(found[DEFAULT_CODE], ["iip3_dbm"], f"{bench} {corner}")
        static, mixer = figures
        lines.append(f"{corner:<8} {static:>7.2f} {mixer:>7.2f} {mixer - static:>7.2f}")
    return {MIXER_RECORD: "\n".join(lines) + "\n"}


def main():
    kinds = {"model": model_record, "extracted": extracted_record, "mixer": mixer_record}
    if len(sys.argv) != 2 or sys.argv[1] not in kinds:
        sys.exit("usage: iip3_record.py model|extracted|mixer")
    try:
        files = kinds[sys.argv[1]]()
    except (RecordError, InputError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
    for target, text in files.items():
        target.write_text(text)
        print(f"iip3_record: wrote {target}")
    print(files[next(iter(files))], end="")


if __name__ == "__main__":
    main()
