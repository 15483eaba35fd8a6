"""Datasheet figure table tests"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import datasheet_figures  # noqa: E402

LIMITS = '''
[[spec]]
name = "gain"
figure = "ac.gain_min_db"
min = 9
unit = "dB"
about = "Voltage gain, 2.40 to 2.48 GHz, well codes 0, 8 and 15 (transistors)"
at = {code = [0, 8, 15]}

[[spec]]
name = "iip3"
figure = "model.iip3_dbm"
min = -10
unit = "dBm"
about = "IIP3 available, default code (model, cubic term from an extracted DC sweep)"
'''

VALUES = '''row,where,value,unit,netlist
gain,tt code=0,13.22,dB,schematic
gain,tt code=8,13.23,dB,schematic
gain,ss_cold code=15,11.27,dB,schematic
iip3,tt,2.89,dBm,schematic
iip3,ss_cold,-1.79,dBm,schematic
'''


def configure(tmp_path, monkeypatch, values):
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS)
    csv = tmp_path / "values.csv"
    csv.write_text(values)
    monkeypatch.setattr(datasheet_figures, "RUNS", {"config": csv})
    monkeypatch.setattr(datasheet_figures, "LIMITS", {"config": limits})


def test_minimum_typical_and_maximum(tmp_path, monkeypatch):
    print("datasheet_figures test: two rows over corners and codes")
    configure(tmp_path, monkeypatch, VALUES)
    table = {entry["row"]: entry for entry in datasheet_figures.rows()}
    assert (table["gain"]["min"], table["gain"]["typ"], table["gain"]["max"]) == (11.27, 13.23, 13.23)
    assert table["gain"]["conditions"] == "every corner, codes 0, 8, 15"
    assert table["gain"]["source"] == "extracted cells"
    assert (table["iip3"]["min"], table["iip3"]["typ"], table["iip3"]["max"]) == (-1.79, 2.89, 2.89)
    assert table["iip3"]["source"] == "model fitted to the extracted cells"
    assert table["iip3"]["figure"] == "IIP3 available, default code"
    print(datasheet_figures.markdown(list(table.values())))


@pytest.mark.parametrize("values, message", [
    (VALUES.replace("iip3,tt,2.89", "iip3,tt,abc"), "no number"),
    ("\n".join(line for line in VALUES.splitlines() if not line.startswith("iip3")) + "\n", "no value"),
])
def test_missing_or_garbled_value_fails(tmp_path, monkeypatch, values, message):
    configure(tmp_path, monkeypatch, values)
    with pytest.raises(datasheet_figures.FigureError, match=message):
        datasheet_figures.rows()


def test_missing_run_fails(tmp_path, monkeypatch):
    configure(tmp_path, monkeypatch, VALUES)
    (tmp_path / "values.csv").unlink()
    with pytest.raises(datasheet_figures.FigureError, match="missing"):
        datasheet_figures.rows()


def test_own_rows_without_locked_limits(tmp_path, monkeypatch):
    print("datasheet_figures test: the crossings configuration, with rows of its own only")
    config = "signoff/anslo_crossings.toml"
    csv = tmp_path / "values.csv"
    csv.write_text("row,where,value,unit,netlist\n"
                   "nf,ss_rc_low_hot code=0,5.95,dB,extracted\n"
                   "nf,ff_rc_high_cold code=15,4.12,dB,extracted\n"
                   "nf_aim,ss_rc_low_hot code=0,5.95,dB,extracted\n"
                   "s11,ff_rc_high_cold code=15,-8.9,dB,extracted\n"
                   "gain,ss_rc_low_cold code=0,10.1,dB,extracted\n")
    monkeypatch.setattr(datasheet_figures, "RUNS", {config: csv})
    monkeypatch.setattr(datasheet_figures, "LIMITS", {config: tmp_path / "none.limits.toml"})
    table = {entry["row"]: entry for entry in datasheet_figures.rows()}
    assert sorted(table) == ["gain at the crossings", "nf at the crossings", "nf_aim at the crossings",
                             "s11 at the crossings"]
    nf = table["nf at the crossings"]
    assert (nf["min"], nf["typ"], nf["max"]) == (4.12, None, 5.95)
    assert nf["limit"] == "at most 6"
    assert table["nf_aim at the crossings"]["limit"] == "at most 5.9 (stretch)"
    assert nf["source"] == "extracted cells at the four process and passives crossings"
