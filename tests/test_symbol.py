import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SYMBOL = ROOT / "xschem" / "tsense.sym"
SCHEMATIC = ROOT / "tests" / "cases" / "symbol" / "tsense_top.sch"
# the nets that the schematic's labels put on vdd vss en trim3 trim2 trim1 trim0 outp outn
EXPECTED = ["supply", "ground", "enable", "b3", "b2", "b1", "b0", "plus", "minus", "tsense"]


def subckt_ports():
    for line in (ROOT / "spice" / "tsense.spice").read_text().splitlines():
        fields = line.split()
        if fields[:2] == [".subckt", "tsense"]:
            return fields[2:]
    raise AssertionError("spice/tsense.spice has no .subckt tsense line")


def symbol_pins(text):
    """The symbol's pin names in the order of their sim_pinnumber."""
    pins = re.findall(r"^B 5 .*\{name=(\S+) dir=\S+ sim_pinnumber=(\d+)\}$", text, re.MULTILINE)
    return [name for name, number in sorted(pins, key=lambda pin: int(pin[1]))]


def instance_line(symbol_text, tmp_path):
    """The fields of instance x1 in the netlist that xschem writes of the schematic around the symbol."""
    home = tmp_path / "home"
    (home / ".xschem").mkdir(parents=True)
    shutil.copy(SCHEMATIC, tmp_path)
    (tmp_path / "tsense.sym").write_text(symbol_text)
    xschem = shutil.which("xschem")
    assert xschem, "xschem is not on PATH"
    command = [xschem, "-n", "-s", "-q", "-x", "--tcl", "set undo_type memory", "-o", str(tmp_path),
               "-N", "top.spice", str(tmp_path / SCHEMATIC.name)]
    result = subprocess.run(command, cwd=tmp_path, env=dict(os.environ, HOME=str(home)), stdin=subprocess.DEVNULL,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    lines = [line.split() for line in (tmp_path / "top.spice").read_text().splitlines() if line.startswith("x1 ")]
    assert len(lines) == 1, lines
    return lines[0][1:]


def order_faults(symbol_text, tmp_path):
    """What differs from the subcircuit's port order, in the symbol's pins and in the netlist's instance line."""
    faults = []
    pins = symbol_pins(symbol_text)
    if len(pins) != symbol_text.count("\nB 5 ") or pins != subckt_ports():
        faults.append(f"symbol pins {pins}")
    nets = instance_line(symbol_text, tmp_path)
    if nets != EXPECTED:
        faults.append(f"instance x1 {nets}")
    return faults


def test_symbol_follows_the_subcircuit(tmp_path):
    assert subckt_ports() == ["vdd", "vss", "en", "trim3", "trim2", "trim1", "trim0", "outp", "outn"]
    assert order_faults(SYMBOL.read_text(), tmp_path) == []


# Two pins swapped by their names, their numbers or their places. A swap of names alone
# leaves the netlist as it was, and one of whole pins leaves the numbered names in order.
@pytest.mark.parametrize("first, second", [
    ("name=outp dir=out", "name=outn dir=out"),
    ("sim_pinnumber=3}", "sim_pinnumber=4}"),
    ("{name=outp dir=out sim_pinnumber=8}", "{name=outn dir=out sim_pinnumber=9}"),
], ids=["names", "numbers", "places"])
def test_swapped_pins_are_caught(first, second, tmp_path):
    text = SYMBOL.read_text()
    assert text.count(first) == 1 and text.count(second) == 1
    swapped = text.replace(first, "@@").replace(second, first).replace("@@", second)
    assert order_faults(swapped, tmp_path)
