# ==============================================================================
# meas.py             measurements on simulated waveforms
# ==============================================================================
import numpy as np


# ==============================================================================
# Crossings, phase and tones
# ==============================================================================

def crossings(t, v, level=0.0, rising=True):
    """Times at which v crosses `level` (rising or falling), linearly interpolated."""
    t = np.asarray(t, float)
    v = np.asarray(v, float) - level
    if rising:
        idx = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    else:
        idx = np.nonzero((v[:-1] > 0) & (v[1:] <= 0))[0]
    v0, v1 = v[idx], v[idx + 1]
    return t[idx] + (t[idx + 1] - t[idx]) * (-v0) / (v1 - v0)


def frequency(t, v, t_from=None, t_to=None, level=0.0):
    """Mean frequency (Hz) from rising crossings between t_from and t_to: (n-1)/(t_n-t_1)."""
    tc = crossings(t, v, level)
    if t_from is not None:
        tc = tc[tc >= t_from]
    if t_to is not None:
        tc = tc[tc <= t_to]
    if len(tc) < 3:
        raise ValueError(f"only {len(tc)} crossings: no frequency")
    return (len(tc) - 1) / (tc[-1] - tc[0])


def phase_error(edges, period, t_ref0):
    """Time error of each edge against the grid t_ref0 + k*period, wrapped to
    (-period/2, period/2]; seconds."""
    e = np.asarray(edges, float) - t_ref0
    k = np.round(e / period)
    return e - k * period


def lock_error(edges, period, t_ref0):
    """Largest |error| of the edges against their locked place: the grid
    t_ref0 + k*period shifted by the edges' mean offset (the static phase of the lock).
    Edges that do not follow the grid (a frequency error) give a large figure, as the
    error then grows along the window.  Returns (largest |error|, mean offset), seconds."""
    err = phase_error(edges, period, t_ref0)
    # unwrap around the circular mean, so an offset near +-period/2 is not split
    ang = 2 * np.pi * err / period
    mean_ang = np.angle(np.mean(np.exp(1j * ang)))
    d = np.angle(np.exp(1j * (ang - mean_ang))) * period / (2 * np.pi)
    off = mean_ang * period / (2 * np.pi)
    return float(np.max(np.abs(d))), float(off)


def span(f_low_ctrl, f_high_ctrl):
    """Frequency moved from the least to the full injector current."""
    return f_high_ctrl - f_low_ctrl


def overlap(ranges):
    """Least overlap, over adjacent codes, of the frequency shared by their ranges.

    ranges holds (f_a, f_b) per code in code order, each range spanning
    [min(f_a,f_b), max(f_a,f_b)]. A gap gives a negative overlap."""
    r = [(min(a, b), max(a, b)) for a, b in ranges]
    if len(r) < 2:
        raise ValueError("need two codes or more for an overlap")
    return min(min(r[i][1], r[i + 1][1]) - max(r[i][0], r[i + 1][0])
               for i in range(len(r) - 1))


def tone_amplitude(t, v, f, t_from, t_to):
    """Amplitude of the component of v at frequency f over [t_from, t_to], from a
    resampled record with a Hann window (coherent gain corrected).  The window
    should hold a whole number of periods of f."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    n = int(max(4096, 16 * f * (t_to - t_from)))
    tt = np.linspace(t_from, t_to, n, endpoint=False)
    vv = np.interp(tt, t, v)
    vv = vv - vv.mean()
    w = np.hanning(n)
    c = np.sum(vv * w * np.exp(-2j * np.pi * f * tt)) / np.sum(w)
    return 2 * abs(c)


def spur_dbc_from_phase(pm_amplitude_rad):
    """Sideband of a carrier phase-modulated by a sine of amplitude beta (small beta):
    each sideband is beta/2 of the carrier."""
    return 20 * np.log10(pm_amplitude_rad / 2)


def spur_dbc_from_ripple(ripple_v, kvco_hz_per_v, f_mod):
    """Sideband from a control-voltage ripple of amplitude ripple_v at f_mod through
    the oscillator gain: FM with beta = Kvco*ripple/f_mod, sideband beta/2."""
    return spur_dbc_from_phase(kvco_hz_per_v * ripple_v / f_mod)


def spectrum_dbc(t, v, f_carrier, f_offset, t_from, t_to):
    """Sideband at f_carrier + f_offset and - f_offset relative to the carrier, dBc,
    from a windowed transform of v over [t_from, t_to].  Returns the larger one."""
    a0 = tone_amplitude(t, v, f_carrier, t_from, t_to)
    if a0 == 0:
        raise ValueError("no carrier")
    up = tone_amplitude(t, v, f_carrier + f_offset, t_from, t_to)
    lo = tone_amplitude(t, v, f_carrier - f_offset, t_from, t_to)
    return 20 * np.log10(max(up, lo) / a0)


# ==============================================================================
# Delay through a block
# ==============================================================================

def edge_delay(t, v_in, v_out, t_from, t_to):
    """Delay from the rising zero crossings of v_in to those of v_out between t_from and
    t_to, as a circular mean modulo the input's mean period.  Returns (delay, period)."""
    ti = crossings(t, v_in)
    to = crossings(t, v_out)
    ti = ti[(ti >= t_from) & (ti <= t_to)]
    to = to[(to >= t_from) & (to <= t_to)]
    if len(ti) < 3 or len(to) < 2:
        raise ValueError(f"{len(ti)} input and {len(to)} output crossings: no delay")
    period = (ti[-1] - ti[0]) / (len(ti) - 1)
    angle = 2 * np.pi * (to - ti[0]) / period
    mean = np.angle(np.mean(np.exp(1j * angle))) % (2 * np.pi)
    return mean / (2 * np.pi) * period, period


def unwrap_delays(delays, period):
    """Delays taken modulo one period, unwrapped in order: each step is taken as the
    one of least size, so a true step must stay below half a period."""
    d = np.asarray(delays, float)
    if d.size < 2 or not np.all(np.isfinite(d)) or period <= 0:
        raise ValueError("need two finite delays and a period")
    step = np.diff(d)
    step -= period * np.round(step / period)
    return np.concatenate([[d[0]], d[0] + np.cumsum(step)])


# ==============================================================================
# Delay calibration rule
# ==============================================================================

def _line_coarse(gains):
    """Coarse line codes 4, 8 .. 28 and their gains, checked."""
    codes = list(range(4, 29, 4))
    missing = [c for c in [0] + codes if c not in gains]
    if missing:
        raise ValueError(f"coarse codes {missing} not measured")
    values = np.array([gains[c] for c in codes], float)
    if not np.all(np.isfinite(values)):
        raise ValueError("coarse gain not finite")
    return codes, values


def first_peak(gains):
    """Coarse line codes whose windows CAL reads, as (first, best). The first is no
    lower than its coarse neighbours, positive and at least a quarter of the best.
    Code 0 is the bypass, never a point of the line's curve."""
    codes, values = _line_coarse(gains)
    k_best = int(np.argmax(values))
    for k, g in enumerate(values):
        if k == k_best:
            break
        left = k == 0 or g >= values[k - 1]
        right = k == len(values) - 1 or g >= values[k + 1]
        if left and right and g > 0 and g >= values[k_best] / 4:
            break
    return codes[k], codes[k_best]


def peak_window(gains, code):
    """Codes about the peak near coarse line code `code`, placed by a parabola through
    it and its coarse flanks. The vertex rounds to the nearest code, at most two codes
    away, and offsets of one half and three halves round to the even one. The window
    is that code +-2, and the end codes 4 and 28 take codes 1..6 and 26..31."""
    codes, _ = _line_coarse(gains)
    if code not in codes:
        raise ValueError(f"{code} is not a coarse line code")
    if code == 4:
        return list(range(1, 7))
    if code == 28:
        return list(range(26, 32))
    left, mid, right = gains[code - 4], gains[code], gains[code + 4]
    slope, curve = right - left, 2 * mid - left - right
    if curve <= 0 or 4 * abs(slope) <= curve:
        shift = 0
    elif 4 * abs(slope) < 3 * curve:
        shift = 1
    else:
        shift = 2
    centre = code - shift if slope < 0 else code + shift
    return list(range(centre - 2, centre + 3))


def cal_pick(gains, reading_error, floor):
    """CAL's choice from measured gains {code: gain}, gains of the loop's sign positive.
    It is the shortest path (lowest code) among the codes within reading_error of the
    largest gain. Returns (code, cal_fail), and a failed calibration keeps code 0."""
    if not gains:
        raise ValueError("no gains")
    values = np.array(list(gains.values()), float)
    if not np.all(np.isfinite(values)):
        raise ValueError("gain not finite")
    best = values.max()
    if best <= floor:
        return 0, True
    return min(c for c, g in gains.items() if g >= best - reading_error), False
