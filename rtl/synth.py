#!/usr/bin/env python3
"""Sequencer synthesis to a SPICE netlist of sky130_fd_sc_hd cells."""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "seq"
TOP = "anslo_seq"
SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
CONSTANTS = {"0": "vss", "1": "vdd"}


def kit_ports(path, wanted):
    """Port order of each wanted cell, from the kit's own subcircuits."""
    ports = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] in wanted:
            ports[words[1]] = words[2:]
    missing = sorted(set(wanted) - set(ports))
    if missing:
        sys.exit(f"error: the kit netlist has no subcircuit for {', '.join(missing)}")
    return ports


def net_names(module):
    """A name for every net bit, ports first, then public nets. Others are numbered by node()."""
    names = {}
    for name, port in module["ports"].items():
        for index, bit in enumerate(port["bits"]):
            names.setdefault(bit, name if len(port["bits"]) == 1 else f"{name}_{index}")
    for name, net in module["netnames"].items():
        if net.get("hide_name"):
            continue
        clean = re.sub(r"\W", "_", name)
        for index, bit in enumerate(net["bits"]):
            if not isinstance(bit, int):
                continue
            names.setdefault(bit, clean if len(net["bits"]) == 1 else f"{clean}_{index}")
    return names


def node(bit, names):
    if isinstance(bit, int):
        return names.get(bit, f"net{bit}")
    if bit in CONSTANTS:
        return CONSTANTS[bit]
    sys.exit(f"error: the netlist holds an undefined bit {bit!r}")


def main():
    pdk = Path(os.environ["PDK_ROOT"])
    kit = pdk / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    OUT.mkdir(parents=True, exist_ok=True)

    # Synthesise
    print("synthesis: yosys rtl/synth.tcl", flush=True)
    environment = dict(os.environ, TMPDIR="/tmp")
    subprocess.run(["yosys", "-q", "-l", str(OUT / "synth.log"), "-c", "rtl/synth.tcl"],
                   cwd=ROOT, env=environment, check=True)

    # Read the mapped design
    design = json.loads((OUT / f"{TOP}.json").read_text())
    module = design["modules"][TOP]
    cells = module["cells"]
    ports = kit_ports(kit, {cell["type"] for cell in cells.values()})
    names = net_names(module)
    print(f"synthesis: {len(cells)} cells of {len(ports)} kinds", flush=True)

    # Check that every port is a net of its own
    port_bits = [bit for port in module["ports"].values() for bit in port["bits"]]
    if len(set(port_bits)) != len(port_bits) or not all(isinstance(bit, int) for bit in port_bits):
        sys.exit("error: a port is tied to another port or to a constant, and needs a buffer")

    # Write each instance in the kit's port order
    lines = [f"* Sequencer as sky130_fd_sc_hd cells, written by rtl/synth.py from {OUT.name}/{TOP}.json", ""]
    lines.append(f".subckt {TOP} " + " ".join([*module["ports"], "vdd", "vss"]))
    for index, (name, cell) in enumerate(sorted(cells.items())):
        order = ports[cell["type"]]
        connections = cell["connections"]
        unknown = set(connections) - set(order)
        if unknown:
            sys.exit(f"error: {cell['type']} has no pin {', '.join(sorted(unknown))} in the kit netlist")
        nodes = []
        for pin in order:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
            elif pin in connections:
                nodes.append(node(connections[pin][0], names))
            else:
                sys.exit(f"error: pin {pin} of {cell['type']} is left open")
        label = name if re.fullmatch(r"\w+", name) else f"cell{index}"
        lines.append(f"x{label} " + " ".join(nodes) + f" {cell['type']}")
    lines += [f".ends {TOP}", ""]

    target = OUT / f"{TOP}.spice"
    target.write_text("\n".join(lines))
    print(f"synthesis: wrote {target.relative_to(ROOT)}", flush=True)


if __name__ == "__main__":
    main()
