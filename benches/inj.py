"""Injection bench: the tuning gain of every delay code (design review R1, R3).

The oscillator assembly (apasilo_core of the top netlist) runs with the pump off, REF
held at 0, clk_out loaded with 100 fF, and the codes and vctrl driven on its pins
(benches/osc.py).  The bank code nearest 3.2 GHz at this corner is found first, by the
bench's own search at d = 0 and mid vctrl (every 4th code, then the codes around the
best).  Then for every delay code d = 0..31 the frequency is measured at the injector's
least current (vctrl = 0.3 V) and full current (vctrl = 0.9 V), in one transient.

Figures: gain_d0_mhz_per_v ((f(0.9) - f(0.3))/0.6 V at d = 0: sign and size, R1),
span_d0_mhz, best_d (the code of largest gain of the loop's sign, positive), span_mhz
(f(0.9) - f(0.3) at best_d, the row inj_span), gain_best_mhz_per_v, peak_interior
(1 if 0 < best_d < 31, R3), bank_code, f_d0_mhz.  The delay line's own figures (code-0
delay, span, LSB, monotonic) come from its bench, benches/dly.py, run here too.
inj_codes.csv in the run folder holds the per-code values.  Any failed run exits non-zero.
"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import osc  # noqa: E402
import spice  # noqa: E402

BENCH = "inj"
CODES = list(range(32))


def main():
    b, _ = osc.nearest_band(BENCH, 0)
    pts = [dict(b=b, d=d, vctrl=v) for d in CODES for v in (osc.VCTRL_MIN, osc.VCTRL_MAX)]
    f = osc.sweep(BENCH, "dsweep", pts).reshape(len(CODES), 2) / 1e6
    lo, hi = f[:, 0], f[:, 1]
    span = hi - lo
    gain = span / (osc.VCTRL_MAX - osc.VCTRL_MIN)
    best = int(np.argmax(gain))
    with open(spice.run_dir(BENCH) / "inj_codes.csv", "w") as fh:
        fh.write(f"# inj bench, corner {spice.corner()['name']}, b = {b}; MHz\n")
        fh.write("d,f_vctrl_0p3_mhz,f_vctrl_0p9_mhz,gain_mhz_per_v\n")
        for d in CODES:
            fh.write(f"{d},{lo[d]:.3f},{hi[d]:.3f},{gain[d]:.3f}\n")
    if gain[best] <= 0:
        raise spice.BenchError("no delay code gives a gain of the loop's sign")
    spice.figure("bank_code", b, "{:d}")
    spice.figure("f_d0_mhz", lo[0], "{:.2f}")
    spice.figure("gain_d0_mhz_per_v", gain[0], "{:.2f}")
    spice.figure("span_d0_mhz", span[0], "{:.2f}")
    spice.figure("best_d", best, "{:d}")
    spice.figure("span_mhz", span[best], "{:.2f}")
    spice.figure("gain_best_mhz_per_v", gain[best], "{:.2f}")
    spice.figure("peak_interior", 1 if 0 < best < 31 else 0, "{:d}")


if __name__ == "__main__":
    spice.main_guard(main)
