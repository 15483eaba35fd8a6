"""ANSLO bias servo loop gain"""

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
ac dec 50 1 1e10
let loop = -v(xdut.xbias.half) / v(xdut.xbias.half_loop)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
let dc_db = loop_db[0]
echo "loop_dc_db = $&dc_db"
meas ac unity_hz when loop_db=0 fall=1
meas ac unity_deg find loop_deg when loop_db=0 fall=1
meas ac turn_db find loop_db when loop_deg=-180 fall=1
.endc
.end
"""


def usage():
    print("usage: python3 measure/servo_loop.py RUN_FOLDER ...")
    print("Each folder is a schematic run of the ac bench, for example")
    print("build/signoff/anslo.sim.ac/spec/ac/ff_hot_code_15.0.")
    sys.exit(2)


def broken(lines):
    """Break the loop at xpsense's gate, which keeps its DC through an inductor and takes the AC drive."""
    result = []
    count = 0
    for line in lines:
        words = line.split()
        if words[:1] == ["xpsense"] and words[2] == "half":
            words[2] = "half_loop"
            result.append(" ".join(words))
            result += ["lbreak half half_loop 1e9", "cbreak half_loop drive 1", "vdrive drive vss dc 0 ac 1"]
            count += 1
            continue
        result.append(line)
    if count != 1:
        raise SystemExit("xpsense not found once in the schematic bias")
    return result


def main():
    folders = [Path(argument) for argument in sys.argv[1:]]
    if not folders:
        usage()
    for folder in folders:
        print(f"servo_loop: running {folder.name}", file=sys.stderr)
        work = folder / "loop"
        shutil.rmtree(work, ignore_errors=True)
        work.mkdir()

        # Silence the RF source, so that only the loop's drive moves
        deck = (folder / "run.sp").read_text()
        deck = deck[:deck.index(".control")] + CONTROL
        deck = deck.replace("dc 0 ac 0.5", "dc 0").replace("dc 0 ac -0.5", "dc 0")
        (work / "run.sp").write_text(deck)
        lines = (folder / "cells.spice").read_text().split("\n")
        (work / "cells.spice").write_text("\n".join(broken(lines)) + "\n")
        (work / ".spiceinit").write_text(START)
        output = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, capture_output=True, text=True).stdout
        figures = dict(re.findall(r"^(loop_dc_db|unity_hz|unity_deg|turn_db)\s*=\s*(\S+)", output, re.M))
        if len(figures) < 4:
            raise SystemExit(f"missing figures in {work}")
        print(f"{folder.name}: loop gain {float(figures['loop_dc_db']):.1f} dB, "
              f"unity {float(figures['unity_hz']) / 1e6:.2f} MHz, "
              f"phase margin {180 + float(figures['unity_deg']):.1f} deg, "
              f"gain margin {-float(figures['turn_db']):.1f} dB")


if __name__ == "__main__":
    main()
