"""ANSLO wake-up timing and current"""

import sys
from pathlib import Path

import numpy as np

# Put the project root on the path, because signoff starts this file as a script
if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.reader import InputError, environment_number, read_columns, report, run, run_folder

SETTLE_BAND = 0.05
FINAL_SHARE = 0.1


def crossings(time, signal, level, rising):
    """Times at which signal passes level in the given direction, interpolated."""
    below = signal < level
    if rising:
        edges = np.nonzero(below[:-1] & ~below[1:])[0]
    else:
        edges = np.nonzero(~below[:-1] & below[1:])[0]
    times = []
    for k in edges:
        share = (level - signal[k]) / (signal[k + 1] - signal[k])
        times.append(time[k] + share * (time[k + 1] - time[k]))
    return times


def final_current(time, current):
    """Mean current over the last tenth of the run, weighted by time."""
    start = time[-1] - FINAL_SHARE * (time[-1] - time[0])
    window = time > start
    window_time = np.concatenate(([start], time[window]))
    window_current = np.concatenate(([np.interp(start, time, current)], current[window]))
    area = np.sum((window_current[1:] + window_current[:-1]) / 2 * np.diff(window_time))
    return area / (time[-1] - start)


def settle_time(time, current, start, final):
    """Last time after start at which the current enters 5% of final and stays there."""
    after = time > start
    span_time = np.concatenate(([start], time[after]))
    span_current = np.concatenate(([np.interp(start, time, current)], current[after]))
    outside = np.nonzero(np.abs(span_current - final) > SETTLE_BAND * final)[0]
    if len(outside) and outside[-1] == len(span_time) - 1:
        raise InputError("the supply current is still outside 5% of its final value at the end of the run")
    if not len(outside):
        return start
    k = outside[-1]
    edge = final * (1 + SETTLE_BAND if span_current[k] > final else 1 - SETTLE_BAND)
    share = (edge - span_current[k]) / (span_current[k + 1] - span_current[k])
    return span_time[k] + share * (span_time[k + 1] - span_time[k])


def wake_figures(time, current, ready, pd, vdd):
    """Settle and ready times in us, ready after settle in us, final current in mA and power in mW."""
    if len(time) < 3 or np.any(np.diff(time) < 0) or time[-1] <= time[0]:
        raise InputError("time does not rise through the run")
    half = vdd / 2

    # Find the wake, the last fall of pd
    falls = crossings(time, pd, half, rising=False)
    if not falls:
        raise InputError("pd never falls through vdd/2")
    if pd[-1] >= half:
        raise InputError("pd is high at the end of the run")
    wake = falls[-1]
    if wake >= time[-1] - FINAL_SHARE * (time[-1] - time[0]):
        raise InputError("the run ends less than a tenth of its length after pd falls")

    final = final_current(time, current)
    if final <= 0:
        raise InputError(f"final supply current {final:.4g} A is not positive")

    settled = settle_time(time, current, wake, final)

    # Find the last rise of ready after the wake
    rises = [t for t in crossings(time, ready, half, rising=True) if t >= wake]
    if not rises:
        raise InputError("ready never rises through vdd/2 after pd falls")
    if ready[-1] < half:
        raise InputError("ready is low at the end of the run")

    print(f"wake: pd falls at {wake * 1e6:.4g} us, final current {final * 1e3:.4g} mA")
    settle_us = (settled - wake) * 1e6
    ready_us = (rises[-1] - wake) * 1e6
    return {
        "settle_us": settle_us,
        "ready_us": ready_us,
        "ready_margin_us": ready_us - settle_us,
        "core_ma": final * 1e3,
        "p_mw": vdd * final * 1e3,
    }


def read_wake(path):
    header, rows = read_columns(path, 4)
    if header[0] != "time":
        raise InputError(f"{path}: the first column is '{header[0]}', not time")
    return np.array(rows).T


def main():
    vdd = environment_number("SIGNOFF_VDD")
    if vdd <= 0:
        raise InputError(f"SIGNOFF_VDD {vdd} is not positive")
    path = run_folder() / "wake.txt"
    print(f"wake: reading {path}")
    time, current, ready, pd = read_wake(path)
    report(wake_figures(time, current, ready, pd, vdd))


if __name__ == "__main__":
    run(main)
