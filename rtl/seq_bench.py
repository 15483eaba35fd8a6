"""Sequencer bench on the RTL and the routed netlist"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
ROUTED = ROOT / "build/flow/results/sky130hd/anslo_seq/base/6_final.v"


def simulate(name, defines, sources, folder):
    """Compile and run the testbench, and return its failure count."""
    binary = folder / f"{name}.vvp"
    log = folder / f"{name}.log"
    compile_command = ["iverilog", "-g2012", *defines, "-o", str(binary), *map(str, sources), "rtl/anslo_seq_tb.sv"]
    with log.open("w") as stream:
        for command in (compile_command, ["vvp", "-n", str(binary)]):
            result = subprocess.run(command, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT)
            if result.returncode != 0:
                sys.exit(f"error: {command[0]} exited with {result.returncode} on the {name} run, see {log}")
    text = log.read_text()
    failures = re.findall(r"^failures = (\d+)$", text, re.MULTILINE)
    checks = re.findall(r"^checks = (\d+)$", text, re.MULTILINE)
    if len(failures) != 1 or len(checks) != 1:
        sys.exit(f"error: the {name} run printed no single failure count, see {log}")
    for line in text.splitlines():
        if line.startswith("FAIL"):
            print(f"{name}: {line}")
    print(f"{name}: {checks[0]} checks, {failures[0]} failed", flush=True)
    return int(failures[0])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/seq_bench"))
    folder.mkdir(parents=True, exist_ok=True)
    models = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    if not ROUTED.is_file():
        sys.exit(f"error: missing {ROUTED.relative_to(ROOT)}, run make flow")

    # Run the RTL
    print("rtl: rtl/anslo_seq.sv", flush=True)
    total = simulate("rtl", [], [ROOT / "rtl/anslo_seq.sv"], folder)

    # Run the routed netlist on the kit's cell models without delays
    # The bench checks edge times to 1 ps, so the models run as zero-delay logic, and the
    # flow's own timing covers the delays.
    print(f"routed: {ROUTED.relative_to(ROOT)}", flush=True)
    total += simulate("routed", ["-DROUTED", "-DFUNCTIONAL", "-DUNIT_DELAY="],
                      [models / "primitives.v", models / "sky130_fd_sc_hd.v", ROUTED], folder)

    print(f"failures = {total}")


if __name__ == "__main__":
    main()
