"""Stability script tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import stab  # noqa: E402
from measure.reader import InputError  # noqa: E402
from tests.scripts import printed, run_measure  # noqa: E402

FREQUENCY = np.logspace(8, np.log10(2e10), 116)
OMEGA = 2 * np.pi * FREQUENCY
MS = 1e-3

# Nodes of the balanced networks, as the bench numbers its ports
INP, INN, OUTP, OUTN = 0, 1, 2, 3


def stamp(admittance, a, b, value):
    """Add an element between nodes a and b (None for ground) at every frequency."""
    value = np.broadcast_to(value, FREQUENCY.shape)
    admittance[:, a, a] += value
    if b is not None:
        admittance[:, b, b] += value
        admittance[:, a, b] -= value
        admittance[:, b, a] -= value


def balanced_network(series, shunt, across_input=0.0, across_output=0.0, input_shunt=0.0):
    """Four-port of a balanced pi: series on each line, shunt at each node, elements across each pair."""
    admittance = np.zeros((len(FREQUENCY), 4, 4), dtype=complex)
    stamp(admittance, INP, OUTP, series)
    stamp(admittance, INN, OUTN, series)
    for node in (INP, INN, OUTP, OUTN):
        stamp(admittance, node, None, shunt)
    stamp(admittance, INP, INN, across_input)
    stamp(admittance, OUTP, OUTN, across_output)
    stamp(admittance, INP, None, input_shunt)
    stamp(admittance, INN, None, input_shunt)
    return admittance


def write_wrdata(path, frequency, admittance):
    """Write the admittance as bench/stab.spice does with wrdata."""
    names, columns = ["frequency"], [frequency]
    for driven in range(4):
        for row in range(4):
            name = f"y{row + 1}{driven + 1}"
            names += [name, name]
            columns += [admittance[:, row, driven].real, admittance[:, row, driven].imag]
    lines = [" " + " ".join(f"{name:<15}" for name in names)]
    for values in zip(*columns):
        lines.append(" " + " ".join(f"{value: .8e}" for value in values))
    path.write_text("\n".join(lines) + "\n")


def run_script(folder):
    return run_measure("stab", folder)


# Check a resistive pi against K worked by hand
# Differential half: y11 = 0.5 + (2 + 2) / 2 = 2.5 mS, y22 = 1.5 + 2 = 3.5 mS, y12 = y21 = -1 mS,
# so K = (2 x 2.5 x 3.5 - 1) / 1 = 16.5. Common mode, outputs open: 2 x (2 + 2 x 2 / 4) = 6 mS.
def test_resistive_pi_by_hand():
    admittance = balanced_network(2 * MS, 2 * MS, across_input=0.5 * MS, across_output=1.5 * MS)
    assert stab.differential_k(admittance) == pytest.approx(np.full(len(FREQUENCY), 16.5), rel=1e-9)
    assert stab.differential_port_conductance(admittance) == pytest.approx(np.full(len(FREQUENCY), 2.5 * MS), rel=1e-9)
    conductance = stab.common_mode_input_conductance(admittance)
    assert conductance == pytest.approx(np.full(len(FREQUENCY), 6 * MS), rel=1e-9)


# Check the sign of Re(y12 y21) with a series capacitor
# The differential half has y12 y21 = -(w C / 2)^2, so K = 1 + 2 G^2 / (w C)^2 and falls with frequency.
def test_series_capacitor_minimum_at_top():
    shunt, capacitance = 2 * MS, 50e-15
    k = stab.differential_k(balanced_network(1j * OMEGA * capacitance, shunt))
    expected = 1 + 2 * shunt**2 / (OMEGA * capacitance) ** 2
    assert k == pytest.approx(expected, rel=1e-9)
    figures = stab.stability_figures(FREQUENCY, balanced_network(1j * OMEGA * capacitance, shunt))
    assert figures["k_min"] == pytest.approx(expected[-1], rel=1e-9)
    assert figures["k_min"] < expected[0]


# Pick the minimum at the bottom of the sweep with a series inductor
def test_series_inductor_minimum_at_bottom():
    shunt, inductance = 2 * MS, 20e-9
    series = 1 / (1j * OMEGA * inductance)
    figures = stab.stability_figures(FREQUENCY, balanced_network(series, shunt))
    expected_k = 1 + 2 * shunt**2 * (OMEGA * inductance) ** 2
    assert figures["k_min"] == pytest.approx(expected_k[0], rel=1e-9)

    # Common mode with the output node open: 2 G (1 + B^2 / (G^2 + B^2)), B = 1 / (w L)
    susceptance = 1 / (OMEGA * inductance)
    expected_conductance = 2 * shunt * (1 + susceptance**2 / (shunt**2 + susceptance**2))
    assert figures["gcm_min_ms"] == pytest.approx(expected_conductance[-1] / MS, rel=1e-9)


# Pick the common-mode minimum at the bottom with a series capacitor
def test_common_mode_minimum_at_bottom():
    shunt, capacitance = 2 * MS, 1e-12
    susceptance = OMEGA * capacitance
    expected = 2 * shunt * (1 + susceptance**2 / (shunt**2 + susceptance**2))
    admittance = balanced_network(1j * susceptance, shunt)
    assert stab.common_mode_input_conductance(admittance) == pytest.approx(expected, rel=1e-9)
    assert stab.stability_figures(FREQUENCY, admittance)["gcm_min_ms"] == pytest.approx(expected[0] / MS, rel=1e-9)


# Report a negative common-mode conductance as it is
# A -5 mS shunt at each input gives 2 x (2 - 5 + 1) = -4 mS.
def test_negative_common_mode_conductance():
    admittance = balanced_network(2 * MS, 2 * MS, input_shunt=-5 * MS)
    figures = stab.stability_figures(FREQUENCY, admittance)
    assert figures["gcm_min_ms"] == pytest.approx(-4.0, rel=1e-9)


# Keep the differential and common modes apart
# A cross-coupled pair looks like -3 mS across the inputs, which lowers K but not the common mode.
def test_cross_coupled_conductance_moves_differential_only():
    admittance = balanced_network(2 * MS, 2 * MS, across_input=-3 * MS, across_output=1.5 * MS)
    # y11 = -3 + 2 = -1 mS, y22 = 3.5 mS, so K = (2 x -1 x 3.5 - 1) / 1 = -8
    figures = stab.stability_figures(FREQUENCY, admittance)
    assert figures["k_min"] == pytest.approx(-8.0, rel=1e-9)
    assert figures["gcm_min_ms"] == pytest.approx(6.0, rel=1e-9)
    assert figures["gdd_min_ms"] == pytest.approx(-1.0, rel=1e-9)


# Flag negative port conductances that K alone misses
# y11 = -3 + 2 = -1 mS and y22 = -4 + 2 = -2 mS give K = (2 x -1 x -2 - 1) / 1 = 3.
def test_negative_ports_with_k_above_one():
    admittance = balanced_network(2 * MS, 2 * MS, across_input=-3 * MS, across_output=-4 * MS)
    figures = stab.stability_figures(FREQUENCY, admittance)
    assert figures["k_min"] == pytest.approx(3.0, rel=1e-9)
    assert figures["gdd_min_ms"] == pytest.approx(-2.0, rel=1e-9)


def test_script_reads_wrdata(tmp_path):
    series = 1 / (1j * OMEGA * 20e-9)
    admittance = balanced_network(series, 2 * MS)
    write_wrdata(tmp_path / "stab.txt", FREQUENCY, admittance)
    result = run_script(tmp_path)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    figures = printed(result.stdout)
    expected = stab.stability_figures(FREQUENCY, admittance)
    assert set(figures) == {"k_min", "gcm_min_ms", "gdd_min_ms"}
    for name in figures:
        assert figures[name] == pytest.approx(expected[name], rel=1e-5)


def test_missing_file_fails(tmp_path):
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "k_min" not in result.stdout and "gcm_min_ms" not in result.stdout
    assert "missing" in result.stderr


def good_text(tmp_path):
    write_wrdata(tmp_path / "stab.txt", FREQUENCY, balanced_network(2 * MS, 2 * MS))
    return (tmp_path / "stab.txt").read_text()


def garble_field(text):
    lines = text.splitlines()
    lines[5] = lines[5].replace("e", "x", 3)
    return "\n".join(lines)


def drop_column(text):
    return "\n".join(" ".join(line.split()[:-1]) for line in text.splitlines())


def rename_column(text):
    return text.replace("y43", "y34", 2)


def reverse_rows(text):
    lines = text.splitlines()
    return "\n".join([lines[0]] + lines[:0:-1])


def truncate(text):
    return "\n".join(text.splitlines()[:60])


def cut_line(text):
    return text[: len(text) // 2]


def blank_value(text):
    lines = text.splitlines()
    lines[3] = lines[3].replace(lines[3].split()[4], "nan")
    return "\n".join(lines)


@pytest.mark.parametrize("garble", [
    lambda text: "",
    lambda text: text.splitlines()[0],
    lambda text: "\n".join(text.splitlines()[1:]),
    garble_field,
    drop_column,
    rename_column,
    reverse_rows,
    truncate,
    cut_line,
    blank_value,
    lambda text: text.replace("frequency", "time"),
])
def test_garbled_file_fails(tmp_path, garble):
    (tmp_path / "stab.txt").write_text(garble(good_text(tmp_path)))
    with pytest.raises(InputError):
        stab.read_admittance(tmp_path / "stab.txt")
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "k_min" not in result.stdout and "gcm_min_ms" not in result.stdout


def test_zero_reverse_transmission_fails():
    admittance = balanced_network(2 * MS, 2 * MS)
    admittance[:, INP, OUTP] = admittance[:, INN, OUTN] = 0
    with pytest.raises(InputError):
        stab.differential_k(admittance)
