"""Sequencer flow"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
RESULTS = WORK / "results" / "sky130hd" / "anslo_seq" / "base"
REPORTS = WORK / "reports" / "sky130hd" / "anslo_seq" / "base"
LOGS = WORK / "logs" / "sky130hd" / "anslo_seq" / "base"
CONFIG = ROOT / "flow" / "config.mk"
CORES = 2
CORNERS = ["slow", "fast"]

# The only loads allowed on the clk port net
CLOCK_LOADS = {("gate_set_cell", "sky130_fd_sc_hd__nor2b_1", "A"), ("gate_and", "sky130_fd_sc_hd__and2_1", "A")}

LAYOUT_TCL = """
read_db {odb}
set block [ord::get_db_block]

# List the clk port net's loads
foreach iterm [[[$block findBTerm clk] getNet] getITerms] {{
  puts "clock load: [[$iterm getInst] getName] [[[$iterm getInst] getMaster] getName] [[$iterm getMTerm] getName]"
}}

# List the outputs that drive nothing
foreach inst [$block getInsts] {{
  foreach iterm [$inst getITerms] {{
    if {{[$iterm getSigType] ne "SIGNAL" || ![$iterm isOutputSignal]}} continue
    set net [$iterm getNet]
    if {{$net eq "NULL" || [llength [$net getITerms]] + [llength [$net getBTerms]] < 2}} {{
      puts "open output: [$inst getName]/[[$iterm getMTerm] getName]"
    }}
  }}
}}

check_antennas
"""

TIMING_TCL = """
read_liberty {liberty}
read_db {odb}
read_sdc {sdc}
set_propagated_clock [all_clocks]
read_spef {spef}
report_parasitic_annotation -report_unannotated
report_checks -path_delay max -format end -group_path_count 3
report_checks -path_delay min -format end -group_path_count 3
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
"""


class FlowError(Exception):
    pass


def need(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path


def openroad(script, folder, name):
    """Run one openroad session and return its output."""
    tcl = folder / f"{name}.tcl"
    tcl.write_text(script)
    result = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(tcl)],
                            cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FlowError(f"openroad {name} exited with {result.returncode}, see {folder / name}.log")
    return result.stdout


def one(pattern, text, what):
    """The single match of pattern in text."""
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"{what}: expected one line, found {len(found)}")
    return found[0]


def check_layout(folder):
    """Check the clk port net, list open outputs and count antenna violations."""
    output = openroad(LAYOUT_TCL.format(odb=need(RESULTS / "6_final.odb")), folder, "layout")
    loads = set(tuple(line.split()[2:]) for line in output.splitlines() if line.startswith("clock load: "))
    if loads != CLOCK_LOADS:
        extra = sorted(" ".join(load) for load in loads - CLOCK_LOADS)
        missing = sorted(" ".join(load) for load in CLOCK_LOADS - loads)
        raise FlowError(f"clk port net reaches {extra or 'nothing else'} and misses {missing or 'nothing'}")
    print("layout: clk reaches only gate_set_cell/A and gate_and/A", flush=True)
    open_outputs = {line.split()[2] for line in output.splitlines() if line.startswith("open output: ")}
    antennas = int(one(r"^\[INFO ANT-0002\] Found (\d+) net violations\.$", output, "check_antennas"))
    print(f"layout: {antennas} antenna violations", flush=True)
    return open_outputs, antennas


def count_drc():
    """Count detailed-route violations in the report and check the router's last count."""
    count = 0
    for number, line in enumerate(need(REPORTS / "5_route_drc.rpt").read_text().splitlines(), 1):
        if line.startswith("violation type: "):
            count += 1
        elif not (line.strip() == "" or (line.startswith(("\t", " ")) and count)):
            raise FlowError(f"5_route_drc.rpt line {number} not understood: {line!r}")
    logged = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$",
                        need(LOGS / "5_2_route.log").read_text(), re.MULTILINE)
    if not logged:
        raise FlowError("5_2_route.log gives no violation count")
    if int(logged[-1]) != count:
        raise FlowError(f"5_route_drc.rpt lists {count} violations, the router's log {logged[-1]}")
    print(f"routing: {count} detailed-route violations", flush=True)
    return count


def liberty(corner):
    """The corner's Liberty file, as flow/config.mk gives it to the flow."""
    name = one(rf"^export {corner.upper()}_LIB_FILES = \$\(LIB_DIR\)/(\S+\.lib)$", CONFIG.read_text(),
               f"{corner} Liberty file in flow/config.mk")
    return need(Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/lib" / name)


def time_corner(corner, folder, open_outputs):
    """Worst of setup and hold at one Liberty corner, routed parasitics, one corner loaded."""
    library = liberty(corner)
    script = TIMING_TCL.format(liberty=library, odb=RESULTS / "6_final.odb", sdc=need(ROOT / "flow/anslo_seq.sdc"),
                               spef=need(RESULTS / "6_final.spef"))
    output = openroad(script, folder, f"timing_{corner}")

    # Accept unannotated drivers only on outputs that drive nothing
    if one(r"^Found (\d+) partially unannotated drivers\.$", output, f"{corner} annotation") != "0":
        raise FlowError(f"{corner}: partially unannotated drivers")
    unannotated = int(one(r"^Found (\d+) unannotated drivers\.$", output, f"{corner} annotation"))
    listed = one(r"^Found \d+ unannotated drivers\.\n((?: \S+\n)*)Found", output, f"{corner} annotation").split()
    if len(listed) != unannotated or not set(listed) <= open_outputs:
        raise FlowError(f"{corner}: loaded nets without parasitics among {listed}")

    setup = float(one(r"^worst slack max (-?\d+\.\d+)$", output, f"{corner} setup slack"))
    hold = float(one(r"^worst slack min (-?\d+\.\d+)$", output, f"{corner} hold slack"))
    print(f"timing: {corner} ({library.name}) setup {setup:.4f} ns, hold {hold:.4f} ns", flush=True)
    return min(setup, hold)


def report():
    """Time and count the routed design, and print the figures."""
    folder = Path(os.environ.get("SIGNOFF_DIR", WORK / "report"))
    folder.mkdir(parents=True, exist_ok=True)
    open_outputs, antennas = check_layout(folder)
    violations = count_drc() + antennas
    slack = {corner: time_corner(corner, folder, open_outputs) for corner in CORNERS}
    print(f"slack_slow_ns = {slack['slow']:.4f}")
    print(f"slack_fast_ns = {slack['fast']:.4f}")
    print(f"violations = {violations}")


def build():
    """Run the stock flow from an empty build/flow, then report and write the routed netlist."""
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    log = WORK / "flow.log"
    command = ["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={WORK}", f"ANSLO_ROOT={ROOT}", f"NUM_CORES={CORES}", "finish"]
    print(f"flow: ORFS on sky130hd, {CORES} cores, log in {log.relative_to(ROOT)}", flush=True)

    # Run the flow, printing each stage as it starts
    with log.open("w") as stream, subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                                   text=True) as process:
        for line in process.stdout:
            stream.write(line)
            stage = re.match(r"Running \S+, stage (\S+)$", line)
            if stage:
                print(f"flow: {stage.group(1)}", flush=True)
    if process.returncode != 0:
        print("".join(log.read_text().splitlines(keepends=True)[-30:]), end="")
        raise FlowError(f"ORFS exited with {process.returncode}")
    report()

    # Write the routed netlist for the sleep bench
    subprocess.run(["openroad", "-no_init", "-no_splash", "-python", "-exit", str(ROOT / "flow/spice_netlist.py"),
                    str(RESULTS / "6_final.odb"), str(RESULTS / "6_final.spef"), str(WORK / "anslo_seq.spice")],
                   check=True)


def main():
    steps = {"build": build, "report": report}
    if len(sys.argv) != 2 or sys.argv[1] not in steps:
        sys.exit(f"usage: {sys.argv[0]} build|report")
    try:
        steps[sys.argv[1]]()
    except (FlowError, subprocess.CalledProcessError) as error:
        sys.exit(f"error: {error}")


if __name__ == "__main__":
    main()
