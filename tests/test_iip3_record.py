"""IIP3 record tests"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import iip3_record  # noqa: E402

MODEL_LINE = ("model tt: gain_err_db=0.3946, iip3_dbm=3.0447, iip3_best_dbm=3.1109, best_code=0, "
              "gain_model_db=14.307, gain_transistor_db=13.912")


def record(rows):
    """A model record as iip3_record.py writes it, with the given rows."""
    lines = ["# header", "code " + " ".join(iip3_record.CORNERS)]
    lines += rows
    return "\n".join(lines) + "\n"


def model_rows(skip=None):
    rows = []
    for code in iip3_record.CODES:
        if code == skip:
            continue
        iip3 = " ".join(f"{3.1 - 0.01 * code - index:.2f}" for index, _ in enumerate(iip3_record.CORNERS))
        wells = " ".join(f"{0.0266 * code:.4f}" for _ in iip3_record.CORNERS)
        rows.append(f"{code:>4} {iip3} {wells}")
    return rows


def test_model_line_without_code():
    print("iip3_record test: one line of bench model")
    runs = iip3_record.figures_of(MODEL_LINE + "\nNot a sign-off.\n", "model", "tt")
    assert runs[None]["iip3_dbm"] == pytest.approx(3.0447)
    assert runs[None]["best_code"] == 0


@pytest.mark.parametrize("line", [
    MODEL_LINE.replace("3.0447", "abc"),
    "model tt: the command of bench model exited with 1: error: en never rises",
    MODEL_LINE.replace("3.0447", "nan"),
])
def test_garbled_line_fails(line):
    print(f"iip3_record test: {line[-50:]!r}")
    with pytest.raises(iip3_record.RecordError):
        iip3_record.figures_of(line + "\n", "model", "tt")


def test_model_table_read_back(tmp_path, monkeypatch):
    print("iip3_record test: the model record read back for the plot and the extracted run")
    path = tmp_path / "iip3_model.txt"
    path.write_text(record(model_rows()))
    monkeypatch.setattr(iip3_record, "MODEL_RECORD", path)
    table = iip3_record.read_model_table()
    assert table["tt"][0] == pytest.approx(3.1)
    assert table["ff_hot"][15] == pytest.approx(3.1 - 0.15 - 4)
    assert max(iip3_record.CODES, key=lambda code: table["tt"][code]) == 0

    path.write_text(record(model_rows(skip=7)))
    with pytest.raises(iip3_record.RecordError, match="every code"):
        iip3_record.read_model_table()

    path.unlink()
    with pytest.raises(iip3_record.RecordError, match="missing"):
        iip3_record.read_model_table()


def test_extracted_record_needs_the_default_code(tmp_path, monkeypatch):
    path = tmp_path / "iip3_extracted.txt"
    monkeypatch.setattr(iip3_record, "EXTRACTED_RECORD", path)
    path.write_text("# header\ncode extracted model model_minus_extracted\n   0      1.42    3.11      1.69\n")
    with pytest.raises(iip3_record.RecordError, match="code 8"):
        iip3_record.read_extracted_record()
    path.write_text(path.read_text() + "   8      1.26    3.04      1.78\n")
    assert iip3_record.read_extracted_record() == {0: 1.42, 8: 1.26}
