# ==============================================================================
# osc.py              open-loop oscillator sweeps and code searches
# ==============================================================================
import sys

import numpy as np

import meas
import spice

# assembly cells: the filter and the counter load neither the tank nor the line
CORE_CELLS = ["osc_core", "bank", "lbuf", "dly", "inj", "sspd", "div2", "cgm_bias", "obuf"]
# injector control range
VCTRL_MIN = 0.3
VCTRL_MAX = 0.9
F_NOM = 3.2e9
T_C = 1 / F_NOM
STEPS_PER_CYCLE = 50
# carrier cycles a point; the first point also lets the tank start
START_CYCLES = 40
SETTLE_CYCLES = 24
MEASURE_CYCLES = 16
EDGE = 20e-12


def _bits(value, n):
    return [(value >> k) & 1 for k in reversed(range(n))]


def _pwl(times, levels, vdd):
    """PWL text for a pin that takes levels[i] (0/1 or a voltage) from times[i]."""
    pts = []
    prev = None
    for t, v in zip(times, levels):
        if prev is None:
            pts.append((0.0, v))
        elif v != prev:
            pts += [(t, prev), (t + EDGE, v)]
        prev = v
    return "PWL(" + " ".join(f"{a:.6e} {b:.5g}" for a, b in pts) + ")"


def deck(bench, points, steps=STEPS_PER_CYCLE, settle=None, measure=None, nets=(),
         temp=None, start=None):
    """One transient through `points` [{'b','d','vctrl'}]; returns (deck, windows).
    settle and measure override the cycles a point after the first, start the cycles
    before the first point's window; nets are extra assembly nets to save; temp
    overrides the corner's temperature."""
    settle = SETTLE_CYCLES if settle is None else settle
    measure = MEASURE_CYCLES if measure is None else measure
    start = START_CYCLES if start is None else start
    first = MEASURE_CYCLES if start == START_CYCLES else measure
    vdd = spice.corner()["vdd"]
    hold = [(start + first if k == 0 else settle + measure)
            for k in range(len(points))]
    starts = np.concatenate([[0.0], np.cumsum(hold)[:-1]]) * T_C
    ends = np.cumsum(hold) * T_C
    windows = [(e - (first if k == 0 else measure) * T_C, e)
               for k, e in enumerate(ends)]
    saved = " ".join(f"v(x1.{n})" for n in ("tp", "tn") + tuple(nets))
    lines = [f"* {bench}: open-loop oscillator frequency at {len(points)} points",
             spice.includes(bench, CORE_CELLS)]
    lines += ["Vdd vdd 0 {vdd}",
              "Vref ref 0 0",
              "Cl clk_out 0 100f",
              "Vc vctrl 0 " + _pwl(starts, [p["vctrl"] for p in points], vdd)]
    for name, key in (("b", "b"), ("d", "d")):
        bits = np.array([_bits(int(p[key]), 5) for p in points])
        for i in range(5):
            lines.append(f"V{name}{4 - i} {name}{4 - i} 0 "
                         + _pwl(starts, [vdd * x for x in bits[:, i]], vdd))
    lines += ["Vg1 g1 0 0", "Vg0 g0 0 {vdd}",
              "Ven_bias en_bias 0 {vdd}", "Ven_osc en_osc 0 {vdd}", "Ven_inj en_inj 0 {vdd}",
              "Ven_div en_div 0 {vdd}", "Ven_pump en_pump 0 0", "Ven_out en_out 0 {vdd}",
              "x1 ref ck2 clk_out vctrl vdd 0 b4 b3 b2 b1 b0 d4 d3 d2 d1 d0 g1 g0",
              "+ en_bias en_osc en_inj en_div en_pump en_out apasilo_core",
              # a differential kick starts the oscillator at once; released after the op
              f".ic v(x1.tp)={vdd + 0.15:.4f} v(x1.tn)={vdd - 0.15:.4f}",
              f".save {saved}",
              ".control",
              "set filetype=binary"]
    # a later .option temp does not override the header's .temp, so set it in control
    if temp is not None:
        lines.append(f"option temp={temp:g}")
    lines += [f"tran {T_C / steps:.4g} {ends[-1]:.6g} 0 {T_C / steps:.4g}",
              f"write sweep.raw {saved}",
              "echo APASILO_DONE", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", windows


def waves(bench, tag, points, steps=STEPS_PER_CYCLE, settle=None, measure=None, nets=(),
          temp=None, start=None):
    """Frequencies (Hz) at points [{'b','d','vctrl'}], in order, from one transient,
    with the saved waveforms {name: array} and the measuring windows."""
    text, windows = deck(bench, points, steps, settle, measure, nets, temp, start)
    d = spice.run(bench, tag, text)
    raw = d / "sweep.raw"
    r = spice.read_raw(raw)
    raw.unlink()
    t, v = r["time"], r["v(x1.tp)"] - r["v(x1.tn)"]
    out, drift = [], []
    for p, (a, b) in zip(points, windows):
        try:
            out.append(meas.frequency(t, v, t_from=a, t_to=b))
            m = 0.5 * (a + b)
            drift.append(meas.frequency(t, v, t_from=m, t_to=b)
                         - meas.frequency(t, v, t_from=a, t_to=m))
        except ValueError as e:
            raise spice.BenchError(f"{tag} point {p}: {e} (no oscillation?)")

    # settling: the frequency's change between the two halves of each window
    k = int(np.argmax(np.abs(drift)))
    print(f"[{bench}] {tag}: {len(points)} points; largest change within a window "
          f"{drift[k] / 1e6:+.3f} MHz at {points[k]}", file=sys.stderr, flush=True)
    return np.array(out), r, windows


def sweep(bench, tag, points, steps=STEPS_PER_CYCLE, settle=None, measure=None, temp=None,
          start=None):
    """Frequencies (Hz) at points [{'b','d','vctrl'}], in order, from one transient."""
    return waves(bench, tag, points, steps, settle, measure, temp=temp, start=start)[0]


# ==============================================================================
# The logic's searches
# ==============================================================================
# BAND, REBAND and FINE of rtl/ctrl.sv as the benches run them: the same binary
# search on readings of whole counts, each reading a transient of its own at the code
# the search asks for.

F_REF       = 100e6
M_BAND      = 64            # REF cycles a BAND reading
M_FINE      = 128           # REF cycles a FINE reading
PRESET_CODE = 32            # f at which BAND and REBAND read
BAND_BITS   = 5
FINE_BITS   = 6
# a single reading: the tank started by .ic settles to 0.1 MHz within 10 cycles
READ_START  = 12
READ_CYCLES = 8


def reading(f, m, target=F_NOM):
    """The counter's advance over m REF cycles against 16 a cycle, in whole counts
    (one count is 200 MHz / m)."""
    if not np.isfinite(f) or f <= 0:
        raise ValueError(f"frequency {f!r} cannot be read")
    return int(round(m * (f - target) / (2 * F_REF)))


def binary_search(read, bits, lowers):
    """The logic's binary search: from the top bit down, a tried bit is kept while the
    reading is of the sign that asks for it (positive where a code up lowers the
    frequency, negative where it raises it); where no try was kept, code 0 is read
    last.  read(code) gives the reading in counts.  Returns the read code of least
    |reading| (the first of equals) and {code: reading} in the order read."""
    base, bit, tail = 0, bits - 1, False
    code = 1 << bit
    best, seen = None, {}
    while True:
        r = seen[code] if code in seen else read(code)
        seen[code] = r
        if best is None or abs(r) < abs(seen[best]):
            best = code
        kept = code if (r > 0 if lowers else r < 0) else base
        base = kept
        if tail or (bit == 0 and kept != 0):
            return best, seen
        if bit == 0:
            tail, code = True, 0
        else:
            bit -= 1
            code = kept | (1 << bit)


def ladder(bench):
    """The filter's 64 preset levels (V) at this corner, from a dc sweep of its cell
    with pre high."""
    import lpf
    lines = [f"* {bench}: preset ladder levels", spice.includes(bench, ["lpf"]),
             "Vdd vdd 0 {vdd}", "Vpre pre 0 {vdd}"]
    lines += lpf.code_sources(0)
    lines += ["x1 vctrl pre f5 f4 f3 f2 f1 f0 vdd 0 lpf",
              ".control", "dc vcode 0 63 1", "wrdata ladder.txt v(vctrl)",
              "echo APASILO_DONE", "quit", ".endc", ".end"]
    folder = spice.run(bench, "ladder", "\n".join(lines) + "\n")
    (levels,) = lpf.read_sweep(folder / "ladder.txt", 1)
    return np.asarray(levels)


def band(bench, d, level, tag="band"):
    """BAND (d = 0) or REBAND (d held) at the preset level of f = 32: returns (b, f at
    b, {b: f})."""
    freqs = {}

    def read(b):
        freqs[b] = sweep(bench, f"{tag}_d{d}_b{b}", [dict(b=b, d=d, vctrl=level)],
                         start=READ_START, measure=READ_CYCLES)[0]
        return reading(freqs[b], M_BAND)

    b, seen = binary_search(read, BAND_BITS, lowers=True)
    print(f"[{bench}] {tag} at d={d}, vctrl {level:.4f} V: b={b} ({freqs[b] / 1e6:.2f} MHz); "
          "read " + " ".join(f"{k}:{seen[k]:+d}" for k in seen), file=sys.stderr, flush=True)
    return b, freqs[b], freqs


def fine(levels, volts, freqs, lowers=False):
    """FINE's f code on a tuning curve measured at (volts, freqs), read at the preset
    levels; lowers where the gain has the other sign."""
    volts, freqs = np.asarray(volts, float), np.asarray(freqs, float)
    order = np.argsort(volts)
    if len(volts) < 2 or np.any(np.diff(volts[order]) <= 0):
        raise ValueError("a tuning curve needs two distinct levels or more")

    def read(code):
        return reading(float(np.interp(levels[code], volts[order], freqs[order])), M_FINE)

    return binary_search(read, FINE_BITS, lowers)[0]


def loop_codes(bench, settle=None, measure=None):
    """b and d as the logic's cold start finds them: BAND at d = 0, CAL at its band,
    then REBAND at CAL's code.  With d = 0 kept, REBAND reads what BAND read."""
    levels = ladder(bench)
    level = float(levels[PRESET_CODE])
    first = band(bench, 0, level)
    b_reset = first[0]
    d, gains, cal_fail = calibrate(bench, b_reset, settle=settle, measure=measure)
    if cal_fail:
        d = 0
    b, f_band, _ = band(bench, d, level, tag="reband") if d != 0 else first
    return dict(b_reset=b_reset, b=b, d=d, gains=gains, cal_fail=cal_fail,
                f_band=f_band, level=level, levels=levels)


# ==============================================================================
# Delay calibration
# ==============================================================================

# CAL's reading error: two counts of M = 128 REF cycles (200 MHz / 128 each)
READING_ERROR = 2 * 200e6 / 128
# a gain no larger than the reading error cannot be told from none
GAIN_FLOOR = READING_ERROR
COARSE_CODES = list(range(0, 29, 4))


def calibrate(bench, b, settle=None, measure=None):
    """CAL's rule on the assembly at bank code b.  f at VCTRL_MIN once (least injector
    current, no dependence on d), f at VCTRL_MAX at the coarse codes, then at the codes
    about the first peak of the line and, where that reads low, about the best one
    (the logic's CAL, rtl/ctrl.sv).  Returns (d, {code: gain in Hz}, cal_fail),
    gain = f_max(d) - f_min."""
    points = [dict(b=b, d=0, vctrl=VCTRL_MIN)]
    points += [dict(b=b, d=d, vctrl=VCTRL_MAX) for d in COARSE_CODES]
    f = sweep(bench, f"cal_coarse_b{b}", points, settle=settle, measure=measure)
    f_min = f[0]
    gains = {d: g - f_min for d, g in zip(COARSE_CODES, f[1:])}

    def read(tag, codes):
        codes = [d for d in codes if d not in gains]
        if codes:
            f = sweep(bench, f"{tag}_b{b}", [dict(b=b, d=d, vctrl=VCTRL_MAX) for d in codes],
                      settle=settle, measure=measure)
            gains.update({d: g - f_min for d, g in zip(codes, f)})
        return codes

    # first peak's window, then the best one's if the first reads lower by more than
    # the reading error; the second window starts past the first one's last code
    first, best = meas.first_peak(gains)
    window = meas.peak_window(gains, first)
    window_max = max(gains[d] for d in [first] + read("cal_fine", window))
    if first != best and window_max < gains[best] - READING_ERROR:
        read("cal_second", [d for d in meas.peak_window(gains, best) if d > window[-1]])

    d, cal_fail = meas.cal_pick(gains, READING_ERROR, GAIN_FLOOR)
    print(f"[{bench}] cal at b={b}: d={d}{' (cal_fail)' if cal_fail else ''}; gains MHz "
          + " ".join(f"{k}:{gains[k] / 1e6:.1f}" for k in sorted(gains)),
          file=sys.stderr, flush=True)
    return d, gains, cal_fail
