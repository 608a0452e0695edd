# ==============================================================================
# osc.py              open-loop oscillator sweeps and code searches
# ==============================================================================
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import meas
import spice

# assembly cells, without the filter and counter, which load neither tank nor line
CORE_CELLS = ["osc_core", "bank", "lbuf", "dly", "inj", "sspd", "div2", "cgm_bias", "obuf"]

# injector control range
VCTRL_MIN = 0.3
VCTRL_MAX = 0.9

F_NOM           = 3.2e9
T_C             = 1 / F_NOM
STEPS_PER_CYCLE = 50
EDGE            = 20e-12

# carrier cycles a point of a sweep, the first also starting the tank
START_CYCLES   = 40
SETTLE_CYCLES  = 24
MEASURE_CYCLES = 16

# short sweeps
# The tank started by the .ic kick runs within about 0.1 MHz of its final
# frequency 12 cycles later. The first point then needs little more than a later
# one needs after a step of one control (code or level).
KICK_CYCLES    = 12
STEP_SETTLE    = 8
STEP_MEASURE   = 8
# a window whose two halves read further apart than this is printed as not settled
SETTLE_LIMIT   = 0.1e6
# transients run side by side, one ngspice process each
LANES          = 2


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
         temp=None, start=None, raw="sweep.raw"):
    """One transient through `points` [{'b','d','vctrl'}], as (deck, windows).

    The first point holds start + measure carrier cycles, every later one settle +
    measure (a point's own 'settle' and 'measure' keys take precedence), and its
    window is the last measure cycles of its hold. nets are extra assembly nets to
    save, and temp overrides the corner's temperature."""
    settle = SETTLE_CYCLES if settle is None else settle
    measure = MEASURE_CYCLES if measure is None else measure
    start = START_CYCLES if start is None else start
    vdd = spice.corner()["vdd"]
    # a point may carry its own settle and measure
    lead = [start if k == 0 else p.get("settle", settle) for k, p in enumerate(points)]
    read = [p.get("measure", measure) for p in points]
    hold = np.add(lead, read)
    starts = np.concatenate([[0.0], np.cumsum(hold)[:-1]]) * T_C
    ends = np.cumsum(hold) * T_C
    windows = [(e - m * T_C, e) for e, m in zip(ends, read)]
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
              # differential kick, released after the op
              f".ic v(x1.tp)={vdd + 0.15:.4f} v(x1.tn)={vdd - 0.15:.4f}",
              f".save {saved}",
              ".control",
              "set filetype=binary"]
    # a later .option temp does not override the header's .temp, so set it in control
    if temp is not None:
        lines.append(f"option temp={temp:g}")
    lines += [f"tran {T_C / steps:.4g} {ends[-1]:.6g} 0 {T_C / steps:.4g}",
              f"write {raw} {saved}",
              "echo APASILO_DONE", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", windows


def even_frequency(t, v, t_from, t_to):
    """Frequency (Hz) over the largest even number of periods of v's rising crossings
    between t_from and t_to, ending at the last one, and the second half's frequency
    less the first half's."""
    tc = meas.crossings(t, v)
    tc = tc[(tc >= t_from) & (tc <= t_to)]
    n = (len(tc) - 1) // 2 * 2
    if n < 2:
        raise ValueError(f"only {len(tc)} crossings: no frequency")
    tc = tc[-(n + 1):]
    h = n // 2
    change = h / (tc[-1] - tc[h]) - h / (tc[h] - tc[0])
    return n / (tc[-1] - tc[0]), change


def waves(bench, tag, points, steps=STEPS_PER_CYCLE, settle=None, measure=None, nets=(),
          temp=None, start=None, limit=SETTLE_LIMIT):
    """Frequencies (Hz) at points [{'b','d','vctrl'}], in order, from one transient,
    with the saved waveforms {name: array} and the measuring windows.  Each is read
    over the largest even number of periods in its window, because the divider's load
    makes the period alternate cycle to cycle.  A point whose window halves differ by
    more than limit (Hz, or the point's own 'limit') is printed as not settled."""
    raw = f"{tag}.raw"
    text, windows = deck(bench, points, steps, settle, measure, nets, temp, start, raw)
    d = spice.run(bench, tag, text)
    r = spice.read_raw(d / raw)
    (d / raw).unlink()
    t, v = r["time"], r["v(x1.tp)"] - r["v(x1.tn)"]
    out, drift = [], []
    for p, (a, b) in zip(points, windows):
        try:
            f, change = even_frequency(t, v, a, b)
        except ValueError as e:
            raise spice.BenchError(f"{tag} point {p}: {e} (no oscillation?)")
        out.append(f)
        drift.append(change)

    # settling, the change between the two halves of each window
    k = int(np.argmax(np.abs(drift)))
    print(f"[{bench}] {tag}: {len(points)} points; largest change within a window "
          f"{drift[k] / 1e6:+.3f} MHz at {points[k]}", file=sys.stderr, flush=True)
    for p, x in zip(points, drift):
        if abs(x) > p.get("limit", limit):
            print(f"[{bench}] {tag}: NOT SETTLED at {p}: {x / 1e6:+.3f} MHz within the "
                  f"window (limit {p.get('limit', limit) / 1e6:.2f})", file=sys.stderr,
                  flush=True)
    return np.array(out), r, windows


def sweep(bench, tag, points, steps=STEPS_PER_CYCLE, settle=None, measure=None, temp=None,
          start=None, limit=SETTLE_LIMIT):
    """Frequencies (Hz) at points [{'b','d','vctrl'}], in order, from one transient."""
    return waves(bench, tag, points, steps, settle, measure, temp=temp, start=start,
                 limit=limit)[0]


def side_by_side(jobs):
    """Results of the callables `jobs`, in order, from LANES threads running ngspice."""
    with ThreadPoolExecutor(max_workers=LANES) as pool:
        return [f.result() for f in [pool.submit(job) for job in jobs]]


def split(points, lanes=LANES):
    """points cut into `lanes` runs of consecutive points, the longer ones first."""
    n = len(points)
    if n == 0 or lanes < 1:
        raise ValueError("no points to split")
    size = [n // lanes + (1 if k < n % lanes else 0) for k in range(min(lanes, n))]
    edges = np.concatenate([[0], np.cumsum(size)])
    return [points[edges[k]:edges[k + 1]] for k in range(len(size))]


def lanes(bench, tag, points, settle=STEP_SETTLE, measure=STEP_MEASURE, temp=None,
          limit=SETTLE_LIMIT):
    """Frequencies (Hz) in the order of points from a short sweep cut into LANES
    transients run side by side (tags tag_a, tag_b, ..)."""
    parts = split(points)
    jobs = [lambda k=k, part=part: sweep(bench, f"{tag}_{'abcdefgh'[k]}", part,
                                         settle=settle, measure=measure, temp=temp,
                                         start=KICK_CYCLES, limit=limit)
            for k, part in enumerate(parts)]
    return np.concatenate(side_by_side(jobs))


def clock(bench, since, what="time"):
    """Print the wall and CPU time (this process and its ngspice runs) since `since`,
    a (perf_counter, os.times) pair from clock_start()."""
    wall = time.perf_counter() - since[0]
    now = os.times()
    cpu = sum(getattr(now, k) - getattr(since[1], k)
              for k in ("user", "system", "children_user", "children_system"))
    print(f"[{bench}] {what}: wall {wall / 60:.2f} min, CPU {cpu / 60:.2f} min",
          file=sys.stderr, flush=True)


def clock_start():
    return time.perf_counter(), os.times()


# ==============================================================================
# The logic's searches
# ==============================================================================
# BAND, REBAND and FINE of the logic as the benches run them. The binary search is
# the same, on readings of whole counts, and each reading is a transient of its own
# at the code the search asks for.

F_REF       = 100e6
M_BAND      = 64            # REF cycles a BAND reading
M_FINE      = 128           # REF cycles a FINE reading
PRESET_CODE = 32            # f at which BAND and REBAND read
BAND_BITS   = 5
FINE_BITS   = 6

# single reading
# The tank started by .ic settles to 0.1 MHz within 10 cycles. A reading through
# the line (d > 0) still moved 1.0 to 1.2 MHz after 10 cycles at fast (b = 24 and
# 25, d = 1), and less than 0.31 MHz after 30.
READ_START      = 10
READ_START_LINE = 30
READ_CYCLES     = 8

# a reading's settling limit, a tenth of a count at M = 64
READ_LIMIT = 0.1 * 2 * F_REF / M_BAND

# a bank code's relative step, used only to guess the search's next code
BANK_STEP  = 0.0045


def reading(f, m, target=F_NOM):
    """The counter's advance over m REF cycles against 16 a cycle, in whole counts
    (one count is 200 MHz / m)."""
    if not np.isfinite(f) or f <= 0:
        raise ValueError(f"frequency {f!r} cannot be read")
    return int(round(m * (f - target) / (2 * F_REF)))


def binary_search(read, bits, lowers):
    """The logic's binary search, from the top bit down.

    A tried bit is kept while the reading is of the sign that asks for it, positive
    where a code up lowers the frequency and negative where it raises it. Where no
    try was kept, code 0 is read last. read(code) gives the reading in counts.
    Returns the read code of least |reading| (the first of equals) and
    {code: reading} in the order read."""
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


def guess_next(freqs, code, bits=BAND_BITS, target=F_NOM):
    """The code BAND will ask for after `code`, on a straight line in log f through
    the frequencies read so far ({code: Hz}). With fewer than two, a bank of
    BANK_STEP a code is assumed. None where the search ends at `code`."""
    known = sorted(freqs)
    if len(known) >= 2:
        slope, offset = np.polyfit(known, np.log([freqs[c] for c in known]), 1)
    elif known:
        slope = np.log1p(-BANK_STEP)
        offset = np.log(freqs[known[0]]) - slope * known[0]
    else:
        slope = np.log1p(-BANK_STEP)
        offset = np.log(target) - slope * (1 << (bits - 1))
    order = []

    def read(c):
        order.append(c)
        f = freqs[c] if c in freqs else float(np.exp(offset + slope * c))
        return reading(f, M_BAND, target)

    binary_search(read, bits, lowers=True)
    if code not in order:
        raise ValueError(f"code {code} is not on the search's path")
    k = order.index(code)
    return order[k + 1] if k + 1 < len(order) else None


def band_search(read_codes, bits=BAND_BITS, target=F_NOM):
    """BAND's binary search where every asked code is read beside the code guessed to
    come next. read_codes(codes) gives their frequencies (Hz). The path and the
    result are the plain search's, since a guess only fills the readings' table.
    Returns (code, {code: reading} in the order the search asked, {code: Hz} read)."""
    freqs = {}

    def read(code):
        if code not in freqs:
            codes = [code]
            guess = guess_next(freqs, code, bits, target)
            if guess is not None and guess not in freqs:
                codes.append(guess)
            freqs.update(zip(codes, read_codes(codes)))
        return reading(freqs[code], M_BAND, target)

    best, seen = binary_search(read, bits, lowers=True)
    return best, seen, freqs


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


def read_start(d):
    """Carrier cycles from the .ic kick to a single reading's window at line code d."""
    return READ_START if d == 0 else READ_START_LINE


def band(bench, d, level, tag="band"):
    """BAND (d = 0) or REBAND (d held) at the preset level of f = 32, as (b, f at b,
    {b: f} of the codes the search read)."""

    def read_codes(codes):
        jobs = [lambda c=c: sweep(bench, f"{tag}_d{d}_b{c}", [dict(b=c, d=d, vctrl=level)],
                                  start=read_start(d), measure=READ_CYCLES,
                                  limit=READ_LIMIT)[0]
                for c in codes]
        return side_by_side(jobs)

    b, seen, freqs = band_search(read_codes)
    print(f"[{bench}] {tag} at d={d}, vctrl {level:.4f} V: b={b} ({freqs[b] / 1e6:.2f} MHz); "
          "read " + " ".join(f"{k}:{seen[k]:+d}" for k in seen)
          + f" ({len(freqs)} codes run)", file=sys.stderr, flush=True)
    return b, freqs[b], {k: freqs[k] for k in seen}


def fine(levels, volts, freqs, lowers=False):
    """FINE's f code on a tuning curve measured at (volts, freqs), read at the preset
    levels. lowers is set where the gain has the other sign."""
    volts, freqs = np.asarray(volts, float), np.asarray(freqs, float)
    order = np.argsort(volts)
    if len(volts) < 2 or np.any(np.diff(volts[order]) <= 0):
        raise ValueError("a tuning curve needs two distinct levels or more")

    def read(code):
        return reading(float(np.interp(levels[code], volts[order], freqs[order])), M_FINE)

    return binary_search(read, FINE_BITS, lowers)[0]


def loop_codes(bench):
    """b and d as the logic's cold start finds them: BAND at d = 0, CAL at its band,
    then REBAND at CAL's code.  With d = 0 kept, REBAND reads what BAND read."""
    levels = ladder(bench)
    level = float(levels[PRESET_CODE])
    first = band(bench, 0, level)
    b_reset = first[0]
    d, gains, cal_fail = calibrate(bench, b_reset)
    if cal_fail:
        d = 0
    b, f_band, _ = band(bench, d, level, tag="reband") if d != 0 else first
    return dict(b_reset=b_reset, b=b, d=d, gains=gains, cal_fail=cal_fail,
                f_band=f_band, level=level, levels=levels)


# ==============================================================================
# Delay calibration
# ==============================================================================

# CAL's reading error, two counts of M = 128 (200 MHz / 128 each)
READING_ERROR = 2 * 200e6 / 128

# carrier cycles a point of CAL's sweeps
# Run alone at fast (b = 25, where the line settles slowest), 8 settling cycles
# left at most 0.24 MHz within a 4-cycle window, under CAL_LIMIT, and every gain
# within 0.15 MHz of 8 + 8 cycles. Six cycles left 0.36 MHz and five left 0.56 MHz
# after the step from d = 0 to 4.
CAL_SETTLE    = 8
CAL_MEASURE   = 4

# a gain no larger than the reading error cannot be told from none
GAIN_FLOOR    = READING_ERROR
COARSE_CODES  = list(range(0, 29, 4))

# a gain's settling limit, a tenth of the reading error
CAL_LIMIT     = 0.1 * READING_ERROR


def calibrate(bench, b):
    """CAL's rule on the assembly at bank code b.  f at VCTRL_MIN once (least injector
    current, no dependence on d), f at VCTRL_MAX at the coarse codes, then at the codes
    about the first peak of the line and, where that reads low, about the best one
    (the logic's CAL, rtl/ctrl.sv).  Each sweep runs in lanes side by side.  Returns
    (d, {code: gain in Hz}, cal_fail), gain = f_max(d) - f_min."""
    points = [dict(b=b, d=0, vctrl=VCTRL_MIN)]
    points += [dict(b=b, d=d, vctrl=VCTRL_MAX) for d in COARSE_CODES]
    f = lanes(bench, f"cal_coarse_b{b}", points, settle=CAL_SETTLE, measure=CAL_MEASURE,
              limit=CAL_LIMIT)
    f_min = f[0]
    gains = {d: g - f_min for d, g in zip(COARSE_CODES, f[1:])}

    def read(tag, codes):
        codes = [d for d in codes if d not in gains]
        if codes:
            f = lanes(bench, f"{tag}_b{b}", [dict(b=b, d=d, vctrl=VCTRL_MAX) for d in codes],
                      settle=CAL_SETTLE, measure=CAL_MEASURE, limit=CAL_LIMIT)
            gains.update({d: g - f_min for d, g in zip(codes, f)})
        return codes

    # first peak's window, then the best one's if the first reads lower by more
    # than the reading error, starting past the first one's last code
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
