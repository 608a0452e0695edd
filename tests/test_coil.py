# ==============================================================================
# test_coil.py        coil model: differential Q and L at 3.2 GHz
# ==============================================================================
import math
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
COIL = ROOT / "models" / "coil.spice"
F0 = 3.2e9
L_TARGET = 1.2e-9
Q_TARGET = {-40: 12.0, 27: 11.0, 85: 10.0}


def coil_z(tmp_path, temp):
    """Differential impedance (complex) of the coil at F0 and temperature temp, centre
    tap grounded and 1 A AC driven between tn and tp."""
    exe = shutil.which("ngspice")
    assert exe, "ngspice not found on PATH"
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    out = tmp_path / f"z_{temp}.txt"
    deck = f"""* coil Z at {temp} C
.include {COIL}
X1 tp tn ct coil
Vct ct 0 0
Iac tn tp DC 0 AC 1
Rdc tp 0 1e9
.temp {temp}
.control
ac lin 1 {F0} {F0}
let z = v(tp) - v(tn)
wrdata {out.name} real(z) imag(z)
echo APASILO_DONE
quit
.endc
.end
"""
    sp = tmp_path / f"coil_{temp}.sp"
    sp.write_text(deck)
    r = subprocess.run([exe, "-b", sp.name], cwd=tmp_path, capture_output=True, text=True,
                       stdin=subprocess.DEVNULL)
    log = r.stdout + r.stderr
    assert r.returncode == 0, f"ngspice failed (exit {r.returncode}):\n{log[-2000:]}"
    assert "APASILO_DONE" in log, f"ngspice did not finish:\n{log[-2000:]}"
    assert out.exists() and out.stat().st_size > 0, "ngspice wrote no data"
    row = [float(x) for x in out.read_text().split()]
    # wrdata columns freq, re(z), freq, im(z)
    return complex(row[1], row[3])


@pytest.mark.parametrize("temp", sorted(Q_TARGET))
def test_coil_q_and_l(tmp_path, temp):
    z = coil_z(tmp_path, temp)
    w = 2 * math.pi * F0
    l_eff = z.imag / w
    q = z.imag / z.real
    assert abs(q / Q_TARGET[temp] - 1) <= 0.03, f"Q {q:.3f} at {temp} C, want {Q_TARGET[temp]}"
    assert abs(l_eff / L_TARGET - 1) <= 0.05, f"L {l_eff*1e9:.4f} nH at {temp} C"
