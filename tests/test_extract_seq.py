"""Sequencer extraction script tests"""

import subprocess
import sys
from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))

import extract_seq  # noqa: E402

PORTS = ["clk", "rst_n", "pd", "en", "clamp", "ready", "vdd", "vss"]
ROUTED = """.subckt anslo_seq clk rst_n pd en clamp ready vdd vss
x_1_ clk vss vss vdd vdd en sky130_fd_sc_hd__inv_1
.ends anslo_seq
"""
INVERTER = Counter({("sky130_fd_pr__nfet_01v8", 0.65, 0.15): 1, ("sky130_fd_pr__pfet_01v8_hvt", 1.0, 0.15): 1})
NFET = "X0 en clk VSS VSS sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15"
PFET = "X1 en clk VDD VDD sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15"
HEADER = ".subckt anslo_seq VDD VSS clamp clk pd ready rst_n en"
LOADS = ["C0 pd VSS 0.1f", "C1 rst_n VSS 0.1f", "C2 clamp VSS 0.1f", "C3 ready VSS 0.1f", "C4 en clk 0"]
TIES = [f"X{index} {ends} sky130_fd_pr__res_generic_po w=0.48 l=0.045"
        for index, ends in enumerate(["VDD pd", "rst_n VSS", "VDD clamp", "ready VSS"], 2)]
TIE = ("sky130_fd_pr__res_generic_po", 0.48, 0.045)


def netlist(*lines):
    return "\n".join(["* NGSPICE file created from anslo_seq.ext", *lines, ".ends"])


def run_script(tmp_path, gds, routed=ROUTED):
    arguments = [sys.executable, str(ROOT / "flow/extract_seq.py"), "--gds", str(gds),
                 "--out", str(tmp_path / "anslo_seq_extracted.spice")]
    if routed is not None:
        (tmp_path / "anslo_seq.spice").write_text(routed)
        arguments += ["--routed", str(tmp_path / "anslo_seq.spice")]
    else:
        arguments += ["--routed", str(tmp_path / "missing.spice")]
    return subprocess.run(arguments, cwd=ROOT, capture_output=True, text=True)


def test_netlist_in_routed_port_order():
    expected = INVERTER + Counter({TIE: 4})
    body, devices, area = extract_seq.check_netlist(netlist(HEADER, NFET, PFET, *TIES, *LOADS), PORTS, expected)
    assert devices == 6
    assert area == pytest.approx(0.858)
    assert body[0].split()[1:5] == ["en", "clk", "vss", "vss"]
    assert not any(line.startswith("C4 ") for line in body)


def test_netlist_without_junction_areas_fails():
    bare = "X0 en clk VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15"
    with pytest.raises(extract_seq.ExtractError, match="no ad"):
        extract_seq.check_netlist(netlist(HEADER, bare, PFET, *TIES, *LOADS), PORTS, INVERTER + Counter({TIE: 4}))


def test_netlist_with_other_ports_fails():
    header = ".subckt anslo_seq VDD VSS clamp clk pd ready rst_n"
    with pytest.raises(extract_seq.ExtractError, match="ports"):
        extract_seq.check_netlist(netlist(header, NFET, PFET, *TIES, *LOADS), PORTS, INVERTER + Counter({TIE: 4}))


def test_netlist_without_devices_fails():
    with pytest.raises(extract_seq.ExtractError, match="no device"):
        extract_seq.check_netlist(netlist(HEADER, *LOADS), PORTS, INVERTER)


def test_netlist_missing_a_cell_fails():
    with pytest.raises(extract_seq.ExtractError, match="differ from the placed cells"):
        extract_seq.check_netlist(netlist(HEADER, NFET, PFET, *TIES, *LOADS), PORTS, INVERTER + INVERTER)


def test_garbled_netlist_fails():
    with pytest.raises(extract_seq.ExtractError):
        extract_seq.check_netlist(netlist(HEADER, NFET, "garbage line", PFET), PORTS, INVERTER)
    with pytest.raises(extract_seq.ExtractError, match="no value"):
        extract_seq.check_netlist(netlist(HEADER, NFET, PFET, "C9 en"), PORTS, INVERTER)


def test_missing_gds_fails(tmp_path):
    result = run_script(tmp_path, tmp_path / "missing.gds")
    assert result.returncode != 0
    assert "missing" in result.stderr
    assert not (tmp_path / "anslo_seq_extracted.spice").exists()


def test_missing_routed_netlist_fails(tmp_path):
    gds = tmp_path / "6_final.gds"
    gds.write_bytes(b"")
    result = run_script(tmp_path, gds, routed=None)
    assert result.returncode != 0
    assert "run make flow" in result.stderr


def test_garbled_gds_fails(tmp_path):
    gds = tmp_path / "6_final.gds"
    gds.write_bytes(b"this is not a GDS stream\n" * 20)
    result = run_script(tmp_path, gds)
    assert result.returncode != 0
    assert "Magic failed" in result.stderr
    assert not (tmp_path / "anslo_seq_extracted.spice").exists()
