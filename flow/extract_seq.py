"""Routed sequencer extracted by Magic"""

import argparse
import os
import re
import subprocess
import sys
from collections import Counter
from pathlib import Path

from kit_netlist import subcircuits

ROOT = Path(__file__).resolve().parent.parent
TOP = "anslo_seq"
KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A"
MAGICRC = KIT / "libs.tech/magic/sky130A.magicrc"
KIT_SPICE = KIT / "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
KIT_GDS = KIT / "libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"
JUNCTIONS = ("ad", "as", "pd", "ps")

# Magic stops a script at its first Tcl error and still exits 0, so the script catches every error
# and prints one of these two lines last.
DONE = "extract_seq: done"
FAILED = "extract_seq: failed"

MAGIC_TCL = """
if {{[catch {{
    # Read the kit's cells first when the flow's GDS holds only their abstracts
    if {{{kit_first}}} {{
        gds read {kit_gds}
        gds noduplicates yes
    }}

    # Read the routed design
    gds read {gds}
    if {{[lsearch -exact [cellname list allcells] {top}] < 0}} {{
        error "the GDS holds no cell {top}"
    }}
    load {top}

    # Extract every cell, then write the whole design flat with its areas and perimeters
    extract path {work}
    extract all
    ext2spice hierarchy off
    ext2spice format ngspice
    ext2spice scale off
    ext2spice cthresh 0
    ext2spice merge none
    ext2spice subcircuit top on
    ext2spice -p {work} -o {raw} {top}
}} message]}} {{
    puts "{failed}: $message"
}} else {{
    puts "{done}"
}}
quit -noprompt
"""


class ExtractError(Exception):
    pass


def kit_devices(path):
    """Devices of every kit cell, as (model, w, l) in um."""
    cells = {}
    for name, _, body in subcircuits(path):
        cells[name] = Counter()
        for words in body:
            models = [word for word in words if word.startswith("sky130_fd_pr__")]
            if words[0][0].lower() in "xmr" and models:
                cells[name][device_key(models[0], parameters(words))] += 1
    return cells


def number(text):
    """A SPICE number in the scaled units of the kit's models (um)."""
    match = re.fullmatch(r"([-+0-9.eE]+)(u?)", text)
    if not match:
        raise ExtractError(f"value {text!r} is not a number this script reads")
    return float(match.group(1)) * (1e-6 if match.group(2) else 1.0)


def parameters(words):
    return dict(word.lower().split("=", 1) for word in words if "=" in word)


def device_key(model, values):
    """A device's model and size, width and length where it has them."""
    return (model,) + tuple(round(number(values[name]), 4) for name in ("w", "l") if name in values)


def routed_design(path):
    """Port order and placed cell masters of the routed netlist that the flow wrote."""
    if not path.is_file():
        raise ExtractError(f"missing {path}, run make flow")
    ports = None
    masters = Counter()
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", TOP]:
            ports = words[2:]
        elif words and words[0].lower().startswith("x"):
            masters[words[-1]] += 1
    if not ports or not masters:
        raise ExtractError(f"{path} holds no subcircuit {TOP} with cells")
    return ports, masters


def expected_devices(masters, cells):
    """Devices that the placed cells hold, by the kit's netlists."""
    expected = Counter()
    for master, count in masters.items():
        if master not in cells:
            raise ExtractError(f"the kit netlist has no subcircuit for {master}")
        for key, number_of in cells[master].items():
            expected[key] += number_of * count
    return expected


def run_magic(gds, work, raw, kit_first):
    """Extract the GDS flat into raw, and return Magic's log."""
    if not MAGICRC.is_file():
        raise ExtractError(f"missing the kit's magicrc {MAGICRC}, set PDK_ROOT")
    raw.unlink(missing_ok=True)
    script = work / "extract.tcl"
    script.write_text(MAGIC_TCL.format(kit_first=int(kit_first), kit_gds=KIT_GDS, gds=gds.resolve(), top=TOP,
                                       work=work.resolve(), raw=raw.name, done=DONE, failed=FAILED))
    log = work / ("extract_kit.log" if kit_first else "extract.log")
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(script.resolve())]
    result = subprocess.run(command, cwd=work, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    lines = result.stdout.splitlines()
    failure = [line for line in lines if line.startswith(FAILED)]
    if result.returncode != 0 or failure or DONE not in lines:
        reason = failure[0] if failure else f"exit {result.returncode}, no completion line"
        raise ExtractError(f"Magic failed ({reason}), see {log}")
    if not raw.is_file():
        raise ExtractError(f"Magic wrote no netlist {raw}, see {log}")
    return log


def abstract_cells(work, masters, cells):
    """Placed cells whose extraction holds no device although the kit's netlist gives them some."""
    empty = []
    for master in sorted(masters):
        ext = work / f"{master}.ext"
        if sum(cells.get(master, {}).values()) and (not ext.is_file() or
                                                    not re.search(r"^device ", ext.read_text(), re.MULTILINE)):
            empty.append(master)
    return empty


def check_netlist(text, ports, expected):
    """Check the flat extraction, and return its body with ports in the routed order."""
    header = [line.split() for line in text.splitlines() if line.lower().startswith(".subckt")]
    if len(header) != 1 or header[0][1] != TOP:
        raise ExtractError(f"the extraction holds {len(header)} subcircuits, not one {TOP}")
    names = {port: port.lower() for port in header[0][2:]}
    if sorted(names.values()) != sorted(ports):
        raise ExtractError(f"the extraction has ports {sorted(names)}, the routed netlist {ports}")

    # Collect the devices and their junctions
    body = []
    found = Counter()
    nodes = Counter()
    junction_area = 0.0
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*") or words[0].lower() in (".subckt", ".ends"):
            continue
        if words[0].startswith("+"):
            raise ExtractError("the extraction continues a line, which this script does not read")
        if words[0][0].upper() == "C":
            if len(words) < 4:
                raise ExtractError(f"capacitor line {line!r} has no value")

            # Drop the capacitors that Magic rounded to zero
            if number(words[3].rstrip("f")) == 0:
                continue
        elif words[0][0].upper() == "X":
            models = [word for word in words if word.startswith("sky130_fd_pr__")]
            if len(models) != 1:
                raise ExtractError(f"device {words[0]} names no kit model")
            values = parameters(words)
            found[device_key(models[0], values)] += 1
            terminals = words[1:words.index(models[0])]
            nodes.update(node.lower() for node in terminals)
            if "fet" in models[0]:
                missing = [name for name in JUNCTIONS if name not in values]
                if missing:
                    raise ExtractError(f"device {words[0]} has no {', '.join(missing)}")
                junction_area += number(values["ad"]) + number(values["as"])
        else:
            raise ExtractError(f"line {line!r} is neither a device nor a capacitor")
        body.append(" ".join(names.get(word, word) for word in words))

    # Compare the devices with the placed cells
    # Magic gives a diffusion shared by several transistors to one of them, so the others carry zero
    # area, and only the total has to be positive.
    if not found:
        raise ExtractError("the extraction holds no device")
    if junction_area <= 0:
        raise ExtractError("the extraction's transistors have no junction area")
    if found != expected:
        extra = sorted((found - expected).items())
        missing = sorted((expected - found).items())
        raise ExtractError(f"the extraction's devices differ from the placed cells', extra {extra[:4]}, "
                           f"missing {missing[:4]}")
    unused = [port for port in ports if not nodes[port]]
    if unused:
        raise ExtractError(f"ports {unused} reach no device")
    return body, sum(found.values()), junction_area


def main():
    parser = argparse.ArgumentParser(description="Extract the routed sequencer with Magic")
    parser.add_argument("--gds", type=Path, default=ROOT / "build/flow/results/sky130hd/anslo_seq/base/6_final.gds")
    parser.add_argument("--routed", type=Path, default=ROOT / "build/flow/anslo_seq.spice")
    parser.add_argument("--out", type=Path, default=ROOT / "build/flow/anslo_seq_extracted.spice")
    arguments = parser.parse_args()
    work = arguments.out.parent / "extract"
    raw = work / f"{TOP}_flat.spice"

    try:
        # Read the routed design and the kit's cells
        arguments.out.unlink(missing_ok=True)
        ports, masters = routed_design(arguments.routed)
        if not KIT_SPICE.is_file():
            raise ExtractError(f"missing the kit's cell netlist {KIT_SPICE}, set PDK_ROOT")
        cells = kit_devices(KIT_SPICE)
        expected = expected_devices(masters, cells)
        if not arguments.gds.is_file():
            raise ExtractError(f"missing {arguments.gds}, run make flow")
        work.mkdir(parents=True, exist_ok=True)
        for old in work.glob("*.ext"):
            old.unlink()

        # Extract, and again over the kit's cells if the flow wrote abstracts
        print(f"extract: Magic on {arguments.gds.name}, work in {work}", flush=True)
        log = run_magic(arguments.gds, work, raw, kit_first=False)
        empty = abstract_cells(work, masters, cells)
        if empty:
            print(f"extract: {len(empty)} cells hold no device ({', '.join(empty[:3])} ...), "
                  f"reading {KIT_GDS.name} first", flush=True)
            if not KIT_GDS.is_file():
                raise ExtractError(f"missing the kit's cell GDS {KIT_GDS}")
            for old in work.glob("*.ext"):
                old.unlink()
            log = run_magic(arguments.gds, work, raw, kit_first=True)
            empty = abstract_cells(work, masters, cells)
            if empty:
                raise ExtractError(f"cells {empty} still hold no device, see {log}")

        # Check the netlist and write it with the routed port order
        body, devices, area = check_netlist(raw.read_text(), ports, expected)
        print(f"extract: {devices} devices, as many of each model and size as the "
              f"{sum(masters.values())} placed cells hold, {area:.2f} um2 of drain and source", flush=True)
        lines = [f"* Routed sequencer extracted by Magic from {arguments.gds.name}, flat, with junction areas "
                 f"and wire capacitance, written by flow/extract_seq.py", "",
                 f".subckt {TOP} " + " ".join(ports), *body, f".ends {TOP}", ""]
        arguments.out.write_text("\n".join(lines))
        print(f"extract: wrote {arguments.out}", flush=True)
    except (ExtractError, OSError) as error:
        sys.exit(f"error: {error}")


if __name__ == "__main__":
    main()
