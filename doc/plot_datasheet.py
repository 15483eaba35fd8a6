"""ANSLO datasheet plots"""

import io
import shutil
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.crossings import load_specs  # noqa: E402
from measure.iip3_record import RecordError, read_extracted_record, read_model_table  # noqa: E402
from measure.nf import noise_figure_db  # noqa: E402
from measure.reader import InputError, read_columns, read_named_values  # noqa: E402
from measure.wake import crossings, wake_figures  # noqa: E402

CONFIG = "doc/anslo_datasheet.toml"
OUT = Path("build/datasheet")
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:purple",
           "ff_cold": "tab:green", "ff_hot": "tab:red"}
CODE = 8
SPAN_HZ = (2.2e9, 2.7e9)
BAND_HZ = (2.40e9, 2.48e9)
NOISE_HZ = 2.44e9
LARGEST_PNG = 80 * 1024
DPI = 100
COLOURS_IN_PNG = 128
SHOWN_US = 2.0


def simulate(bench, corner):
    """Run one plot bench at one corner through signoff sim and return its run folder."""
    folder = OUT / f"{bench}_{corner}"
    shutil.rmtree(ROOT / folder, ignore_errors=True)
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0",
               "--at", f"code={CODE}", "--out", str(folder), "-j", "2"]
    print(f"datasheet: {' '.join(command)}", flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)

    # Keep the log beside the runs
    log = ROOT / OUT / "logs" / f"{bench}_{corner}.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0:
        raise InputError(f"{bench} at {corner}: signoff sim exit status {result.returncode}, see {log}")

    # Find the one run that it made
    runs = sorted(path for path in (ROOT / folder / "spec" / bench).glob("*") if path.is_dir())
    if len(runs) != 1:
        raise InputError(f"{bench} at {corner}: {len(runs)} run folders under {folder}, expected 1")
    print(f"datasheet: {bench} at {corner} ran in {runs[0].relative_to(ROOT)}", flush=True)
    return runs[0]


def read_curves(path, names):
    """Columns of a wrdata file, which must carry exactly the given names."""
    header, rows = read_columns(path, len(names))
    if header != list(names):
        raise InputError(f"{path}: columns {' '.join(header)}, expected {' '.join(names)}")
    return dict(zip(names, np.array(rows).T))


def check_span(path, frequency):
    if np.any(np.diff(frequency) <= 0):
        raise InputError(f"{path}: the frequency does not rise through the file")
    if not np.allclose([frequency[0], frequency[-1]], SPAN_HZ, rtol=1e-9):
        raise InputError(f"{path}: frequency {frequency[0]:.4g} to {frequency[-1]:.4g} Hz, "
                         f"expected {SPAN_HZ[0]:.4g} to {SPAN_HZ[1]:.4g} Hz")


def in_band(frequency):
    return (frequency >= BAND_HZ[0] * (1 - 1e-9)) & (frequency <= BAND_HZ[1] * (1 + 1e-9))


def limit(name):
    """Bound of the row with the given name."""
    rows = [spec for spec in load_specs(CONFIG) if spec["name"] == name]
    if len(rows) != 1:
        raise InputError(f"{CONFIG}: {len(rows)} rows named {name}, expected 1")
    row = rows[0]
    return row["min"] if "min" in row else row["max"]


def mark_band(axes):
    axes.axvspan(BAND_HZ[0] / 1e9, BAND_HZ[1] / 1e9, color="0.9", zorder=0)


def mark_limit(axes, value, text):
    axes.hlines(value, BAND_HZ[0] / 1e9, BAND_HZ[1] / 1e9, colors="red", linewidth=2.5, zorder=3)
    axes.annotate(text, (BAND_HZ[1] / 1e9, value), xytext=(4, -3), textcoords="offset points",
                  color="red", fontsize=8)


def caption(figure, text):
    figure.text(0.01, 0.005, text, fontsize=6.5, color="0.35", va="bottom")


def save(figure, name):
    """Write a PNG into doc/ and fail if it is over the size that the repository takes."""
    path = ROOT / "doc" / name
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=DPI)
    plt.close(figure)

    # Reduce the colours to a palette
    # Smoothed lines in full colour take the gain plot over 80 kB, and 128 colours look the same.
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=COLOURS_IN_PNG).save(path, optimize=True)
    size = path.stat().st_size
    print(f"datasheet: wrote doc/{name}, {size // 1024} kB", flush=True)
    if size > LARGEST_PNG:
        raise InputError(f"doc/{name} is {size // 1024} kB, over {LARGEST_PNG // 1024} kB")


def plot_gain():
    """Gain and differential S11 at every corner."""
    gain_limit = limit("gain")
    s11_limit = limit("s11")
    figure, (gain_axes, s11_axes) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 5.6))

    for corner in CORNERS:
        path = simulate("ac_plot", corner) / "ac_plot.txt"
        curves = read_curves(path, ("frequency", "gain", "s11"))
        frequency = curves["frequency"]
        check_span(path, frequency)
        band = in_band(frequency)

        # Report the peak and the range over the band
        peak = np.argmax(curves["gain"])
        print(f"datasheet: ac_plot {corner}: gain peak {curves['gain'][peak]:.2f} dB at "
              f"{frequency[peak] / 1e9:.3f} GHz, {curves['gain'][band].min():.2f} to "
              f"{curves['gain'][band].max():.2f} dB over the band, S11 {curves['s11'][band].min():.2f} to "
              f"{curves['s11'][band].max():.2f} dB over the band", flush=True)

        gain_axes.plot(frequency / 1e9, curves["gain"], color=COLOURS[corner], linewidth=1.2, label=corner)
        s11_axes.plot(frequency / 1e9, curves["s11"], color=COLOURS[corner], linewidth=1.2, label=corner)

    # Draw the band and the limits
    for axes in (gain_axes, s11_axes):
        mark_band(axes)
        axes.grid(True, color="0.8", linewidth=0.5)
    mark_limit(gain_axes, gain_limit, f"at least {gain_limit:g} dB")
    mark_limit(s11_axes, s11_limit, f"at most {s11_limit:g} dB")
    gain_axes.set_ylabel("Gain, source EMF to mixer gates (dB)")
    s11_axes.set_ylabel("Differential S11 (dB)")
    s11_axes.set_xlabel("Frequency (GHz)")
    s11_axes.set_xlim(SPAN_HZ[0] / 1e9, SPAN_HZ[1] / 1e9)
    gain_axes.legend(fontsize=8, ncol=5, loc="lower center")
    gain_axes.set_title(f"ANSLO gain and match, well code {CODE}", fontsize=10)
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    caption(figure, f"signoff sim {CONFIG} ac_plot --at code={CODE} at each corner, "
                    "lna_core, lna_bias and lna_well extracted")
    save(figure, "gain_s11.png")


def plot_noise():
    """Noise figure at every corner, from the input-referred density as measure/nf.py takes it."""
    nf_limit = limit("nf")
    figure, axes = plt.subplots(figsize=(6.4, 3.8))
    lowest = nf_limit

    for corner in CORNERS:
        folder = simulate("noise_plot", corner)
        path = folder / "noise_plot.txt"
        curves = read_curves(path, ("frequency", "density"))
        frequency = curves["frequency"]
        check_span(path, frequency)
        source_ohm = read_named_values(folder / "noise_source.txt", ("source_ohm",))["source_ohm"]
        nf_db = np.array([noise_figure_db(density, source_ohm) for density in curves["density"]])

        # Report the figure at the row's frequency and over the band
        at_row = np.interp(NOISE_HZ, frequency, nf_db)
        band = in_band(frequency)
        print(f"datasheet: noise_plot {corner}: noise figure {at_row:.2f} dB at {NOISE_HZ / 1e9:.2f} GHz, "
              f"{nf_db[band].min():.2f} to {nf_db[band].max():.2f} dB over the band", flush=True)

        axes.plot(frequency / 1e9, nf_db, color=COLOURS[corner], linewidth=1.2, label=corner)
        lowest = min(lowest, nf_db.min())

    # Draw the band, the row's frequency and the limit
    mark_band(axes)
    axes.axvline(NOISE_HZ / 1e9, color="0.5", linewidth=0.8, linestyle=":")
    mark_limit(axes, nf_limit, f"at most {nf_limit:g} dB")
    axes.grid(True, color="0.8", linewidth=0.5)
    axes.set_xlim(SPAN_HZ[0] / 1e9, SPAN_HZ[1] / 1e9)

    # Leave room under the curves for the legend
    axes.set_ylim(lowest - 0.8, nf_limit + 0.3)
    axes.set_ylabel("Noise figure (dB)")
    axes.set_xlabel("Frequency (GHz)")
    axes.legend(fontsize=8, ncol=5, loc="lower center")
    axes.set_title(f"ANSLO noise figure, well code {CODE}", fontsize=10)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    caption(figure, f"signoff sim {CONFIG} noise_plot --at code={CODE} at each corner, "
                    "lna_core, lna_bias and lna_well extracted")
    save(figure, "noise_figure.png")


def plot_wake():
    """Wake-up from power-down at tt."""
    corner = "tt"
    path = simulate("wake_plot", corner) / "wake_plot.txt"
    names = ("time", "supply", "v(vdd)", "v(en)", "v(clamp)", "v(ready)", "v(pd)")
    curves = read_curves(path, names)
    time = curves["time"]
    rail = curves["v(vdd)"]
    if np.ptp(rail) > 1e-6 * rail.mean():
        raise InputError(f"{path}: the supply moves by {np.ptp(rail):.3g} V")

    # Time the wake as measure/wake.py does
    vdd = rail.mean()
    figures = wake_figures(time, curves["supply"], curves["v(ready)"], curves["v(pd)"], vdd)
    wake = crossings(time, curves["v(pd)"], vdd / 2, rising=False)[-1]
    settled = wake + figures["settle_us"] * 1e-6
    ready = wake + figures["ready_us"] * 1e-6
    print(f"datasheet: wake_plot {corner}: supply settled {figures['settle_us']:.3f} us and READY "
          f"{figures['ready_us']:.3f} us after pd falls, final current {figures['core_ma']:.2f} mA",
          flush=True)

    # Draw the current above the four logic signals
    figure, axes = plt.subplots(5, 1, sharex=True, figsize=(6.4, 5.6),
                                gridspec_kw={"height_ratios": [3, 1, 1, 1, 1]})
    axes[0].plot(time * 1e6, curves["supply"] * 1e3, color="black", linewidth=1.2)
    axes[0].set_ylabel("Supply current (mA)")
    for row, name, label in ((1, "v(pd)", "pd"), (2, "v(en)", "en"), (3, "v(clamp)", "clamp"),
                             (4, "v(ready)", "READY")):
        axes[row].plot(time * 1e6, curves[name], color="tab:blue", linewidth=1.2)
        axes[row].set_ylabel(label, rotation=0, ha="right", va="center")
        axes[row].set_yticks([0, round(vdd, 2)])
        axes[row].set_ylim(-0.3, vdd + 0.3)

    # Mark pd falling, the current settling and READY rising
    for when, text in ((wake, "pd falls"), (settled, "current settled"), (ready, "READY")):
        for each in axes:
            each.axvline(when * 1e6, color="0.6", linewidth=0.8, linestyle=":")
        axes[0].annotate(text, (when * 1e6, figures["core_ma"] / 2), xytext=(2, 0), rotation=90,
                         textcoords="offset points", fontsize=7, color="0.3", va="center")
    for each in axes:
        each.grid(True, axis="x", color="0.85", linewidth=0.5)
    axes[-1].set_xlabel("Time (us)")

    # Show the first 2 us, since the current stays flat from READY to the end of the run
    axes[-1].set_xlim(0, SHOWN_US)
    axes[0].set_title(f"ANSLO wake-up at {corner}, {vdd:.2f} V, well code {CODE}", fontsize=10)
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    caption(figure, f"signoff sim {CONFIG} wake_plot --corner {corner} --at code={CODE}, "
                    "lna_core, lna_bias and lna_well extracted, sequencer co-simulated in Icarus")
    save(figure, "wake.png")


def plot_iip3():
    """IIP3 against code, the model at every corner and the extracted transistors at tt."""
    iip3_limit = limit("iip3")
    try:
        model = read_model_table()
        extracted = read_extracted_record()
    except RecordError as error:
        raise InputError(str(error)) from None
    figure, axes = plt.subplots(figsize=(6.4, 3.8))
    for corner in CORNERS:
        codes = sorted(model[corner])
        axes.plot(codes, [model[corner][code] for code in codes], color=COLOURS[corner],
                  linewidth=1.2, marker=".", label=f"{corner}, model")
    codes = sorted(extracted)
    axes.plot(codes, [extracted[code] for code in codes], linestyle="none", marker="s",
              color=COLOURS["tt"], markerfacecolor="none", label="tt, transistors")
    print(f"datasheet: iip3 at code {CODE}: model " +
          ", ".join(f"{corner} {model[corner][CODE]:.2f}" for corner in CORNERS) +
          f" dBm, transistors tt {extracted[CODE]:.2f} dBm", flush=True)

    # Draw the limit across the codes
    axes.axhline(iip3_limit, color="red", linewidth=2.5)
    axes.annotate(f"at least {iip3_limit:g} dBm", (0, iip3_limit), xytext=(4, 4),
                  textcoords="offset points", color="red", fontsize=8)
    axes.set_xticks(range(0, 16))
    axes.grid(True, color="0.8", linewidth=0.5)
    axes.set_xlabel("Well code")
    axes.set_ylabel("IIP3 available (dBm)")
    axes.legend(fontsize=7, ncol=3, loc="lower left", bbox_to_anchor=(0, 0.1))
    axes.set_title("ANSLO IIP3 against well code, tones at 2.42 and 2.46 GHz", fontsize=10)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    caption(figure, "doc/iip3_model.txt (make iip3-model) and doc/iip3_extracted.txt "
                    "(make two-tone-extracted), lna_core, lna_bias and lna_well extracted")
    save(figure, "iip3.png")


PLOTS = {"gain": plot_gain, "noise": plot_noise, "iip3": plot_iip3, "wake": plot_wake}


def main():
    chosen = sys.argv[1:] or list(PLOTS)
    unknown = [name for name in chosen if name not in PLOTS]
    if unknown:
        sys.exit(f"error: no plot named {', '.join(unknown)}; the plots are {', '.join(PLOTS)}")
    for count, name in enumerate(chosen, start=1):
        print(f"datasheet: [{count}/{len(chosen)}] {name}", flush=True)
        try:
            PLOTS[name]()
        except InputError as error:
            print(f"error: {error}", file=sys.stderr)
            sys.exit(1)
    print(f"datasheet: {len(chosen)} plots written", flush=True)


if __name__ == "__main__":
    main()
