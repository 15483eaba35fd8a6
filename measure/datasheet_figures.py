"""ANSLO datasheet figures from the last sign-off run"""

import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIGS = ("signoff/anslo.toml", "signoff/anslo_core.toml", "signoff/anslo_bias.toml", "signoff/anslo_well.toml",
           "signoff/anslo_crossings.toml")
RUNS = {config: ROOT / "build/signoff" / Path(config).stem / "spec/values.csv" for config in CONFIGS}
LIMITS = {config: ROOT / config.replace(".toml", ".limits.toml") for config in CONFIGS}
TABLE = ROOT / "doc/figures.rst"
README = ROOT / "README.md"
BEGIN = "<!-- figures: written by measure/datasheet_figures.py -->"
END = "<!-- end of figures -->"
TYPICAL = ("tt", "tt code=8")

# Netlists of each configuration, and the source of each bench's figures
EXTRACTED = {
    "signoff/anslo.toml": "extracted cells",
    "signoff/anslo_core.toml": "extracted core",
    "signoff/anslo_bias.toml": "extracted bias",
    "signoff/anslo_well.toml": "extracted well",
    "signoff/anslo_crossings.toml": "extracted cells at the four process and passives crossings",
}

# Rows that share a name with another configuration's
LABELS = {"signoff/anslo_crossings.toml": "{row} at the crossings"}
SOURCES = {
    "sleep": "{cells}, routed sequencer",
    "wake": "{cells}, sequencer RTL",
    "model": "model fitted to the extracted cells",
    "seq_bench": "RTL and routed netlist",
    "seq_reset": "RTL",
    "seq_flow": "routed sequencer",
}


class FigureError(Exception):
    """A missing run, row or value."""


def read_values(path):
    if not path.is_file():
        raise FigureError(f"{path} is missing: run make signoff first")
    values = {}
    with path.open(newline="") as handle:
        for record in csv.DictReader(handle):
            try:
                value = float(record["value"])
            except (KeyError, ValueError):
                raise FigureError(f"{path}: row {record.get('row')} at {record.get('where')} "
                                  f"has no number") from None
            values.setdefault(record["row"], []).append((record["where"], value))
    return values


def conditions(spec):
    if spec.get("samples"):
        return f"{spec['samples']} mismatch samples a corner"
    corners = spec.get("corners")
    text = "tt" if corners == ["tt"] else "every corner"
    codes = spec.get("at", {}).get("code")
    if codes:
        text += ", codes " + ", ".join(str(code) for code in codes)
    return text


def limit(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    text = " and ".join(parts)
    return text + " (stretch)" if spec.get("stretch") else text


def number(value):
    if value is None:
        return ""
    if value == 0 or 0.01 <= abs(value) < 1e4:
        return f"{value:.3g}" if abs(value) < 1 else f"{value:.2f}"
    return f"{value:.2g}"


def rows():
    table = []
    for config, path in RUNS.items():
        values = read_values(path)
        # Take the locked rows where there are any, and the configuration's own
        specs = []
        if LIMITS[config].is_file():
            specs = tomllib.loads(LIMITS[config].read_text()).get("spec", [])
        own = ROOT / config
        if own.is_file():
            specs += tomllib.loads(own.read_text()).get("spec", [])
        for spec in specs:
            found = values.get(spec["name"])
            if not found:
                raise FigureError(f"{path}: no value for row {spec['name']}")
            numbers = [value for _, value in found]
            typical = [value for where, value in found if where in TYPICAL]
            bench = spec["figure"].split(".")[0]
            about = re.sub(r"\s*\((transistors|model)[^)]*\)", "", spec["about"]).split(";")[0]
            table.append({
                "row": LABELS.get(config, "{row}").format(row=spec["name"]),
                "figure": about,
                "min": min(numbers),
                "typ": typical[0] if typical and not spec.get("samples") else None,
                "max": max(numbers),
                "unit": spec.get("unit", ""),
                "limit": limit(spec),
                "conditions": conditions(spec),
                "source": SOURCES.get(bench, "{cells}").format(cells=EXTRACTED.get(config, "extracted cells")),
            })
    return table


def rst(table):
    lines = [".. Written by measure/datasheet_figures.py from the values.csv of the last",
             "   signoff run of each configuration in signoff/",
             "",
             ".. list-table::",
             "   :header-rows: 1",
             "   :widths: 30 7 7 7 6 14 16 13",
             "",
             "   * - Figure", "     - Min", "     - Typ", "     - Max", "     - Unit", "     - Limit",
             "     - Conditions", "     - Source"]
    for entry in table:
        lines.append(f"   * - {entry['figure']}")
        for key in ("min", "typ", "max"):
            lines.append(f"     - {number(entry[key])}")
        for key in ("unit", "limit", "conditions", "source"):
            lines.append(f"     - {entry[key]}")
    return "\n".join(lines) + "\n"


def markdown(table):
    lines = ["| Row | Min | Typ | Max | Unit | Limit | Source |", "| --- | --- | --- | --- | --- | --- | --- |"]
    for entry in table:
        lines.append(f"| {entry['row']} | {number(entry['min'])} | {number(entry['typ'])} | "
                     f"{number(entry['max'])} | {entry['unit']} | {entry['limit']} | {entry['source']} |")
    return "\n".join(lines)


def main():
    try:
        table = rows()
    except FigureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
    TABLE.write_text(rst(table))
    print(f"datasheet_figures: wrote {TABLE.relative_to(ROOT)} with {len(table)} rows")

    # Replace the README's table between its markers
    text = README.read_text()
    if BEGIN not in text or END not in text:
        print(f"error: {README.name} lacks the figure markers", file=sys.stderr)
        sys.exit(1)
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    README.write_text(head + BEGIN + "\n" + markdown(table) + "\n" + END + tail)
    print(f"datasheet_figures: wrote the table in {README.name}")


if __name__ == "__main__":
    main()
