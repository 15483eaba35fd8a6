"""ANSLO two-tone IIP3"""

import math
import sys
from pathlib import Path

import numpy as np

# Put the project root on the path, because signoff starts this file as a script
if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.reader import InputError, finite_number, named_values, read_text, report, run, run_folder

NAMES = ("f1_hz", "f2_hz", "pin_dbm")
COLUMNS = ["time", "vout"]
GRID_TOLERANCE = 1e-6
PERIOD_TOLERANCE = 1e-4  # cycles of 2 f2 - f1
FLOOR_SPAN = 10
PRODUCT_ORDER = 9
FLOOR_BINS_MIN = 8
FLOOR_MARGIN_DB = 20.0


def read_twotone(path):
    """Tones, input power, time and output from the bench file."""
    lines = [(number, line) for number, line in enumerate(read_text(path).splitlines(), start=1)
             if line.strip()]

    # Named values come first, up to the header of the columns
    named = []
    while lines and "=" in lines[0][1]:
        named.append(lines.pop(0))
    values = named_values(path, named, NAMES)

    if not lines:
        raise InputError(f"{path}: no header and no record after the named values")
    number, line = lines.pop(0)
    if line.split() != COLUMNS:
        raise InputError(f"{path}, line {number}: header '{line.strip()}', expected '{' '.join(COLUMNS)}'")

    rows = []
    for number, line in lines:
        fields = line.split()
        where = f"{path}, line {number}"
        if len(fields) != len(COLUMNS):
            raise InputError(f"{where}: {len(fields)} fields, expected {len(COLUMNS)}")
        rows.append([finite_number(field, where) for field in fields])
    if not rows:
        raise InputError(f"{path}: a header and no data")
    time, vout = np.array(rows).T
    return values, time, vout


def check_tones(f1, f2):
    """The common frequency of the two tones in Hz, as a whole number."""
    if not 0 < f1 < f2:
        raise InputError(f"tones {f1:.6g} and {f2:.6g} Hz are not positive and rising")
    whole = [round(f) for f in (f1, f2)]
    if any(abs(f - w) > 1e-6 * f for f, w in zip((f1, f2), whole)):
        raise InputError(f"tones {f1!r} and {f2!r} Hz are not whole numbers of hertz")
    return math.gcd(*whole)


def record_step(time):
    """The step of a uniform, rising time grid, or an error."""
    if len(time) < 16:
        raise InputError(f"{len(time)} samples are too few for a spectrum")
    step = (time[-1] - time[0]) / (len(time) - 1)
    if step <= 0:
        raise InputError("time does not rise through the record")
    spread = np.max(np.abs(np.diff(time) - step))
    if spread > GRID_TOLERANCE * step:
        raise InputError(f"the time grid is not uniform: steps differ by up to {spread:.3g} s "
                         f"from the mean step of {step:.6g} s")
    return step


def product_bins(k1, k2, order):
    """Bins of every product m f1 + n f2 with |m| + |n| up to order, at or above DC."""
    bins = set()
    for m in range(-order, order + 1):
        for n in range(-order + abs(m), order - abs(m) + 1):
            k = m * k1 + n * k2
            if k >= 0:
                bins.add(k)
    return bins


def db(amplitude):
    return 20 * math.log10(amplitude) if amplitude > 0 else -math.inf


def twotone_figures(values, time, vout):
    f1, f2, pin_dbm = values["f1_hz"], values["f2_hz"], values["pin_dbm"]
    common = check_tones(f1, f2)
    step = record_step(time)

    # The record spans N steps, which must be a whole number of common periods, to within a
    # small share of a cycle of the highest product
    count = len(time)
    length = count * step
    periods = length * common
    miss = abs(length - round(periods) / common) * (2 * f2 - f1)
    if round(periods) < 1 or miss > PERIOD_TOLERANCE:
        raise InputError(f"the record of {count} samples, {length * 1e9:.6g} ns, holds {periods:.6g} "
                         f"periods of {1e9 / common:.6g} ns, not a whole number")

    k1, k2 = round(f1 * length), round(f2 * length)
    low, high = 2 * k1 - k2, 2 * k2 - k1
    spacing = k2 - k1
    first, last = max(1, k1 - FLOOR_SPAN * spacing), k2 + FLOOR_SPAN * spacing
    if last >= count // 2:
        raise InputError(f"the sample step of {step:.6g} s puts the floor bins up to "
                         f"{last / length / 1e9:.6g} GHz over the Nyquist frequency")

    # Peak amplitude of each bin of the unwindowed spectrum
    amplitude = 2 * np.abs(np.fft.rfft(vout)) / count
    products = product_bins(k1, k2, PRODUCT_ORDER)
    floor_bins = [k for k in range(first, last + 1) if k not in products]
    if len(floor_bins) < FLOOR_BINS_MIN:
        raise InputError(f"only {len(floor_bins)} bins near the tones are free of products; "
                         f"lengthen the record to {FLOOR_BINS_MIN} or more")
    floor = float(np.max(amplitude[floor_bins]))

    levels = {name: db(float(amplitude[k])) for name, k in
              (("f1", k1), ("f2", k2), ("low", low), ("high", high))}
    floor_db = db(floor)
    print(f"twotone: {count} samples over {length * 1e9:.6g} ns, tones on bins {k1} and {k2}, "
          f"IM3 on bins {low} and {high}, floor over {len(floor_bins)} bins at {floor_db:.2f} dBV")
    for name, frequency in (("low", 2 * f1 - f2), ("high", 2 * f2 - f1)):
        margin = levels[name] - floor_db
        if not margin >= FLOOR_MARGIN_DB:
            raise InputError(f"the IM3 product at {frequency / 1e9:.6g} GHz, {levels[name]:.2f} dBV, "
                             f"is {margin:.1f} dB over the floor of {floor_db:.2f} dBV, less than the "
                             f"{FLOOR_MARGIN_DB:g} dB needed, so it can't be told from the floor")

    iip3_low = pin_dbm + (levels["f1"] - levels["low"]) / 2
    iip3_high = pin_dbm + (levels["f2"] - levels["high"]) / 2
    return {
        "iip3_dbm": min(iip3_low, iip3_high),
        "iip3_low_dbm": iip3_low,
        "iip3_high_dbm": iip3_high,
        "fund1_dbv": levels["f1"],
        "fund2_dbv": levels["f2"],
        "im3_low_dbv": levels["low"],
        "im3_high_dbv": levels["high"],
        "floor_dbv": floor_db,
    }


def main():
    path = run_folder() / "twotone.txt"
    print(f"twotone: reading {path}")
    values, time, vout = read_twotone(path)
    report(twotone_figures(values, time, vout))


if __name__ == "__main__":
    run(main)
