# ==============================================================================
# jitter.py           random jitter estimate: ISF, device noise, loop
# ==============================================================================
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop_tran  # noqa: E402
import meas  # noqa: E402
import model as mdl  # noqa: E402
import spice  # noqa: E402
from model import F_C, F_REF, T_C, T_REF  # noqa: E402

BENCH = "loop"
CELLS = spice.CELLS
K_B   = 1.380649e-23

# impulse sensitivity run: kicks every KICK_CYCLES carrier cycles, each read over
# the slot's last READ_CYCLES after the amplitude has settled.  Idle slots come in
# pairs: the first takes the tail of the kick before it, which the amplitude's
# relaxation keeps moving through the line for longer than a slot (fast, d = 1), and
# the second gives the reading's own error.
STEPS         = 200
START_CYCLES  = 16
KICKS         = 24
IDLE_EVERY    = 9
KICK_CYCLES   = 6
READ_CYCLES   = 3
KICK_WIDTH    = 3e-12
KICK_EDGE     = 1e-12
KICK_SHARE    = 0.005
ISF_HARMONICS = 5

# device noise at bias points of one cycle; the sweep runs past the carrier because
# the noise that the cycle folds down to the offset is read there
PHASES           = 32
NOISE_PER_DECADE = 10
NOISE_FROM       = 1e3
NOISE_TO         = 1e10
SAMPLER_TO       = 1e12
STEER_AT         = 10e3
POINTS_FILE      = "tank_points.txt"

# Price of the runs at tt (6af443b): a carrier cycle at 200 steps costs about 0.84
# CPU-s and a bias point about 1.5 CPU-s, so 184 cycles, 32 points and the
# detector's two runs take about 4.4 of the 8 CPU-minutes that the architecture's
# section 5 allows a corner.

# The reference is taken as -150 dBc/Hz flat at 100 MHz (the architecture,
# section 5): an assumption, not a measurement.
REF_DBC = -150.0

# jitter band and the output grid
BAND    = (10e3, 40e6)
OFFSETS = np.logspace(3, 9, 121)

# tank-side blocks by their instance in apasilo_core; the coil's loss is taken at
# the carrier from its model (held tank nodes see its low-frequency resistance)
BLOCK_OF = {"osc": "core", "bank": "bank", "lbuf": "inj", "dly": "inj", "inj": "inj",
            "div2": "inj", "bias": "bias", "sspd": "sspd", "obuf": "obuf", "coil": None}
# sources of the output's jitter, and the blocks each one holds
SOURCES = {"ref": ("ref",), "osc": ("tank", "core", "bank"), "inj": ("inj",),
           "sspd": ("sspd",), "obuf": ("obuf",), "bias": ("bias", "pump_bias"),
           "pump": ("pump", "sampler"), "filter": ("filter",)}


def log(msg):
    print(f"[jitter] {msg}", file=sys.stderr, flush=True)


# ==============================================================================
# Impulse sensitivity
# ==============================================================================

def kick_times(period, kicks=KICKS, start=START_CYCLES, slot=KICK_CYCLES,
               idle_every=IDLE_EVERY):
    """Slot start times and the kick charge's sign (0 for an idle slot).  Each kick
    lands a further 1/kicks of a cycle into its slot, so the kicks sweep the cycle;
    every idle_every slots two idle slots follow one another."""
    starts, signs, k, s = [], [], 0, 0
    while k < kicks or signs[-1] != 0 or signs[-2] != 0:
        idle = s % idle_every in (0, 1) or k >= kicks
        starts.append((start + s * slot + (0 if idle else k / kicks)) * period)
        signs.append(0 if idle else 1)
        k += 0 if idle else 1
        s += 1
    return np.array(starts), np.array(signs)


def cycle_fit(rise, fall):
    """Rising crossings at cycle n and falling ones at n + 1/2 + c: returns (t0, period)
    of t = t0 + n*period from both, c taking the waveform's asymmetry."""
    rise, fall = np.asarray(rise, float), np.asarray(fall, float)
    if len(rise) < 2 or len(fall) < 1:
        raise ValueError(f"{len(rise)} rising and {len(fall)} falling crossings: no phase")
    t_all = np.concatenate([rise, fall])
    base = rise[0]
    guess = np.median(np.diff(rise))
    n = np.concatenate([np.round((rise - base) / guess),
                        np.floor((fall - base) / guess)])
    m = np.column_stack([np.ones_like(t_all), n, np.r_[np.zeros(len(rise)),
                                                      np.ones(len(fall))]])
    (t0, period, _), *_ = np.linalg.lstsq(m, t_all, rcond=None)
    return float(t0), float(period)


def phase_shifts(t, v, starts, settle=KICK_CYCLES - READ_CYCLES, centre=0.0):
    """Phase change (rad, positive for earlier crossings) across each slot start but
    the first, and the phase of the cycle `centre` after it (rad, 0 at v's positive
    peak, so that v = A cos(phase)), from the crossings of v read over the end of
    each slot."""
    rise, fall = meas.crossings(t, v), meas.crossings(t, v, rising=False)
    ends = np.r_[starts[1:], t[-1]]
    fits = []
    for a, b in zip(starts, ends):
        period = (b - a) / max(settle + READ_CYCLES, 1)
        lo = a + settle * period
        sel_r, sel_f = rise[(rise >= lo) & (rise <= b)], fall[(fall >= lo) & (fall <= b)]
        fits.append(cycle_fit(sel_r, sel_f))
    shift, phase = [], []
    for (t1, p1), (t2, p2), at in zip(fits[:-1], fits[1:], starts[1:] + centre):
        # each fit counts cycles from its own first crossing, and a kick moves
        # the phase by far less than half a cycle
        before, after = (at - t1) / p1, (at - t2) / p2
        shift.append(2 * np.pi * ((after - before + 0.5) % 1 - 0.5))
        phase.append((2 * np.pi * (before % 1) - np.pi / 2) % (2 * np.pi))
    periods = np.array([p for _, p in fits])
    return np.array(shift), np.array(phase), periods


def isf_fit(phase, gamma, harmonics=ISF_HARMONICS):
    """Fourier coefficients [c0, a1, b1, a2, b2, ..] of gamma(phase) by least squares,
    and the rms of the residue."""
    phase, gamma = np.asarray(phase, float), np.asarray(gamma, float)
    if len(phase) < 2 * harmonics + 2 or len(phase) != len(gamma):
        raise ValueError(f"{len(phase)} kicks for {harmonics} harmonics of the ISF")
    m = isf_basis(phase, harmonics)
    coef, *_ = np.linalg.lstsq(m, gamma, rcond=None)
    return coef, float(np.std(gamma - m @ coef))


def isf_basis(phase, harmonics):
    cols = [np.ones_like(phase)]
    for k in range(1, harmonics + 1):
        cols += [np.cos(k * phase), np.sin(k * phase)]
    return np.column_stack(cols)


def isf_at(coef, phase):
    return isf_basis(np.asarray(phase, float), (len(coef) - 1) // 2) @ coef


def tank_charge(amp, freq):
    """q_max: the tank's differential capacitance, from the coil model, times the
    differential swing (peak)."""
    half_l, half_r = loop_tran.coil_values()
    w = 2 * np.pi * freq
    q = w * half_l / half_r
    return amp / (w * w * 2 * half_l * (1 + 1 / q ** 2))


def tank_loss():
    """Differential parallel resistance of the coil at the carrier (its loss only)."""
    half_l, half_r = loop_tran.coil_values()
    q = 2 * np.pi * F_C * half_l / half_r
    return 2 * half_r * (1 + q * q)


# ==============================================================================
# Decks on transistors
# ==============================================================================

def core_lines(title, b, d, vctrl, noklu=False):
    """The oscillator assembly at codes b, d and a fixed vctrl: REF low, pump off and
    clk_out loaded, as in the open-loop sweeps that the model is fitted to."""
    vdd = spice.corner()["vdd"]
    level = {f"b{k}": vdd * ((b >> k) & 1) for k in range(5)}
    level.update({f"d{k}": vdd * ((d >> k) & 1) for k in range(5)})
    level.update(vctrl=vctrl, g1=0.0, g0=vdd, en_pump=0.0)
    for name in ("bias", "osc", "inj", "div", "out"):
        level[f"en_{name}"] = vdd
    pins = [("0" if p == "vss" else p) for p in spice.core_pins()]
    lines = [f"* {title}", spice.includes(BENCH, CELLS).replace(" klu", "") if noklu
             else spice.includes(BENCH, CELLS),
             "Vdd vdd 0 {vdd}", "Vref ref 0 0", "Cl clk_out 0 100f"]
    lines += [f"V{p} {p} 0 {level[p]:.6g}" for p in pins if p in level]
    lines.append("x1 " + " ".join(pins) + " apasilo_core")
    return lines


def isf_deck(b, d, vctrl, charge):
    """The assembly from a .ic kick, then a charge kick into the tank in every busy
    slot (current into tp, out of tn)."""
    vdd = spice.corner()["vdd"]
    starts, signs = kick_times(T_C)
    current = charge / KICK_WIDTH
    pts = [(0.0, 0.0)]
    for at, sign in zip(starts, signs):
        if sign:
            pts += [(at, 0.0), (at + KICK_EDGE, current), (at + KICK_WIDTH, current),
                    (at + KICK_WIDTH + KICK_EDGE, 0.0)]
    tstop = starts[-1] + KICK_CYCLES * T_C
    held, pair = path_nodes(d)
    save = [f"v({n})" for n in ("x1.tp", "x1.tn") + held + pair]
    lines = core_lines("jitter: isf", b, d, vctrl)
    lines += ["Ikick x1.tn x1.tp PWL(" + " ".join(f"{a:.6e} {c:.6e}" for a, c in pts) + ")",
              f".ic v(x1.tp)={vdd + 0.15:.4f} v(x1.tn)={vdd - 0.15:.4f}",
              ".save " + " ".join(save),
              ".control", "set filetype=binary",
              f"tran {T_C / STEPS:.4g} {tstop:.6g} 0 {T_C / STEPS:.4g}",
              "write isf.raw " + " ".join(save),
              "echo APASILO_DONE", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", starts, signs


def read_isf(r, starts, signs):
    """ISF at each kick (normalised to q_max), the reading's error from the idle
    slots, the carrier's frequency and the cycle before the first kick."""
    t = r["time"]
    v = r["v(x1.tp)"] - r["v(x1.tn)"]
    try:
        shift, phase, periods = phase_shifts(t, v, starts,
                                             centre=(KICK_WIDTH + KICK_EDGE) / 2)
    except ValueError as e:
        raise spice.BenchError(f"isf run: {e}")
    # an idle slot after a kick takes that kick's tail; one after another idle
    # slot reads the error
    busy = signs[1:] != 0
    after_kick = np.r_[False, busy[:-1]]
    gamma = shift.copy()
    for i in np.nonzero(~busy & after_kick)[0]:
        gamma[i - 1] += shift[i]
    tail = np.abs(shift[~busy & after_kick]) / KICK_SHARE
    idle = np.abs(shift[~busy & ~after_kick]) / KICK_SHARE
    return dict(phase=phase[busy], gamma=gamma[busy] / KICK_SHARE, idle=idle, tail=tail,
                freq=float(1 / np.median(periods)))


def path_nodes(d):
    """The nodes held at each bias point and the injector's active input they drive:
    the limiting buffer's AC-coupled gates and the bypass at d = 0, else the line's
    CMOS-level input and its output (the buffer's copy stages do not follow a held
    input at DC)."""
    if d == 0:
        return ("x1.xlbuf.gp", "x1.xlbuf.gn"), ("x1.bp", "x1.bn")
    return ("x1.cp", "x1.cn"), ("x1.dp", "x1.dn")


def path_delay(t, gate, pair, t_from, t_to, period):
    """Delay (s, within one period) from the held nodes to the injector's active
    input, at the largest correlation of the two."""
    grid = np.linspace(t_from, t_to, 2048, endpoint=False)
    lags = np.linspace(0, period, 200, endpoint=False)
    x = np.interp(grid, t, pair) - np.mean(np.interp(grid, t, pair))
    corr = [np.dot(np.interp(grid - lag, t, gate) - np.mean(gate), x) for lag in lags]
    return float(lags[int(np.argmax(corr))])


def bias_points(r, d, first_kick, phases=PHASES):
    """Tank and path voltages at `phases` points of the last whole cycle before the
    first kick (phase 0 at the differential swing's positive peak), the path's held
    nodes taken one path delay earlier, and the active pair's voltage there."""
    t = r["time"]
    vd = r["v(x1.tp)"] - r["v(x1.tn)"]
    rise = meas.crossings(t, vd)
    rise = rise[rise < first_kick]
    if len(rise) < 4:
        raise spice.BenchError("isf run: no whole cycle before the first kick")
    t_rise, period = rise[-2], rise[-1] - rise[-2]
    (gp, gn), (p, n) = path_nodes(d)
    gate = r[f"v({gp})"] - r[f"v({gn})"]
    pair = r[f"v({p})"] - r[f"v({n})"]
    tau = path_delay(t, gate, pair, rise[-4], rise[-1], period)
    phase = 2 * np.pi * np.arange(phases) / phases
    at = t_rise + ((phase + np.pi / 2) / (2 * np.pi) % 1) * period

    def at_(name, when):
        return np.interp(when, t, r[name])

    return dict(phase=phase, tp=at_("v(x1.tp)", at), tn=at_("v(x1.tn)", at),
                gp=at_(f"v({gp})", at - tau), gn=at_(f"v({gn})", at - tau),
                pair=np.interp(at, t, pair), tau=tau)


def noise_deck(b, d, vctrl, points):
    """.noise at each bias point: tank nodes and the path's held nodes held, the noise
    current into the tank (half of tp's less tn's) as the voltage of o."""
    # KLU breaks .noise: the default solver here
    lines = core_lines("jitter: tank noise", b, d, vctrl, noklu=True)
    (gp, gn), (p, n) = path_nodes(d)
    lines += ["Vhp x1.tp 0 dc 0", "Vhn x1.tn 0 dc 0",
              f"Vgp {gp} 0 dc 0", f"Vgn {gn} 0 dc 0",
              "Hp o m Vhp 0.5", "Hn m 0 Vhn -0.5",
              "Vin nin 0 dc 0 ac 1", "Rin nin 0 1k",
              # the steering of the core's tail current at this point, for the sign
              # of the bias's noise in the tank
              "Iprobe 0 x1.ibias_osc dc 0 ac 1",
              # ngspice's notes interleave with its echoes in the log: the readings
              # go to a file of their own
              ".control", f"echo > {POINTS_FILE}"]
    for k in range(len(points["phase"])):
        lines += [f"alter vhp dc = {points['tp'][k]:.6f}",
                  f"alter vhn dc = {points['tn'][k]:.6f}",
                  f"alter vgp dc = {points['gp'][k]:.6f}",
                  f"alter vgn dc = {points['gn'][k]:.6f}",
                  "op", f"let pair = v({p}) - v({n})",
                  f"echo APASILO_PAIR {k} $&pair >> {POINTS_FILE}",
                  f"ac lin 1 {STEER_AT:g} {STEER_AT:g}", "let steer = real(v(o))",
                  f"echo APASILO_STEER {k} $&steer >> {POINTS_FILE}",
                  f"noise v(o) vin dec {NOISE_PER_DECADE} {NOISE_FROM:g} {NOISE_TO:g} 1",
                  f"setplot noise{2 * k + 1}",
                  f"write tank_noise_{k}.raw"]
    lines += ["echo APASILO_DONE", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def detector_deck(kind, vdd, vlock, v_zero, g):
    """The detector with its bias on a tank held at its common level at the lock's
    zero crossing.  kind 'sampler': tracking, the noise of the held pair; kind
    'pump': holding the pump's zero with the window open at gain code g, the noise
    current into vctrl held at the lock level."""
    lines = [f"* jitter: {kind} noise", spice.includes(BENCH, CELLS).replace(" klu", ""),
             "Vdd vdd 0 {vdd}", "Vtp tp 0 {vdd}", "Vtn tn 0 {vdd}", "Vref ref 0 0",
             "Vck2 ck2 0 0", f"Vg1 g1 0 {vdd * (g >> 1 & 1):g}",
             f"Vg0 g0 0 {vdd * (g & 1):g}",
             "Xbias ib_osc ib_dly ib_inj ibias vdd vdd 0 cgm_bias",
             "Xs tp tn ref ck2 out g1 g0 ibias vdd vdd 0 sspd",
             "Vout out 0 dc {:.6f}".format(vlock),
             "Vin nin 0 dc 0 ac 1", "Rin nin 0 1k"]
    if kind == "sampler":
        lines += ["Vtrk xs.trk 0 {vdd}", "Vtrkb xs.trkb 0 0"]
        out, top = "v(xs.hp, xs.hn)", SAMPLER_TO
    else:
        on = {"wa": 1, "wab": 0, "wb": g & 1, "wbb": 1 - (g & 1), "wc": g >> 1 & 1,
              "wcb": 1 - (g >> 1 & 1)}
        lines += ["Vtrk xs.trk 0 0", "Vtrkb xs.trkb 0 {vdd}",
                  f"Bhp xs.hp 0 V = V(xs.vb) + {v_zero / 2:.6g}",
                  f"Bhn xs.hn 0 V = V(xs.vb) - {v_zero / 2:.6g}",
                  "Hout o 0 Vout 1"]
        lines += [f"V{n} xs.{n} 0 {vdd * x:g}" for n, x in on.items()]
        out, top = "v(o)", NOISE_TO
    lines += [".control",
              f"noise {out} vin dec {NOISE_PER_DECADE} {NOISE_FROM:g} {top:g} 1",
              "setplot noise1", f"write {kind}_noise.raw",
              "echo APASILO_DONE", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ==============================================================================
# Noise spectra
# ==============================================================================

def read_noise_raw(path):
    """Frequencies, the output's spectrum and each device's (A or V a root hertz) of
    an ngspice noise1 plot.  A device's own vector is one that no other vector's
    name extends; its generators (name_...) are left out.  The devices must add up
    to the output's spectrum."""
    p = Path(path)
    if not p.exists() or p.stat().st_size == 0:
        raise spice.BenchError(f"ngspice wrote no noise file {p}")
    data = p.read_bytes()
    at = data.find(b"Binary:\n")
    if at < 0:
        raise spice.BenchError(f"{p} is not a binary raw file")
    head = data[:at].decode("latin-1").splitlines()
    try:
        nvar = int(next(l for l in head if l.startswith("No. Variables:")).split(":")[1])
        npts = int(next(l for l in head if l.startswith("No. Points:")).split(":")[1])
        k = next(i for i, l in enumerate(head) if l.startswith("Variables:"))
        names = [l.split("\t")[2].strip() for l in head[k + 1:k + 1 + nvar]]
    except (StopIteration, IndexError, ValueError):
        raise spice.BenchError(f"{p}: unreadable raw header")
    arr = np.frombuffer(data[at + 8:], dtype="<f8")
    if arr.size < nvar * npts or len(names) != nvar:
        raise spice.BenchError(f"{p}: raw data cut short")
    arr = arr[:nvar * npts].reshape(npts, nvar)
    col = {n: i for i, n in enumerate(names)}
    if "frequency" not in col or "onoise_spectrum" not in col:
        raise spice.BenchError(f"{p}: no noise spectrum")
    own = [n for n in names if n.startswith("onoise_") and n != "onoise_spectrum"]
    prefixes = set(own)
    devices = {}
    for n in own:
        parts = n.split("_")
        if any("_".join(parts[:i]) in prefixes for i in range(2, len(parts))):
            continue
        devices[n[len("onoise_"):]] = arr[:, col[n]]
    total = arr[:, col["onoise_spectrum"]] ** 2
    summed = sum(x ** 2 for x in devices.values())
    if not devices or np.any(np.abs(summed - total) > 0.02 * total + 1e-60):
        raise spice.BenchError(f"{p}: the devices' noise does not add up to the output's")
    return arr[:, col["frequency"]], arr[:, col["onoise_spectrum"]], devices


def block_of(device):
    """Tank-side block of a device (x1.<instance>. ...), None for the coil."""
    m = re.match(r"\w+?\.x1\.x([a-z0-9]+)\.", device)
    if not m or m.group(1) not in BLOCK_OF:
        return "other"
    return BLOCK_OF[m.group(1)]


# the bias and the core's tail reach the tank through the pair's steering, so their
# noise changes sign with it; every other device is taken as one-signed
STEERED = re.compile(r"\w+?\.x1\.x(bias\.|osc\.xm(t|d|sd|st)\.)")


def loglog(f_new, f, s):
    """s (positive) at f_new, interpolated on log scales."""
    return np.exp(np.interp(np.log(f_new), np.log(f), np.log(np.maximum(s, 1e-300))))


def cyclostationary(gamma, density, sign, freq, offsets, fc=F_C):
    """Hajimiri and Lee's phase noise of one source: density[j, k] (A^2/Hz into the
    tank) at cycle point j and frequency freq[k], sign[j] its transfer's sign there
    and gamma[j] the ISF there.  The noise near DC enters through the cycle's mean
    of gamma times the source (its flicker too), that near the carrier and its
    harmonics through the rest of gamma^2 times the source.  Returns
    q_max^2 * (2 pi f)^2 * S_phi at the offsets (one-sided, A^2/Hz)."""
    gamma, sign = np.asarray(gamma, float), np.asarray(sign, float)
    density = np.asarray(density, float)
    near = np.array([loglog(offsets, freq, row) for row in density])
    c0 = np.mean(gamma[:, None] * sign[:, None] * np.sqrt(near), axis=0)
    at_fc = np.array([loglog([fc], freq, row)[0] for row in density])
    c0_fc = np.mean(gamma * sign * np.sqrt(at_fc))
    rest = max(np.mean(gamma ** 2 * at_fc) - c0_fc ** 2, 0.0)
    return c0 ** 2 + rest


def phase_density(weighted, q_max, offsets):
    """S_phi (rad^2/Hz, one-sided) from cyclostationary()'s result."""
    return np.asarray(weighted) / (q_max * 2 * np.pi * np.asarray(offsets)) ** 2


def dbc(s_phi):
    """L(f) in dBc/Hz from a one-sided phase density."""
    return 10 * np.log10(np.asarray(s_phi) / 2)


# ==============================================================================
# Loop
# ==============================================================================

def transfers(gain):
    """The closed loop's low pass (reference, detector) and high pass (oscillator,
    vctrl), as power gains."""
    gain = np.asarray(gain, complex)
    return np.abs(gain / (1 + gain)) ** 2, np.abs(1 / (1 + gain)) ** 2


def rms_jitter(freq, s_time, band=BAND):
    """rms (s) of a one-sided timing density (s^2/Hz) over the band, trapezoids on a
    fine log grid."""
    f = np.logspace(np.log10(band[0]), np.log10(band[1]), 4001)
    s = loglog(f, freq, s_time)
    return float(np.sqrt(np.trapezoid(s, f)))


def timing(s_phi, f_carrier):
    """Timing density (s^2/Hz) of a carrier's phase density."""
    return np.asarray(s_phi) / (2 * np.pi * f_carrier) ** 2


def reference_timing(freq, dbc_hz=REF_DBC):
    return timing(np.full(len(freq), 2 * 10 ** (dbc_hz / 10)), F_REF)


def filter_voltage(r, c1, c2, freq, temp_c):
    """Noise at vctrl (V^2/Hz) of the filter resistor, the pump's output open."""
    s = 2j * np.pi * np.asarray(freq, float)
    z2, z1 = 1 / (s * c2), 1 / (s * c1)
    return 4 * K_B * (temp_c + 273.15) * r * np.abs(z2 / (r + z1 + z2)) ** 2


def vctrl_timing(v_density, kvco, freq):
    """Timing density of the carrier, free running, for a noise at vctrl."""
    return np.asarray(v_density) * (kvco / F_C) ** 2 / (2 * np.pi * np.asarray(freq)) ** 2


def sampled(variance, freq):
    """One-sided density of a held value redrawn each REF cycle (white to F_REF/2)."""
    return np.full(len(freq), 2 * variance / F_REF)


def windowed(freq, density, duty, white_at=1e9):
    """A current source that flows a share `duty` of each REF cycle: its slow part
    (the density less its white level, read at white_at) scaled by duty^2, its white
    level by duty."""
    density = np.asarray(density, float)
    white = loglog([white_at], freq, density)[0]
    return duty ** 2 * np.maximum(density - white, 0) + duty * white


# ==============================================================================
# Bench
# ==============================================================================

def run_deck(name, deck):
    return spice.run(BENCH, name, deck)


def echoed(folder, name, tag, count):
    """Values of the 'APASILO_<tag> k value' lines of a run's file `name`, in order
    of k."""
    path = Path(folder) / name
    if not path.exists():
        raise spice.BenchError(f"ngspice wrote no {path}")
    text = path.read_text(errors="replace")
    found = dict((int(k), float(v)) for k, v in
                 re.findall(rf"^APASILO_{tag} (\d+) (\S+)", text, re.M))
    if sorted(found) != list(range(count)):
        raise spice.BenchError(f"{name}: {len(found)} of {count} {tag} lines in the log")
    return np.array([found[k] for k in range(count)])


def tank_sources(folder, points, gamma):
    """Per block, q_max^2 (2 pi f)^2 S_phi at OFFSETS from the held-tank runs."""
    n = len(points["phase"])
    steer = np.sign(echoed(folder, POINTS_FILE, "STEER", n))
    runs = [read_noise_raw(Path(folder) / f"tank_noise_{k}.raw") for k in range(n)]
    for k in range(n):
        Path(folder, f"tank_noise_{k}.raw").unlink()
    freq = runs[0][0]
    names = sorted(runs[0][2])
    if any(sorted(r[2]) != names or len(r[0]) != len(freq) for r in runs):
        raise spice.BenchError("tank noise: the bias points list different devices")
    blocks, other, total = {}, 0.0, 0.0
    for name in names:
        density = np.array([r[2][name] ** 2 for r in runs])
        block = block_of(name)
        if block is None:
            continue
        sign = steer if STEERED.match(name) else np.ones(n)
        part = cyclostationary(gamma, density, sign, freq, OFFSETS)
        total += part
        if block == "other":
            other += part
        else:
            blocks[block] = blocks.get(block, 0.0) + part
    if np.any(other > 0.01 * total):
        raise spice.BenchError("tank noise: devices outside the known blocks carry "
                               f"{np.max(other / total) * 100:.1f} % of it")
    return blocks, freq


def detector_sources(folder, duty):
    """The sampler's held variance (V^2, differential) and the pump's output density
    during its window by block (A^2/Hz at OFFSETS, averaged over the REF cycle)."""
    freq, spectrum, _ = read_noise_raw(Path(folder) / "sampler_noise.raw")
    variance = float(np.trapezoid(spectrum ** 2, freq))
    f, _, devices = read_noise_raw(Path(folder) / "pump_noise.raw")
    for name in ("sampler_noise.raw", "pump_noise.raw"):
        Path(folder, name).unlink()
    pump = {"pump": 0.0, "pump_bias": 0.0}
    for name, x in devices.items():
        key = "pump_bias" if re.match(r"\w+?\.xbias\.", name) else "pump"
        pump[key] = pump[key] + windowed(f, x ** 2, duty)
    return variance, {k: loglog(OFFSETS, f, v) for k, v in pump.items()}


def pump_zero(model):
    """Held voltage at which the pump's charge is zero, nearest the detector's
    offset."""
    v, q = np.asarray(model.pump_v, float), np.asarray(model.pump_q, float)
    k = np.nonzero(np.sign(q[:-1]) * np.sign(q[1:]) <= 0)[0]
    if len(k) == 0:
        raise spice.BenchError("the pump's charge has no zero over the held voltages")
    zeros = v[k] - q[k] * (v[k + 1] - v[k]) / np.where(q[k + 1] == q[k], 1.0, q[k + 1] - q[k])
    return float(zeros[np.argmin(abs(zeros - model.det_offset))])


def run(model, start, loop, det_gain):
    """The jitter estimate at the cold start's codes and lock level: figures, the
    phase noise by source (phase_noise.csv) and the CPU time of its runs."""
    began = _cpu()
    c = spice.corner()
    vdd = c["vdd"]
    b, d, g = start["b"], start["d"], start["g"]
    vlock, kvco, kpd = loop["vlock"], loop["kvco"], loop["kpd"]
    q_max = tank_charge(model.amp, F_C)
    deck, starts, signs = isf_deck(b, d, vlock, KICK_SHARE * q_max)
    cycles = (starts[-1] + KICK_CYCLES * T_C) / T_C
    log(f"isf: {int(np.sum(signs != 0))} kicks of {KICK_SHARE * q_max * 1e15:.2f} fC "
        f"({KICK_SHARE:.3f} q_max), {cycles:.0f} carrier cycles at {STEPS} steps")

    # isf run beside the detector's two noise runs
    v_zero = pump_zero(model)
    with ThreadPoolExecutor(max_workers=2) as pool:
        isf_run = pool.submit(run_deck, "isf", deck)
        det_runs = [pool.submit(run_deck, f"{kind}_noise",
                                detector_deck(kind, vdd, vlock, v_zero, g))
                    for kind in ("sampler", "pump")]
        folder = isf_run.result()
        for run_ in det_runs:
            run_.result()
    r = spice.read_raw(folder / "isf.raw")
    (folder / "isf.raw").unlink()
    isf = read_isf(r, starts, signs)
    try:
        coef, residue = isf_fit(isf["phase"], isf["gamma"])
    except ValueError as e:
        raise spice.BenchError(f"isf: {e}")
    peak = np.max(np.abs(isf["gamma"]))
    error = float(np.max(isf["idle"]))
    gamma_rms = float(np.sqrt(coef[0] ** 2 + np.sum(coef[1:] ** 2) / 2))
    tilt = np.degrees(np.arctan2(coef[1], -coef[2]))
    log(f"isf: carrier {isf['freq'] / 1e6:.2f} MHz, |gamma| up to {peak:.3f}, rms "
        f"{gamma_rms:.3f}, mean {coef[0]:+.4f}, fundamental {tilt:+.1f} deg from -sin; "
        f"fit residue {residue:.4f}, idle slots read up to {error:.4f}, kicks' tails "
        f"up to {np.max(isf['tail']):.4f}")
    if error > 0.05 * peak or residue > 0.05 * peak:
        raise spice.BenchError(f"isf: reading error {error:.4f} or fit residue "
                               f"{residue:.4f} against a peak of {peak:.3f}")

    # device noise at the cycle's bias points
    points = bias_points(r, d, starts[signs != 0][0])
    deck = noise_deck(b, d, vlock, points)
    folder = run_deck("tank_noise", deck)
    pair = echoed(folder, POINTS_FILE, "PAIR", len(points["phase"]))
    agree = float(np.mean(np.sign(pair) == np.sign(points["pair"])))
    log(f"tank noise: {len(points['phase'])} bias points, the path held "
        f"{points['tau'] * 1e12:.1f} ps ahead; the injector's input has the "
        f"transient's sign at {agree * 100:.0f} % of them")
    if agree < 0.75:
        raise spice.BenchError("tank noise: the injection path's state at the bias "
                               "points disagrees with the transient")
    gamma = isf_at(coef, points["phase"])
    blocks, _ = tank_sources(folder, points, gamma)
    blocks["tank"] = np.full(len(OFFSETS), np.mean(gamma ** 2) * 4 * K_B
                             * (c["temp"] + 273.15) / tank_loss())
    free = {k: phase_density(v, q_max, OFFSETS) for k, v in blocks.items()}
    at_1mhz = {k: float(dbc(loglog([1e6], OFFSETS, v))[0]) for k, v in free.items()}
    log("free running at 1 MHz: " + ", ".join(
        f"{k} {x:.1f}" for k, x in sorted(at_1mhz.items(), key=lambda kv: -kv[1]))
        + " dBc/Hz")

    # the loop's own sources and the transfers at the corner
    variance, pump = detector_sources(folder, model.window / T_REF)
    gain, _, _ = mdl.open_loop(model, b, d, vlock, g, OFFSETS)
    low, high = transfers(gain)
    out = {k: timing(v, F_C) * high for k, v in free.items()}
    out["ref"] = reference_timing(OFFSETS) * low
    out["sampler"] = sampled(variance, OFFSETS) / det_gain ** 2 * low
    for k, v in pump.items():
        out[k] = v / kpd ** 2 * low
    out["filter"] = vctrl_timing(filter_voltage(model.r, model.c1, model.c2, OFFSETS,
                                                c["temp"]), kvco, OFFSETS) * high
    log(f"sources: sampler {np.sqrt(variance) * 1e3:.3f} mV rms held "
        f"({np.sqrt(variance) / det_gain * 1e12:.3f} ps a sample), pump window "
        f"{model.window / T_REF * 100:.2f} % of REF, filter R {model.r / 1e3:.2f} kOhm")
    log(f"assumption: the reference at {REF_DBC:.0f} dBc/Hz flat at {F_REF / 1e6:.0f} MHz "
        f"({REF_DBC + 20 * np.log10(F_C / F_REF):.0f} dBc/Hz at the output in band)")

    # figures
    total = sum(out.values())
    figures = {name: rms_jitter(OFFSETS, sum(out[k] for k in parts if k in out))
               for name, parts in SOURCES.items()}
    spice.figure("jitter_ps", rms_jitter(OFFSETS, total) * 1e12, "{:.4f}")
    for name, value in figures.items():
        spice.figure(f"jitter_{name}_ps", value * 1e12, "{:.4f}")
    free_total = sum(free.values())
    spice.figure("osc_pn_1mhz_dbc", float(dbc(loglog([1e6], OFFSETS, free_total))[0]),
                 "{:.1f}")
    spice.figure("isf_rms", gamma_rms, "{:.3f}")
    write_csv(free, out, total)
    minutes = (_cpu() - began) / 60
    spice.figure("jitter_cpu_minutes", minutes, "{:.2f}")
    return figures


def write_csv(free, out, total):
    cols = [OFFSETS, dbc(sum(free.values()))]
    head = ["f_hz", "free_running_dbc"]
    for name, parts in SOURCES.items():
        cols.append(dbc(output_phase(sum(out[k] for k in parts if k in out))))
        head.append(f"{name}_dbc")
    cols.append(dbc(output_phase(total)))
    head.append("total_dbc")
    note = (f"# random jitter estimate at {spice.corner()['name']} (model: ISF and .noise "
            f"of transistor runs); closed-loop output by source; reference assumed "
            f"{REF_DBC:.0f} dBc/Hz flat at {F_REF / 1e6:.0f} MHz\n")
    path = spice.run_dir(BENCH) / "phase_noise.csv"
    body = "\n".join(",".join(f"{x:.6g}" for x in row) for row in np.column_stack(cols))
    path.write_text(note + ",".join(head) + "\n" + body + "\n")


def output_phase(s_time):
    return np.asarray(s_time) * (2 * np.pi * F_C) ** 2


def _cpu():
    t = os.times()
    return t.user + t.system + t.children_user + t.children_system
