"""Wake-up script tests"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import wake  # noqa: E402
from measure.reader import InputError  # noqa: E402
from tests.scripts import printed, run_measure  # noqa: E402

VDD = 1.62
FINAL = 2e-3
SLEEP = 1e-7
TIME = np.arange(0, 3001) * 1e-9

# Sequence: awake, pd up at 0.1 us, pd down at 0.5 us, current rising from 0.6 us
PD_RISE = 0.1e-6
PD_FALL = 0.5e-6
EDGE = 0.1e-6
CURRENT_START = 0.6e-6
TAU = 0.1e-6

# pd crosses vdd/2 halfway through its 100 ns fall, and the current reaches 95% after tau ln 20
WAKE = PD_FALL + EDGE / 2
SETTLE = CURRENT_START + TAU * math.log(20) - WAKE


def ramp(start, low, high):
    """A 100 ns linear step from low to high beginning at start."""
    return low + (high - low) * np.clip((TIME - start) / EDGE, 0, 1)


def waveforms(ready_start, overshoot=False):
    pd = ramp(PD_RISE, 0, VDD) - ramp(PD_FALL, 0, VDD)
    ready = VDD - ramp(PD_RISE, 0, VDD) + ramp(ready_start, 0, VDD)
    decay = np.exp(-np.clip(TIME - CURRENT_START, 0, None) / TAU)
    rising = FINAL * (1 - decay) if not overshoot else FINAL * (1 + 19 * decay)
    current = np.where(TIME < PD_RISE, FINAL, np.where(TIME < CURRENT_START, SLEEP, rising))
    if overshoot:
        current = np.where((TIME >= CURRENT_START), rising, current)
    return current, ready, pd


def write_wrdata(path, current, ready, pd):
    lines = [" time            -i(vdd)         v(ready)        v(pd)           "]
    for row in zip(TIME, current, ready, pd):
        lines.append(" " + " ".join(f"{value: .8e}" for value in row) + " ")
    path.write_text("\n".join(lines) + "\n")


def run_script(folder, vdd=str(VDD)):
    return run_measure("wake", folder, vdd=vdd)


# Raise ready before the current settles
def test_ready_before_settling():
    current, ready, pd = waveforms(ready_start=0.7e-6)
    figures = wake.wake_figures(TIME, current, ready, pd, VDD)
    assert figures["ready_us"] == pytest.approx(0.7 + 0.05 - WAKE * 1e6, abs=2e-3)
    assert figures["settle_us"] == pytest.approx(SETTLE * 1e6, abs=2e-3)
    assert figures["ready_us"] < figures["settle_us"]
    assert figures["ready_margin_us"] == pytest.approx(0.7 + 0.05 - SETTLE * 1e6 - WAKE * 1e6, abs=3e-3)
    assert figures["ready_margin_us"] < 0


# Raise ready after the current settles
def test_ready_after_settling():
    current, ready, pd = waveforms(ready_start=1.2e-6)
    figures = wake.wake_figures(TIME, current, ready, pd, VDD)
    assert figures["ready_us"] == pytest.approx(1.2 + 0.05 - WAKE * 1e6, abs=2e-3)
    assert figures["settle_us"] == pytest.approx(SETTLE * 1e6, abs=2e-3)
    assert figures["ready_us"] > figures["settle_us"]
    assert figures["ready_margin_us"] == pytest.approx(1.2 + 0.05 - SETTLE * 1e6 - WAKE * 1e6, abs=3e-3)
    assert figures["ready_margin_us"] > 0


def test_current_and_power():
    current, ready, pd = waveforms(ready_start=0.7e-6)
    figures = wake.wake_figures(TIME, current, ready, pd, VDD)
    assert figures["core_ma"] == pytest.approx(FINAL * 1e3, rel=1e-6)
    assert figures["p_mw"] == pytest.approx(VDD * FINAL * 1e3, rel=1e-6)


# Settle from above, where the band is left through its upper edge
# From 20 x final, the current is within 5% after tau ln(19 / 0.05).
def test_overshoot_settles_from_above():
    current, ready, pd = waveforms(ready_start=0.7e-6, overshoot=True)
    figures = wake.wake_figures(TIME, current, ready, pd, VDD)
    expected = CURRENT_START + TAU * math.log(19 / 0.05) - WAKE
    assert figures["settle_us"] == pytest.approx(expected * 1e6, abs=2e-3)


# Take the last exit from the band of a ringing current
def test_ringing_current_takes_last_exit():
    current, ready, pd = waveforms(ready_start=1.2e-6)
    ringing = 0.3 * np.exp(-np.clip(TIME - CURRENT_START, 0, None) / (2.5 * TAU)) * np.sin(2 * np.pi * 20e6 * (TIME - CURRENT_START))
    current = np.where(TIME >= CURRENT_START, FINAL * (1 + ringing), current)
    figures = wake.wake_figures(TIME, current, ready, pd, VDD)

    # Find the last exit on a ten times finer grid
    fine = np.linspace(CURRENT_START, TIME[-1], 10 * len(TIME))
    fine_ringing = 0.3 * np.exp(-(fine - CURRENT_START) / (2.5 * TAU)) * np.sin(2 * np.pi * 20e6 * (fine - CURRENT_START))
    last_exit = fine[np.nonzero(np.abs(fine_ringing) > 0.05)[0][-1]]
    assert figures["settle_us"] == pytest.approx((last_exit - WAKE) * 1e6, abs=2e-3)


# Measure from the last fall of pd when pd toggles during the sequence
def test_pd_toggled_measures_from_last_fall():
    pd = ramp(PD_RISE, 0, VDD) - ramp(PD_FALL, 0, VDD) + ramp(0.8e-6, 0, VDD) - ramp(1.0e-6, 0, VDD)
    ready = VDD - ramp(PD_RISE, 0, VDD) + ramp(1.6e-6, 0, VDD)
    rising = FINAL * (1 - np.exp(-np.clip(TIME - 1.1e-6, 0, None) / TAU))
    current = np.where(TIME < PD_RISE, FINAL, np.where(TIME < 1.1e-6, SLEEP, rising))
    figures = wake.wake_figures(TIME, current, ready, pd, VDD)
    assert figures["ready_us"] == pytest.approx(1.65 - 1.05, abs=2e-3)
    assert figures["settle_us"] == pytest.approx(1.1 + 0.1 * math.log(20) - 1.05, abs=2e-3)


# Count the last rise of ready when it glitches high before settling
def test_ready_glitch_counts_last_rise():
    current, ready, pd = waveforms(ready_start=1.2e-6)
    glitch = ramp(0.6e-6, 0, VDD) - ramp(0.7e-6, 0, VDD)
    figures = wake.wake_figures(TIME, current, ready + glitch, pd, VDD)
    assert figures["ready_us"] == pytest.approx(1.2 + 0.05 - WAKE * 1e6, abs=2e-3)


def test_script_prints_figures(tmp_path):
    write_wrdata(tmp_path / "wake.txt", *waveforms(ready_start=1.2e-6))
    result = run_script(tmp_path)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    figures = printed(result.stdout)
    assert set(figures) == {"settle_us", "ready_us", "ready_margin_us", "core_ma", "p_mw"}
    assert figures["ready_us"] == pytest.approx(1.2 + 0.05 - WAKE * 1e6, abs=2e-3)
    assert figures["settle_us"] == pytest.approx(SETTLE * 1e6, abs=2e-3)
    assert figures["p_mw"] == pytest.approx(VDD * FINAL * 1e3, rel=1e-5)


def test_ready_never_rises_fails(tmp_path):
    current, ready, pd = waveforms(ready_start=1.2e-6)
    ready = VDD - ramp(PD_RISE, 0, VDD)
    with pytest.raises(InputError, match="ready never rises"):
        wake.wake_figures(TIME, current, ready, pd, VDD)
    write_wrdata(tmp_path / "wake.txt", current, ready, pd)
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "ready_us" not in result.stdout


def test_ready_stuck_high_fails():
    current, ready, pd = waveforms(ready_start=1.2e-6)
    with pytest.raises(InputError, match="ready never rises"):
        wake.wake_figures(TIME, current, np.full(len(TIME), VDD), pd, VDD)


def test_pd_never_falls_fails():
    current, ready, pd = waveforms(ready_start=1.2e-6)
    with pytest.raises(InputError, match="pd never falls"):
        wake.wake_figures(TIME, current, ready, ramp(PD_RISE, 0, VDD), VDD)


def test_unsettled_current_fails():
    current, ready, pd = waveforms(ready_start=1.2e-6)
    drifting = current * (1 + 0.2 * (TIME > 2.9e-6))
    with pytest.raises(InputError, match="still outside"):
        wake.wake_figures(TIME, drifting, ready, pd, VDD)


def test_missing_file_fails(tmp_path):
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "missing" in result.stderr
    assert "settle_us" not in result.stdout


def test_missing_supply_fails(tmp_path):
    write_wrdata(tmp_path / "wake.txt", *waveforms(ready_start=1.2e-6))
    result = run_script(tmp_path, vdd=None)
    assert result.returncode != 0
    assert "SIGNOFF_VDD" in result.stderr


def good_text(tmp_path):
    write_wrdata(tmp_path / "wake.txt", *waveforms(ready_start=1.2e-6))
    return (tmp_path / "wake.txt").read_text()


def replace_line(text, number, line):
    lines = text.splitlines()
    lines[number] = line
    return "\n".join(lines)


@pytest.mark.parametrize("garble", [
    lambda text: "",
    lambda text: text.splitlines()[0],
    lambda text: "\n".join(text.splitlines()[1:]),
    lambda text: replace_line(text, 500, " 4.99e-07 abc 0.0 1.62"),
    lambda text: replace_line(text, 500, " 4.99e-07 2e-3 0.0"),
    lambda text: replace_line(text, 500, " 4.99e-07 nan 0.0 1.62"),
    lambda text: text.replace("time", "frequency", 1),
    lambda text: text[: len(text) // 3],
    lambda text: "\n".join([text.splitlines()[0]] + text.splitlines()[:0:-1]),
])
def test_garbled_file_fails(tmp_path, garble):
    (tmp_path / "wake.txt").write_text(garble(good_text(tmp_path)))
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert not printed(result.stdout)
