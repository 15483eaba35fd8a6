"""Two-tone IIP3 script tests"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import twotone  # noqa: E402
from measure.reader import InputError  # noqa: E402
from tests.scripts import printed, run_measure  # noqa: E402

F1, F2 = 2.42e9, 2.46e9
PIN_DBM = -30.0
STEP = 5e-12
PERIOD = 50e-9
SOURCE_OHM = 200
FIGURES = ("iip3_dbm", "iip3_low_dbm", "iip3_high_dbm", "fund1_dbv", "fund2_dbv")

# A 0.01 dB tolerance catches a factor of 2 in amplitude (6 dB) or power (3 dB on IIP3),
# and a reference of 3 dB (two tones) or 6 dB (EMF into the source resistance) off
TOLERANCE_DB = 0.01


def amplitude(level_dbv):
    return 10 ** (level_dbv / 20)


def record(components, periods=1, step=STEP, noise_v=0.0, extra=0):
    """Time and signal of a sum of (frequency, amplitude, phase) cosines over whole periods."""
    count = round(periods * PERIOD / step) + extra
    time = 2e-7 + step * np.arange(count)
    signal = np.full(count, 1.1e-3)
    for frequency, value, phase in components:
        signal += value * np.cos(2 * np.pi * frequency * time + phase)
    if noise_v:
        signal += noise_v * np.random.default_rng(7).standard_normal(count)
    return time, signal


def write_record(path, time, signal, f1=F1, f2=F2, pin_dbm=PIN_DBM):
    """Write the record as bench/twotone.spice does, named values then wrdata columns."""
    lines = [f"f1_hz = {f1:.2E}", f"f2_hz = {f2:.2E}", f"pin_dbm = {pin_dbm:g}",
             f" {'time':<19} {'vout':<19}"]
    lines += [f" {t:.12e} {v: .12e} " for t, v in zip(time, signal)]
    path.write_text("\n".join(lines) + "\n")
    return path


def tones(fund1_dbv, fund2_dbv, low_dbv, high_dbv):
    """Both tones, both IM3 products and small fifth-order products, with unrelated phases."""
    return [
        (F1, amplitude(fund1_dbv), 0.3),
        (F2, amplitude(fund2_dbv), 1.9),
        (2 * F1 - F2, amplitude(low_dbv), -2.2),
        (2 * F2 - F1, amplitude(high_dbv), 0.7),
        (3 * F1 - 2 * F2, amplitude(low_dbv - 40), 2.5),
        (3 * F2 - 2 * F1, amplitude(high_dbv - 40), -1.0),
    ]


def products_for(fund_dbv, iip3_dbm):
    """IM3 level in dBV that gives the IIP3 against a fundamental level."""
    return fund_dbv - 2 * (iip3_dbm - PIN_DBM)


def run_script(folder):
    result = run_measure("twotone", folder)
    print(result.stdout + result.stderr)
    return result


def assert_fails(folder, words):
    result = run_script(folder)
    assert result.returncode != 0
    for name in FIGURES:
        assert f"{name} =" not in result.stdout
    assert words in result.stderr


@pytest.mark.parametrize("iip3_dbm", [-12.0, 0.4, 9.0])
def test_known_iip3_is_recovered(tmp_path, iip3_dbm):
    print(f"twotone test: synthetic IIP3 of {iip3_dbm} dBm")
    fund1, fund2 = -14.7, -14.1
    components = tones(fund1, fund2, products_for(fund1, iip3_dbm), products_for(fund2, iip3_dbm))
    write_record(tmp_path / "twotone.txt", *record(components, noise_v=1e-8))
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = printed(result.stdout)
    for name in ("iip3_dbm", "iip3_low_dbm", "iip3_high_dbm"):
        assert figures[name] == pytest.approx(iip3_dbm, abs=TOLERANCE_DB)
    assert figures["fund1_dbv"] == pytest.approx(fund1, abs=TOLERANCE_DB)
    assert figures["fund2_dbv"] == pytest.approx(fund2, abs=TOLERANCE_DB)


def test_reference_power_from_a_cubic(tmp_path):
    """A memoryless cubic on the source EMF has IIP3 = 4 a1 / (3 |a3|) / (8 R) available."""
    iip3_w = 10 ** (0.0 / 10) * 1e-3
    a1 = 2.5
    a3 = -4 * a1 / (3 * 8 * SOURCE_OHM * iip3_w)
    emf = math.sqrt(8 * SOURCE_OHM * 10 ** (PIN_DBM / 10) * 1e-3)
    print(f"twotone test: cubic of 0 dBm IIP3, {emf * 1e3:.4g} mV EMF a tone")
    time, _ = record([])
    source = emf * (np.cos(2 * np.pi * F1 * time + 0.4) + np.cos(2 * np.pi * F2 * time - 1.1))
    write_record(tmp_path / "twotone.txt", time, a1 * source + a3 * source ** 3)

    # Exact two-tone levels of the cubic, with the fundamentals compressed by 9/4 a3 A^3
    fund = a1 * emf + 9 / 4 * a3 * emf ** 3
    im3 = 3 / 4 * abs(a3) * emf ** 3
    expected = PIN_DBM + 10 * math.log10(abs(fund) / im3)
    assert expected == pytest.approx(0.0, abs=0.05)
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = printed(result.stdout)
    assert figures["iip3_dbm"] == pytest.approx(expected, abs=TOLERANCE_DB)
    assert figures["fund1_dbv"] == pytest.approx(20 * math.log10(abs(fund)), abs=TOLERANCE_DB)


@pytest.mark.parametrize("low_iip3, high_iip3", [(-1.0, 2.0), (3.0, -2.5)])
def test_worse_side_is_reported(tmp_path, low_iip3, high_iip3):
    print(f"twotone test: lower side {low_iip3} dBm, upper side {high_iip3} dBm")
    fund1, fund2 = -14.7, -14.1
    components = tones(fund1, fund2, products_for(fund1, low_iip3), products_for(fund2, high_iip3))
    write_record(tmp_path / "twotone.txt", *record(components))
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = printed(result.stdout)
    assert figures["iip3_low_dbm"] == pytest.approx(low_iip3, abs=TOLERANCE_DB)
    assert figures["iip3_high_dbm"] == pytest.approx(high_iip3, abs=TOLERANCE_DB)
    assert figures["iip3_dbm"] == pytest.approx(min(low_iip3, high_iip3), abs=TOLERANCE_DB)


def test_two_periods_pass(tmp_path):
    print("twotone test: a record of two 50 ns periods")
    components = tones(-14.7, -14.1, products_for(-14.7, 1.0), products_for(-14.1, 1.0))
    write_record(tmp_path / "twotone.txt", *record(components, periods=2))
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    assert printed(result.stdout)["iip3_dbm"] == pytest.approx(1.0, abs=TOLERANCE_DB)


# The noise puts the bins near -120 dBV and the largest floor bin near -113 dBV. A product under
# it, or over it by less than the 20 dB margin, fails; one left out altogether fails too.
@pytest.mark.parametrize("low_dbv, high_dbv", [(-130, -75), (-75, -110), (-75, None)])
def test_product_in_the_floor_fails(tmp_path, low_dbv, high_dbv):
    print(f"twotone test: products at {low_dbv} and {high_dbv} dBV over a floor near -113 dBV")
    components = tones(-14.7, -14.1, low_dbv, high_dbv if high_dbv is not None else -400)
    if high_dbv is None:
        components = components[:3]
    write_record(tmp_path / "twotone.txt", *record(components, noise_v=5e-5))
    assert_fails(tmp_path, "over the floor")


@pytest.mark.parametrize("periods, extra", [(1, -1), (1, 1), (1.5, 0), (0.5, 0)])
def test_non_whole_periods_fail(tmp_path, periods, extra):
    print(f"twotone test: {periods} periods and {extra} samples")
    components = tones(-14.7, -14.1, -75, -74)
    write_record(tmp_path / "twotone.txt", *record(components, periods=periods, extra=extra))
    assert_fails(tmp_path, "not a whole number")


def test_non_uniform_grid_fails(tmp_path):
    print("twotone test: a grid with one step moved")
    components = tones(-14.7, -14.1, -75, -74)
    time, signal = record(components)
    time[5000] += 0.3 * STEP
    write_record(tmp_path / "twotone.txt", time, signal)
    assert_fails(tmp_path, "not uniform")


def test_step_over_nyquist_fails(tmp_path):
    print("twotone test: a 100 ps step, whose Nyquist frequency is under the floor bins")
    components = tones(-14.7, -14.1, -75, -74)
    write_record(tmp_path / "twotone.txt", *record(components, step=2e-10))
    assert_fails(tmp_path, "Nyquist")


def test_missing_file_fails(tmp_path):
    print("twotone test: no file")
    assert_fails(tmp_path, "missing")


GOOD_HEAD = "f1_hz = 2.42E+09\nf2_hz = 2.46E+09\npin_dbm = -30\n time vout\n"
GOOD_ROWS = " 2.000000000000e-07  1.0e-01 \n 2.000050000000e-07  2.0e-01 \n"


@pytest.mark.parametrize("text", [
    "",
    "\n\n",
    GOOD_HEAD,
    GOOD_HEAD.replace(" time vout\n", "") + GOOD_ROWS,
    GOOD_HEAD.replace("time vout", "time v(outp)") + GOOD_ROWS,
    GOOD_HEAD.replace("pin_dbm = -30\n", "") + GOOD_ROWS,
    GOOD_HEAD.replace("-30", "abc") + GOOD_ROWS,
    GOOD_HEAD.replace("-30", "nan") + GOOD_ROWS,
    GOOD_HEAD.replace("-30", "") + GOOD_ROWS,
    GOOD_HEAD.replace("2.46E+09", "2.40E+09") + GOOD_ROWS,
    GOOD_HEAD.replace("2.46E+09", "2.4600001E+09") + GOOD_ROWS,
    "f1_hz = 2.42E+09\n" + GOOD_HEAD + GOOD_ROWS,
    "vdd = 1.8\n" + GOOD_HEAD + GOOD_ROWS,
    GOOD_HEAD + GOOD_ROWS + "Error: no such vector vout\n",
    GOOD_HEAD + GOOD_ROWS + " 2.000100000000e-07 \n",
    GOOD_HEAD + GOOD_ROWS.replace("2.0e-01", "inf"),
    GOOD_HEAD + GOOD_ROWS.replace("2.0e-01", "0.2.1"),
])
def test_garbled_file_fails(tmp_path, text):
    print(f"twotone test: garbled file {text[-40:]!r}")
    (tmp_path / "twotone.txt").write_text(text)
    with pytest.raises(InputError):
        values, time, signal = twotone.read_twotone(tmp_path / "twotone.txt")
        twotone.twotone_figures(values, time, signal)
    result = run_script(tmp_path)
    assert result.returncode != 0
    for name in FIGURES:
        assert f"{name} =" not in result.stdout
