# ==============================================================================
# test_symbol.py      the IP's symbol as xschem netlists it
# ==============================================================================
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "top" / "apasilo.spice"
SYMBOL = ROOT / "top" / "apasilo.sym"
CASE = ROOT / "tests" / "cases" / "apasilo_sym.sch"
XSCHEMRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/xschem/xschemrc"


def joined(text):
    """SPICE text with its continuation lines joined."""
    return re.sub(r"\n\+", " ", text)


def subckt_pins(text, name):
    found = re.search(rf"^\.subckt\s+{name}\s+(.*)$", joined(text), re.M | re.I)
    if not found:
        raise ValueError(f"no .subckt {name}")
    return [p for p in found.group(1).split() if "=" not in p]


def instance_nets(text, instance):
    """Nets of one instance line and the subcircuit it calls."""
    found = re.search(rf"^{instance}\s+(.*)$", joined(text), re.M | re.I)
    if not found:
        raise ValueError(f"no instance {instance}")
    words = found.group(1).split()
    if len(words) < 2:
        raise ValueError(f"instance {instance} has no nets")
    return words[:-1], words[-1]


def includes(text):
    return [Path(f) for f in re.findall(r"^\.include\s+(\S+)", text, re.M | re.I)]


# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------

def test_readers_known_and_garbled():
    text = ".subckt blk a b\n+ c d w=1\n.ends\nx1 n1 n2\n+ n3 n4 blk\n"
    assert subckt_pins(text, "blk") == ["a", "b", "c", "d"]
    assert instance_nets(text, "x1") == (["n1", "n2", "n3", "n4"], "blk")
    with pytest.raises(ValueError):
        subckt_pins(text, "other")
    with pytest.raises(ValueError):
        instance_nets(text, "x2")
    with pytest.raises(ValueError):
        instance_nets("x1 blk\n", "x1")


def test_top_pins_carry_the_count():
    pins = subckt_pins(TOP.read_text(), "apasilo_pins")
    assert pins[:5] == ["ref", "clk_out", "vctrl", "vdd", "vss"]
    assert pins[-4:] == ["cnt3", "cnt2", "cnt1", "cnt0"]
    assert len(pins) == len(set(pins)) == 34


def test_symbol_pins_in_subckt_order():
    # @pinlist follows the order of the pins in the symbol file, so their names
    # must follow the .subckt line to label the drawing right
    names = re.findall(r"^B 5 .*\{name=(\w+) dir=\w+\}", SYMBOL.read_text(), re.M)
    assert names == subckt_pins(TOP.read_text(), "apasilo_pins")


# ------------------------------------------------------------------------------
# Symbol placed in a schematic
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    xschem = shutil.which("xschem")
    assert xschem, "xschem is not installed"
    assert XSCHEMRC.exists(), f"missing {XSCHEMRC}"
    out = tmp_path_factory.mktemp("symbol")
    (Path.home() / ".xschem").mkdir(parents=True, exist_ok=True)

    # The kit's xschemrc sources files of the kit named by $PDK, so it is set to
    # this kit whatever the shell holds.
    env = dict(os.environ, PDK="ihp-sg13g2", XSCHEM_USER_LIBRARY_PATH=str(ROOT / "top"))
    run = subprocess.run([xschem, "-n", "-s", "-q", "-x", "--rcfile", str(XSCHEMRC),
                          "--tcl", "set undo_type memory", "-o", str(out), str(CASE)],
                         env=env, capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout + run.stderr
    spice = out / "apasilo_sym.spice"
    assert spice.exists(), run.stdout + run.stderr
    return spice.read_text()


def test_instance_follows_the_subckt_line(netlist):
    pins = subckt_pins(TOP.read_text(), "apasilo_pins")
    nets, called = instance_nets(netlist, "x1")
    assert called == "apasilo_pins"
    assert nets == [f"n_{p}" for p in pins]


def test_netlist_brings_the_top_netlist_in(netlist):
    files = includes(netlist)
    assert files and files[-1] == TOP
    assert ROOT / "models" / "coil.spice" in files
    cells = {f.stem for f in files if f.parent == ROOT / "cells"}
    assert cells == {f.stem for f in (ROOT / "cells").glob("*.sch")}
    for f in files:
        assert f.exists(), f
