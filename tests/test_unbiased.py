"""Unbiased LNA prints no figure"""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
FIGURES = ("gain_min_db", "s11_max_db", "gain_db", "supply_ma", "k_min", "gcm_min_ms")
DECKS = {"ac": [], "stab": ["stab.txt"], "noise": ["noise.txt"], "twotone": ["twotone.txt"]}


def bench_lines(deck, lines):
    """Deck lines without the cells, with the bench's own included files written in place."""
    body = []
    for line in lines:
        if line.startswith(".include ../spice/"):
            continue
        if line.startswith(".include "):
            included = deck.parent / line.split()[1]
            body += bench_lines(included, included.read_text().splitlines())
            continue
        body.append(line)
    return body


def unbiased_deck(deck, cells):
    """The bench deck with the kit models, the cells and en tied to vss."""
    pdk = os.environ.get("PDK_ROOT")
    assert pdk, "PDK_ROOT is not set, so the kit models can't be loaded"
    lines = deck.read_text().splitlines()
    header = [
        f".lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice tt",
        ".param vdd=1.8",
        ".temp 27",
    ] + [f".include {cell}" for cell in cells]
    text = "\n".join([lines[0]] + header + bench_lines(deck, lines[1:])) + "\n"

    # Hold en low in place of the supply
    held, count = re.subn(r"^ven en 0 \{vdd\}$", "ven en 0 0", text, flags=re.MULTILINE)
    assert count == 1, f"{deck.name} has no 'ven en 0 {{vdd}}' line to hold low"
    return held


def run_unbiased(folder, deck, cells):
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "run.spice").write_text(unbiased_deck(deck, cells))
    assert shutil.which("ngspice"), "ngspice is not on the path"
    result = subprocess.run(["ngspice", "-b", "run.spice"], cwd=folder,
                            capture_output=True, text=True)
    return result.stdout + result.stderr


def cell_files():
    return sorted(str(path) for path in (ROOT / "spice").glob("*.spice"))


@pytest.mark.parametrize("bench", sorted(DECKS))
def test_unbiased_prints_no_figure(tmp_path, bench):
    print(f"unbiased: running bench/{bench}.spice with en low")
    output = run_unbiased(tmp_path, ROOT / "bench" / f"{bench}.spice", cell_files())
    print(output[-2000:])

    current = re.search(r"supply current at the operating point: (\S+) A", output)
    assert current, "the deck did not report its supply current"
    assert float(current.group(1)) < 1e-3
    assert "no figure: supply current under 1 mA" in output
    for name in FIGURES + ("nf_db",):
        assert not re.search(rf"^\s*{name}\s*=", output, flags=re.MULTILINE), f"{name} was printed"
    for data in DECKS[bench]:
        assert not (tmp_path / data).exists(), f"{data} was written"
