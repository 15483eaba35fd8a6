"""ANSLO string share of the replica current"""

import re
import shutil
import subprocess
import sys
from pathlib import Path

START = """set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
"""

CONTROL = """.control
op
let tails = {tails}
let replica = v(xdut.replica)
echo "share_figures $&tails $&replica"
.endc
.end
"""


def usage():
    print("usage: python3 measure/string_share.py RUN_FOLDER ...")
    print("Each folder is an operating-point run of the ac bench, for example")
    print("build/signoff/anslo.sim.ac/spec/ac/ss_cold_code_8.0, schematic or extracted.")
    sys.exit(2)


def subcircuit_of(lines):
    """Name of the subcircuit that holds each line, or None outside them."""
    names = []
    current = None
    for line in lines:
        words = line.split()
        if words[:1] == [".subckt"]:
            current = words[1]
        names.append(current)
        if words[:1] == [".ends"]:
            current = None
    return names


def tail_currents(lines, owners):
    """Sum of the drain currents of the core's tails, whose gates are gtp and gtn."""
    terms = []
    for line, owner in zip(lines, owners):
        words = line.split()
        if owner == "lna_core" and len(words) > 5 and words[0][0] in "xX" and "nfet" in line \
                and re.match(r"gt[pn]", words[2]):
            terms.append(f"@m.xdut.xcore.{words[0].lower()}.msky130_fd_pr__nfet_01v8[id]")
    if not terms:
        raise SystemExit("no tail devices found in lna_core")
    return " + ".join(terms)


def buffered(lines, owners):
    """Feed the well string from an ideal buffer of the replica node, and drop the copy's mirror."""
    result = []
    moved = 0
    for line, owner in zip(lines, owners):
        words = line.split()
        device = len(words) > 4 and words[0][0] in "xX"

        # Drop the mirror that returns the copy's current, the block's only low-threshold PMOS
        if owner == "lna_bias" and device and "pfet_01v8_lvt" in line:
            continue

        # Move the feed switch's replica end onto the buffer
        if owner == "lna_well" and device and words[2].startswith("en") \
                and any(word.startswith("feed") for word in words[1:4]):
            words = ["replica_buffer" if word.startswith("replica") else word for word in words]
            line = " ".join(words)
            moved += 1
        if owner == "lna_well" and words[:1] == [".ends"]:
            result.append("ebuffer replica_buffer vss replica vss 1")
        result.append(line)
    if not moved:
        raise SystemExit("no feed switch found in lna_well")
    return result


def operating_point(folder, cells, tails, name):
    """Run the folder's deck as an operating point on the given cells."""
    work = folder / "share" / name
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    deck = (folder / "run.sp").read_text()
    deck = deck[:deck.index(".control")] + CONTROL.format(tails=tails)
    (work / "run.sp").write_text(deck)
    (work / "cells.spice").write_text("\n".join(cells) + "\n")
    (work / ".spiceinit").write_text(START)
    output = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, capture_output=True, text=True).stdout
    found = re.search(r"share_figures (\S+) (\S+)", output)
    if not found:
        raise SystemExit(f"no figures from {work}")
    return [float(value) for value in found.groups()]


def main():
    folders = [Path(argument) for argument in sys.argv[1:]]
    if not folders:
        usage()
    print("run, core tails with the circuit and with the ideal buffer (mA), error, replica (V)")
    for folder in folders:
        print(f"string_share: running {folder.name}", file=sys.stderr)
        lines = (folder / "cells.spice").read_text().split("\n")
        owners = subcircuit_of(lines)
        tails = tail_currents(lines, owners)
        circuit, replica = operating_point(folder, lines, tails, "circuit")

        # Reference run, with no string current in the replica node
        ideal, _ = operating_point(folder, buffered(lines, owners), tails, "buffer")
        error = 100 * (circuit / ideal - 1)
        print(f"{folder.name}: {circuit * 1e3:.4f} / {ideal * 1e3:.4f} mA, share_error_pct = {error:+.2f}, "
              f"replica {replica:.4f} V")


if __name__ == "__main__":
    main()
