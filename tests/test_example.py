"""Datasheet example deck"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.reader import sim_figures  # noqa: E402

EXAMPLE = ROOT / "doc" / "example"
NAMES = ("lna_ma", "model_ma", "lna_db", "model_db")


def example_figures():
    """Run the example as a user would, from its folder with its own .spiceinit."""
    assert shutil.which("ngspice"), "ngspice is not on the path"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set, so the example can't load the kit"
    assert (ROOT / "build/model/anslo_lna.osdi").is_file(), "the model is not compiled, run make model"
    print("example: running doc/example/anslo_example.spice")
    result = subprocess.run(["ngspice", "-b", "anslo_example.spice"], cwd=EXAMPLE,
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output[-2000:]
    figures = {}
    for name in NAMES:
        values = re.findall(rf"^{name} = (\S+)$", output, flags=re.MULTILINE)
        assert len(values) == 1, f"the example printed {name} {len(values)} times"
        figures[name] = float(values[0])
    print(f"example: {figures}")
    return figures


def signoff_current():
    """Supply current of the ac deck at tt and code 8 on the schematic, as signoff runs it."""
    assert shutil.which("signoff"), "signoff is not on the path"
    print("example: running the ac deck through signoff sim at tt")
    result = subprocess.run(["signoff", "sim", "signoff/anslo.toml", "ac", "--corner", "tt",
                             "--at", "code=8", "--samples", "0", "--schematic", "--out", "build/example"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    runs = sim_figures(result.stdout, "ac", "tt")
    assert list(runs) == [8], f"expected one run at code 8, read {list(runs)}"
    return runs[8]["supply_ma"]


def test_example_matches_signoff():
    figures = example_figures()
    reference = signoff_current()
    print(f"example: {figures['lna_ma']:.4g} mA against {reference:.4g} mA from the ac deck")
    assert abs(figures["lna_ma"] / reference - 1) <= 0.02
