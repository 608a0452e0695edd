# ==============================================================================
# model.py            behavioural loop: fit, netlist text, loop gain
# ==============================================================================
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT    = Path(__file__).resolve().parent.parent
VA      = ROOT / "models" / "osc_phase.va"
NETLIST = ROOT / "models" / "apasilo_model.spice"

F_REF = 100e6
T_REF = 1 / F_REF
N_DIV = 32
F_C   = N_DIV * F_REF
T_C   = 1 / F_C

# osc_phase's freq input: hertz a volt
KF = 1e6

# settling band of a block's start, and the first-order constant that reaches it
START_BAND = 0.01
START_LN   = np.log(1 / START_BAND)


# ==============================================================================
# Fitted model
# ==============================================================================

@dataclass
class Model:
    """Behavioural loop fitted at one corner.  Hz, V, s and C unless named."""
    corner: str
    vdd: float
    temp: float

    # oscillator: f = bank[b] + gain * shape(v), see frequency()
    bank: np.ndarray                 # f at VCTRL_MIN by bank code, all 32
    gain0_codes: np.ndarray          # bank codes of gain0
    gain0: np.ndarray                # f(VCTRL_MAX) - f(VCTRL_MIN) at d = 0
    gaind_codes: np.ndarray          # delay codes of gaind
    gaind: np.ndarray                # f(VCTRL_MAX) - f(VCTRL_MIN) at b_cal
    b_cal: int                       # CAL's band (BAND's code)
    d_cal: int
    shape0_v: np.ndarray             # shape of the shift at the loop's band and d = 0,
    shape0_u: np.ndarray             # 0 at VCTRL_MIN and 1 at VCTRL_MAX
    shaped_v: np.ndarray             # the same at d_cal
    shaped_u: np.ndarray
    amp: float                       # tank swing, peak differential

    # detector: held = det_amp*sin(2*pi*fc*delta + det_phase) + det_offset,
    # delta = REF edge minus the tank's last falling zero crossing
    det_amp: float
    det_phase: float
    det_offset: float
    t_hold: float                    # REF edge to the end of tracking
    pump_v: np.ndarray               # held voltage
    pump_q: np.ndarray               # charge into vctrl a REF cycle, at g = 1
    pump_g: np.ndarray               # charge at g = 0..3 over the charge at g = 1
    t_window: float                  # REF edge to the pump window's start
    window: float

    # filter and preset
    r: float
    c1: float
    c2: float
    preset: np.ndarray               # ladder level by filter code, all 64
    r_pre_v: float                   # preset drive to vctrl
    r_pre_c: float                   # preset drive to C1

    # block starts (s to within START_BAND)
    start: dict = field(default_factory=dict)

    # the logic's readings: where BAND (d = 0) or REBAND (d_cal) read a bank code at
    # the preset level, the law's error there, held between and beyond those codes;
    # the line's codes share REBAND's, as they share one gain table
    cor0_codes: np.ndarray = field(default_factory=lambda: np.array([0, 31]))
    cor0: np.ndarray = field(default_factory=lambda: np.zeros(2))
    cord_codes: np.ndarray = field(default_factory=lambda: np.array([0, 31]))
    cord: np.ndarray = field(default_factory=lambda: np.zeros(2))

    # ------------------------------------------------------------------------------
    # Oscillator law
    # ------------------------------------------------------------------------------
    def scale(self, b):
        """Injection gain across the bank against b_cal: Adler's f0^2."""
        return (np.interp(b, np.arange(32), self.bank) / self.bank[self.b_cal]) ** 2

    def frequency(self, b, d, vctrl, einj=1.0):
        """Open-loop frequency, the same law as the netlist."""
        return self.law(b, d, vctrl, einj) + self.correction(b, d)

    def law(self, b, d, vctrl, einj=1.0):
        """Bank, injection gain and shape, without the readings' correction."""
        f0 = np.interp(b, np.arange(32), self.bank)
        if d < 0.5:
            shift = np.interp(b, self.gain0_codes, self.gain0) * np.interp(
                vctrl, self.shape0_v, self.shape0_u)
        else:
            shift = (np.interp(d, self.gaind_codes, self.gaind) * self.scale(b)
                     * np.interp(vctrl, self.shaped_v, self.shaped_u))
        return f0 + einj * shift

    def correction(self, b, d):
        if d < 0.5:
            return np.interp(b, self.cor0_codes, self.cor0)
        return np.interp(b, self.cord_codes, self.cord)

    def pin_readings(self, level, reads0, readsd):
        """Corrections that give the transistors' frequency at every code that BAND
        ({b: Hz} at d = 0) and REBAND (at d_cal) read at the preset level."""
        def table(reads, d):
            if not reads:
                return np.array([0, 31]), np.zeros(2)
            codes = np.array(sorted(reads))
            err = np.array([reads[b] - self.law(b, d, level) for b in codes])
            if len(codes) == 1:
                codes, err = np.array([0, 31]), np.full(2, err[0])
            return codes, err
        self.cor0_codes, self.cor0 = table(reads0, 0)
        self.cord_codes, self.cord = table(readsd if self.d_cal else {}, self.d_cal)

    def as_dict(self):
        """The fit as plain numbers and lists (the run folder keeps it as fit.json)."""
        return {k: (v.tolist() if isinstance(v, np.ndarray) else v)
                for k, v in self.__dict__.items()}

    def kvco(self, b, d, vctrl, dv=0.01):
        return (self.frequency(b, d, vctrl + dv) - self.frequency(b, d, vctrl - dv)) / (2 * dv)

    # ------------------------------------------------------------------------------
    # Detector and pump
    # ------------------------------------------------------------------------------
    def held(self, delta):
        return (self.det_amp * np.sin(2 * np.pi * F_C * np.asarray(delta) + self.det_phase)
                + self.det_offset)

    def charge(self, delta, g=1):
        """Pump charge into vctrl a REF cycle for a REF edge delta after the tank's
        falling zero crossing."""
        return np.interp(self.held(delta), self.pump_v, self.pump_q) * self.pump_g[g]

    def lock_delta(self, kvco, g=1):
        """The delta at which the loop settles: zero charge, and a slope that turns
        a leading oscillator back (dQ/ddelta of the other sign than kvco).
        Returns (delta, dQ/ddelta)."""
        delta = (np.arange(2001) + 0.5) * T_C / 2000
        q = self.charge(delta, g)
        best = None
        for k in np.nonzero(np.sign(q[:-1]) * np.sign(q[1:]) < 0)[0]:
            d0 = delta[k] - q[k] * (delta[k + 1] - delta[k]) / (q[k + 1] - q[k])
            slope = (q[k + 1] - q[k]) / (delta[k + 1] - delta[k])
            if slope * kvco < 0 and (best is None or abs(slope) > abs(best[1])):
                best = (d0 % T_C, slope)
        if best is None:
            raise ValueError("the pump's charge has no zero of the loop's sign")
        return best

    # ------------------------------------------------------------------------------
    # Netlist text
    # ------------------------------------------------------------------------------
    def fit_text(self):
        """The .param and .func lines that models/apasilo_model.spice reads."""
        mhz = lambda f: (np.asarray(f) - F_C) / KF  # noqa: E731
        codes = np.arange(32)
        v_ends = lambda v, u: (np.concatenate([[-1.0], v, [3.0]]),  # noqa: E731
                               np.concatenate([[u[0]], u, [u[-1]]]))
        lines = [f"* fit of corner {self.corner} (written by benches/loop.py)",
                 f".param fc={F_C:.6g} kf={KF:.6g} amp={self.amp:.5g} vcm={self.vdd:.4g}",
                 f".param det_amp={self.det_amp:.6g} det_phase={self.det_phase:.6g}"
                 f" det_offset={self.det_offset:.6g}",
                 f".param window={self.window:.6g}",
                 f".param r_f={self.r:.6g} c1_f={self.c1:.6g} c2_f={self.c2:.6g}",
                 f".param r_pre_v={self.r_pre_v:.6g} r_pre_c={self.r_pre_c:.6g}",
                 pwl_func("fbank", codes, mhz(self.bank)),
                 pwl_func("fcor0", *_ends(self.cor0_codes, np.asarray(self.cor0) / KF, 64)),
                 pwl_func("fcord", *_ends(self.cord_codes, np.asarray(self.cord) / KF, 64)),
                 pwl_func("fgain0", self.gain0_codes, np.asarray(self.gain0) / KF),
                 pwl_func("fshape0", *v_ends(self.shape0_v, self.shape0_u)),
                 pwl_func("fgaind", self.gaind_codes, np.asarray(self.gaind) / KF),
                 pwl_func("fscale", codes, self.scale(codes)),
                 pwl_func("fshaped", *v_ends(self.shaped_v, self.shaped_u)),
                 pwl_func("fpump", *_ends(self.pump_v, np.asarray(self.pump_q) * 1e15)),
                 pwl_func("fgpump", np.arange(4), self.pump_g),
                 pwl_func("flevel", np.arange(64), self.preset)]
        return "\n".join(lines) + "\n"

    def osc_subckt(self, name, b, d):
        """A subckt `name` (vctrl phase tp tn): the fitted oscillator at codes b and d,
        injection on.  The deck includes fit_text() and NETLIST before it, loads the
        OSDI of compile_va() and sets .ic v(<instance>.phase)."""
        return "\n".join([
            f".subckt {name} vctrl phase tp tn",
            f"Vb bcode 0 {b}",
            f"Vd dcode 0 {d}",
            "Ve einj 0 1",
            "Vf fdrift 0 0",
            "Vg gmul 0 1",
            "Xosc bcode dcode vctrl einj fdrift gmul phase tp tn osc_model",
            f".ends {name}"]) + "\n"


def bank_law(codes, freqs):
    """f at every bank code from f at code 0, at each bit alone and at code 31: the
    tank's 1/f^2 is L times its capacitance, to which each bit adds its own part; the
    cross term between bits (kappa, fitted at code 31) carries what the bits' sum
    misses."""
    read = dict(zip([int(c) for c in codes], np.asarray(freqs, float)))
    need = [0, 31] + [1 << k for k in range(5)]
    if any(c not in read for c in need):
        raise ValueError(f"the bank law needs f at codes {sorted(need)}")
    y0 = 1 / read[0] ** 2
    part = np.array([1 / read[1 << k] ** 2 - y0 for k in range(5)])
    bits = np.array([[(b >> k) & 1 for k in range(5)] for b in range(32)])
    x = bits @ part
    own = bits @ part ** 2
    kappa = (1 / read[31] ** 2 - y0 - x[31]) / (x[31] ** 2 - own[31])
    return 1 / np.sqrt(y0 + x + kappa * (x ** 2 - own))


def _ends(x, y, reach=10.0):
    """A table held flat beyond its measured ends."""
    x = np.asarray(x, float)
    y = np.asarray(y, float)
    return (np.concatenate([[x[0] - reach], x, [x[-1] + reach]]),
            np.concatenate([[y[0]], y, [y[-1]]]))


def pwl_func(name, xs, ys):
    """.func name(x) = pwl(x, x0, y0, ...) with strictly rising x."""
    xs = np.asarray(xs, float)
    ys = np.asarray(ys, float)
    if len(xs) != len(ys) or len(xs) < 2:
        raise ValueError(f"{name}: table needs two points or more")
    if np.any(np.diff(xs) <= 0):
        raise ValueError(f"{name}: x not strictly rising")
    if not np.all(np.isfinite(ys)):
        raise ValueError(f"{name}: value not finite")
    pairs = ", ".join(f"{x:.6g}, {y:.8g}" for x, y in zip(xs, ys))
    return f".func {name}(x) = pwl(x, {pairs})"


def compile_va(folder):
    """osc_phase.osdi compiled by OpenVAF into `folder`; returns its path."""
    out = Path(folder) / "osc_phase.osdi"
    r = subprocess.run(["openvaf", str(VA), "-o", str(out)], capture_output=True, text=True)
    if r.returncode != 0 or not out.exists():
        raise RuntimeError(f"openvaf failed on {VA}:\n{r.stdout}{r.stderr}")
    return out


# ==============================================================================
# Fits of block measurements
# ==============================================================================

def sine_fit(delta, v, f=F_C):
    """v = amp*sin(2*pi*f*delta + phase) + offset over one period or more.
    Returns (amp, phase, offset, rms of the residue)."""
    delta = np.asarray(delta, float)
    v = np.asarray(v, float)
    if len(delta) < 4 or len(delta) != len(v):
        raise ValueError("a sine fit needs four points or more")
    w = 2 * np.pi * f * delta
    m = np.column_stack([np.sin(w), np.cos(w), np.ones_like(w)])
    (a, b, c), *_ = np.linalg.lstsq(m, v, rcond=None)
    return float(np.hypot(a, b)), float(np.arctan2(b, a)), float(c), float(
        np.std(v - m @ np.array([a, b, c])))


def filter_from_admittance(freq, y):
    """R, C1, C2 of C2 in parallel with R + C1, from its admittance at frequencies
    far below the zero (C1 + C2) and far above it (R from the real part, C2)."""
    freq = np.asarray(freq, float)
    y = np.asarray(y, complex)
    if len(freq) < 2 or not np.all(np.isfinite(y)):
        raise ValueError("admittance needs two finite points or more")
    low, high = int(np.argmin(freq)), int(np.argmax(freq))
    c_total = y[low].imag / (2 * np.pi * freq[low])
    c2 = y[high].imag / (2 * np.pi * freq[high])
    g = y[high].real
    if c_total <= 0 or c2 <= 0 or g <= 0 or c2 >= c_total:
        raise ValueError(f"admittance is not a C2 || (R + C1) network: {y[low]}, {y[high]}")
    # correct both for a high point only some way above the zero (x = w*R*C1)
    w = 2 * np.pi * freq[high]
    c1, r = c_total - c2, 1 / g
    for _ in range(20):
        x = w * r * c1
        r = x ** 2 / (1 + x ** 2) / g
        c2 = y[high].imag / w - c1 / (1 + x ** 2)
        c1 = c_total - c2
    if w * r * c1 < 10:
        raise ValueError(f"the high point is only {w * r * c1:.1f} times above the zero")
    return r, c1, c2


def filter_impedance(r, c1, c2, s):
    return 1 / (s * c2 + 1 / (r + 1 / (s * c1)))


def settle_time(t, v, final, band, t_from):
    """Time after t_from until v stays within band of final."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    after = t >= t_from
    if after.sum() < 2:
        raise ValueError("no samples after the start")
    out = np.abs(v[after] - final) > band
    if out[-1]:
        raise ValueError("never settles within the band")
    if not out.any():
        return 0.0
    k = np.nonzero(out)[0][-1]
    return float(t[after][k + 1] - t_from)


# ==============================================================================
# Loop gain
# ==============================================================================

def loop_delay(model):
    """REF edge's phase to the pump's charge: the sample to the window's centre,
    plus half a REF period for the hold."""
    return model.t_window + model.window / 2 - model.t_hold + T_REF / 2


def open_loop(model, b, d, vctrl, g, freq):
    """Open-loop gain at freq (Hz), sampling delay included, and the loop's constants
    (kvco Hz/V, dQ/ddelta C/s at the lock point)."""
    kvco = model.kvco(b, d, vctrl)
    _, slope = model.lock_delta(kvco, g)
    s = 2j * np.pi * np.asarray(freq, float)
    z = filter_impedance(model.r, model.c1, model.c2, s)
    gain = abs(slope) * F_REF * z * abs(kvco) / F_C / s * np.exp(-s * loop_delay(model))
    return gain, kvco, slope


def loop_figures(freq, gain):
    """Crossover (Hz), phase margin (deg) and the closed loop's -3 dB bandwidth (Hz)
    from the open-loop gain on a rising frequency grid."""
    freq = np.asarray(freq, float)
    gain = np.asarray(gain, complex)
    mag = np.abs(gain)
    below = np.nonzero(mag < 1)[0]
    if len(below) == 0 or below[0] == 0:
        raise ValueError("the open-loop gain does not cross unity inside the grid")
    k = below[0]
    x = np.log(mag[k - 1]) / (np.log(mag[k - 1]) - np.log(mag[k]))
    fc = np.exp(np.log(freq[k - 1]) + x * (np.log(freq[k]) - np.log(freq[k - 1])))
    phase = np.unwrap(np.angle(gain))
    pm = 180 + np.degrees(np.interp(np.log(fc), np.log(freq), phase))
    closed = np.abs(gain / (1 + gain))
    low = np.nonzero(closed < 1 / np.sqrt(2))[0]
    low = low[freq[low] > freq[np.argmax(closed)]]
    if len(low) == 0:
        raise ValueError("the closed loop does not fall 3 dB inside the grid")
    j = low[0]
    y = (closed[j - 1] - 1 / np.sqrt(2)) / (closed[j - 1] - closed[j])
    bw = np.exp(np.log(freq[j - 1]) + y * (np.log(freq[j]) - np.log(freq[j - 1])))
    return float(fc), float(pm), float(bw)


# ==============================================================================
# Phase records
# ==============================================================================

def edge_error(phase, place):
    """Time error of the output's edges for a carrier phase (cycles, REF's phase
    taken out) against its locked place, wrapped to half a carrier cycle."""
    x = np.asarray(phase, float) - place
    return -(x - np.round(x)) / F_C


def lock_place(t, phase, t_from, t_to):
    """Mean carrier phase over [t_from, t_to] (cycles, modulo 1) and its spread (s)."""
    t = np.asarray(t, float)
    m = (t >= t_from) & (t <= t_to)
    if m.sum() < 10:
        raise ValueError("too few samples to place the lock")
    ang = 2 * np.pi * np.asarray(phase, float)[m]
    place = np.angle(np.mean(np.exp(1j * ang))) / (2 * np.pi)
    err = edge_error(np.asarray(phase)[m], place)
    return float(place), float(np.max(err) - np.min(err))


def lock_time(t, phase, place, t_from, band=10e-12):
    """Time after t_from from which the edges stay within band of the place."""
    t = np.asarray(t, float)
    m = t >= t_from
    err = np.abs(edge_error(np.asarray(phase, float)[m], place))
    if err[-1] > band:
        raise ValueError("the edges end outside the band")
    out = np.nonzero(err > band)[0]
    return 0.0 if len(out) == 0 else float(t[m][out[-1] + 1] - t_from)
