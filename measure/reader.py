"""Shared readers for bench output"""

import math
import os
import re
import sys
from pathlib import Path


class InputError(Exception):
    """A bench output that is missing, empty or garbled."""


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise InputError("SIGNOFF_DIR is not set, so there is no run folder to read")
    return Path(folder)


def environment_number(name):
    text = os.environ.get(name)
    if text is None or not text.strip():
        raise InputError(f"{name} is not set")
    return finite_number(text, name)


def jobs(default):
    """Simulations to run at once, from JOBS when it is set."""
    text = os.environ.get("JOBS")
    if text is None or not text.strip():
        return default
    if not text.strip().isdigit() or int(text) < 1:
        raise InputError(f"JOBS: '{text}' is not a whole number of at least 1")
    return int(text)


def finite_number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise InputError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise InputError(f"{where}: '{text}' is not finite")
    return value


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path} is missing (the deck may have printed no figure)")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise InputError(f"{path} is empty")
    return text


def read_named_values(path, names):
    """Read 'name = number' lines, each of the given names exactly once and nothing else."""
    lines = [(number, line) for number, line in enumerate(read_text(path).splitlines(), start=1)
             if line.strip()]
    return named_values(path, lines, names)


def named_values(path, lines, names):
    """Values of numbered 'name = number' lines, each of the given names exactly once."""
    values = {}
    for number, line in lines:
        where = f"{path}, line {number}"
        name, equals, text = line.partition("=")
        name = name.strip()
        if not equals or name not in names:
            raise InputError(f"{where}: unexpected line '{line.strip()}'")
        if name in values:
            raise InputError(f"{where}: {name} is given twice")
        values[name] = finite_number(text.strip(), where)
    missing = [name for name in names if name not in values]
    if missing:
        raise InputError(f"{path}: no value for {', '.join(missing)}")
    return values


def read_columns(path, count):
    """Read a header line of names, then rows of exactly count numbers."""
    lines = [line for line in read_text(path).splitlines() if line.strip()]
    header = lines[0].split()
    try:
        float(header[0])
    except ValueError:
        pass
    else:
        raise InputError(f"{path}: the first line holds numbers, not the names of the columns")
    if len(header) != count:
        raise InputError(f"{path}: {len(header)} names in the header, expected {count}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        where = f"{path}, line {number}"
        if len(fields) != count:
            raise InputError(f"{where}: {len(fields)} fields, expected {count}")
        rows.append([finite_number(field, where) for field in fields])
    if not rows:
        raise InputError(f"{path}: a header and no data")
    return header, rows


def sim_figures(output, bench, corner):
    """Figures of each run from signoff sim's lines 'BENCH CORNER[ code=N]: name=value, ...'.

    The runs are keyed by code, or by None for a bench run without one.
    """
    pattern = re.compile(rf"^{re.escape(bench)} {re.escape(corner)}(?: code=(\d+)(?:\.0)?)?: (.*)$")
    runs = {}
    for line in output.splitlines():
        match = pattern.match(line.strip())
        if not match:
            continue
        values = {}
        for item in match.group(2).split(", "):
            name, equals, text = item.partition("=")
            if not equals:
                raise InputError(f"{bench} {corner}: unreadable figure '{item}'")
            values[name.strip()] = finite_number(text, f"{bench} {corner}, {name.strip()}")
        runs[int(match.group(1)) if match.group(1) is not None else None] = values
    return runs


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def run(main):
    """Call main(), and turn an input error into a message and exit status 1."""
    try:
        main()
    except InputError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
