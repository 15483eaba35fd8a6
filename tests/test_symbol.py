"""xschem symbol tests"""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "build" / "xschem_test"
SYMBOLS = ROOT / "xschem"
SCHEMATIC = ROOT / "tests" / "cases" / "anslo_wake.sch"
# Subcircuit, the netlist that defines it, and its instance in the test schematic
SUBCIRCUITS = [
    ("anslo", ROOT / "spice" / "anslo.spice", "xlna"),
    ("anslo_seq", ROOT / "build" / "flow" / "anslo_seq.spice", "xseq"),
]
FAILURES = ("Symbol not found", "IS MISSING", "Error:", "unable to open")


def subcircuit_ports(path, name):
    """Ports on the one .subckt line of the given name."""
    assert path.is_file(), f"{path} is missing (make all writes the sequencer's netlist)"
    found = []
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            found.append(words[2:])
    assert len(found) == 1, f"{path}: {len(found)} .subckt lines for {name}, expected 1"
    return found[0]


def symbol_pins(path):
    """Pin names in the order that the symbol file lists them, which @pinlist follows."""
    assert path.is_file(), f"symbol {path} is missing"
    return re.findall(r"^B 5 [^{]*\{name=(\S+)", path.read_text(), flags=re.MULTILINE)


def netlist(folder, rcfile, schematic=SCHEMATIC):
    """Netlist a schematic in batch mode, with no X display and no home folder of the user's."""
    shutil.rmtree(folder, ignore_errors=True)
    home = folder / "home"
    home.mkdir(parents=True)
    output = folder / "netlist"
    output.mkdir()
    assert shutil.which("xschem"), "xschem is not on the path"
    command = ["xschem", "-q", "-x", "-n", "-s", "-r", "--rcfile", str(rcfile), "-o", str(output),
               str(schematic)]
    print(f"symbol: {' '.join(command)}")
    result = subprocess.run(command, cwd=folder, env=dict(os.environ, HOME=str(home)),
                            stdin=subprocess.DEVNULL, capture_output=True, text=True)
    (folder / "xschem.log").write_text(result.stdout + result.stderr)
    print(f"symbol: xschem exit status {result.returncode}, log in {folder / 'xschem.log'}")
    return result, output / f"{schematic.stem}.spice"


def check_netlist(result, path):
    """Fail unless xschem ran clean and each instance calls its subcircuit with every port in order."""
    printed = result.stdout + result.stderr
    assert result.returncode == 0, f"xschem exit status {result.returncode}\n{printed}"
    failures = [line for line in printed.splitlines() if any(text in line for text in FAILURES)]
    assert not failures, "xschem reported\n" + "\n".join(failures)
    assert path.is_file(), f"xschem wrote no {path}"
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]

    for name, source, instance in SUBCIRCUITS:
        ports = subcircuit_ports(source, name)
        calls = [words for words in lines if words[0] == instance]
        assert len(calls) == 1, f"{path}: {len(calls)} lines for {instance}, expected 1"
        assert calls[0][-1] == name, f"{instance} calls {calls[0][-1]}, not {name}"
        assert calls[0][1:-1] == ports, (f"{instance} connects {' '.join(calls[0][1:-1])}, "
                                         f"expected {' '.join(ports)} from {source.name}")

        # Check that the symbol leaves the definition to the project's netlist
        # An empty .subckt from xschem would hide the real one in a simulation.
        defined = [words for words in lines if words[0].lower() == ".subckt" and words[1:2] == [name]]
        assert not defined, f"{path} defines {name} itself"
        print(f"symbol: {instance} calls {name} with {' '.join(ports)}")


@pytest.mark.parametrize("name, source, instance", SUBCIRCUITS)
def test_symbol_pins_follow_subcircuit(name, source, instance):
    pins = symbol_pins(SYMBOLS / f"{name}.sym")
    ports = subcircuit_ports(source, name)
    print(f"symbol: {name}.sym pins {' '.join(pins)}")
    assert pins == ports


def test_schematic_netlists_each_call_in_port_order():
    result, path = netlist(OUT / "project", SYMBOLS / "xschemrc")
    check_netlist(result, path)


def copy_library(folder, names):
    """Copy the set-up and the named symbols into a library folder of their own."""
    library = folder / "library"
    shutil.rmtree(folder, ignore_errors=True)
    library.mkdir(parents=True)
    for name in ("xschemrc", *names):
        shutil.copy(SYMBOLS / name, library / name)
    return library


def test_missing_symbol_fails():
    folder = OUT / "missing"
    library = copy_library(folder, ["anslo.sym"])
    result, path = netlist(folder / "run", library / "xschemrc")
    with pytest.raises(AssertionError) as caught:
        check_netlist(result, path)
    print(f"symbol: missing symbol caught, {str(caught.value).splitlines()[0]}")
    assert "anslo_seq" in str(caught.value)


def test_swapped_pins_fail():
    # Swap the outp and outn pins in the symbol file, which swaps them in @pinlist
    folder = OUT / "swapped"
    library = copy_library(folder, ["anslo.sym", "anslo_seq.sym"])
    symbol = library / "anslo.sym"
    lines = symbol.read_text().splitlines(keepends=True)
    outp = next(k for k, line in enumerate(lines) if line.startswith("B 5") and "name=outp " in line)
    outn = next(k for k, line in enumerate(lines) if line.startswith("B 5") and "name=outn " in line)
    lines[outp], lines[outn] = lines[outn], lines[outp]
    symbol.write_text("".join(lines))

    result, path = netlist(folder / "run", library / "xschemrc")
    with pytest.raises(AssertionError) as caught:
        check_netlist(result, path)
    print(f"symbol: swapped pins caught, {str(caught.value).splitlines()[0]}")
    assert "xlna connects" in str(caught.value)


def test_failed_run_fails():
    result, path = netlist(OUT / "failed", SYMBOLS / "xschemrc", OUT / "no_such_schematic.sch")
    with pytest.raises(AssertionError) as caught:
        check_netlist(result, path)
    print(f"symbol: failed run caught, {str(caught.value).splitlines()[0]}")
    assert "exit status" in str(caught.value)
