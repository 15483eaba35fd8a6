"""String share and servo loop deck edit tests"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import servo_loop, string_share  # noqa: E402

CELLS = """.subckt lna_core outp outn inp inn gtp gtn vss
xmf1 inp gtp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
xmf2 inn gtn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
xm1 d1p ginp inp well sky130_fd_pr__nfet_01v8 w=4 l=0.15
.ends
.subckt lna_bias replica half vdd vss
xpinject hold push vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=3
xpsense sense half common common sky130_fd_pr__pfet_01v8 w=20 l=0.5
xmrc gtail gcas replica_drain vss sky130_fd_pr__nfet_01v8_lvt w=6.6 l=0.15
.ends
.subckt lna_well replica en vss
xfeed feed en replica vss sky130_fd_pr__nfet_01v8 w=20 l=0.15
xr15 feed tap14 vss sky130_fd_pr__res_high_po w=1.41 l=2.7
.ends
""".split("\n")


def test_tails_are_summed_in_the_core_only():
    print("string_share test: the tails' drain currents")
    owners = string_share.subcircuit_of(CELLS)
    assert (owners[1], owners[5], owners[-1]) == ("lna_core", "lna_bias", None)
    tails = string_share.tail_currents(CELLS, owners)
    assert tails == ("@m.xdut.xcore.xmf1.msky130_fd_pr__nfet_01v8[id] + "
                     "@m.xdut.xcore.xmf2.msky130_fd_pr__nfet_01v8[id]")


def test_buffer_takes_the_string_and_the_mirror_goes():
    print("string_share test: the string fed from an ideal buffer")
    owners = string_share.subcircuit_of(CELLS)
    lines = string_share.buffered(CELLS, owners)
    assert not any(line.startswith("xpinject") for line in lines)
    assert any(line.startswith("xmrc") for line in lines)
    assert "xfeed feed en replica_buffer vss sky130_fd_pr__nfet_01v8 w=20 l=0.15" in lines
    assert lines[lines.index(".ends", lines.index("xr15 feed tap14 vss sky130_fd_pr__res_high_po w=1.41 l=2.7"))
                 - 1] == "ebuffer replica_buffer vss replica vss 1"


def test_missing_devices_fail():
    print("string_share test: a netlist without tails or feed switch")
    core_free = [line for line in CELLS if not line.startswith("xmf")]
    with pytest.raises(SystemExit, match="no tail"):
        string_share.tail_currents(core_free, string_share.subcircuit_of(core_free))
    feed_free = [line for line in CELLS if not line.startswith("xfeed")]
    with pytest.raises(SystemExit, match="no feed switch"):
        string_share.buffered(feed_free, string_share.subcircuit_of(feed_free))


def test_loop_breaks_once_at_the_sense_gate():
    print("servo_loop test: the break at xpsense's gate")
    lines = servo_loop.broken(CELLS)
    assert "xpsense sense half_loop common common sky130_fd_pr__pfet_01v8 w=20 l=0.5" in lines
    assert {"lbreak half half_loop 1e9", "cbreak half_loop drive 1", "vdrive drive vss dc 0 ac 1"} <= set(lines)
    with pytest.raises(SystemExit, match="xpsense"):
        servo_loop.broken([line for line in CELLS if not line.startswith("xpsense")])
    with pytest.raises(SystemExit, match="xpsense"):
        servo_loop.broken(CELLS + ["xpsense sense half common common sky130_fd_pr__pfet_01v8 w=20 l=0.5"])
