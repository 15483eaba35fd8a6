"""Model fitting tests"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.reader import InputError  # noqa: E402
from model import bench, fit  # noqa: E402

# A transfer near the extracted core's at tt, with an intercept of +3 dBm
LINEAR = 7.3e-3
IIP3_DBM = 3.0
EMF_SQUARED = 8 * 200 * 1e-3 * 10 ** (IIP3_DBM / 10)
CUBIC = -4 / 3 * LINEAR / EMF_SQUARED
QUADRATIC = 2e-4
FIFTH = -0.05
BIAS = 1.36e-3
RATIO = 0.42
EMF = np.linspace(-0.08, 0.08, 41)
WELL_STEP = 0.0266
FOLLOW = 0.9435


def transfer(emf):
    return LINEAR * emf + QUADRATIC * emf ** 2 + CUBIC * emf ** 3 + FIFTH * emf ** 5


def sweep_rows(code, emf=EMF, well=None, axis=None):
    """Rows as model/dc_sweep.spice writes them: axis, code, currents, nodes and well."""
    current = transfer(emf)
    node = RATIO * emf
    well = code * WELL_STEP if well is None else well
    axis = emf if axis is None else axis
    rows = []
    for x, i, v in zip(axis, current, node):
        rows.append([x, code, BIAS - i / 2, BIAS + i / 2, 0.4 + v / 2, 0.4 - v / 2, well, -FOLLOW * v / 2])
    return rows


def write_sweep(path, rows_by_code):
    header = " " + " ".join(f"{name:<20}" for name in fit.SWEEP_COLUMNS)
    lines = []
    for rows in rows_by_code:
        lines.append(header)
        lines += [" " + " ".join(f"{value: .12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def serpentine(rows_by_code):
    """One block of rows, the swing rising through even codes and falling through odd ones."""
    rows = []
    for code, block in enumerate(rows_by_code):
        rows += block if code % 2 == 0 else block[::-1]
    return [rows]


def all_codes(changes=None):
    """Rows of every code, with keyword changes for some codes."""
    changes = changes or {}
    return [sweep_rows(code, **changes.get(code, {})) for code in fit.CODES]


def test_known_cubic_recovered(tmp_path):
    print("fit: a transfer with +3 dBm IIP3 on a 41-point sweep")
    sweeps = fit.read_sweep(write_sweep(tmp_path / "dc_sweep.txt", all_codes()))
    coefficients, ratio = fit.fit_transfer(sweeps[8])
    assert coefficients[1] == pytest.approx(LINEAR, rel=1e-6)
    assert coefficients[3] == pytest.approx(CUBIC, rel=1e-4)
    assert ratio == pytest.approx(RATIO, rel=1e-9)
    assert fit.iip3_dbm(coefficients[1], coefficients[3]) == pytest.approx(IIP3_DBM, abs=0.01)

    # The input pair's coefficients take the node ratio to the power of their order
    gm = fit.pair_coefficients(coefficients, ratio)
    assert gm[0] == pytest.approx(LINEAR / RATIO, rel=1e-6)
    assert gm[2] == pytest.approx(CUBIC / RATIO ** 3, rel=1e-4)


def test_serpentine_sweep_read_in_order(tmp_path):
    print("fit: one sweep through every code, the swing falling through odd codes")
    sweeps = fit.read_sweep(write_sweep(tmp_path / "dc_sweep.txt", serpentine(all_codes())))
    coefficients, _ = fit.fit_transfer(sweeps[7])
    assert np.all(np.diff(sweeps[7]["emf"]) > 0)
    assert coefficients[3] == pytest.approx(CUBIC, rel=1e-4)


def test_repeated_swing_fails(tmp_path):
    rows = all_codes()
    rows[5][3] = list(rows[5][2])
    with pytest.raises(InputError, match="same EMF twice"):
        fit.read_sweep(write_sweep(tmp_path / "dc_sweep.txt", rows))


def write_bias(path, codes):
    """Blocks as model/bias.spice prints them, one a code."""
    lines = ["* Bias of each code"]
    for code in codes:
        values = [code, 1.27 - 0.003 * code, 1.48, 1.13, 0.4, 0.65, WELL_STEP * code]
        lines += [f"{name} = {value:.12e}" for name, value in zip(fit.HELD_NAMES, values)]
    path.write_text("\n".join(lines) + "\n")
    return path


def pwl_points(line):
    return [float(value) for value in line.split("pwl(v(code),")[1].rstrip(")").split(",")]


def test_held_sources_in_code_order(tmp_path):
    print("fit: held sources from a bias run whose codes come out of order")
    order = [code ^ (code >> 1) for code in fit.CODES]
    text = fit.held_sources(write_bias(tmp_path / "bias.txt", order))
    lines = [line for line in text.splitlines() if line.startswith("bheld_")]
    assert [line.split()[1] for line in lines] == list(fit.HELD_NAMES[1:])
    points = pwl_points(lines[fit.HELD_NAMES.index("well") - 1])
    assert points[0::2] == list(fit.CODES)
    assert points[1::2] == pytest.approx([WELL_STEP * code for code in fit.CODES])


def test_held_sources_need_every_code(tmp_path):
    with pytest.raises(InputError, match="once each"):
        fit.held_sources(write_bias(tmp_path / "bias.txt", list(range(15)) + [14]))
    path = write_bias(tmp_path / "bias.txt", fit.CODES)
    path.write_text("\n".join(path.read_text().splitlines()[:-1]) + "\n")
    with pytest.raises(InputError, match="blocks"):
        fit.held_sources(path)


def test_centre_sources(tmp_path):
    print("fit: input bias of each code from the centre run")
    rows = [" ".join(f"{value: .12e}" for value in (code, 0.41 + 1e-5 * code, 0.411)) for code in fit.CODES]
    path = tmp_path / "dc_centre.txt"
    path.write_text(" ".join(fit.CENTRE_COLUMNS) + "\n" + "\n".join(rows) + "\n")
    lines = fit.centre_sources(path).splitlines()[1:]
    assert [line.split()[1] for line in lines] == ["centrep", "centren"]
    assert pwl_points(lines[0])[1::2] == pytest.approx([0.41 + 1e-5 * code for code in fit.CODES])
    path.write_text(" ".join(fit.CENTRE_COLUMNS) + "\n" + "\n".join(rows[:15]) + "\n")
    with pytest.raises(InputError, match="in order"):
        fit.centre_sources(path)


def test_bias_current(tmp_path):
    sweeps = fit.read_sweep(write_sweep(tmp_path / "dc_sweep.txt", all_codes()))
    assert bench.bias_current(sweeps[0]) == pytest.approx(BIAS, rel=1e-9)


def test_per_side_axis_reads_six_db_low(tmp_path):
    print("fit: the same currents against the per-side EMF")
    rows = all_codes({code: {"axis": EMF / 2} for code in fit.CODES})
    sweeps = fit.read_sweep(write_sweep(tmp_path / "dc_sweep.txt", rows))
    coefficients, _ = fit.fit_transfer(sweeps[8])
    shift = IIP3_DBM - fit.iip3_dbm(coefficients[1], coefficients[3])
    assert shift == pytest.approx(20 * math.log10(2), abs=0.01)


def test_intercept_definition():
    # A tone of 0.4 V peak differential EMF from 200 ohm delivers 0.1 mW, -10 dBm
    cubic = -4 / 3 * LINEAR / 0.4 ** 2
    assert fit.iip3_dbm(LINEAR, cubic) == pytest.approx(-10, abs=1e-9)
    assert fit.iip3_dbm(LINEAR, -cubic) == pytest.approx(-10, abs=1e-9)
    with pytest.raises(InputError):
        fit.iip3_dbm(LINEAR, 0)


def test_twotone_source_is_split_between_sides(tmp_path):
    print("fit: the model's two-tone puts half the differential EMF on each side")
    text = bench.twotone_deck(tmp_path, [8], 1.8).read_text()
    amplitudes = []
    for line in text.splitlines():
        if line.startswith(("vsp", "vsn")):
            amplitudes.append(float(line.split("sin(0 ")[1].split()[0]))
    emf = math.sqrt(8 * 200 * 1e-3 * 10 ** (-30 / 10))
    assert emf == pytest.approx(0.04, rel=1e-12)
    assert amplitudes == pytest.approx([emf / 2, emf / 2, -emf / 2, -emf / 2], rel=1e-9)


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(InputError, match="missing"):
        fit.read_sweep(tmp_path / "dc_sweep.txt")


def test_garbled_sweep_fails(tmp_path):
    print("fit: a word among the numbers, a missing code, a short row, a one-sided sweep")
    path = write_sweep(tmp_path / "dc_sweep.txt", all_codes())
    text = path.read_text().splitlines()
    text[5] = text[5].replace(text[5].split()[2], "nan", 1)
    path.write_text("\n".join(text))
    with pytest.raises(InputError, match="not finite"):
        fit.read_sweep(path)

    with pytest.raises(InputError, match="no sweep for code 7"):
        fit.read_sweep(write_sweep(tmp_path / "dc_sweep.txt", [sweep_rows(c) for c in fit.CODES if c != 7]))

    rows = all_codes()
    rows[3][4] = rows[3][4][:5]
    with pytest.raises(InputError, match="fields"):
        fit.read_sweep(write_sweep(tmp_path / "dc_sweep.txt", rows))

    half = EMF[EMF >= 0]
    with pytest.raises(InputError, match="evenly"):
        fit.read_sweep(write_sweep(tmp_path / "dc_sweep.txt",
                                   all_codes({2: {"emf": half}})))


@pytest.mark.parametrize("share, fails", [(1e-6, False), (3e-5, True), (1e-3, True)])
def test_kinked_sweep_fails(tmp_path, share, fails):
    print(f"fit: a sweep with a step of {share:g} of its swing at 50 mV")
    sweeps = fit.read_sweep(write_sweep(tmp_path / "dc_sweep.txt", all_codes()))
    sweep = dict(sweeps[8])
    swing = np.ptp(sweep["output_n"] - sweep["output_p"])
    sweep["output_p"] = sweep["output_p"] + share * swing * (sweep["emf"] > 0.05)
    if fails:
        with pytest.raises(InputError, match="fifth-order fit"):
            fit.fit_transfer(sweep)
    else:
        fit.fit_transfer(sweep)


def test_swapped_outputs_fail(tmp_path):
    print("fit: the two output currents swapped")
    sweeps = fit.read_sweep(write_sweep(tmp_path / "dc_sweep.txt", all_codes()))
    sweep = dict(sweeps[8])
    sweep["output_p"], sweep["output_n"] = sweep["output_n"], sweep["output_p"]
    with pytest.raises(InputError, match="not positive"):
        fit.fit_transfer(sweep)


def test_tail_follow_checked(tmp_path):
    print("fit: tail gates following 0.9435 of the opposite input, and not at all")
    sweeps = fit.read_sweep(write_sweep(tmp_path / "dc_sweep.txt", all_codes()))
    assert fit.check_follow(sweeps[8], FOLLOW) == pytest.approx(FOLLOW)
    with pytest.raises(InputError, match="follows"):
        fit.check_follow(sweeps[8], 1.0)
    sweep = dict(sweeps[8])
    sweep["gate_p"] = 0 * sweep["gate_p"]
    with pytest.raises(InputError, match="follows"):
        fit.check_follow(sweep, FOLLOW)


def test_well_rises_with_code(tmp_path):
    sweeps = fit.read_sweep(write_sweep(tmp_path / "dc_sweep.txt", all_codes()))
    wells = fit.check_well(sweeps)
    assert wells[15] == pytest.approx(15 * WELL_STEP)


@pytest.mark.parametrize("case, wells", [
    ("code ignored", [0.2] * 16),
    ("bits reversed", [int(f"{code:04b}"[::-1], 2) * WELL_STEP for code in fit.CODES]),
    ("stuck tap", [(code if code != 9 else 8) * WELL_STEP for code in fit.CODES]),
    ("falling", [(15 - code) * WELL_STEP for code in fit.CODES]),
])
def test_well_faults_fail(tmp_path, case, wells):
    print(f"fit: well with {case}")
    rows = all_codes({code: {"well": well} for code, well in zip(fit.CODES, wells)})
    sweeps = fit.read_sweep(write_sweep(tmp_path / "dc_sweep.txt", rows))
    with pytest.raises(InputError, match="well"):
        fit.check_well(sweeps)


def test_tank_recovered():
    print("fit: a parallel tank of 740 ohm, 6.2 nH and 480 fF")
    frequency = np.linspace(2.3e9, 2.6e9, 31)
    omega = 2 * np.pi * frequency
    admittance = 1 / 740 + 1j * (omega * 480e-15 - 1 / (omega * 6.2e-9))
    impedance = 1 / admittance
    tank = fit.fit_tank(frequency, impedance.real, impedance.imag)
    assert tank["rtank"] == pytest.approx(740, rel=1e-9)
    assert tank["ltank"] == pytest.approx(6.2e-9, rel=1e-9)
    assert tank["ctank"] == pytest.approx(480e-15, rel=1e-9)

    with pytest.raises(InputError):
        fit.fit_tank(frequency[::-1], impedance.real[::-1], impedance.imag[::-1])
    with pytest.raises(InputError, match="not all positive"):
        fit.fit_tank(frequency, -impedance.real, impedance.imag)


def test_input_admittance(tmp_path):
    path = tmp_path / "input.txt"
    path.write_text("frequency_hz = 2.44E+09\nconductance_s = 0.0108\nsusceptance_s = 0.00628\n"
                    "node_gain = 0.95\ntail_follow = 0.94\n")
    admittance = fit.input_admittance(path)
    assert admittance["cin"] == pytest.approx(0.00628 / (2 * math.pi * 2.44e9))

    # A side matched to 100 ohm with no susceptance passes half the EMF to the pins
    matched = {"gin": 0.01, "susceptance": 0.0, "node_gain": 1.0}
    assert fit.emf_transconductance(0.02, matched) == pytest.approx(0.01)

    path.write_text("frequency_hz = 2.44E+09\nconductance_s = 0.0108\nsusceptance_s = -0.002\n"
                    "node_gain = 0.95\ntail_follow = 0.94\n")
    with pytest.raises(InputError, match="capacitive"):
        fit.input_admittance(path)
    path.write_text("frequency_hz = 2.44E+09\nconductance_s = 0.0108\n")
    with pytest.raises(InputError, match="no value"):
        fit.input_admittance(path)


def test_output_noise_doubles_in_the_difference():
    # Each side's density, doubled in the difference and divided by the squared
    # transconductance, gives back the input-referred density
    density = fit.output_noise(6e-18, 3e-3)
    assert 2 * density / 3e-3 ** 2 == pytest.approx(6e-18)
    with pytest.raises(InputError):
        fit.output_noise(0, 3e-3)


def test_wake_lag_recovered():
    print("fit: a first-order wake of 150 ns after en rises at 100 ns")
    time = np.arange(0, 2001) * 1e-9
    en = 1.8 * np.clip((time - 100e-9) / 1e-9, 0, 1)
    supply = 1e-9 + 2.7e-3 * (1 - np.exp(-np.clip(time - 100.5e-9, 0, None) / 150e-9))
    tau, start, settled, final = fit.wake_lag(time, supply, en, 1.8)
    assert start == pytest.approx(100.5e-9, abs=1e-12)
    assert final == pytest.approx(2.7e-3, rel=1e-4)
    assert tau == pytest.approx(150e-9, rel=2e-3)

    with pytest.raises(InputError, match="en never rises"):
        fit.wake_lag(time, supply, 0 * en, 1.8)


def test_polynomial_two_tone():
    print("fit: a numerical two-tone of a known cubic at -30 dBm a tone")
    emf = math.sqrt(8 * 200 * 1e-3 * 1e-3)
    iip3 = fit.polynomial_iip3([0.0, LINEAR, 0.0, CUBIC], emf)
    assert iip3 == pytest.approx(IIP3_DBM, abs=0.02)
    with pytest.raises(InputError, match="no third-order"):
        fit.polynomial_iip3([0.0, LINEAR], emf)
