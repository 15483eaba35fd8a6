"""ANSLO crossings table"""

import math
import re
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

# Put the project root on the path, because make starts this file as a script
if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.reader import InputError, jobs

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "crossings/anslo_crossings.toml"
OUT = Path("build/crossings")
# Named corner and the settings that it runs with
CROSSINGS = [
    ("ss_cold", {"vdd": "1.98"}),
    ("ff_hot", {"vdd": "1.62"}),
    ("tt", {"temp": "-40"}),
    ("tt", {"temp": "85"}),
    ("ss_rc_low_cold", {}),
    ("ss_rc_low_hot", {}),
    ("ff_rc_high_cold", {}),
    ("ff_rc_high_hot", {}),
]
CODES = [0, 8, 15]
JUDGED = {
    "ac": ("gain_min_db", "s11_max_db"),
    "noise": ("nf_db",),
    "stab": ("k_min", "gcm_min_ms", "gdd_min_ms"),
    "well": ("v15_v", "zero_err_mv", "step_min_mv", "step_max_mv", "track_err_mv"),
    "sleep": ("i_pd_ua",),
    "wake": ("settle_us", "ready_us", "ready_margin_us", "core_ma"),
}
SWEPT = ("ac", "noise", "stab")
PARALLEL = 2
DESCRIPTION = "ANSLO crossings, no mismatch, one signoff sim per line"


class Run:
    """One signoff sim of one bench at one crossing and code."""

    def __init__(self, corner, settings, bench, code):
        self.corner = corner
        self.settings = settings
        self.bench = bench
        self.code = code
        self.figures = {}
        self.rows = {}
        self.netlists = ""
        self.failure = None
        self.seconds = None

    @property
    def crossing(self):
        return " ".join([self.corner] + [f"{name}={value}" for name, value in self.settings.items()])

    @property
    def folder(self):
        parts = [self.corner] + [f"{name}_{value}" for name, value in self.settings.items()]
        parts.append(self.bench)
        if self.code is not None:
            parts.append(f"code_{self.code}")
        return "_".join(parts)

    def command(self):
        line = ["signoff", "sim", CONFIG, self.bench, "--corner", self.corner, "--samples", "0",
                "-j", "1", "--out", str(OUT / "runs" / self.folder)]
        for name, value in self.settings.items():
            line += ["--at", f"{name}={value}"]
        if self.code is not None:
            line += ["--at", f"code={self.code}"]
        return line


def plan():
    runs = []
    for corner, settings in CROSSINGS:
        for bench in JUDGED:
            for code in (CODES if bench in SWEPT else [None]):
                runs.append(Run(corner, settings, bench, code))
    return runs


def load_specs(path):
    """Every [[spec]] row of a configuration and of the files that it includes."""
    data = tomllib.loads((ROOT / path).read_text())
    specs = []
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        specs += load_specs(name)
    return specs + data.get("spec", [])


def limits(specs):
    """Binding rows of each judged figure."""
    judged = {f"{bench}.{name}" for bench, names in JUDGED.items() for name in names}
    by_figure = {}
    for spec in specs:
        if spec.get("stretch") or spec["figure"] not in judged:
            continue
        by_figure.setdefault(spec["figure"], []).append(spec)
    missing = sorted(judged - set(by_figure))
    if missing:
        raise SystemExit(f"error: no row in {CONFIG} bounds {', '.join(missing)}")
    return by_figure


def limit_text(spec):
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    if "min" in spec and "max" in spec:
        return f"{spec['min']} to {spec['max']}{unit}"
    if "min" in spec:
        return f"at least {spec['min']}{unit}"
    return f"at most {spec['max']}{unit}"


def parse(run, output, status):
    """Figures and row verdicts from the lines that signoff sim printed."""
    figure_line = re.compile(rf"^{re.escape(run.bench)} {re.escape(run.corner)}((?: \S+=\S+)*): (.*)$")
    printed = []
    for line in output.splitlines():
        line = line.strip()
        match = figure_line.match(line)
        if match:
            # Keep the run's own code only, since a row at other codes makes signoff sim run those too
            codes = [word.split("=", 1)[1] for word in match.group(1).split() if word.startswith("code=")]
            if [float(code) if is_number(code) else code for code in codes] == \
                    ([] if run.code is None else [float(run.code)]):
                printed.append(match.group(2))
            continue
        match = re.match(r"^row ([^,\s]+), ([^:]+)", line)
        if match:
            run.rows[match.group(1)] = match.group(2).strip()
        match = re.match(r"^Not a sign-off\. (.*?); runs in ", line)
        if match:
            run.netlists = match.group(1)
    if len(printed) != 1:
        run.failure = f"{len(printed)} figure lines printed, exit status {status}"
        return
    for item in printed[0].split(", "):
        name, equals, text = item.partition("=")
        if equals and re.fullmatch(r"\S+", name):
            run.figures[name] = text
    absent = [name for name in JUDGED[run.bench] if not is_number(run.figures.get(name))]
    if absent:
        run.failure = f"no {', '.join(absent)} in '{printed[0][:120]}'"
    elif status not in (0, 1):
        run.failure = f"exit status {status}"
    elif status == 1 and all(map(is_met, run.rows.values())):
        run.failure = "exit status 1 with every row met"


def is_met(verdict):
    return verdict.startswith("met")


def is_number(text):
    try:
        return math.isfinite(float(text))
    except (TypeError, ValueError):
        return False


def misses(run, by_figure):
    """Figures whose rows signoff's row lines do not give as met, marked * if missed, else ?"""
    found = []
    for name in JUDGED[run.bench]:
        specs = by_figure[f"{run.bench}.{name}"]
        printed = [spec for spec in specs if spec["name"] in run.rows]
        if printed:
            unmet = [spec for spec in printed if not is_met(run.rows[spec["name"]])]
            judge = ", ".join(f"signoff row {spec['name']} {run.rows[spec['name']]}" for spec in unmet)
            mark = "*" if any(run.rows[spec["name"]].startswith("missed") for spec in unmet) else "?"
        else:
            unmet = specs
            judge = "no row line printed"
            mark = "?"
        if unmet:
            found.append((name, unmet[0], judge, mark))
    return found


def execute(run):
    OUT.joinpath("logs").mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    try:
        result = subprocess.run(run.command(), capture_output=True, text=True)
    except OSError as error:
        run.seconds = time.monotonic() - start
        run.failure = f"signoff sim did not start: {error}"
        return run, ""
    run.seconds = time.monotonic() - start
    output = result.stdout + result.stderr
    OUT.joinpath("logs", f"{run.folder}.log").write_text(" ".join(run.command()) + "\n" + output)
    parse(run, result.stdout, result.returncode)
    return run, output


def columns(rows):
    widths = [max(len(row[index]) for row in rows) for index in range(len(rows[0]))]
    return ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]


def code_text(run):
    return "default" if run.code is None else str(run.code)


def table(runs, by_figure):
    lines = [f"# {DESCRIPTION}",
             "# * marks a figure outside its limit, ? one whose row signoff did not judge", ""]
    for bench in JUDGED:
        chosen = [run for run in runs if run.bench == bench]
        names = []
        for run in chosen:
            names += [name for name in run.figures if name not in names]
        rows = [["crossing", "code", "seconds", "run"] + names]
        for run in chosen:
            marks = {} if run.failure else {name: mark for name, _, _, mark in misses(run, by_figure)}
            cells = [run.crossing, code_text(run), f"{run.seconds:.1f}", "FAILED" if run.failure else "ok"]
            cells += [run.figures.get(name, "-") + marks.get(name, "") for name in names]
            rows.append(cells)
        netlists = sorted({run.netlists for run in chosen if run.netlists})
        lines += [f"## {bench}"] + [f"# {text}" for text in netlists] + columns(rows) + [""]

    found = [(run, name, spec, judge) for run in runs if not run.failure
             for name, spec, judge, _ in misses(run, by_figure)]
    lines.append("## figures not met or not judged")
    if found:
        rows = [["crossing", "bench", "code", "figure", "value", "limit", "judged by"]]
        for run, name, spec, judge in found:
            rows.append([run.crossing, run.bench, code_text(run), name, run.figures[name],
                         limit_text(spec), judge])
        lines += columns(rows)
    else:
        lines.append("none")

    lines += ["", "## failed runs"]
    failed = [f"{run.crossing} {run.bench} code {code_text(run)}: {run.failure}" for run in runs if run.failure]
    lines += failed or ["none"]
    return "\n".join(lines) + "\n"


def main():
    by_figure = limits(load_specs(CONFIG))
    try:
        parallel = jobs(PARALLEL)
    except InputError as error:
        sys.exit(f"error: {error}")

    # Clear the last table so that a crash leaves none
    shutil.rmtree(OUT, ignore_errors=True)
    OUT.mkdir(parents=True)

    # Run the benches JOBS at a time, two unless it is set
    runs = plan()
    done = 0
    with ThreadPoolExecutor(max_workers=parallel) as pool:
        futures = [pool.submit(execute, run) for run in runs]
        for future in as_completed(futures):
            run, output = future.result()
            done += 1
            verdict = f"FAILED {run.failure}" if run.failure else "ok"
            print(f"crossings: [{done}/{len(runs)}] {' '.join(run.command())}: {run.seconds:.1f} s, {verdict}",
                  flush=True)
            print(output, end="", flush=True)

    # Write the table
    text = table(runs, by_figure)
    (OUT / "table.txt").write_text(text)
    print(text, end="")
    print(f"crossings: wrote {OUT / 'table.txt'}")
    failed = sum(1 for run in runs if run.failure)
    if failed:
        print(f"crossings: {failed} of {len(runs)} runs failed", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
