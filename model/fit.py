"""ANSLO model fitting"""

import math
import sys
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.reader import InputError, finite_number, named_values, read_columns, read_named_values, read_text
from measure.wake import SETTLE_BAND, crossings, final_current, settle_time

SWEEP_COLUMNS = ["emf", "code", "output_p", "output_n", "node_p", "node_n", "well_v", "gate_p"]
CODES = tuple(range(16))
ORDER = 5
SWEEP_POINTS_MIN = 4 * ORDER
SOURCE_OHM = 200.0
SIDE_OHM = SOURCE_OHM / 2

# A smooth transfer leaves a fifth-order fit within 5e-8 of the swing of the output current.
# A larger residual is a garbled sweep or a kink, such as a device leaving saturation, that
# no polynomial of this order describes. A step of 1e-5 of the swing moves IIP3 near 0.1 dB.
RESIDUAL_SHARE = 1e-5

# The tail gate must follow the opposite input by the share that the input run gave, within this
FOLLOW_SHARE = 0.01

# Each band edge of the tank run sits within this share of the fitted susceptance
TANK_SHARE = 0.05

HELD_NAMES = ("code", "gin", "gcas", "gtail", "replica", "replica_drain", "well")
CENTRE_COLUMNS = ["v-sweep", "centrep", "centren"]

INPUT_NAMES = ("frequency_hz", "conductance_s", "susceptance_s", "node_gain", "tail_follow")
TANK_COLUMNS = ["frequency", "resistance", "reactance"]
WAKE_COLUMNS = ["time", "supply", "v(en)"]


def read_sweep(path):
    """Columns of the DC sweep for each code, in order of rising EMF."""
    columns = {}
    for number, line in enumerate(read_text(path).splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        where = f"{path}, line {number}"
        if fields == SWEEP_COLUMNS:
            continue
        if len(fields) != len(SWEEP_COLUMNS):
            raise InputError(f"{where}: {len(fields)} fields, expected {len(SWEEP_COLUMNS)}")
        values = [finite_number(field, where) for field in fields]
        code = values[1]
        if code != round(code) or round(code) not in CODES:
            raise InputError(f"{where}: code {code:g} is not a whole number from 0 to 15")
        columns.setdefault(round(code), []).append(values)

    missing = [code for code in CODES if code not in columns]
    if missing:
        raise InputError(f"{path}: no sweep for code {', '.join(str(code) for code in missing)}")

    sweeps = {}
    for code in CODES:
        table = np.array(columns[code])
        table = table[np.argsort(table[:, 0], kind="stable")]
        emf = table[:, 0]
        if len(emf) < SWEEP_POINTS_MIN:
            raise InputError(f"{path}: code {code} has {len(emf)} points, fewer than {SWEEP_POINTS_MIN}")
        if np.any(np.diff(emf) <= 0):
            raise InputError(f"{path}: code {code} holds the same EMF twice")
        if abs(emf[0] + emf[-1]) > 1e-3 * (emf[-1] - emf[0]):
            raise InputError(f"{path}: the sweep of code {code} runs from {emf[0]:g} to {emf[-1]:g} V, "
                             f"not evenly about its bias")
        sweeps[code] = {
            "emf": emf,
            "output_p": table[:, 2],
            "output_n": table[:, 3],
            "node_p": table[:, 4],
            "node_n": table[:, 5],
            "well": float(np.median(table[:, 6])),
            "gate_p": table[:, 7],
        }
    return sweeps


def read_bias(path):
    """Voltages of each code from blocks of 'name = number' lines, one block a code."""
    lines = [(number, line) for number, line in enumerate(read_text(path).splitlines(), start=1)
             if line.strip() and not line.startswith("*")]
    size = len(HELD_NAMES)
    if not lines or len(lines) % size:
        raise InputError(f"{path}: {len(lines)} lines, not blocks of {size}")
    blocks = [named_values(path, lines[start:start + size], HELD_NAMES) for start in range(0, len(lines), size)]
    codes = [block["code"] for block in blocks]
    if sorted(codes) != list(CODES):
        raise InputError(f"{path}: codes {', '.join(f'{code:g}' for code in codes)} are not 0 to 15 once each")
    return {round(block["code"]): block for block in blocks}


def pwl_source(name, values):
    """A source that holds node name at the value of the code on node code."""
    points = ", ".join(f"{code}, {values[code]:.12g}" for code in CODES)
    return f"bheld_{name} {name} 0 v = pwl(v(code), {points})"


def held_sources(path):
    """Sources that hold the bias and the well at each code's voltages from the bias run."""
    bias = read_bias(path)
    lines = [f"* Bias and well at each code, written by model/bench.py from {Path(path).name}"]
    lines += [pwl_source(name, {code: bias[code][name] for code in CODES}) for name in HELD_NAMES[1:]]
    return "\n".join(lines) + "\n"


def centre_sources(path):
    """Sources that hold the input bias of each code from the centre run."""
    codes, centrep, centren = read_table(path, CENTRE_COLUMNS)
    if len(codes) != len(CODES) or np.any(np.abs(codes - np.array(CODES)) > 1e-6):
        raise InputError(f"{path}: codes {', '.join(f'{code:g}' for code in codes)} are not 0 to 15 in order")
    lines = [f"* Input bias at each code, written by model/bench.py from {Path(path).name}"]
    lines += [pwl_source(name, dict(zip(CODES, column))) for name, column in
              (("centrep", centrep), ("centren", centren))]
    return "\n".join(lines) + "\n"


def fit_transfer(sweep):
    """EMF-referred coefficients a0 to a5 of the differential output current, and the node ratio.

    The sweep's axis is the differential EMF, the one source across both 100 ohm resistors.
    The differential output current is taken as output_n - output_p, so that it rises with
    the EMF: inp rising lowers M1's gate-source voltage and its current.
    """
    emf = sweep["emf"]
    current = sweep["output_n"] - sweep["output_p"]
    node = sweep["node_p"] - sweep["node_n"]

    # Fit the current
    coefficients = np.polynomial.polynomial.polyfit(emf, current, ORDER)
    residual = current - np.polynomial.polynomial.polyval(emf, coefficients)
    span = np.max(current) - np.min(current)
    if span <= 0:
        raise InputError("the output current does not move with the EMF")
    worst = float(np.max(np.abs(residual)))
    if worst > RESIDUAL_SHARE * span:
        raise InputError(f"a fifth-order fit leaves {worst:.3g} A of the {span:.3g} A swing, "
                         f"more than {RESIDUAL_SHARE:g} of it")
    if coefficients[1] <= 0:
        raise InputError(f"the linear term {coefficients[1]:.4g} A/V is not positive")

    # Fit the swing at the input pair
    ratio = np.polynomial.polynomial.polyfit(emf, node, ORDER)[1]
    if not 0 < ratio < 1:
        raise InputError(f"the input pair sees {ratio:.4g} of the EMF, outside 0 to 1")
    return coefficients, float(ratio)


def pair_coefficients(coefficients, ratio):
    """Coefficients gm1 to gm5 against the input pair's differential swing."""
    return [coefficients[k] / ratio ** k for k in range(1, ORDER + 1)]


def iip3_dbm(linear, cubic, source_ohm=SOURCE_OHM):
    """IIP3 available from the source, for a transfer in differential EMF.

    Each tone of peak differential EMF E delivers E^2 / (8 R) into a matched load. The
    intercept lies where the third-order product, 3/4 a3 E^3, equals the tone, a1 E.
    """
    if linear == 0 or cubic == 0:
        raise InputError("a transfer with no linear or no cubic term has no intercept")
    emf_squared = 4 / 3 * abs(linear / cubic)
    return 10 * math.log10(emf_squared / (8 * source_ohm) / 1e-3)


def polynomial_iip3(coefficients, emf, source_ohm=SOURCE_OHM):
    """IIP3 of a memoryless polynomial in differential EMF, driven by two tones of the given peak EMF.

    The tones sit on bins 121 and 123 of a 4096-point record, so every product of fifth order
    falls on a bin of its own.
    """
    count, first, second = 4096, 121, 123
    phase = 2 * np.pi * np.arange(count) / count
    drive = emf * (np.cos(first * phase) + np.cos(second * phase))
    spectrum = 2 * np.abs(np.fft.rfft(np.polynomial.polynomial.polyval(drive, coefficients))) / count
    tone, product = spectrum[first], spectrum[2 * first - second]
    if product <= 1e-12 * tone:
        raise InputError("the polynomial makes no third-order product")
    tone_dbm = 10 * math.log10(emf ** 2 / (8 * source_ohm) / 1e-3)
    return tone_dbm + 10 * math.log10(tone / product)


def check_well(sweeps):
    """The well must rise with the code, each code within half a step of the straight line."""
    wells = [sweeps[code]["well"] for code in CODES]
    step = (wells[-1] - wells[0]) / (len(CODES) - 1)
    if step <= 0:
        raise InputError(f"the well does not rise with the code: {wells[0]:.4g} V at code 0, "
                         f"{wells[-1]:.4g} V at code 15")
    for code, well in zip(CODES, wells):
        ideal = wells[0] + code * step
        if abs(well - ideal) > step / 2:
            raise InputError(f"the well at code {code} is {well:.4g} V, more than half a step of "
                             f"{step * 1e3:.3g} mV from {ideal:.4g} V")
    return wells


def input_admittance(path):
    """Input conductance and capacitance of one side, and the input pair's share of the swing."""
    values = read_named_values(path, INPUT_NAMES)
    frequency = values["frequency_hz"]
    if frequency <= 0:
        raise InputError(f"{path}: frequency {frequency:g} Hz is not positive")
    if values["conductance_s"] <= 0:
        raise InputError(f"{path}: input conductance {values['conductance_s']:.4g} S is not positive")
    if values["susceptance_s"] <= 0:
        raise InputError(f"{path}: input susceptance {values['susceptance_s']:.4g} S is not "
                         f"capacitive, and the model holds only a capacitance")
    if values["node_gain"] <= 0:
        raise InputError(f"{path}: node gain {values['node_gain']:.4g} is not positive")
    if not 0 < values["tail_follow"] <= 1:
        raise InputError(f"{path}: the tail gates follow {values['tail_follow']:.4g} of the opposite "
                         f"input, outside 0 to 1")
    return {
        "frequency": frequency,
        "gin": values["conductance_s"],
        "cin": values["susceptance_s"] / (2 * math.pi * frequency),
        "susceptance": values["susceptance_s"],
        "node_gain": values["node_gain"],
        "tail_follow": values["tail_follow"],
    }


def read_table(path, names):
    """Columns of numbers under a header of the given names."""
    header, rows = read_columns(path, len(names))
    if header != names:
        raise InputError(f"{path}: header '{' '.join(header)}', expected '{' '.join(names)}'")
    return np.array(rows).T


def fit_tank(frequency, resistance, reactance):
    """Parallel R, L and C of one side from its impedance across the band."""
    if len(frequency) < 3 or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise InputError("the tank run needs three or more rising, positive frequencies")
    admittance = 1 / (resistance + 1j * reactance)
    omega = 2 * np.pi * frequency
    conductance = float(np.mean(admittance.real))

    # Solve B = w C - 1 / (w L) for C and 1 / L, on a frequency axis scaled to the band
    centre = float(np.sqrt(omega[0] * omega[-1]))
    matrix = np.column_stack((omega / centre, -centre / omega))
    (susceptance_c, susceptance_l), *_ = np.linalg.lstsq(matrix, admittance.imag, rcond=None)
    capacitance = susceptance_c / centre
    inverse = susceptance_l * centre
    if conductance <= 0 or capacitance <= 0 or inverse <= 0:
        raise InputError(f"the tank fits G = {conductance:.4g} S, C = {capacitance:.4g} F and "
                         f"1/L = {inverse:.4g} 1/H, which are not all positive")
    misfit = np.max(np.abs(matrix @ (susceptance_c, susceptance_l) - admittance.imag))
    if misfit > TANK_SHARE * np.max(np.abs(admittance)):
        raise InputError(f"a parallel R, L and C misses the tank's susceptance by {misfit:.3g} S")
    return {"rtank": 1 / conductance, "ltank": float(1 / inverse), "ctank": float(capacitance)}


def emf_transconductance(gm1, admittance, side_ohm=SIDE_OHM):
    """Differential output current per volt of differential EMF at band centre, in magnitude."""
    side = complex(admittance["gin"], admittance["susceptance"])
    return gm1 * admittance["node_gain"] / abs(1 + side_ohm * side)


def check_follow(sweep, share):
    """The p tail gate must move by the given share of the n input's swing through the sweep."""
    slope = np.polynomial.polynomial.polyfit(sweep["node_n"], sweep["gate_p"], 1)[1]
    if abs(slope / share - 1) > FOLLOW_SHARE:
        raise InputError(f"the tail gate follows {slope:.4g} of the opposite input in the DC sweep, "
                         f"not the {share:.4g} that its coupling capacitor passes")
    return float(slope)


def alternating_ratio(admittance, side_ohm=SIDE_OHM):
    """The input pair's share of the EMF at band centre, from the input run."""
    side = complex(admittance["gin"], admittance["susceptance"])
    return admittance["node_gain"] / abs(1 + side_ohm * side)


def output_noise(input_density, transconductance):
    """Noise current density of each output that gives the same input-referred density.

    The two outputs' sources are independent, so the differential current holds twice each.
    """
    if input_density <= 0:
        raise InputError(f"input-referred density {input_density:.4g} V2/Hz is not positive")
    return input_density * transconductance ** 2 / 2


def wake_lag(time, supply, en, vdd):
    """Time constant of a first-order lag that settles to 5% when the transistors do, after en rises."""
    rises = crossings(time, en, vdd / 2, rising=True)
    if not rises:
        raise InputError("en never rises through vdd/2")
    start = rises[-1]
    final = final_current(time, supply)
    if final <= 0:
        raise InputError(f"final supply current {final:.4g} A is not positive")
    settled = settle_time(time, supply, start, final)
    if settled <= start:
        raise InputError("the supply current is within 5% of final as en rises, so there is no lag to fit")
    return (settled - start) / math.log(1 / SETTLE_BAND), start, settled, final
