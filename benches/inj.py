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

BENCH      = "inj"
LINE_CODES = list(range(1, 32))

# line points
# They run at the least injector current, where the carrier hardly moves with d.
# A new code reaches the output only after the line's own delay (up to 4.4
# carrier cycles at slow), and the delay then holds within 0.1 ps from cycle to
# cycle.
LINE_SETTLE  = 6
LINE_MEASURE = 4

# delay change allowed across a line point's window
LINE_DELAY_LIMIT = 0.5e-12

# A line point reads a delay, so its carrier is printed as not settled only
# beyond a count of M = 64. The first one follows the step down to the least
# current.
LINE_LIMIT = 2 * osc.F_REF / osc.M_BAND

# drift temperatures
DRIFT_K    = 40.0
TEMP_RANGE = (-40.0, 85.0)


# ==============================================================================
# Points and line delay
# ==============================================================================

def line_nets():
    """Input and output nets of the delay line in the assembly, from the top netlist."""
    for line in spice.TOP.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower() == "xdly":
            return fields[1:3], fields[3:5]
    raise spice.BenchError("no Xdly instance in the top netlist")


def drift_temps(temp):
    return [x for x in (temp - DRIFT_K, temp + DRIFT_K) if TEMP_RANGE[0] <= x <= TEMP_RANGE[1]]


def held(b, d):
    """The calibrated code at least then full injector current (the current settles
    faster up than down)."""
    return [dict(b=b, d=d, vctrl=osc.VCTRL_MIN), dict(b=b, d=d, vctrl=osc.VCTRL_MAX)]


def line_points(b, codes):
    return [dict(b=b, d=d, vctrl=osc.VCTRL_MIN, settle=LINE_SETTLE, measure=LINE_MEASURE,
                 limit=LINE_LIMIT) for d in codes]


def corner_points(b, d_cal):
    """The calibrated code held, then the line codes at the least current.

    The held points come first, read as in a run of their own, because a code step
    at the least current still moved the carrier 0.12 MHz within a window eight
    cycles later. A line point reads a delay, and the first one follows the step
    down."""
    return held(b, d_cal) + line_points(b, LINE_CODES)


def delays_in(r, windows, nets):
    """The line's delay (s) from its input to its output in each window, taken modulo
    the input's period, that period, and the delay's change from the window's first
    input edge to its last of the same parity. Stops with an error text at the
    first window where the line does not toggle."""
    (inp, inn), (outp, outn) = nets
    t = r["time"]
    v_in = r[f"v(x1.{inp})"] - r[f"v(x1.{inn})"]
    v_out = r[f"v(x1.{outp})"] - r[f"v(x1.{outn})"]
    ti, to = meas.crossings(t, v_in), meas.crossings(t, v_out)
    mod, periods, changes = [], [], []
    for a, e in windows:
        try:
            delay, period = meas.edge_delay(t, v_in, v_out, a, e)
        except ValueError as err:
            return mod, periods, changes, str(err)
        mod.append(delay)
        periods.append(period)
        # The first input edge's own delay against the last one of the same parity,
        # each to the output edge nearest the window's mean delay, because the
        # divider's load makes alternate periods differ.
        edges = ti[(ti >= a) & (ti <= e)]
        own = [to[np.argmin(np.abs(to - x - delay))] - x - delay
               for x in (edges[0], edges[(len(edges) - 1) // 2 * 2])]
        changes.append(own[1] - own[0])
    return mod, periods, changes, None


# ==============================================================================
# Bench
# ==============================================================================

def main():
    since = osc.clock_start()
    corner = spice.corner()

    # band and calibration by the logic's rules
    codes = osc.loop_codes(BENCH)
    b, d_cal, gains = codes["b"], codes["d"], codes["gains"]
    print(f"[{BENCH}] codes: b_reset {codes['b_reset']}, b {b}, d {d_cal}",
          file=sys.stderr, flush=True)
    osc.clock(BENCH, since, "codes")
    if codes["cal_fail"]:
        raise spice.BenchError(f"calibration found no gain of the loop's sign at "
                               f"b = {codes['b_reset']}")
    best = max(gains, key=gains.get)
    with open(spice.run_dir(BENCH) / "inj_gains.csv", "w") as fh:
        fh.write(f"# inj bench, corner {corner['name']}, b = {b}, d_cal = {d_cal}; MHz\n")
        fh.write("d,gain_mhz\n")
        for d in sorted(gains):
            fh.write(f"{d},{gains[d] / 1e6:.3f}\n")

    # span and line at the corner's temperature in one lane, drift in the other
    nets = line_nets()
    saved = tuple(nets[0]) + tuple(nets[1])
    temps = drift_temps(corner["temp"])
    if not temps:
        raise spice.BenchError("no drift temperature inside the range")
    short = dict(settle=osc.STEP_SETTLE, measure=osc.STEP_MEASURE, start=osc.KICK_CYCLES)

    def corner_lane():
        return osc.waves(BENCH, "line", corner_points(b, d_cal), nets=saved, **short)

    def drift_lane():
        return [osc.sweep(BENCH, f"drift_{temp:+.0f}C", held(b, d_cal), temp=temp, **short)
                for temp in temps]

    (f_run, r, windows), drift = osc.side_by_side([corner_lane, drift_lane])
    f, windows = f_run[:2], windows[2:]
    span = f[1] - f[0]

    # drift, the calibrated code held at the corner's temperature +-40 K
    ratios = []
    for temp, fd in zip(temps, drift):
        ratios.append((fd[1] - fd[0]) / span)
        print(f"[{BENCH}] drift at {temp:+.0f} C: gain {(fd[1] - fd[0]) / 1e6:.2f} MHz "
              f"({ratios[-1]:.3f} of the calibrated)", file=sys.stderr, flush=True)

    spice.figure("bank_code", b, "{:d}")
    spice.figure("cal_code", d_cal, "{:d}")
    spice.figure("span_mhz", span / 1e6, "{:.2f}")
    spice.figure("gain_d0_mhz_per_v", gains[0] / 1e6 / (osc.VCTRL_MAX - osc.VCTRL_MIN),
                 "{:.2f}")
    spice.figure("peak_interior", 1 if 0 < best < 31 else 0, "{:d}")
    spice.figure("drift_gain_ratio_min", min(ratios), "{:.3f}")

    # the line's delay code by code, from its input to its output in the assembly
    mod, periods, changes, err = delays_in(r, windows, nets)
    if changes:
        k = int(np.argmax(np.abs(changes)))
        print(f"[{BENCH}] line: largest change of delay within a window "
              f"{changes[k] * 1e12:+.2f} ps at d = {LINE_CODES[k]}", file=sys.stderr,
              flush=True)
    for d, x in zip(LINE_CODES, changes):
        if abs(x) > LINE_DELAY_LIMIT:
            print(f"[{BENCH}] line: NOT SETTLED at d = {d}: delay moved {x * 1e12:+.2f} ps "
                  f"within the window (limit {LINE_DELAY_LIMIT * 1e12:.1f})",
                  file=sys.stderr, flush=True)
    if err is not None:
        # A line that does not toggle leaves line_span without a figure, so its row
        # fails. The rows above were measured at the code CAL chose and stand.
        print(f"[{BENCH}] line delay at d = {LINE_CODES[len(mod)]}: {err}; the line "
              f"does not toggle, no line figures", file=sys.stderr, flush=True)
        osc.clock(BENCH, since)
        return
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
    osc.clock(BENCH, since)


if __name__ == "__main__":
    spice.main_guard(main)
