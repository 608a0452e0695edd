"""lpf preset bench (second review of the plan, case 4): after a long standby, leakage
has moved the filter's main capacitor C1 far from the level of the held filter code.
The preset must bring both vctrl and C1 to the ladder level on wake, so that releasing
pre does not leave C1 pulling vctrl away.

The lpf cell alone, f = 32, with vctrl and C1 starting 0.6 V below the level (0 V);
pre rises at T_PRE.  Figures: preset_level_v (the ladder level at the end), and
preset_settle_ns: the time from pre's rise until vctrl and C1 both stay within 5 mV
of that level.  A fixed run of RUN_NS; any failed run exits non-zero.
"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402

BENCH = "lpf"
F_CODE = 32
T_PRE = 10e-9
RUN_NS = 1500
TOL = 5e-3


def main():
    bits = [(F_CODE >> k) & 1 for k in reversed(range(6))]
    lines = [f"* {BENCH}: preset from a long standby (C1 and vctrl 0.6 V off)",
             spice.includes(BENCH, ["lpf"]),
             "Vdd vdd 0 {vdd}",
             f"Vpre pre 0 PWL(0 0 {T_PRE:.4g} 0 {T_PRE + 50e-12:.4g} {{vdd}})"]
    lines += [f"Vf{5 - i} f{5 - i} 0 {{vdd*{b}}}" for i, b in enumerate(bits)]
    lines += ["x1 vctrl pre f5 f4 f3 f2 f1 f0 vdd 0 lpf",
              ".ic v(vctrl)=0 v(x1.c1n)=0",
              ".save v(vctrl) v(x1.c1n)",
              ".control", "set filetype=binary",
              f"tran 0.2n {RUN_NS}n 0 1n",
              "write lpf.raw v(vctrl) v(x1.c1n)",
              "echo APASILO_DONE", "quit", ".endc", ".end"]
    d = spice.run(BENCH, "lpf", "\n".join(lines) + "\n")
    r = spice.read_raw(d / "lpf.raw")
    (d / "lpf.raw").unlink()
    t = r["time"]
    level = float(r["v(vctrl)"][-1])
    off = np.maximum(abs(r["v(vctrl)"] - level), abs(r["v(x1.c1n)"] - level))
    bad = t[off > TOL]
    if len(bad) and bad[-1] > t[-1] - 100e-9:
        raise spice.BenchError(f"the preset had not settled within {RUN_NS} ns")
    settle = (bad[-1] - T_PRE) if len(bad) else 0.0
    spice.figure("preset_level_v", level)
    spice.figure("preset_settle_ns", settle * 1e9, "{:.1f}")


if __name__ == "__main__":
    spice.main_guard(main)
