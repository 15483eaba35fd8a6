"""ANSLO model bench"""

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.nf import noise_figure_db, read_noise
from measure.reader import InputError, environment_number, read_named_values, report, run, run_folder
from measure.twotone import twotone_figures
from model import fit

ROOT = Path(__file__).resolve().parents[1]
OSDI = ROOT / "build" / "model" / "anslo_lna.osdi"
BLOCK_RUNS = ("input", "bias", "dc_centre", "dc_sweep", "tank", "noise", "wake")
DEFAULT_CODE = 8

# Two-tone of the model, as bench/twotone.spice drives the transistors
TONES = (2.42e9, 2.46e9)
PIN_DBM = -30.0
STEP = 5e-12
SETTLE = 20e-9
RECORD = 50e-9
MARGIN = 10

# The mean of the model's two IM3 sides must land within this of the intercept that its
# polynomial gives when driven alone, which catches a slip of 3 or 6 dB in the drive or the
# coefficients. Each side also carries the tank's tilt between the tone and its product,
# 1.1 dB between the sides at ss_hot, and the mixer gates' own curvature and the input's slope
# across the band move the mean by up to 0.31 dB.
INTERCEPT_TOLERANCE_DB = 1.0

# The model's noise figure and wake settling are fitted to the transistors', so they must
# come back within these
NOISE_TOLERANCE_DB = 0.1
SETTLE_SHARE = 0.01

# ngspice warns and goes on where a model card names a parameter that the model lacks
CARD_WARNINGS = ("unrecognized parameter", "model issue")


def simulate(deck, folder, environment):
    """Run one deck in the run folder, and fail on an ngspice error or a skipped figure."""
    print(f"model: running {deck.name}", flush=True)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, env=environment,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{deck.stem}.log").write_text(log)
    errors = [line for line in log.splitlines() if line.lstrip().lower().startswith("error")
              or any(warning in line.lower() for warning in CARD_WARNINGS)]
    if result.returncode != 0 or errors:
        raise InputError(f"{deck.name} failed (status {result.returncode}): "
                         f"{errors[0] if errors else 'see ' + deck.stem + '.log'}")
    skipped = [line for line in log.splitlines() if line.startswith("no figure")]
    if skipped:
        raise InputError(f"{deck.name}: {skipped[0]}")
    for line in log.splitlines():
        if line.startswith(("input:", "bias:", "tank:", "noise:", "reference:", "wake:", "dc sweep:", "behaviour:")):
            print(f"  {line}", flush=True)


def card(name, parameters):
    lines = [f".model {name} anslo_lna"]
    lines += [f"+ {key}={value:.10g}" for key, value in parameters.items()]
    return "\n".join(lines)


def bias_current(sweep):
    """Mean output current of the two sides at zero swing."""
    mean = (sweep["output_p"] + sweep["output_n"]) / 2
    return float(np.polynomial.polynomial.polyfit(sweep["emf"], mean, fit.ORDER)[0])


def emf_amplitude():
    """Peak differential EMF of each tone, which delivers PIN_DBM into a matched load."""
    return math.sqrt(8 * fit.SOURCE_OHM * 1e-3 * 10 ** (PIN_DBM / 10))


def twotone_deck(folder, codes, vdd):
    """A deck that drives one model for each code with the same two tones."""
    emf = emf_amplitude()
    lines = [
        "ANSLO model two-tone",
        "",
        ".include $SIGNOFF_HEADER",
        ".include $ROOT/bench/mixer_load.spice",
        ".include $SIGNOFF_DIR/cards.spice",
        "",
        "* Tolerances as the transistors' two-tone takes them",
        ".options reltol=1e-4 abstol=1e-12 vntol=1e-7 method=trap",
        "",
        "* Supply and enable",
        "vdd vdd 0 {vdd}",
        "ven en 0 {vdd}",
        "",
        f"* Two tones of {PIN_DBM:g} dBm available each, in antiphase on the two sides",
        f"vsp1 sp mp sin(0 {emf / 2:.10g} {TONES[0]:.10g})",
        f"vsp2 mp 0 sin(0 {emf / 2:.10g} {TONES[1]:.10g})",
        f"vsn1 sn mn sin(0 {-emf / 2:.10g} {TONES[0]:.10g})",
        f"vsn2 mn 0 sin(0 {-emf / 2:.10g} {TONES[1]:.10g})",
    ]
    for code in codes:
        lines += [
            "",
            f"* Code {code}",
            f"rsp{code} sp inp{code} 100",
            f"rsn{code} sn inn{code} 100",
            f"nlna{code} inp{code} inn{code} outp{code} outn{code} en vdd 0 anslo_code{code}",
            f"xmixp{code} outp{code} 0 mixer_load",
            f"xmixn{code} outn{code} 0 mixer_load",
        ]
    outputs = " ".join(f"outp{code} outn{code}" for code in codes)
    records = " ".join(f"record{code}" for code in codes)
    start = SETTLE - MARGIN * STEP
    stop = SETTLE + RECORD + MARGIN * STEP
    lines += [
        "",
        ".control",
        "pre_osdi anslo_lna.osdi",
        "set num_threads=1",
        f"save {outputs}",
        f"tran {STEP:.6g} {stop:.10g} {start:.10g} {STEP:.6g}",
        f"linearize {outputs}",
    ]
    lines += [f"let record{code} = v(outp{code}) - v(outn{code})" for code in codes]
    lines += [
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        f"wrdata twotone_model.txt {records}",
        'echo "behaviour: wrote twotone_model.txt"',
        ".endc",
        ".end",
        "",
    ]
    path = folder / "twotone_model.spice"
    path.write_text("\n".join(lines))
    return path


def model_iip3(folder, codes):
    """IIP3 of each code from the model's two-tone, the worst of the two IM3 sides and their mean."""
    columns = fit.read_table(folder / "twotone_model.txt", ["time"] + [f"record{code}" for code in codes])
    time = columns[0]
    count = round(RECORD / STEP)
    first = int(np.searchsorted(time, SETTLE - STEP / 2))
    if first + count > len(time):
        raise InputError(f"the model's two-tone holds {len(time) - first} samples from {SETTLE:g} s, "
                         f"fewer than {count}")
    values = {"f1_hz": TONES[0], "f2_hz": TONES[1], "pin_dbm": PIN_DBM}
    results = {}
    for index, code in enumerate(codes, start=1):
        print(f"model: code {code}", flush=True)
        figures = twotone_figures(values, time[first:first + count], columns[index][first:first + count])
        mean = (figures["iip3_low_dbm"] + figures["iip3_high_dbm"]) / 2
        results[code] = (figures["iip3_dbm"], mean)
    return results


def main():
    folder = run_folder()
    vdd = environment_number("SIGNOFF_VDD")
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
    print(f"model: corner {corner}, run folder {folder}", flush=True)
    environment = dict(os.environ, ROOT=str(ROOT))

    # Simulate the blocks
    # The input run comes first, because it gives the share of each input that reaches the
    # opposite tail gate, the bias run gives the voltages that the DC sweep holds, and the centre
    # run gives each code's input bias, about which the tail gates follow.
    for name in BLOCK_RUNS:
        simulate(ROOT / "model" / f"{name}.spice", folder, environment)
        if name == "input":
            admittance = fit.input_admittance(folder / "input.txt")
            (folder / "follow.spice").write_text(
                "* Tail gate follow, written by model/bench.py from input.txt\n"
                f".param tail_follow = {admittance['tail_follow']:.10g}\n")
        if name == "bias":
            (folder / "held.spice").write_text(fit.held_sources(folder / "bias.txt"))
        if name == "dc_centre":
            (folder / "centres.spice").write_text(fit.centre_sources(folder / "dc_centre.txt"))

    # Fit the transfer of every code
    sweeps = fit.read_sweep(folder / "dc_sweep.txt")
    wells = fit.check_well(sweeps)
    print(f"model: well {wells[0]:.4g} V at code 0 to {wells[-1]:.4g} V at code 15", flush=True)
    transfers = {code: fit.fit_transfer(sweeps[code]) for code in fit.CODES}
    follow = min(fit.check_follow(sweeps[code], admittance["tail_follow"]) for code in fit.CODES)
    print(f"model: the input pair sees {transfers[DEFAULT_CODE][1]:.4g} of the EMF at DC and "
          f"{fit.alternating_ratio(admittance):.4g} at 2.44 GHz, tail gates following {follow:.4g}",
          flush=True)

    # Fit the tank, noise and wake
    tank = fit.fit_tank(*fit.read_table(folder / "tank.txt", fit.TANK_COLUMNS))
    noise = read_noise(folder / "noise.txt")
    time, supply, en = fit.read_table(folder / "wake.txt", fit.WAKE_COLUMNS)
    tau, en_rise, settled, final = fit.wake_lag(time, supply, en, vdd)
    asleep = (time > 20e-9) & (time < en_rise - 10e-9)
    sleep_current = float(np.mean(supply[asleep]))
    print(f"model: input {admittance['gin'] * 1e3:.4g} mS and {admittance['cin'] * 1e15:.4g} fF a side, "
          f"pair swing {admittance['node_gain']:.4g} of the pins", flush=True)
    print(f"model: tank {tank['rtank']:.4g} ohm, {tank['ltank'] * 1e9:.4g} nH, "
          f"{tank['ctank'] * 1e15:.4g} fF a side", flush=True)
    print(f"model: supply {final * 1e3:.4g} mA awake, {sleep_current * 1e9:.4g} nA asleep, "
          f"lag {tau * 1e9:.4g} ns", flush=True)

    # Write a model card for every code
    default_gm1 = fit.pair_coefficients(*transfers[DEFAULT_CODE])[0]
    density = fit.output_noise(noise["input_noise_v2_per_hz"],
                               fit.emf_transconductance(default_gm1, admittance))
    cards = []
    for code in fit.CODES:
        coefficients, ratio = transfers[code]
        parameters = {"gin": admittance["gin"], "cin": admittance["cin"],
                      "node_gain": admittance["node_gain"]}
        parameters.update({f"gm{k}": value for k, value in
                           enumerate(fit.pair_coefficients(coefficients, ratio), start=1)})
        parameters.update({"ibias": bias_current(sweeps[code]), **tank, "noise_density": density,
                           "isupply": final, "isleep": max(sleep_current, 0.0), "tau": tau})
        cards.append(card(f"anslo_code{code}", parameters))
    (folder / "cards.spice").write_text("* Model cards, written by model/bench.py\n\n" + "\n\n".join(cards) + "\n")

    # Simulate the model
    if not OSDI.is_file():
        raise InputError(f"{OSDI} is missing; make builds it")
    shutil.copy(OSDI, folder / OSDI.name)
    simulate(ROOT / "model" / "behaviour.spice", folder, environment)
    simulate(twotone_deck(folder, fit.CODES, vdd), folder, environment)

    # Read the model's gain, noise and wake
    behaviour = read_named_values(folder / "behaviour.txt", ("gain_db", "input_noise_v2_per_hz"))
    reference = read_named_values(folder / "reference.txt", ("gain_db",))
    wake_time, wake_supply, wake_en = fit.read_table(folder / "behaviour_wake.txt",
                                                     ["time", "supply", "v(en_wake)"])
    _, model_rise, model_settled, _ = fit.wake_lag(wake_time, wake_supply, wake_en, vdd)

    # Find IIP3 at every code, and check it against the polynomial alone
    results = model_iip3(folder, fit.CODES)
    iip3 = {code: worst for code, (worst, _) in results.items()}
    for code in fit.CODES:
        gm = fit.pair_coefficients(*transfers[code])
        scale = fit.emf_transconductance(1.0, admittance)
        coefficients = [0.0] + [value * scale ** order for order, value in enumerate(gm, start=1)]
        expected = fit.polynomial_iip3(coefficients, emf_amplitude())
        mean = results[code][1]
        if abs(mean - expected) > INTERCEPT_TOLERANCE_DB:
            raise InputError(f"code {code}: the model's two-tone gives {mean:.3f} dBm over both sides, "
                             f"against {expected:.3f} dBm from its polynomial")
    best = max(fit.CODES, key=lambda code: iip3[code])

    # Check the fitted noise and wake against the transistors
    nf_model = noise_figure_db(behaviour["input_noise_v2_per_hz"], fit.SOURCE_OHM)
    nf_transistor = noise_figure_db(noise["input_noise_v2_per_hz"], fit.SOURCE_OHM)
    if abs(nf_model - nf_transistor) > NOISE_TOLERANCE_DB:
        raise InputError(f"the model's noise figure is {nf_model:.3f} dB against the transistors' "
                         f"{nf_transistor:.3f} dB")
    settle_model = model_settled - model_rise
    settle_transistor = settled - en_rise
    if abs(settle_model / settle_transistor - 1) > SETTLE_SHARE:
        raise InputError(f"the model settles {settle_model * 1e9:.4g} ns after en against the "
                         f"transistors' {settle_transistor * 1e9:.4g} ns")

    figures = {
        "gain_err_db": abs(behaviour["gain_db"] - reference["gain_db"]),
        "iip3_dbm": iip3[DEFAULT_CODE],
        "iip3_best_dbm": iip3[best],
        "best_code": best,
        "gain_model_db": behaviour["gain_db"],
        "gain_transistor_db": reference["gain_db"],
        "nf_model_db": nf_model,
        "nf_transistor_db": nf_transistor,
        "settle_model_ns": settle_model * 1e9,
        "settle_transistor_ns": settle_transistor * 1e9,
        "iip3_dc_dbm": fit.iip3_dbm(transfers[DEFAULT_CODE][0][1], transfers[DEFAULT_CODE][0][3]),
    }
    figures.update({f"iip3_code{code}_dbm": iip3[code] for code in fit.CODES})
    figures.update({f"well_code{code}_v": wells[code] for code in (0, 8, 15)})
    report(figures)


if __name__ == "__main__":
    run(main)
