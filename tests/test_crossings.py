"""Crossings table reader tests"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import crossings  # noqa: E402

SPECS = crossings.limits(crossings.load_specs(crossings.CONFIG))
FIGURES = "ac ss_cold code=8.0 vdd=1.98: well_v=0.20395, gain_min_db={gain}, s11_max_db=-8.7304, gain_db=12.345"
GAIN_ROW = "row gain, {verdict} on the schematic: {gain} dB (at least 9) at ss_cold code=8.0 vdd=1.98"
S11_ROW = "row s11, met on the schematic: -8.7304 dB (at most -8) at ss_cold code=8.0 vdd=1.98"
TAIL = "Not a sign-off. Schematic of lna_input, lna_core; runs in build/crossings/runs/x/spec"


def ac_run():
    return crossings.Run("ss_cold", {"vdd": "1.98"}, "ac", 8)


def output(gain=11.542, verdict="met"):
    return "\n".join([FIGURES.format(gain=gain), GAIN_ROW.format(gain=gain, verdict=verdict), S11_ROW, TAIL])


def test_every_judged_figure_has_a_row():
    print("crossings test: rows of the configuration")
    for bench, names in crossings.JUDGED.items():
        for name in names:
            assert SPECS[f"{bench}.{name}"], f"{bench}.{name}"


def test_the_plan_covers_every_crossing():
    print("crossings test: plan")
    runs = crossings.plan()
    assert len(runs) == len(crossings.CROSSINGS) * (3 * len(crossings.SWEPT) + 3)
    assert runs[0].command()[-4:] == ["--at", "vdd=1.98", "--at", "code=0"]


def test_met_figures_are_read():
    print("crossings test: met figures")
    run = ac_run()
    crossings.parse(run, output(), 0)
    assert run.failure is None
    assert float(run.figures["gain_min_db"]) == pytest.approx(11.542)
    assert run.netlists == "Schematic of lna_input, lna_core"
    assert crossings.misses(run, SPECS) == []


def test_missed_row_is_noted_from_its_line():
    print("crossings test: missed row")
    run = ac_run()
    crossings.parse(run, output(gain=8.5, verdict="missed"), 1)
    assert run.failure is None
    [(name, spec, judge, mark)] = crossings.misses(run, SPECS)
    assert (name, mark) == ("gain_min_db", "*")
    assert judge.startswith("signoff row gain missed")
    run.seconds = 1.0
    assert "8.5*" in crossings.table([run], SPECS)


def test_figure_without_row_line_is_not_judged():
    print("crossings test: no row line")
    run = ac_run()
    crossings.parse(run, FIGURES.format(gain=8.5) + "\n" + TAIL, 1)
    marks = {name: (judge, mark) for name, spec, judge, mark in crossings.misses(run, SPECS)}
    assert marks["gain_min_db"] == ("no row line printed", "?")


def test_unjudged_row_is_marked():
    print("crossings test: row not measured")
    run = ac_run()
    text = output().replace(GAIN_ROW.format(gain=11.542, verdict="met"),
                            "row gain, not measured: gain_min_db is 11.542 against at least 9 dB")
    crossings.parse(run, text, 1)
    assert run.failure is None
    [(name, spec, judge, mark)] = crossings.misses(run, SPECS)
    assert mark == "?" and "not measured" in judge


@pytest.mark.parametrize("text, status", [
    ("ac ss_cold code=8.0 vdd=1.98: ngspice: timestep too small; see run.log\n" + TAIL, 1),
    (TAIL, 0),
    ("SIGNOFF ERROR: there is no corner ss_cold", 2),
    (output().replace("gain_min_db=11.542, ", ""), 0),
    (output().replace("gain_min_db=11.542", "gain_min_db=nan"), 0),
    (output(), 1),
    (output(), -9),
    (output() + "\n" + FIGURES.format(gain=11.5), 0),
    (output().replace("ac ss_cold", "ac tt"), 0),
])
def test_failed_run_is_reported(text, status):
    print(f"crossings test: {text[:60]!r} status {status}")
    run = ac_run()
    crossings.parse(run, text, status)
    assert run.failure
    run.seconds = 1.0
    assert "FAILED" in crossings.table([run], SPECS)


def test_lines_at_other_codes_are_left_out():
    print("crossings test: a wake run that also prints code 15 for its well row")
    run = crossings.Run("ss_cold", {"vdd": "1.98"}, "wake", None)
    text = "\n".join([
        "wake ss_cold vdd=1.98: well_peak_v=0.20945, settle_us=0.57462, ready_us=0.81188, "
        "ready_margin_us=0.23726, core_ma=1.6284, p_mw=3.2243",
        "wake ss_cold code=15 vdd=1.98: well_peak_v=0.39321, settle_us=0.5919, ready_us=0.81188, "
        "ready_margin_us=0.21998, core_ma=1.628, p_mw=3.2235",
        TAIL])
    crossings.parse(run, text, 0)
    assert run.failure is None
    assert run.figures["settle_us"] == "0.57462"
    coded = crossings.Run("ss_cold", {"vdd": "1.98"}, "wake", 15)
    crossings.parse(coded, text, 0)
    assert coded.failure is None and coded.figures["settle_us"] == "0.5919"
