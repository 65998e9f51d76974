import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SYMBOLS = ROOT / "xschem"
SYMBOL = SYMBOLS / "channel.sym"
SCHEMATIC = ROOT / "tests" / "cases" / "channel_top.sch"
SUBCIRCUIT = ROOT / "blocks" / "channel.spice"


def subckt_pins(path, cell):
    text = re.sub(r"\n\+", " ", path.read_text())
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
            return [word for word in words[2:] if "=" not in word]
    raise AssertionError(f"{path} has no .subckt {cell}")


def symbol_attribute(name):
    match = re.search(rf'^{name}="([^"]*)"', SYMBOL.read_text(), re.M)
    assert match, f"{SYMBOL} has no {name}"
    return match[1]


def xschem_command(out_dir, netlist):
    pdk_root = os.environ.get("PDK_ROOT", "")
    rcfile = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "xschem" / "xschemrc"
    assert pdk_root and rcfile.is_file(), f"no kit xschemrc at {rcfile}"
    assert shutil.which("xschem"), "xschem is not on PATH"
    # Runs that start in the same second can exit without a netlist unless undo stays in memory.
    return ["xschem", "--rcfile", str(rcfile), "--tcl", "set undo_type memory",
            "-n", "-s", "-q", "-x", "-o", str(out_dir), "-N", netlist, str(SCHEMATIC)]


def write_netlist(tmp_path):
    # xschem can exit without a netlist when HOME has no .xschem folder, so the run gets a home of its own.
    home = tmp_path / "home"
    (home / ".xschem").mkdir(parents=True)
    environment = dict(os.environ, HOME=str(home), PDK="ihp-sg13g2", XSCHEM_USER_LIBRARY_PATH=str(SYMBOLS))
    command = xschem_command(tmp_path, "channel_top.spice")
    done = subprocess.run(command, cwd=tmp_path, env=environment, capture_output=True, text=True, timeout=120)
    path = tmp_path / "channel_top.spice"
    assert done.returncode == 0, f"xschem exited {done.returncode}:\n{done.stdout}\n{done.stderr}"
    assert path.is_file(), f"xschem wrote no netlist:\n{done.stdout}\n{done.stderr}"
    return path.read_text()


# NETLIST OF THE SYMBOL
def test_instance_calls_channel_with_the_subckt_pin_order(tmp_path):
    netlist = write_netlist(tmp_path)
    pins = subckt_pins(SUBCIRCUIT, "channel")
    instances = [line.split() for line in netlist.splitlines() if line[:1].lower() == "x"]
    assert len(instances) == 1, netlist
    words = instances[0]
    assert words[-1] == "channel"
    assert words[1:-1] == ["OUT" if pin == "FB" else pin for pin in pins]

    # An empty definition from the symbol would hide the real channel in a deck that includes both.
    assert not re.search(r"^\.subckt\s+channel\b", netlist, re.M | re.I), netlist


# SYMBOL
def test_symbol_format_lists_every_pin_in_subckt_order():
    # FB and OUT share one net in the schematic, so their order is held here.
    pins = subckt_pins(SUBCIRCUIT, "channel")
    assert symbol_attribute("format").split()[1:-1] == [f"@@{pin}" for pin in pins]
    boxes = re.findall(r"^B 5 .*\{name=(\w+) dir=(\w+)", SYMBOL.read_text(), re.M)
    assert sorted(name for name, _ in boxes) == sorted(pins)
    directions = dict(boxes)
    assert directions["CLK"] == "in"
    assert directions["D"] == "out"
