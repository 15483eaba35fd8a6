"""IIP3 code table reader tests"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import iip3_codes  # noqa: E402
from measure.reader import InputError, jobs  # noqa: E402

LINE = ("twotone tt code={code}: iip3_dbm={worst}, iip3_low_dbm=0.34478, iip3_high_dbm={worst}, "
        "fund1_dbv=-14.685, fund2_dbv=-14.143, im3_low_dbv=-75.375, im3_high_dbv=-73.658, "
        "floor_dbv=-138.54")
TAIL = "Not a sign-off. Schematic of lna_input, lna_core; runs in build/iip3/tt/spec\n"


def test_every_code_is_read():
    print("iip3_codes test: three printed lines")
    output = "\n".join(LINE.format(code=code, worst=-0.1 * code) for code in (0, 8, 15)) + "\n" + TAIL
    rows = iip3_codes.parse_figures(output, "tt", [0, 8, 15])
    assert [row[:2] for row in rows] == [("tt", 0), ("tt", 8), ("tt", 15)]
    assert rows[2][2] == pytest.approx(-1.5)
    assert rows[1][3] == pytest.approx(0.34478)
    print(iip3_codes.table(rows))


@pytest.mark.parametrize("output", [
    LINE.format(code=0, worst=-0.2) + "\n" + TAIL,
    LINE.format(code=0, worst=-0.2) + "\n" + LINE.format(code=8, worst=-0.2).replace("iip3_dbm", "x")
    + "\n" + LINE.format(code=15, worst=-0.2) + "\n",
    LINE.format(code=0, worst=-0.2) + "\ntwotone tt code=8: ngspice: timestep too small; see run.log\n"
    + LINE.format(code=15, worst=-0.2) + "\n",
    LINE.format(code=0, worst=-0.2) + "\n" + LINE.format(code=8, worst="abc") + "\n"
    + LINE.format(code=15, worst=-0.2) + "\n",
    (LINE.format(code=0, worst=-0.2) + "\n" + LINE.format(code=8, worst=-0.2) + "\n"
     + LINE.format(code=15, worst=-0.2) + "\n").replace("twotone tt", "twotone ss_cold"),
])
def test_missing_figure_fails(output):
    print(f"iip3_codes test: {output[-60:]!r}")
    with pytest.raises(iip3_codes.TableError):
        iip3_codes.parse_figures(output, "tt", [0, 8, 15])


@pytest.mark.parametrize("text, expected", [(None, 2), ("", 2), ("6", 6), ("1", 1)])
def test_jobs_from_the_environment(monkeypatch, text, expected):
    print(f"iip3_codes test: JOBS={text!r}")
    if text is None:
        monkeypatch.delenv("JOBS", raising=False)
    else:
        monkeypatch.setenv("JOBS", text)
    assert jobs(2) == expected


@pytest.mark.parametrize("text", ["0", "-3", "two", "2.5"])
def test_jobs_that_are_no_count_fail(monkeypatch, text):
    print(f"iip3_codes test: JOBS={text!r}")
    monkeypatch.setenv("JOBS", text)
    with pytest.raises(InputError, match="JOBS"):
        jobs(2)
