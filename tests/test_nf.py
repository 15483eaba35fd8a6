"""Noise figure script tests"""

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import nf  # noqa: E402
from measure.reader import InputError  # noqa: E402
from tests.scripts import run_measure  # noqa: E402

PAD_DECK = ROOT / "tests" / "cases" / "noise_pad_6db.spice"
PAD_LOSS = 10 ** (6 / 10)
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


def run_pad(folder, celsius):
    """Run the 6 dB pad at the given temperature and return the run folder."""
    deck = PAD_DECK.read_text().replace(".temp 16.85", f".temp {celsius}")
    (folder / "pad.spice").write_text(deck)
    (folder / ".spiceinit").write_text(SPICEINIT)
    assert shutil.which("ngspice"), "ngspice is not on the path"
    result = subprocess.run(["ngspice", "-b", "pad.spice"], cwd=folder,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "SPARSE" in result.stdout + result.stderr, "the pad did not run under the Sparse solver"
    return folder


def run_script(folder, temperature="27"):
    return run_measure("nf", folder, temperature=temperature)


def printed_figure(output, name):
    values = [line.split("=")[1] for line in output.splitlines() if line.startswith(f"{name} =")]
    assert len(values) == 1, output
    return float(values[0])


def pad_figure_db(kelvin):
    return 10 * math.log10(1 + (PAD_LOSS - 1) * kelvin / 290)


def test_one_source_resistor_of_noise_is_3_db():
    density = 4 * 1.380649e-23 * 290 * 200
    assert nf.noise_figure_db(density, 200) == pytest.approx(10 * math.log10(2), abs=1e-9)


# Run the pad at 290 K, where its noise figure equals its loss, and hot
# Hot, the expected 6.70 dB differs from the loss by 0.7 dB, so the script must keep T0 at 290 K.
@pytest.mark.parametrize("celsius, kelvin", [("16.85", 290), ("85", 358.15)])
def test_pad(tmp_path, celsius, kelvin):
    folder = run_pad(tmp_path, float(celsius))
    result = run_script(folder, celsius)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    assert printed_figure(result.stdout, "nf_db") == pytest.approx(pad_figure_db(kelvin), abs=0.1)


def test_missing_file_fails(tmp_path):
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "nf_db" not in result.stdout
    assert "missing" in result.stderr


def test_missing_run_folder_fails():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, "measure/nf.py"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "nf_db" not in result.stdout


GOOD = "frequency_hz = 2.44E+09\ninput_noise_v2_per_hz = 6.8E-18\nsource_ohm = 200\n"


@pytest.mark.parametrize("text", [
    "",
    "\n\n",
    GOOD.replace("6.8E-18", "abc"),
    GOOD.replace("6.8E-18", "nan"),
    GOOD.replace("6.8E-18", ""),
    GOOD.replace("6.8E-18", "-6.8E-18"),
    GOOD.replace("6.8E-18", "0"),
    GOOD.replace("source_ohm = 200\n", ""),
    GOOD.replace("200", "0"),
    GOOD + "source_ohm = 200\n",
    GOOD + "Error: no such vector\n",
    GOOD.replace(" = ", " "),
])
def test_garbled_file_fails(tmp_path, text):
    (tmp_path / "noise.txt").write_text(text)
    with pytest.raises(InputError):
        values = nf.read_noise(tmp_path / "noise.txt")
        nf.noise_figure_db(values["input_noise_v2_per_hz"], values["source_ohm"])
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "nf_db" not in result.stdout
