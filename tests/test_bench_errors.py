# ==============================================================================
# test_bench_errors.py  benches fail loudly on missing cells or ngspice errors
# ==============================================================================
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT    = Path(__file__).resolve().parent.parent
BENCHES = ["bank", "inj", "spur", "power", "loop", "loop_tran", "sspd", "div16", "lpf"]


def copy_project(tmp, with_cells=True):
    for d in ("benches", "top", "models", "signoff", "rtl"):
        if (ROOT / d).exists():
            shutil.copytree(ROOT / d, tmp / d)
    if with_cells:
        shutil.copytree(ROOT / "cells", tmp / "cells")
    return tmp


def run_bench(tmp, bench):
    env = {k: v for k, v in os.environ.items()
           if not k.startswith(("SIGNOFF_", "APASILO_"))}
    env["CORNER"] = "tt"
    return subprocess.run([sys.executable, str(tmp / "benches" / f"{bench}.py")],
                          cwd=tmp, env=env, capture_output=True, text=True, timeout=900)


@pytest.mark.parametrize("bench", BENCHES)
def test_missing_netlist(tmp_path, bench):
    tmp = copy_project(tmp_path, with_cells=False)
    (tmp / "cells").mkdir()
    r = run_bench(tmp, bench)
    assert r.returncode != 0
    assert "missing" in r.stderr and ".spice" in r.stderr, r.stderr[-2000:]
    assert " = " not in r.stdout, "a figure was printed: " + r.stdout


@pytest.mark.parametrize("bench", ["loop_tran", "bank"])
def test_failed_ngspice(tmp_path, bench):
    tmp = copy_project(tmp_path)
    # an oscillator core that names a device the kit does not have
    f = tmp / "cells" / "osc_core.spice"
    text = f.read_text().replace(".ends", "XMbad tp tn vss vss nokit_nmos w=1u l=1u\n.ends")
    f.write_text(text)
    r = run_bench(tmp, bench)
    assert r.returncode != 0
    assert "BENCH FAILED" in r.stderr and "ngspice" in r.stderr, r.stderr[-2000:]
    assert " = " not in r.stdout, "a figure was printed: " + r.stdout
