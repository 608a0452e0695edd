"""Bank bench: the open-loop frequency of every bank code at two injector levels.

The oscillator assembly (apasilo_core of the top netlist) runs with the pump off, REF
held at 0, clk_out loaded with 100 fF, and the bank code and vctrl driven on its pins:
for each bank code b = 0..31 at the delay's reset code d = 0, at the injector's least
current (vctrl = 0.3 V) and full current (vctrl = 0.9 V), one transient holds each point
for a fixed count of carrier cycles and takes the frequency from the zero crossings of
v(tp) - v(tn) over the last cycles of each (benches/osc.py).

Figures (MHz): f_low_mhz, f_high_mhz, overlap_mhz (least over adjacent codes of the
frequency their ranges share; negative for a gap), gain_b0_mhz_per_v and
gain_b31_mhz_per_v ((f(0.9) - f(0.3))/0.6 V at d = 0, design review R2),
margin_low_mhz = 3136 - f_low, margin_high_mhz = f_high - 3264 (R11), step_mhz_min and
step_mhz_max (|f(b) - f(b+1)| at vctrl = 0.3 V).  bank_codes.csv in the run folder holds
all 64 frequencies.  Any failed run exits non-zero.
"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import meas  # noqa: E402
import osc  # noqa: E402
import spice  # noqa: E402

BENCH = "bank"
CODES = list(range(32))
VCTRL = {"lo": osc.VCTRL_MIN, "hi": osc.VCTRL_MAX}
F_MIN_SPEC, F_MAX_SPEC = 3136.0, 3264.0


def main():
    pts = [dict(b=b, d=0, vctrl=v) for b in CODES for v in (VCTRL["lo"], VCTRL["hi"])]
    f = osc.sweep(BENCH, "bank", pts).reshape(len(CODES), 2) / 1e6
    lo, hi = f[:, 0], f[:, 1]
    d = spice.run_dir(BENCH)
    with open(d / "bank_codes.csv", "w") as fh:
        fh.write(f"# bank bench, corner {spice.corner()['name']}, d = 0; MHz\n")
        fh.write("b,f_vctrl_0p3_mhz,f_vctrl_0p9_mhz\n")
        for b in CODES:
            fh.write(f"{b},{lo[b]:.3f},{hi[b]:.3f}\n")
    f_low = float(min(lo.min(), hi.min()))
    f_high = float(max(lo.max(), hi.max()))
    steps = np.abs(np.diff(lo))
    span = VCTRL["hi"] - VCTRL["lo"]
    spice.figure("f_low_mhz", f_low, "{:.2f}")
    spice.figure("f_high_mhz", f_high, "{:.2f}")
    spice.figure("overlap_mhz", meas.overlap(list(zip(lo, hi))), "{:.2f}")
    spice.figure("gain_b0_mhz_per_v", (hi[0] - lo[0]) / span, "{:.2f}")
    spice.figure("gain_b31_mhz_per_v", (hi[31] - lo[31]) / span, "{:.2f}")
    spice.figure("margin_low_mhz", F_MIN_SPEC - f_low, "{:.2f}")
    spice.figure("margin_high_mhz", f_high - F_MAX_SPEC, "{:.2f}")
    spice.figure("step_mhz_min", float(steps.min()), "{:.2f}")
    spice.figure("step_mhz_max", float(steps.max()), "{:.2f}")


if __name__ == "__main__":
    spice.main_guard(main)
