"""Swing script tests"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import swing, swing_record  # noqa: E402
from measure.reader import InputError  # noqa: E402
from tests.scripts import printed, run_measure  # noqa: E402

F0 = 2.44e9
VDD = 1.8
START = 100e-9

# Gain against available power, with 0.5 dB of compression at -10 dBm and 2 dB at 0 dBm
# Between -10 and 0 dBm the gain falls linearly in dB, so it is 1 dB under the small-signal
# gain at -10 + 0.5 / 1.5 * 10 dBm.
GAINS = {-30.0: 12.0, -20.0: 12.0, -10.0: 11.5, 0.0: 10.0}
P1DB = -10 + 10 / 3

# Quiet node voltages, as at the operating point
QUIET = {"xdut.inp": 0.43, "xdut.inn": 0.43, "xdut.gin": 1.27, "xdut.gcas": 1.46,
         "xdut.gtp": 1.10, "xdut.gtn": 1.10}


def emf(pin):
    return math.sqrt(8 * 200 * 1e-3 * 10 ** (pin / 10))


def side_swing(pin):
    """Peak swing of each output, half the differential output."""
    return 10 ** (GAINS[pin] / 20) * emf(pin) / 2


# Put the cascode drains so that M2 and M4 reach exactly 1.98 V drain to source at -10 dBm
DRAIN = VDD + side_swing(-10.0) - 1.98


def record(pin, outn_offset=0.0):
    """One power's rows of time, power and node voltages, 50 periods and two samples."""
    time = START + np.arange(swing.PERIODS * swing.SAMPLES_PER_PERIOD + 2) / (swing.SAMPLES_PER_PERIOD * F0)
    tone = np.sin(2 * math.pi * F0 * (time - START))
    nodes = dict(QUIET)
    nodes["outp"] = VDD + side_swing(pin) * tone
    nodes["outn"] = VDD + outn_offset - side_swing(pin) * tone
    nodes["xdut.xcore.d1p"] = np.full(len(time), DRAIN)
    nodes["xdut.xcore.d1n"] = np.full(len(time), DRAIN)
    columns = [time, np.full(len(time), pin)]
    columns += [np.broadcast_to(nodes[node], time.shape) for node in swing.NODES]
    return np.array(columns).T


def write_swing(path, powers=tuple(GAINS), outn_offset=0.0):
    lines = [f"f0_hz = {F0:.6e}"]
    for pin in powers:
        lines.append(" " + " ".join(f"{name:<15}" for name in swing.COLUMNS))
        for row in record(pin, outn_offset):
            lines.append(" " + " ".join(f"{value: .8e}" for value in row))
    path.write_text("\n".join(lines) + "\n")


def run_script(folder):
    return run_measure("swing", folder)


def test_known_swing(tmp_path):
    write_swing(tmp_path / "swing.txt")
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = printed(result.stdout)
    assert figures["gain_small_db"] == pytest.approx(12.0, abs=1e-3)
    assert figures["p1db_dbm"] == pytest.approx(P1DB, abs=1e-3)
    assert figures["safe_dbm"] == pytest.approx(-10.0, abs=1e-3)
    assert figures["m2_vds_v"] == pytest.approx(1.98, abs=1e-4)
    assert figures["m4_vds_v"] == pytest.approx(1.98, abs=1e-4)
    assert figures["stress_max_v"] == pytest.approx(1.98, abs=1e-4)
    assert figures["mf1_vds_v"] == pytest.approx(0.43, abs=1e-6)
    assert figures["m1_vgs_v"] == pytest.approx(1.27 - 0.43, abs=1e-6)
    assert figures["mixer_gate_v"] == pytest.approx(VDD + side_swing(-10.0), abs=1e-4)


@pytest.mark.parametrize("offset", [0.05, -0.05])
def test_mixer_gate_takes_the_higher_side(tmp_path, offset):
    write_swing(tmp_path / "swing.txt", outn_offset=offset)
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = printed(result.stdout)
    assert figures["mixer_gate_v"] == pytest.approx(VDD + side_swing(-10.0) + max(offset, 0), abs=1e-4)


def test_powers_in_either_order(tmp_path):
    write_swing(tmp_path / "swing.txt", powers=tuple(reversed(list(GAINS))))
    figures = printed(run_script(tmp_path).stdout)
    assert figures["p1db_dbm"] == pytest.approx(P1DB, abs=1e-3)
    assert figures["safe_dbm"] == pytest.approx(-10.0, abs=1e-3)


def test_no_compression_fails(tmp_path):
    write_swing(tmp_path / "swing.txt", powers=(-30.0, -20.0, -10.0))
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "does not fall 1 dB" in result.stderr


def test_missing_stress_power_fails(tmp_path):
    write_swing(tmp_path / "swing.txt", powers=(-30.0, -20.0, 0.0))
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert not printed(result.stdout)


def test_missing_file_fails(tmp_path):
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "missing" in result.stderr


def good_text(tmp_path):
    write_swing(tmp_path / "swing.txt")
    return (tmp_path / "swing.txt").read_text()


def replace_line(text, number, line):
    lines = text.splitlines()
    lines[number] = line
    return "\n".join(lines)


@pytest.mark.parametrize("garble", [
    lambda text: "",
    lambda text: "\n".join(text.splitlines()[1:]),
    lambda text: "\n".join(text.splitlines()[:1] + text.splitlines()[2:]),
    lambda text: replace_line(text, 0, "f0_hz = abc"),
    lambda text: replace_line(text, 0, "f0_hz = -2.44e9"),
    lambda text: replace_line(text, 40, " 2.1e-07 abc"),
    lambda text: replace_line(text, 40, " 2.1e-07 -30 1.8"),
    lambda text: text.replace("v(outp)", "v(out)", 1),
    lambda text: text[: len(text) // 9],
])
def test_garbled_file_fails(tmp_path, garble):
    (tmp_path / "swing.txt").write_text(garble(good_text(tmp_path)))
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert not printed(result.stdout)


def sim_line(corner, boost):
    """One corner's line as signoff sim prints it, with M2's drain the largest voltage unless boost moves it."""
    figures = {"gain_small_db": 12.0, "p1db_dbm": -9.5, "safe_dbm": -12.0, "stress_max_v": 2.1,
               "mixer_gate_v": 2.6}
    for device in swing.DEVICES:
        for pair in ("vds", "vgs", "vgd"):
            figures[f"{device}_{pair}_v"] = 1.0
    figures["m2_vds_v"] = 2.1
    figures["m4_vds_v"] = 2.1 + boost
    return f"swing {corner}: " + ", ".join(f"{name}={value}" for name, value in figures.items())


@pytest.mark.parametrize("boost, worst", [(0.05, "m4_vds"), (-0.05, "m2_vds")])
def test_record_names_the_worst_device(boost, worst):
    output = "\n".join(sim_line(corner, boost) for corner in swing_record.CORNERS)
    text, table = swing_record.record(output)
    rows = [line.split() for line in text.splitlines() if not line.startswith("#")][1:]
    assert [row[0] for row in rows] == list(swing_record.CORNERS)
    assert all(row[-1] == worst for row in rows)
    assert "-9.5" in table


def test_record_without_a_corner_fails():
    output = "\n".join(sim_line(corner, 0.0) for corner in swing_record.CORNERS[:-1])
    with pytest.raises(InputError):
        swing_record.record(output)
