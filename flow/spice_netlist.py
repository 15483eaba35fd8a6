"""Routed sequencer as a SPICE netlist"""

import os
import re
import sys
from pathlib import Path

import odb

# Find the shared reader beside this file, since OpenROAD starts it as a script
sys.path.insert(0, str(Path(__file__).resolve().parent))
from kit_netlist import subcircuits  # noqa: E402

TOP = "anslo_seq"
PORTS = ["clk", "rst_n", "pd", "en", "clamp", "ready"]
SUPPLIES = {"VDD": "vdd", "VSS": "vss"}
UNITS = {"PF": 1e-12, "FF": 1e-15}


def kit_cells(path):
    """Port order of every kit cell, and whether it holds any device."""
    return {name: [ports, any(words[0][0].lower() in "xmdrc" for words in body)]
            for name, ports, body in subcircuits(path)}


def wire_capacitance(path):
    """Total capacitance of each extracted net, in farads."""
    text = path.read_text()
    unit = re.search(r"^\*C_UNIT\s+(\S+)\s+(\S+)", text, re.MULTILINE)
    if not unit or unit.group(2).upper() not in UNITS:
        sys.exit(f"error: {path.name} has no capacitance unit that this script reads")
    scale = float(unit.group(1)) * UNITS[unit.group(2).upper()]
    names = dict(re.findall(r"^(\*\d+)\s+(\S+)$", text, re.MULTILINE))
    capacitance = {}
    for net, value in re.findall(r"^\*D_NET\s+(\S+)\s+(\S+)$", text, re.MULTILINE):
        capacitance[names.get(net, net)] = float(value) * scale
    if not capacitance:
        sys.exit(f"error: {path.name} holds no net")
    return capacitance


def spice_name(name):
    return re.sub(r"\W", "_", name.replace("\\", ""))


def main():
    odb_path, spef_path, target = (Path(argument) for argument in sys.argv[1:4])
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    cells = kit_cells(kit)

    # Read the routed design
    database = odb.dbDatabase.create()
    odb.read_db(database, str(odb_path))
    block = database.getChip().getBlock()
    ports = sorted(bterm.getName() for bterm in block.getBTerms() if bterm.getSigType() == "SIGNAL")
    if ports != sorted(PORTS):
        sys.exit(f"error: the routed design has ports {ports}, not {PORTS}")

    # Name every signal net, ports by their own names
    nodes = {}
    for net in block.getNets():
        if net.getSigType() in ("POWER", "GROUND"):
            if net.getName() not in SUPPLIES:
                sys.exit(f"error: supply net {net.getName()} is neither VDD nor VSS")
            nodes[net.getName()] = SUPPLIES[net.getName()]
            continue
        bterms = list(net.getBTerms())
        nodes[net.getName()] = bterms[0].getName() if bterms else spice_name(net.getName())
    if len(set(nodes.values())) != len(nodes):
        sys.exit("error: two nets share a SPICE name")

    # Write each cell that holds devices, in the kit's port order
    lines = [f"* Routed sequencer as sky130_fd_sc_hd cells with extracted wire capacitance, "
             f"written by flow/spice_netlist.py from {odb_path.name} and {spef_path.name}", ""]
    lines.append(f".subckt {TOP} " + " ".join(PORTS + ["vdd", "vss"]))
    written = skipped = 0
    for inst in sorted(block.getInsts(), key=lambda inst: inst.getName()):
        master = inst.getMaster().getName()
        if master not in cells:
            sys.exit(f"error: the kit netlist has no subcircuit for {master}")
        order, devices = cells[master]
        if not devices:
            skipped += 1
            continue
        pins = {}
        for iterm in inst.getITerms():
            net = iterm.getNet()
            pin = iterm.getMTerm().getName()
            if net:
                pins[pin] = nodes[net.getName()]
            elif iterm.isOutputSignal():
                pins[pin] = spice_name(f"open_{inst.getName()}_{pin}")
            else:
                sys.exit(f"error: input {inst.getName()}/{pin} is left open")
        if set(pins) != set(order):
            sys.exit(f"error: {master} pins {sorted(pins)} differ from the kit's {sorted(order)}")
        lines.append(f"x{spice_name(inst.getName())} " + " ".join(pins[pin] for pin in order) + f" {master}")
        written += 1

    # Put each net's wire capacitance to vss
    capacitance = wire_capacitance(spef_path)
    for net in block.getNets():
        name = net.getName()
        if net.getSigType() in ("POWER", "GROUND"):
            continue
        if name not in capacitance:
            if len(list(net.getITerms())) + len(list(net.getBTerms())) > 1:
                sys.exit(f"error: net {name} has no extracted capacitance")
            continue
        lines.append(f"cw_{nodes[name]} {nodes[name]} vss {capacitance.pop(name):.6g}")
    if capacitance:
        sys.exit(f"error: extracted nets {sorted(capacitance)} are not in the design")
    lines += [f".ends {TOP}", ""]

    target.write_text("\n".join(lines))
    print(f"netlist: {written} cells with devices, {skipped} without (fill and taps), "
          f"wrote {target}", flush=True)


if __name__ == "__main__":
    main()
