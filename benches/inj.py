# ==============================================================================
# inj.py              injection bench: calibrated span, line delay, drift
# ==============================================================================
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import meas  # noqa: E402
import osc  # noqa: E402
import spice  # noqa: E402

BENCH = "inj"
LINE_CODES = list(range(1, 32))
# Cycles a point after the first, shorter than the sweeps' defaults to keep the bench
# within its CI time; the settling check of every sweep still prints the frequency's
# change within a window.
SETTLE = 16
MEASURE = 12
# line points run at the least injector current, where the carrier hardly moves
# with d; the settling check needs four cycles a half window, and a new code reaches
# the output only after the line's own delay (up to 4.4 carrier cycles at slow)
LINE_SETTLE = 6
LINE_MEASURE = 8
DRIFT_K = 40.0
TEMP_RANGE = (-40.0, 85.0)


def line_nets():
    """Input and output nets of the delay line in the assembly, from the top netlist."""
    for line in spice.TOP.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower() == "xdly":
            return fields[1:3], fields[3:5]
    raise spice.BenchError("no Xdly instance in the top netlist")


def drift_temps(temp):
    return [x for x in (temp - DRIFT_K, temp + DRIFT_K) if TEMP_RANGE[0] <= x <= TEMP_RANGE[1]]


def main():
    corner = spice.corner()

    # band and calibration by the logic's rules
    codes = osc.loop_codes(BENCH, settle=SETTLE, measure=MEASURE)
    b, d_cal, gains = codes["b"], codes["d"], codes["gains"]
    if codes["cal_fail"]:
        raise spice.BenchError(f"calibration found no gain of the loop's sign at "
                               f"b = {codes['b_reset']}")
    best = max(gains, key=gains.get)
    with open(spice.run_dir(BENCH) / "inj_gains.csv", "w") as fh:
        fh.write(f"# inj bench, corner {corner['name']}, b = {b}, d_cal = {d_cal}; MHz\n")
        fh.write("d,gain_mhz\n")
        for d in sorted(gains):
            fh.write(f"{d},{gains[d] / 1e6:.3f}\n")

    # span at the calibrated code
    held = [dict(b=b, d=d_cal, vctrl=v) for v in (osc.VCTRL_MIN, osc.VCTRL_MAX)]
    f = osc.sweep(BENCH, "span", held, settle=SETTLE, measure=MEASURE)
    span = f[1] - f[0]

    # drift: the calibrated code held at the corner's temperature +-40 K
    ratios = []
    for temp in drift_temps(corner["temp"]):
        fd = osc.sweep(BENCH, f"drift_{temp:+.0f}C", held, settle=SETTLE, measure=MEASURE,
                       temp=temp)
        ratios.append((fd[1] - fd[0]) / span)
        print(f"[{BENCH}] drift at {temp:+.0f} C: gain {(fd[1] - fd[0]) / 1e6:.2f} MHz "
              f"({ratios[-1]:.3f} of the calibrated)", file=sys.stderr, flush=True)
    if not ratios:
        raise spice.BenchError("no drift temperature inside the range")

    spice.figure("bank_code", b, "{:d}")
    spice.figure("cal_code", d_cal, "{:d}")
    spice.figure("span_mhz", span / 1e6, "{:.2f}")
    spice.figure("gain_d0_mhz_per_v", gains[0] / 1e6 / (osc.VCTRL_MAX - osc.VCTRL_MIN),
                 "{:.2f}")
    spice.figure("peak_interior", 1 if 0 < best < 31 else 0, "{:d}")
    spice.figure("drift_gain_ratio_min", min(ratios), "{:.3f}")

    # the line's delay code by code, from its input to its output in the assembly
    (inp, inn), (outp, outn) = line_nets()
    points = [dict(b=b, d=d, vctrl=osc.VCTRL_MIN) for d in LINE_CODES]
    _, r, windows = osc.waves(BENCH, "line", points, settle=LINE_SETTLE,
                              measure=LINE_MEASURE, nets=(inp, inn, outp, outn))
    t = r["time"]
    v_in = r[f"v(x1.{inp})"] - r[f"v(x1.{inn})"]
    v_out = r[f"v(x1.{outp})"] - r[f"v(x1.{outn})"]
    mod, periods = [], []
    for (a, e) in windows:
        try:
            delay, period = meas.edge_delay(t, v_in, v_out, a, e)
        except ValueError as err:
            # A line that does not toggle leaves line_span without a figure, and the row
            # fails; the rows above were measured at the code CAL chose and stand.
            print(f"[{BENCH}] line delay at d = {LINE_CODES[len(mod)]}: {err}; the line "
                  f"does not toggle, no line figures", file=sys.stderr, flush=True)
            return
        mod.append(delay)
        periods.append(period)
    period = float(np.mean(periods))
    delays = meas.unwrap_delays(mod, period)
    steps = np.diff(delays)

    with open(spice.run_dir(BENCH) / "inj_line.csv", "w") as fh:
        fh.write(f"# inj bench, corner {corner['name']}, b = {b}; line delay from its input, ps\n")
        fh.write("d,line_delay_ps\n")
        for d, x in zip(LINE_CODES, delays):
            fh.write(f"{d},{x * 1e12:.2f}\n")

    spice.figure("line_span_ps", (delays[-1] - delays[0]) * 1e12, "{:.2f}")
    spice.figure("line_step_max_ps", float(np.max(np.abs(steps))) * 1e12, "{:.2f}")
    spice.figure("line_code1_ps", float(mod[0]) * 1e12, "{:.2f}")


if __name__ == "__main__":
    spice.main_guard(main)
