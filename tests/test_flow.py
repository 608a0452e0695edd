# ==============================================================================
# test_flow.py        flow bench: report readers and failures
# ==============================================================================
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import flow  # noqa: E402
from spice import BenchError  # noqa: E402

SLACKS = """\
[INFO ODB-0227] LEF file: sg13g2_stdcell.lef
slack setup slow 1.2500
slack hold slow 0.4100
slack setup fast 4.8000
slack hold fast 0.0620
Startpoint: reset_pipe[1]$_DFF_PN0_ (rising edge-triggered flip-flop clocked by ref_clk)
"""


def lyrdb(top, items):
    markers = "".join(f"<item><category>'M1.b'</category><cell>{top}</cell>"
                      f"<values><value>edge-pair: (0,0;1,0)/(0,1;1,1)</value></values></item>"
                      for _ in range(items))
    return (f"<?xml version='1.0' encoding='utf-8'?><report-database><description/>"
            f"<top-cell>{top}</top-cell><categories><category><name>M1.b</name></category>"
            f"</categories><cells/><items>{markers}</items></report-database>")


# ==============================================================================
# settings
# ==============================================================================

def test_settings_known():
    text = ("RESULTS_DIR: ./results/ihp-sg13g2/ctrl/base\nLOG_DIR: ./logs/ihp-sg13g2/ctrl/base\n"
            "SLOW_LIB_FILES: /lib/slow.lib \nFAST_LIB_FILES: /lib/fast.lib\n"
            "OPENROAD_EXE: /bin/openroad\n")
    found = flow.settings(text)
    assert found["RESULTS_DIR"] == "./results/ihp-sg13g2/ctrl/base"
    assert found["SLOW_LIB_FILES"] == "/lib/slow.lib"


def test_settings_empty_fails():
    with pytest.raises(BenchError):
        flow.settings("RESULTS_DIR: \nLOG_DIR: ./logs\n", ["RESULTS_DIR", "LOG_DIR"])


# ==============================================================================
# slack
# ==============================================================================

def test_slacks_known():
    found = flow.slacks(SLACKS)
    assert found["setup", "slow"] == 1.25
    assert found["hold", "fast"] == 0.062


def test_worst_in_both_orders():
    low_slow = {("setup", "slow"): -0.3, ("setup", "fast"): 2.0}
    low_fast = {("setup", "slow"): 2.0, ("setup", "fast"): -0.3}
    assert flow.worst(low_slow, "setup") == -0.3
    assert flow.worst(low_fast, "setup") == -0.3
    assert flow.worst(flow.slacks(SLACKS), "hold") == 0.062


@pytest.mark.parametrize("text", [
    SLACKS.replace("slack hold fast 0.0620\n", ""),           # missing corner
    SLACKS.replace("0.0620", "INF"),                          # garbled
    SLACKS.replace("0.0620", "1000000000000000019884624838656.0000"),  # nothing timed
    SLACKS + "slack setup slow 0.9000\n",                     # twice
    "",
])
def test_slacks_bad_fail(text):
    with pytest.raises(BenchError):
        flow.slacks(text)


# ==============================================================================
# route, antennas
# ==============================================================================

def test_route_violations_last_count():
    log = ("[INFO DRT-0199]   Number of violations = 2624.\n"
           "[INFO DRT-0199]   Number of violations = 17.\n"
           "[INFO DRT-0199]   Number of violations = 3.\n")
    assert flow.route_violations(log) == 3


@pytest.mark.parametrize("log", ["", "[INFO DRT-0199]   Number of violations = many.\n"])
def test_route_violations_bad_fail(log):
    with pytest.raises(BenchError):
        flow.route_violations(log)


def test_antenna_violations_known():
    text = "[INFO ANT-0002] Found 2 net violations.\n[INFO ANT-0001] Found 5 pin violations.\n"
    assert flow.antenna_violations(text) == 2


@pytest.mark.parametrize("text", ["", "[INFO ANT-0002] Found some net violations.\n"])
def test_antenna_violations_bad_fail(text):
    with pytest.raises(BenchError):
        flow.antenna_violations(text)


# ==============================================================================
# DRC report
# ==============================================================================

def test_drc_markers_known():
    assert flow.drc_markers(lyrdb("ctrl", 3)) == ["M1.b"] * 3
    assert flow.drc_markers(lyrdb("ctrl", 0)) == []


@pytest.mark.parametrize("text", [
    lyrdb("ctrl", 2)[:-30],                                   # cut off
    lyrdb("other", 2),                                        # another cell
    lyrdb("ctrl", 0).replace("<items></items>", ""),          # no items section
    "",
])
def test_drc_markers_bad_fail(text):
    with pytest.raises(BenchError):
        flow.drc_markers(text)
