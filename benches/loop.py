# ==============================================================================
# loop.py             loop bench: block fits, model runs
# ==============================================================================
import argparse
import json
import re
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import jitter  # noqa: E402
import loop_tran  # noqa: E402
import lpf  # noqa: E402
import meas  # noqa: E402
import model as mdl  # noqa: E402
import osc  # noqa: E402
import spice  # noqa: E402
from model import F_C, F_REF, KF, T_C, T_REF, Model, compile_va  # noqa: E402,F401

BENCH = "loop"
ROOT  = spice.ROOT
RTL   = ROOT / "rtl" / "ctrl.sv"
# every deck includes every leaf cell: outside signoff the include file is shared by
# the decks of a run, and one written for fewer cells would break the others
CELLS = spice.CELLS

# sweeps: carrier cycles a point; a point is settled when its frequency moves less
# than 1 MHz between the halves of its window.  The tank is started by .ic, as in the
# open-loop sweeps of osc.py.  A step of the bank code settles slower than one of
# vctrl: 4 cycles left a move of 1.6 MHz at b = 8 (tt), where four bits switch at once.
STEPS          = osc.STEPS_PER_CYCLE
START_CYCLES   = osc.KICK_CYCLES
SETTLE_CYCLES  = 8
BANK_SETTLE    = 12
MEASURE_CYCLES = 8
SETTLED        = 1.0e6
VMIN, VMAX     = osc.VCTRL_MIN, osc.VCTRL_MAX
BANK_CODES     = [0, 1, 2, 4, 8, 16, 31]
COARSE_BANK    = [0, 8, 16, 24, 31]

# ngspice runs side by side
LANES = 3

# the logic's band code out of reset; the bias starts with the oscillator off.  Its
# mirror inputs settled within 1 mV 61 ns (tt) and 75 ns (slow) after enable, the same
# read at 120, 200 or 400 ns.
RESET_BAND = 16
T_BIAS_RUN = 200e-9

# refits at the codes of the model's cold start before a miss of loop_codes
REFITS = 1

# drift runs; a line code at full current pulls the tank to about half its swing,
# and the step from VMIN to VMAX then takes about 25 carrier cycles to settle
T_RATED      = (-40.0, 85.0)
DRIFT_K      = 40.0
DRIFT_SETTLE = 40

# detector run: the coil model tuned to fc and driven by a current, so the sampler's
# kick moves the tank as on the chip; the tank's phase is read before each edge
REF_ROUT    = 50.0
CK2_ROUT    = 100.0
EDGE        = 20e-12
DET_STEPS   = 12
TANK_WINDOW = 4e-9

# model agreement step
STEP        = 30e-12
STEP_CYCLES = 10

# model runs
MODEL_TMAX   = 2e-9
MODEL_EDGE   = 100e-12
T_RESET      = 15e-9
COLD_CYCLES  = 9000
LOCK_BAND    = 10e-12
PLACE_WINDOW = 2e-6
# restart phase at a wake, cycles from the lock place
RESTART = 0.45

# status register (addr 0xd): state in rdata[3:0], lock in rdata[4]
STATUS_ADDR           = 0xD
CAL, TRACK, STBY_HOLD = 2, 5, 7


def log(msg):
    print(f"[loop] {msg}", file=sys.stderr, flush=True)


def rated(temp):
    return T_RATED[0] <= temp <= T_RATED[1]


# ==============================================================================
# Decks on transistors
# ==============================================================================

def core_deck(title, sources, tstop, tmax, save, kick, temp=None):
    """The oscillator assembly, REF low and clk_out loaded, its code, vctrl and enable
    pins driven by `sources` (pin: source value text; pins not named are low)."""
    vdd = spice.corner()["vdd"]
    lines = [f"* {title}", spice.includes(BENCH, CELLS),
             "Vdd vdd 0 {vdd}", "Vref ref 0 0", "Cl clk_out 0 100f",
             "Vg1 g1 0 0", "Vg0 g0 0 {vdd}"]
    pins = [("0" if p == "vss" else p) for p in spice.core_pins()]
    driven = [p for p in pins if re.fullmatch(r"[bd][0-4]|vctrl|en_\w+", p)]
    lines += [f"V{p} {p} 0 {sources.get(p, '0')}" for p in driven]
    if temp is not None:
        lines.append(f".temp {temp:g}")
    lines += ["x1 " + " ".join(pins) + " apasilo_core",
              f".ic v(x1.tp)={vdd + kick:.6f} v(x1.tn)={vdd - kick:.6f}",
              ".save " + " ".join(save),
              ".control", "set filetype=binary",
              f"tran {tmax:.4g} {tstop:.6g} 0 {tmax:.4g}",
              f"write {title.split()[1]}.raw " + " ".join(save),
              "echo APASILO_DONE", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def fixed_sources(b, d, vctrl, enables):
    vdd = spice.corner()["vdd"]
    out = {f"b{k}": f"{vdd * ((b >> k) & 1):g}" for k in range(5)}
    out.update({f"d{k}": f"{vdd * ((d >> k) & 1):g}" for k in range(5)})
    out["vctrl"] = f"{vctrl:g}"
    out.update({f"en_{n}": v for n, v in enables.items()})
    return out


def step_pwl(t, low, high):
    return f"PWL(0 {low} {t:.6g} {low} {t + EDGE:.6g} {high})"


def read_once(path):
    """Vectors of a raw file, which is then deleted (no waveform stays behind)."""
    r = spice.read_raw(path)
    Path(path).unlink()
    return r


class Job:
    """One ngspice deck and the function that reads its raw file."""

    def __init__(self, tag, deck, read):
        self.tag, self.deck, self.read = tag, deck, read


def run_jobs(jobs, folder=None, lanes=None):
    """Decks run `lanes` at a time, one ngspice thread each; their results in order.
    The init file is written once before the runs start, so no run reads it while
    another rewrites it."""
    d = Path(folder) if folder else spice.run_dir(BENCH)
    d.mkdir(parents=True, exist_ok=True)
    spice._spiceinit(d)
    with ThreadPoolExecutor(max_workers=lanes or LANES) as pool:
        done = list(pool.map(lambda job: spice.run_in(d, job.tag, job.deck), jobs))
    return [job.read(read_once(f / f"{job.tag}.raw")) for job, f in zip(jobs, done)]


def sweep_job(tag, points, temp=None, settle=SETTLE_CYCLES):
    """Open-loop frequency at points [{'b','d','vctrl'}] from one transient, each point
    held `settle` cycles and then measured over MEASURE_CYCLES (the first point also lets
    the tank start).  A point whose frequency still moves between the halves of its
    window by more than SETTLED fails."""
    vdd = spice.corner()["vdd"]
    hold = [(START_CYCLES if k == 0 else settle) + MEASURE_CYCLES
            for k in range(len(points))]
    ends = np.cumsum(hold) * T_C
    starts = np.concatenate([[0.0], ends[:-1]])

    def pwl(levels):
        return osc._pwl(starts, levels, vdd)

    sources = {"vctrl": pwl([p["vctrl"] for p in points])}
    for k in range(5):
        sources[f"b{k}"] = pwl([vdd * ((p["b"] >> k) & 1) for p in points])
        sources[f"d{k}"] = pwl([vdd * ((p["d"] >> k) & 1) for p in points])
    for name in ("bias", "osc", "inj", "div", "out"):
        sources[f"en_{name}"] = "{vdd}"
    deck = core_deck(f"loop: {tag}", sources, ends[-1], T_C / STEPS,
                     ["v(x1.tp)", "v(x1.tn)"], 0.15, temp)

    def read(r):
        t, v = r["time"], r["v(x1.tp)"] - r["v(x1.tn)"]
        out, moves = [], []
        for p, e in zip(points, ends):
            a, m = e - MEASURE_CYCLES * T_C, e - MEASURE_CYCLES * T_C / 2
            try:
                f = meas.frequency(t, v, t_from=a, t_to=e)
                move = (meas.frequency(t, v, t_from=m, t_to=e)
                        - meas.frequency(t, v, t_from=a, t_to=m))
            except ValueError as err:
                raise spice.BenchError(f"{tag} at {p}: {err} (no oscillation?)")
            if abs(move) > SETTLED:
                raise spice.BenchError(f"{tag} at {p}: the frequency still moves "
                                       f"{move / 1e6:+.3f} MHz within its window")
            out.append(f)
            moves.append(abs(move))
        log(f"{tag}: {len(points)} points, largest move within a window "
            f"{max(moves) / 1e6:.3f} MHz")
        return np.array(out)

    return Job(tag, deck, read)


# ==============================================================================
# Block runs on transistors
# ==============================================================================

def measure_filter():
    """R, C1, C2 from the cell's admittance; ladder levels; preset drive."""
    vdd = spice.corner()["vdd"]

    # admittance at vctrl, pre low
    lines = ["* loop: filter admittance", spice.includes(BENCH, CELLS),
             "Vdd vdd 0 {vdd}", "Vpre pre 0 0"]
    lines += lpf.code_sources(0)
    lines += ["x1 vctrl pre f5 f4 f3 f2 f1 f0 vdd 0 lpf",
              "Iac 0 vctrl dc 0 ac 1",
              ".control", "ac lin 1 1k 1k", "wrdata filter_low.txt v(vctrl)",
              "ac lin 1 200Meg 200Meg", "wrdata filter_high.txt v(vctrl)",
              "echo APASILO_DONE", "quit", ".endc", ".end"]
    d = spice.run(BENCH, "filter", "\n".join(lines) + "\n")
    freq, adm = [], []
    for name in ("filter_low.txt", "filter_high.txt"):
        a = spice.read_wrdata(d / name)
        if a.shape[1] < 3:
            raise spice.BenchError(f"{name}: no complex impedance")
        z = complex(a[0, 1], a[0, 2])
        freq.append(a[0, 0])
        adm.append(1 / z)
    try:
        r, c1, c2 = mdl.filter_from_admittance(freq, adm)
    except ValueError as e:
        raise spice.BenchError(f"filter: {e}")

    # ladder levels and the preset from 0 V on vctrl and C1
    lines = ["* loop: preset", spice.includes(BENCH, CELLS),
             "Vdd vdd 0 {vdd}",
             f"Vpre pres 0 {step_pwl(10e-9, 0, '{vdd}')}",
             f"Rpre pres pre {lpf.R_PIN}"]
    lines += lpf.code_sources(32)
    lines += ["x1 vctrl pre f5 f4 f3 f2 f1 f0 vdd 0 lpf",
              ".ic v(vctrl)=0 v(x1.c1n)=0",
              ".control", "set filetype=binary",
              "tran 0.2n 1.5u 0 1n",
              "write preset.raw v(vctrl) v(x1.c1n)",
              "alter vpre dc = {vdd}",
              "dc vcode 0 63 1",
              "wrdata levels.txt v(vctrl)",
              "echo APASILO_DONE", "quit", ".endc", ".end"]
    d = spice.run(BENCH, "preset", "\n".join(lines) + "\n")
    (levels,) = lpf.read_sweep(d / "levels.txt", 1)
    p = read_once(d / "preset.raw")
    level = float(levels[32])
    taus = []
    for node, cap in (("v(vctrl)", c2), ("v(x1.c1n)", c1)):
        try:
            t5 = mdl.settle_time(p["time"], p[node], level, 5e-3, 10e-9)
        except ValueError as e:
            raise spice.BenchError(f"preset of {node}: {e}")
        taus.append(t5 / np.log(level / 5e-3))
    log(f"filter: R {r / 1e3:.2f} kOhm, C1 {c1 * 1e12:.2f} pF, C2 {c2 * 1e12:.3f} pF; "
        f"ladder {levels[0]:.3f}..{levels[-1]:.3f} V; preset tau {taus[0] * 1e9:.1f} / "
        f"{taus[1] * 1e9:.1f} ns (vctrl / C1)")
    return dict(r=r, c1=c1, c2=c2, preset=np.asarray(levels), r_pre_v=taus[0] / c2,
                r_pre_c=taus[1] / c1, tau_pre=taus)


def bank_jobs():
    """f at the injector's least current at code 0, at each bit alone and at code 31
    (the bank law of model.py fills the other codes: within 0.65 MHz of all 32 read at
    every corner, CI of 3b487cf), and the gain at d = 0 at every 8th code (within
    0.45 MHz of every 4th there)."""
    table = sweep_job("bank_min", [dict(b=b, d=0, vctrl=VMIN) for b in BANK_CODES],
                      settle=BANK_SETTLE)
    top = sweep_job("bank_max", [dict(b=b, d=0, vctrl=VMAX) for b in COARSE_BANK],
                    settle=BANK_SETTLE)
    return [table, top]


def calibrate(b):
    """CAL at band b, with the settling every bench's CAL uses."""
    d, gains, cal_fail = osc.calibrate(BENCH, b)
    log(f"calibration at b={b}: d={d}{' (cal_fail)' if cal_fail else ''}; gains "
        + ", ".join(f"{k}: {g / 1e6:+.1f}" for k, g in sorted(gains.items())) + " MHz")
    return d, gains, cal_fail


def logic_codes(level):
    """b and d by the logic's rules on the assembly: BAND at d = 0 and the preset level
    of f = 32, CAL at its band, REBAND at CAL's code.  A CAL that fails keeps d = 0.
    reads holds {b: Hz} that BAND and REBAND read, by d."""
    b_reset, _, reads0 = osc.band(BENCH, 0, level)
    d, gains, cal_fail = calibrate(b_reset)
    if cal_fail:
        d = 0
    reads = {0: reads0}
    b = b_reset
    if d != 0:
        b, _, reads[d] = osc.band(BENCH, d, level, tag="reband")
    return dict(b_reset=b_reset, b=b, d=d, gains=gains, cal_fail=cal_fail, reads=reads)


def shape_jobs(b, d_cal, vmid):
    """The shift against vctrl at d = 0 and at d_cal, band b."""
    vdd = spice.corner()["vdd"]
    # 50 mV apart where the loop locks: a coarser table misses the slope there
    volts = np.unique(np.round([0.0, VMIN, 0.45, 0.5, 0.55, vmid, 0.65, 0.7, 0.75, VMAX,
                                vdd * 63 / 64], 4))
    jobs = []
    for d in sorted({0, d_cal}):
        job = sweep_job(f"shape_d{d}", [dict(b=b, d=d, vctrl=v) for v in volts])
        job.d, job.volts = d, volts
        jobs.append(job)
    return jobs


def shape_of(job, f):
    """(vctrl, shift from 0 at VCTRL_MIN to 1 at VCTRL_MAX, f there, f at the top)."""
    volts = job.volts
    lo, hi = np.interp(VMIN, volts, f), np.interp(VMAX, volts, f)
    if abs(hi - lo) < osc.READING_ERROR:
        # no gain to normalise by: a straight line stands for the shape
        log(f"shape at d={job.d}: gain {(hi - lo) / 1e6:+.2f} MHz, below the reading "
            "error; taken as a straight line")
        return volts, (volts - VMIN) / (VMAX - VMIN), lo, hi
    return volts, (f - lo) / (hi - lo), lo, hi


def drift_jobs(b, d):
    """f at VCTRL_MIN and VCTRL_MAX, codes held, 40 K either side (within the rating)."""
    temp = spice.corner()["temp"]
    points = [dict(b=b, d=d, vctrl=VMIN), dict(b=b, d=d, vctrl=VMAX)]
    out = []
    for sign in (+1, -1):
        t = temp + sign * DRIFT_K
        if rated(t):
            job = sweep_job(f"drift_{'hot' if sign > 0 else 'cold'}", points, temp=t,
                            settle=DRIFT_SETTLE)
            job.temp = t
            out.append(job)
    return out


def start_jobs(b, d, vmid):
    """Bias, oscillator and injection path from their enables, on the assembly."""
    vdd = spice.corner()["vdd"]

    # bias: the mirror inputs of every block settle to within 1 mV
    nodes = ["v(x1.ibias_osc)", "v(x1.ibias_dly)", "v(x1.ibias_inj)", "v(x1.ibias_sspd)"]
    t_on = 2e-9

    def read_bias(r):
        t_bias = 0.0
        for n in nodes:
            try:
                t_bias = max(t_bias, mdl.settle_time(r["time"], r[n], r[n][-1], 1e-3, t_on))
            except ValueError as e:
                raise spice.BenchError(f"bias start at {n}: {e}")
        return t_bias

    bias = Job("start_bias", core_deck("loop: start_bias",
                                       fixed_sources(b, d, vmid, {"bias": step_pwl(t_on, 0, vdd)}),
                                       T_BIAS_RUN, 50e-12, nodes, 0.0), read_bias)

    # oscillator from a kick of the tank's kT/C noise, then the injection path
    t_osc_on, t_inj_on, t_stop = 0.5e-9, 40e-9, 60e-9
    en = {"bias": "{vdd}", "osc": step_pwl(t_osc_on, 0, vdd)}
    for name in ("inj", "div", "out"):
        en[name] = step_pwl(t_inj_on, 0, vdd)

    def read_osc(r):
        t, v = r["time"], r["v(x1.tp)"] - r["v(x1.tn)"]
        rise = meas.crossings(t, v)
        if len(rise) < 40:
            raise spice.BenchError("start_osc: the oscillator did not start")
        peaks = np.array([np.max(v[(t >= a) & (t < c)]) for a, c in zip(rise[:-1], rise[1:])])
        mid = 0.5 * (rise[:-1] + rise[1:])
        before = mid < t_inj_on
        swing = np.mean(peaks[before & (mid > t_inj_on - 5e-9)])
        try:
            t_osc = mdl.settle_time(mid[before], peaks[before], swing,
                                    mdl.START_BAND * swing, t_osc_on)
        except ValueError as e:
            raise spice.BenchError(f"oscillator start: {e}")

        # injection path: frequency over four cycles within 1 % of its move
        f4 = 4 / (rise[4:] - rise[:-4])
        t4 = 0.5 * (rise[4:] + rise[:-4])
        f_before = np.mean(f4[(t4 > t_inj_on - 8e-9) & (t4 < t_inj_on - 2e-9)])
        f_after = np.mean(f4[t4 > t_stop - 8e-9])
        band = max(mdl.START_BAND * abs(f_after - f_before), 0.2e6)
        try:
            t_inj = mdl.settle_time(t4, f4, f_after, band, t_inj_on)
        except ValueError as e:
            raise spice.BenchError(f"injection path start: {e}")
        amp = float(np.mean(peaks[mid > t_stop - 5e-9]))
        log(f"starts: oscillator {t_osc * 1e9:.1f} ns, path {t_inj * 1e9:.1f} ns (moves "
            f"{(f_after - f_before) / 1e6:+.2f} MHz); swing {amp:.3f} V")
        return dict(osc=t_osc, inj=t_inj, amp=amp)

    osc_job = Job("start_osc", core_deck("loop: start_osc", fixed_sources(b, d, vmid, en),
                                         t_stop, T_C / STEPS, ["v(x1.tp)", "v(x1.tn)"], 50e-6),
                  read_osc)
    return bias, osc_job


def coil_shunt(path=spice.COIL):
    """Capacitance from each end of the coil model to ground (its pi arms)."""
    m = re.search(r"^Csp\s+\S+\s+\S+\s+([0-9.eE+-]+)f\s*$", Path(path).read_text(), re.M)
    if not m:
        raise spice.BenchError(f"{path}: no shunt capacitance Csp")
    return float(m.group(1)) * 1e-15


def tank_parts(half_l, half_r, shunt, f=F_C):
    """Capacitance a side that tunes the coil to f (its shunt arms included) and the
    tank's differential resistance at f, the coil's loss alone."""
    w = 2 * np.pi * f
    if not (half_l > 0 and half_r > 0 and w * half_l > half_r):
        raise spice.BenchError(f"coil of {half_l:.3g} H and {half_r:.3g} Ohm a half is no tank")
    q = w * half_l / half_r
    l_side = half_l * (1 + 1 / q ** 2)
    c_side = 1 / (w * w * l_side) - shunt
    if c_side <= 0:
        raise spice.BenchError("the coil's shunt capacitance alone tunes it below fc")
    return c_side, 2 * half_r * (1 + q ** 2)


def det_deck(title, offsets, g_codes, en_from, amp, vdd):
    """sspd with the filter as its load on a tank at exactly fc, REF moved by
    offsets[k] in cycle k and the pump gain g_codes[k]."""
    t0 = 10e-9
    ref = [(0.0, 0.0)]
    for k, off in enumerate(offsets):
        te = t0 + k * T_REF + off
        ref += [(te - EDGE / 2, 0.0), (te + EDGE / 2, vdd), (te + T_REF / 2, vdd),
                (te + T_REF / 2 + EDGE, 0.0)]
    gbits = []
    for bit in (1, 0):
        pts = [(0.0, vdd * ((g_codes[0] >> bit) & 1))]
        for k, gc in enumerate(g_codes[1:], 1):
            te = t0 + k * T_REF - T_REF / 4
            pts += [(te, pts[-1][1]), (te + EDGE, vdd * ((gc >> bit) & 1))]
        gbits.append(pts)
    pwl = lambda pts: "PWL(" + " ".join(f"{a:.6e} {b:.5g}" for a, b in pts) + ")"  # noqa: E731
    t_en = t0 + en_from * T_REF - T_REF / 4
    tstop = t0 + len(offsets) * T_REF
    c_side, r_diff = tank_parts(*loop_tran.coil_values(), coil_shunt())
    lines = [f"* {title}", spice.includes(BENCH, CELLS),
             "Vdd vdd 0 {vdd}",
             f"Vrefs refs 0 {pwl(ref)}", f"Rref refs ref {REF_ROUT}",
             f"Vck2s ck2s 0 PULSE(0 {vdd} {0.25 * T_C:.4e} {EDGE} {EDGE} "
             f"{T_C - EDGE:.4e} {2 * T_C:.4e})", f"Rck2 ck2s ck2 {CK2_ROUT}",
             # the tank's phase and swing are read from the run, so the sampler's
             # load may detune it a little
             "Xcoil tp tn vdd coil",
             f"Ctp tp 0 {c_side:.5e}",
             f"Ctn tn 0 {c_side:.5e}",
             f"Itank tn tp SIN(0 {amp / r_diff:.6e} {F_C:.6g} 0 0 0)",
             f"Vg1 g1 0 {pwl(gbits[0])}", f"Vg0 g0 0 {pwl(gbits[1])}",
             f"Ven en 0 {step_pwl(t_en, 0, vdd) if en_from > 0 else '{vdd}'}",
             "Xbias ib_osc ib_dly ib_inj ibias en vdd 0 cgm_bias",
             "Xsspd tp tn ref ck2 out g1 g0 ibias en vdd 0 sspd",
             "Vam out vctrl 0",
             f"Vpre pres 0 PWL(0 {vdd} 5n {vdd} {5e-9 + EDGE:.4g} 0)",
             f"Rpre pres pre {lpf.R_PIN}"]
    lines += lpf.code_sources(32)
    save = ["v(tp)", "v(tn)", "v(ref)", "v(xsspd.hp)", "v(xsspd.hn)", "v(xsspd.trk)",
            "i(vam)"]
    lines += ["Xlpf vctrl pre f5 f4 f3 f2 f1 f0 vdd 0 lpf",
              ".save " + " ".join(save),
              ".control", "set filetype=binary",
              f"tran {T_C / STEPS:.4g} {tstop:.6g} 0 {T_C / STEPS:.4g}",
              f"write {title.split()[1]}.raw " + " ".join(save),
              "echo APASILO_DONE", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", t0


def tank_phase(t, v, t_from, t_to):
    """Phase (cycles) and peak of v = amp*sin(2*pi*(F_C*t + phase)) + c fitted over
    [t_from, t_to]."""
    t = np.asarray(t, float)
    m = (t >= t_from) & (t <= t_to)
    if m.sum() < 20:
        raise ValueError(f"{m.sum()} samples of the tank between {t_from * 1e9:.3f} and "
                         f"{t_to * 1e9:.3f} ns")
    amp, phase, _, rms = mdl.sine_fit(t[m], np.asarray(v, float)[m])
    if rms > 0.05 * amp:
        raise ValueError(f"the tank is no sine at fc: residue {rms * 1e3:.1f} mV of "
                         f"{amp * 1e3:.1f} mV")
    return phase / (2 * np.pi), amp


def _per_cycle(r, t0, n, vdd):
    """REF edges, the held voltage of each cycle (its mean over two carrier periods
    from 3 ns after the edge, as the sspd bench reads it), the pump's charge of each
    cycle, and the tank's phase and swing before each edge."""
    t = r["time"]
    edges = meas.crossings(t, r["v(ref)"], level=vdd / 2)
    if len(edges) != n:
        raise spice.BenchError(f"detector run: {len(edges)} REF edges, expected {n}")
    held = r["v(xsspd.hp)"] - r["v(xsspd.hn)"]
    tank = r["v(tp)"] - r["v(tn)"]
    v, q, phase, swing = [], [], [], []
    for te in edges:
        grid = np.linspace(te + 3e-9, te + 3e-9 + 2 * T_C, 101)
        v.append(np.mean(np.interp(grid, t, held)))
        m = (t >= te) & (t < te + T_REF)
        # i(vam) flows from out into vctrl through the meter
        q.append(np.trapezoid(r["i(vam)"][m], t[m]))

        # the tank before the edge, clear of the previous REF fall
        try:
            x, a = tank_phase(t, tank, te - TANK_WINDOW, te - EDGE)
        except ValueError as e:
            raise spice.BenchError(f"detector run at the edge {te * 1e9:.3f} ns: {e}")
        phase.append(x)
        swing.append(a)
    return edges, np.array(v), np.array(q), np.array(phase), np.array(swing)


def circular_mean(cycles):
    """Mean of phases in cycles, taken on the circle, in (-0.5, 0.5]."""
    return float(np.angle(np.mean(np.exp(2j * np.pi * np.asarray(cycles, float))))
                 / (2 * np.pi))


def detector_job(amp):
    """Held voltage against the REF edge's place on the tank, the pump's charge
    against the held voltage, and the hold and window timing."""
    vdd = spice.corner()["vdd"]

    # one carrier period of REF places, g = 1, after a warm-up cycle
    offsets = np.concatenate([[0.0], np.arange(DET_STEPS) * T_C / DET_STEPS])
    deck, t0 = det_deck("loop: detector", offsets, [1] * len(offsets), 0, amp, vdd)

    def read(r):
        edges, held, charge, phase, swing = _per_cycle(r, t0, len(offsets), vdd)
        edges, held, charge, phase, swing = (x[1:] for x in (edges, held, charge, phase,
                                                              swing))

        # delta: the edge after the tank's last falling zero crossing
        delta = ((F_C * edges + phase - 0.5) % 1) / F_C
        try:
            a, phi, off, rms = mdl.sine_fit(delta, held)
        except ValueError as e:
            raise spice.BenchError(f"detector: {e}")
        if a < 0.02 or rms > 0.2 * a:
            raise spice.BenchError(f"detector: sampled amplitude {a * 1e3:.1f} mV, residue "
                                   f"{rms * 1e3:.1f} mV: the sampler does not follow the tank")
        fit = np.polyfit(held, charge, 3)
        pump_v = np.linspace(held.min(), held.max(), 17)

        # track pulse end, and the pump window from the cycle of the largest charge
        t = r["time"]
        trk_end = meas.crossings(t, r["v(xsspd.trk)"], level=vdd / 2, rising=False)
        holds = [x - te for te in edges for x in trk_end if te < x < te + T_REF / 2]
        if len(holds) < len(edges) // 2:
            raise spice.BenchError("detector: no track pulse after the REF edges")
        k = int(np.argmax(abs(charge)))
        m = (t >= edges[k]) & (t < edges[k] + T_REF)
        i = r["i(vam)"][m]
        on = np.nonzero(abs(i) > 0.5 * np.max(abs(i)))[0]
        out = dict(det_amp=a, det_phase=phi, det_offset=off, t_hold=float(np.median(holds)),
                   pump_v=pump_v, pump_q=np.polyval(fit, pump_v),
                   t_window=t[m][on[0]] - edges[k], window=t[m][on[-1]] - t[m][on[0]],
                   held=held, charge=charge, delta=delta, tank_phase=circular_mean(phase))
        spread = np.max(abs((phase - out["tank_phase"] + 0.5) % 1 - 0.5)) / F_C
        log(f"detector: tank {np.mean(swing) * 1e3:.1f} mV peak (asked {amp * 1e3:.1f}), "
            f"phase {out['tank_phase'] * 360:+.2f} deg (spread {spread * 1e12:.2f} ps); "
            f"held {a * 1e3:.1f} mV peak (offset {off * 1e3:+.2f} mV, residue "
            f"{rms * 1e3:.2f} mV); hold {out['t_hold'] * 1e12:.0f} ps after REF; window "
            f"{out['t_window'] * 1e9:.2f} + {out['window'] * 1e9:.2f} ns; charge "
            f"{charge.min() * 1e15:+.1f} .. {charge.max() * 1e15:+.1f} fC")
        return out

    return Job("detector", deck, read)


def pump_job(amp, det):
    """Pump gain codes and the pump's start: en rises before cycle 1, the REF edge where
    the held voltage is largest; g = 1 for five cycles, then 0, 2 and 3."""
    vdd = spice.corner()["vdd"]
    delta = det["delta"][int(np.argmax(det["held"]))]
    place = (delta + (0.5 - det["tank_phase"]) / F_C) % T_C
    g_codes = [1] * 6 + [0, 2, 3]
    deck, t0 = det_deck("loop: pump_codes", np.full(len(g_codes), place), g_codes, 1, amp, vdd)

    def read(r):
        _, _, q, _, _ = _per_cycle(r, t0, len(g_codes), vdd)
        steady = q[5]
        if abs(steady) < 1e-16:
            raise spice.BenchError(f"pump: {steady * 1e15:.3f} fC at the largest held voltage")
        late = np.nonzero(abs(q[1:6] - steady) > 0.05 * abs(steady))[0]
        t_pump = (late[-1] + 1 if len(late) else 0) * T_REF + T_REF / 4
        pump_g = np.array([q[6], steady, q[7], q[8]]) / steady
        log(f"pump: codes 0..3 at {', '.join(f'{x:.2f}' for x in pump_g)} of g = 1; "
            f"within 5 % {t_pump * 1e9:.0f} ns after en")
        return dict(t_pump=t_pump, pump_g=pump_g)

    return Job("pump_codes", deck, read)


def detector_figures(model):
    """The fitted detector in the sspd bench's terms: the held voltage's slope against
    the tank's phase at its rising zero (V/s), and the static offset (s), the phase at
    which the pump's charge is zero, from the held voltage there less the sampler's
    own offset (the fitted sine's mean)."""
    amp, off = model.det_amp, model.det_offset
    if not (np.isfinite(amp) and np.isfinite(off)) or abs(off) >= amp:
        raise spice.BenchError(f"detector fit of {amp * 1e3:.1f} mV about {off * 1e3:+.1f} mV "
                               "has no zero")
    w = 2 * np.pi * F_C
    gain = w * np.sqrt(amp ** 2 - off ** 2)
    v, q = np.asarray(model.pump_v, float), np.asarray(model.pump_q, float)
    k = np.nonzero(np.sign(q[:-1]) * np.sign(q[1:]) <= 0)[0]
    if len(k) == 0 or not np.all(np.isfinite(q)):
        raise spice.BenchError("the pump's charge has no zero over the held voltages")
    zeros = v[k] - q[k] * (v[k + 1] - v[k]) / np.where(q[k + 1] == q[k], 1.0, q[k + 1] - q[k])
    v0 = zeros[np.argmin(abs(zeros - off))]
    return gain, float(np.arcsin(np.clip((v0 - off) / amp, -1, 1)) / w)


def measure_blocks(drift=True):
    """Every block figure of the model, from transistor runs at this corner, LANES
    ngspice runs at a time.  b and d come from the logic's rules; CAL's gains, the
    shapes and, with drift (for the relock run), the drift are measured at them."""
    c = spice.corner()
    began = time.time()
    flt = measure_filter()
    vmid = float(flt["preset"][osc.PRESET_CODE])

    # the bank tables and the bias start go beside the logic's searches only where
    # these leave a lane free, since osc runs osc.LANES transients side by side;
    # else they queue with the runs at the codes, the longest first
    bias_job, _ = start_jobs(RESET_BAND, 0, vmid)
    free = bank_jobs() + [bias_job]
    beside = LANES > getattr(osc, "LANES", 1)
    with ThreadPoolExecutor(max_workers=LANES) as pool:
        runs = ([pool.submit(run_jobs, [job], None, 1) for job in free] if beside
                else None)
        codes = logic_codes(vmid)
        log(f"codes by the logic's rules: b={codes['b']} d={codes['d']} (BAND at "
            f"b={codes['b_reset']}), {(time.time() - began) / 60:.1f} min")
        if runs is None:
            runs = [pool.submit(run_jobs, [job], None, 1) for job in free[:2]]
            parts = code_parts(pool, codes, vmid, with_starts=True, drift=drift)
            runs += [pool.submit(run_jobs, [job], None, 1) for job in free[2:]]
        else:
            parts = code_parts(pool, codes, vmid, with_starts=True, drift=drift)
        bank_low, bank_max, t_bias = (run.result()[0] for run in runs)
        blocks = collect(parts)
    blocks["starts"]["bias"] = t_bias
    bank_min = mdl.bank_law(BANK_CODES, bank_low)
    gain0 = bank_max - bank_min[COARSE_BANK]
    blocks["det"].update(blocks.pop("pump"))
    blocks["osc"].update(bank=bank_min, gain0_codes=np.array(COARSE_BANK), gain0=gain0)
    blocks.update(corner=c, filter=flt, vmid=vmid)
    log(f"block runs {(time.time() - began) / 60:.1f} min")
    return blocks


def code_parts(pool, codes, vmid, with_starts=False, drift=True):
    """Futures of the runs that depend on the codes: the shapes at d = 0 and d, with
    drift the drift at (b, d) and, with_starts, the oscillator's start, the detector
    and the pump."""
    b, d = codes["b"], codes["d"]
    parts = {"codes": codes}
    if with_starts:
        parts["side"] = pool.submit(side_chain, b, vmid)
    for job in shape_jobs(b, d, vmid):
        parts[f"shape_{job.d}"] = (pool.submit(run_jobs, [job], None, 1), job)
    for job in drift_jobs(b, d) if drift else []:
        parts[f"drift_{job.temp:g}"] = (pool.submit(run_jobs, [job], None, 1), job)
    return parts


def side_chain(b, vmid):
    """Oscillator start at band b, then the detector at the tank's swing and the
    pump."""
    _, osc_job = start_jobs(b, 0, vmid)
    (starts,) = run_jobs([osc_job], None, 1)
    (det,) = run_jobs([detector_job(starts["amp"])], None, 1)
    (pump,) = run_jobs([pump_job(starts["amp"], det)], None, 1)
    return starts, det, pump


def collect(parts):
    """The block figures from the futures of code_parts."""
    codes = parts["codes"]
    o = dict(b_cal=codes["b_reset"], b_fit=codes["b"], d_cal=codes["d"],
             gains=codes["gains"], cal_fail=codes["cal_fail"], reads=codes["reads"])
    out = {"osc": o}
    if "side" in parts:
        out["starts"], out["det"], out["pump"] = parts["side"].result()
    o["shapes"] = {}
    drift = {}
    for name, value in parts.items():
        if name.startswith("shape_"):
            (f,) = value[0].result()
            o["shapes"][value[1].d] = shape_of(value[1], f)
        elif name.startswith("drift_"):
            (drift[value[1].temp],) = value[0].result()
    _, _, lo, hi = o["shapes"][o["d_cal"]]
    drift[spice.corner()["temp"]] = np.array([lo, hi])
    out["drift"] = drift
    return out


def refit_blocks(blocks, cold, drift=True):
    """The block figures with the shapes, the drift and, where BAND's code differs,
    CAL's gains measured again at the codes of the model's cold start."""
    if cold["b_reset"] is None:
        raise spice.BenchError("the model's cold start never reached CAL")
    o = blocks["osc"]
    codes = dict(b_reset=cold["b_reset"], b=cold["b"], d=cold["d"], gains=o["gains"],
                 cal_fail=o["cal_fail"], reads=o["reads"])
    if cold["b_reset"] != o["b_cal"]:
        _, codes["gains"], codes["cal_fail"] = calibrate(cold["b_reset"])
    with ThreadPoolExecutor(max_workers=LANES) as pool:
        new = collect(code_parts(pool, codes, blocks["vmid"], drift=drift))
    return dict(blocks, osc=dict(o, **new["osc"]), drift=new["drift"])


def cpu_seconds():
    """CPU time of the bench and of every ngspice run it waited for."""
    return sum(resource.getrusage(who).ru_utime + resource.getrusage(who).ru_stime
               for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN))


def fit(blocks):
    """Model from the block figures."""
    c, flt, o, st, det = (blocks[k] for k in ("corner", "filter", "osc", "starts", "det"))
    gd_codes = np.array(sorted(o["gains"]))
    gd = np.array([o["gains"][k] for k in gd_codes])
    if 0 in o["gains"] and len(gd_codes) > 1:
        keep = gd_codes > 0
        gd_codes, gd = gd_codes[keep], gd[keep]
    v0, u0, _, _ = o["shapes"][0]
    vd, ud, _, _ = o["shapes"][o["d_cal"]]
    model = Model(
        corner=c["name"], vdd=c["vdd"], temp=c["temp"],
        bank=o["bank"], gain0_codes=o["gain0_codes"], gain0=o["gain0"],
        gaind_codes=gd_codes, gaind=gd, b_cal=o["b_cal"], d_cal=o["d_cal"],
        shape0_v=v0, shape0_u=u0, shaped_v=vd, shaped_u=ud, amp=st["amp"],
        det_amp=det["det_amp"], det_phase=det["det_phase"], det_offset=det["det_offset"],
        t_hold=det["t_hold"], pump_v=det["pump_v"], pump_q=det["pump_q"],
        pump_g=det["pump_g"], t_window=det["t_window"], window=det["window"],
        r=flt["r"], c1=flt["c1"], c2=flt["c2"], preset=flt["preset"],
        r_pre_v=flt["r_pre_v"], r_pre_c=flt["r_pre_c"],
        start=dict(bias=st["bias"], osc=st["osc"], inj=st["inj"], pump=det["t_pump"]))
    model.pin_readings(blocks["vmid"], o["reads"].get(0, {}), o["reads"].get(o["d_cal"], {}))
    return model


# ==============================================================================
# Model decks
# ==============================================================================

def _pulse(name, t_first, width, low=0, high=1, period=T_REF):
    """Pulse whose area is width (its edges are MODEL_EDGE long)."""
    return (f"V{name} {name} 0 PULSE({low} {high} {t_first - MODEL_EDGE / 2:.6e} "
            f"{MODEL_EDGE:.3g} {MODEL_EDGE:.3g} {width - MODEL_EDGE:.6e} {period:.6e})")


def timing_sources(model, t0, step_at=None, step=0.0):
    """The REF-timed pulses and refph.  trk runs from the REF edge to the hold instant
    and also clocks the logic; win is the pump window, whose end captures the count.
    With step_at, every edge from the first REF edge after step_at moves by step.
    Two pulse sources only, because every edge is a breakpoint that costs time steps."""
    w_trk = max(model.t_hold, 0.3e-9)
    pulses = {"trk": (model.t_hold - w_trk, w_trk),
              "win": (model.t_window, model.window)}
    lines = []
    for name, (at, width) in pulses.items():
        if step_at is None:
            lines.append(_pulse(name, t0 + at, width))
        else:
            lines += [_pulse(f"{name}_a", t0 + at, width),
                      _pulse(f"{name}_b", t0 + at + step, width),
                      f"B{name} {name} 0 V = time < {step_at:.6e} ? V({name}_a) : V({name}_b)"]
    if step_at is None:
        lines.append("Vrefph refph 0 0")
    else:
        lines.append(f"Vrefph refph 0 {step_pwl(step_at, 0, F_C * step)}")
    return lines


def logic_lines(vvp, stby):
    """CTRL through d_cosim, its bridges and the code voltages."""
    addr = [(STATUS_ADDR >> k) & 1 for k in (3, 2, 1, 0)]
    ins = (["trk", "rst", "c3", "c2", "c1", "c0", "stby"]
           + [("one" if a else "0") for a in addr] + ["0"] * 9)
    din = (["dref", "drst", "dc3", "dc2", "dc1", "dc0", "dstby", "da3", "da2", "da1", "da0"]
           + [f"dw{k}" for k in range(7, -1, -1)] + ["dwe"])
    outs = ([f"r{k}" for k in range(7, -1, -1)] + [f"b{k}" for k in range(4, -1, -1)]
            + [f"d{k}" for k in range(4, -1, -1)] + [f"f{k}" for k in range(5, -1, -1)]
            + ["g1", "g0", "pre", "en_bias", "en_osc", "en_inj", "en_div", "en_pump",
               "en_out", "lock", "cal_fail"])
    analog = [f"a_{n}" for n in outs]
    return [
        "Vone one 0 1",
        f"Vrst rst 0 {step_pwl(T_RESET, 0, 1)}",
        f"Vstby stby 0 {stby}",
        f"Abridge_in [{' '.join(ins)}] [{' '.join(din)}] to_logic",
        ".model to_logic adc_bridge in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p",
        f"Actrl [{' '.join(din)}] [{' '.join(outs)}] ctrl_logic",
        # ngspice lowercases the string arguments, so a path with capitals is lost:
        # the deck runs in the folder that holds the compiled logic
        f'.model ctrl_logic d_cosim simulation="ivlng" sim_args=["{Path(vvp).name}"]',
        f"Abridge_out [{' '.join(outs)}] [{' '.join(analog)}] to_analog",
        ".model to_analog dac_bridge out_low=0 out_high=1 t_rise=50p t_fall=50p",
        "Bbcode bcode 0 V = " + " + ".join(f"{2 ** k}*V(a_b{k})" for k in range(5)),
        "Bdcode dcode 0 V = " + " + ".join(f"{2 ** k}*V(a_d{k})" for k in range(5)),
        "Bfcode fcode 0 V = " + " + ".join(f"{2 ** k}*V(a_f{k})" for k in range(6)),
        "Bgcode gcode 0 V = 2*V(a_g1) + V(a_g0)",
        "Bstate state 0 V = " + " + ".join(f"{2 ** k}*V(a_r{k})" for k in range(4)),
        "Bpre pre 0 V = V(a_pre)",
        "Block lockflag 0 V = V(a_lock)"]


def fixed_lines(b, d, f, g):
    """Codes held, every block on, pre low: the loop in TRACK without the logic."""
    lines = [f"Vbcode bcode 0 {b}", f"Vdcode dcode 0 {d}", f"Vfcode fcode 0 {f}",
             f"Vgcode gcode 0 {g}", "Vpre pre 0 0", "Vstate state 0 5", "Vlock lockflag 0 0"]
    lines += [f"Va_en_{n} a_en_{n} 0 1" for n in ("bias", "osc", "inj", "div", "pump")]
    return lines


def model_deck(model, tag, tstop, osdi, vvp=None, codes=None, stby="0", step_at=None,
               step=0.0, drift=("0", "1"), ic=None, extra=(), more=()):
    """The model, with the logic (vvp) or with fixed codes."""
    t0 = T_REF
    fit_file = spice.run_dir(BENCH) / f"{tag}_fit.spice"
    fit_file.write_text(model.fit_text())
    lines = [f"* loop: model {tag}", f".include {fit_file}", f".include {mdl.NETLIST}"]
    lines += timing_sources(model, t0, step_at, step)
    lines += logic_lines(vvp, stby) if vvp else fixed_lines(**codes)

    # block starts; every block needs the bias
    for name in ("bias", "osc", "inj", "pump"):
        tau = model.start[name] / mdl.START_LN
        lines.append(f"Xs_{name} a_en_{name} s_{name} start_model tau={max(tau, 1e-12):.4e}")
    lines += ["Beosc eosc 0 V = V(s_bias) * V(s_osc)",
              "Beinj einj 0 V = V(s_bias) * V(s_inj)",
              "Bepump epump 0 V = V(s_bias) * V(s_pump)",
              "Bediv ediv 0 V = V(a_en_div)",
              f"Vfdrift fdrift 0 {drift[0]}", f"Vgmul gmul 0 {drift[1]}",
              "Xosc bcode dcode vctrl einj fdrift gmul phase tp tn osc_model",
              "Xsspd phase refph trk win eosc epump gcode vctrl sspd_model",
              "Xlpf vctrl pre fcode lpf_model",
              "Xdiv phase refph win ediv c3 c2 c1 c0 div_model"]
    lines += list(more)
    ic = dict(ic or {})
    ic.setdefault("phase", 0.0)
    lines.append(".ic " + " ".join(f"v({k})={v:.9g}" for k, v in ic.items()))
    save = ["v(phase)", "v(refph)", "v(vctrl)", "v(bcode)", "v(dcode)", "v(fcode)",
            "v(gcode)", "v(state)", "v(lockflag)", "v(pre)"] + list(extra)
    lines += [".option xtrtol=7 rshunt=1e12",
              ".save " + " ".join(save),
              ".control", f"pre_osdi {osdi}", "set filetype=binary",
              f"tran {MODEL_TMAX:.4g} {tstop:.6g} 0 {MODEL_TMAX:.4g}",
              f"write {tag}.raw " + " ".join(save),
              "echo APASILO_DONE", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_model(tag, deck):
    r = read_once(spice.run(BENCH, tag, deck) / f"{tag}.raw")
    r["psi"] = r["v(phase)"] + r["v(refph)"]
    return r


def compile_logic():
    if not RTL.exists():
        raise spice.BenchError(f"missing {RTL.relative_to(ROOT)}")
    out = spice.run_dir(BENCH) / "ctrl.vvp"
    p = subprocess.run(["iverilog", "-g2012", "-o", str(out), str(RTL)],
                       capture_output=True, text=True)
    if p.returncode != 0 or not out.exists():
        raise spice.BenchError(f"iverilog failed on {RTL}:\n{p.stdout}{p.stderr}")
    return out


# ==============================================================================
# Model runs
# ==============================================================================

def lock_after(r, t_from, t_to=None):
    """Locked place over the last PLACE_WINDOW before t_to and the time after t_from
    from which the edges stay within LOCK_BAND of it."""
    t = r["time"]
    t_to = t[-1] if t_to is None else t_to
    place, spread = mdl.lock_place(t, r["psi"], t_to - PLACE_WINDOW, t_to)
    if spread > LOCK_BAND:
        raise ValueError(f"no lock: the edges spread {spread * 1e12:.1f} ps at the end")
    m = t <= t_to
    return place, mdl.lock_time(t[m], r["psi"][m], place, t_from, LOCK_BAND)


def codes_at(r, when):
    k = int(np.searchsorted(r["time"], when))
    k = min(k, len(r["time"]) - 1)
    return {n: int(round(r[f"v({n}code)"][k])) for n in ("b", "d", "f", "g")}


def band_at_cal(bcode, state):
    """b over the last stretch of CAL (BAND's code), or None where CAL never ran."""
    at_cal = np.nonzero(np.round(np.asarray(state, float)) == CAL)[0]
    if len(at_cal) == 0:
        return None
    gaps = np.nonzero(np.diff(at_cal) > 1)[0]
    last = at_cal[gaps[-1] + 1:] if len(gaps) else at_cal
    return int(round(float(np.median(np.asarray(bcode, float)[last]))))


def cold_start(model, osdi, vvp):
    """Cold start with the logic: codes chosen, lock time, the preset level of f."""
    tstop = COLD_CYCLES * T_REF
    r = run_model("cold", model_deck(model, "cold", tstop, osdi, vvp=vvp))
    codes = codes_at(r, tstop)
    state = r["v(state)"]
    tracks = r["time"][np.round(state) == TRACK]
    flag = r["time"][r["v(lockflag)"] > 0.5]
    b_reset = band_at_cal(r["v(bcode)"], state)
    out = dict(codes, b_reset=b_reset, vctrl=float(model.preset[codes["f"]]), run=r,
               lock_s=None,
               track_s=float(tracks[0]) if len(tracks) else float("nan"),
               flag_s=float(flag[0]) if len(flag) else float("nan"))
    try:
        out["place"], out["lock_s"] = lock_after(r, 0.0)
    except ValueError as e:
        out["error"] = (f"cold start at codes {codes}: {e} (logic state "
                        f"{int(round(state[-1]))} at the end)")
        log(out["error"])
        return out
    log(f"cold start: b={codes['b']} d={codes['d']} f={codes['f']} g={codes['g']} (BAND at "
        f"b={b_reset}); TRACK "
        f"at {out['track_s'] * 1e6:.2f} us, lock flag {out['flag_s'] * 1e6:.2f} us, "
        f"within 10 ps from {out['lock_s'] * 1e6:.2f} us")
    return out


def lock_vctrl(model, b, d):
    """vctrl at which the model runs at fc, on the rising side of its law."""
    v = np.linspace(0, model.vdd, 1201)
    f = np.array([model.frequency(b, d, x) for x in v]) - F_C
    k = np.nonzero(np.sign(f[:-1]) != np.sign(f[1:]))[0]
    if len(k) == 0:
        raise spice.BenchError(f"fc lies outside the model's range at b={b} d={d}")
    k = k[np.argmin(abs(v[k] - model.preset[32]))]
    return float(v[k] - f[k] * (v[k + 1] - v[k]) / (f[k + 1] - f[k]))


def locked_ic(model, start):
    b, d, g = start["b"], start["d"], start["g"]
    v = lock_vctrl(model, b, d)
    delta, _ = model.lock_delta(model.kvco(b, d, v), g)
    return v, {"phase": F_C * delta + 0.5, "vctrl": v, "xlpf.c1n": v,
               "xsspd.hold": float(model.held(delta)), "s_bias": 1, "s_osc": 1,
               "s_inj": 1, "s_pump": 1}


def step_response(model, start, osdi, step=STEP, cycles=STEP_CYCLES):
    """The model's response to a REF step of `step` at the first of `cycles` REF
    cycles, from lock at the codes of `start`.  Returns (t after the first stepped
    edge, output's phase move in s, positive toward a later REF)."""
    _, ic = locked_ic(model, start)
    codes = {k: start[k] for k in ("b", "d", "f", "g")}
    lead = 10
    t0 = T_REF
    step_at = t0 + lead * T_REF - T_REF / 4
    tstop = t0 + (lead + cycles) * T_REF
    r = run_model("step", model_deck(model, "step", tstop, osdi, codes=codes,
                                     step_at=step_at, step=step, ic=ic))
    t = r["time"]
    edge = step_at + T_REF / 4 + step
    before = np.interp(step_at, t, r["v(phase)"])
    drift = r["v(phase)"][t <= step_at]
    if np.ptp(drift) / F_C > 0.1e-12:
        raise spice.BenchError(f"step run not at lock before the step: the phase moves "
                               f"{np.ptp(drift) / F_C * 1e12:.2f} ps")
    m = t >= edge
    return t[m] - edge, -(r["v(phase)"][m] - before) / F_C


def relock(model, osdi, vvp, cold, drift):
    """Cold start; in TRACK the bank and gain move to a temperature 40 K away; standby
    request (FINE again, codes held), standby, wake; in TRACK a move to the other side
    (or back where only one side is rated); a second standby and wake."""
    here = model.temp
    away = sorted((t for t in drift if t != here), key=lambda t: -abs(t - here))
    first = away[0]
    second = ([t for t in away if (t - here) * (first - here) < 0] or [here])[0]

    def moves(temp):
        lo, hi = drift[temp]
        lo0, hi0 = drift[here]
        return (lo - lo0) / KF, (hi - lo) / (hi0 - lo0)

    (f1, g1), (f2, g2) = moves(first), moves(second)
    ramp, hold, after = 10e-6, 20e-6, 10e-6
    flag = cold["flag_s"] if np.isfinite(cold["flag_s"]) else cold["lock_s"]
    t_drift = [max(cold["lock_s"], flag) + 1e-6]
    t_request = [t_drift[0] + ramp + 2e-6]
    t_wake = [t_request[0] + hold]
    t_drift.append(t_wake[0] + after)
    t_request.append(t_drift[1] + ramp + 2e-6)
    t_wake.append(t_request[1] + hold)
    tstop = t_wake[1] + after

    def pwl(points):
        return "PWL(" + " ".join(f"{t:.7e} {v:.6g}" for t, v in points) + ")"

    fd = pwl([(0, 0), (t_drift[0], 0), (t_drift[0] + ramp, f1), (t_drift[1], f1),
              (t_drift[1] + ramp, f2)])
    gm = pwl([(0, 1), (t_drift[0], 1), (t_drift[0] + ramp, g1), (t_drift[1], g1),
              (t_drift[1] + ramp, g2)])
    stby = pwl([(0, 0)] + [x for a, w in zip(t_request, t_wake) for x in
                           ((a, 0), (a + EDGE, 1), (w, 1), (w + EDGE, 0))])

    # The oscillator restarts at a wake with an arbitrary phase.  Until the pump comes
    # on, its phase is pulled to RESTART cycles from the lock place, first on one side
    # of the detector's unstable zero and then on the other: the slowest relocks short
    # of that zero itself, where a noiseless model would rest.
    window = pwl([(0, 0)] + [x for w in t_wake for x in
                             ((w, 0), (w + EDGE, 1), (w + 3e-6, 1), (w + 3e-6 + EDGE, 0))])
    side = pwl([(0, RESTART), (t_drift[1], RESTART), (t_drift[1] + EDGE, -RESTART)])
    place = cold["place"]
    pull = [f"Vpullwin pullwin 0 {window}", f"Vside side 0 {side}",
            f"Btarget target 0 V = {place:.9g} + V(side) "
            f"+ floor(V(phase) - {place:.9g} - V(side) + 0.5)",
            "Bpull 0 phase I = 1e-4 * V(pullwin) * (1 - V(a_en_pump)) "
            "* (V(target) - V(phase))"]
    r = run_model("relock", model_deck(model, "relock", tstop, osdi, vvp=vvp, stby=stby,
                                       drift=(fd, gm), more=pull))
    t, state = r["time"], np.round(r["v(state)"])
    for w in t_wake:
        held = state[(t > w - 1e-6) & (t < w)]
        if len(held) == 0 or np.any(held != STBY_HOLD):
            raise spice.BenchError(f"relock: the logic was not in standby before the wake "
                                   f"at {w * 1e6:.1f} us (state "
                                   f"{int(held[-1]) if len(held) else -1})")

    # each drift leg against the place held before it; each wake to within 10 ps
    track, lost, relocks, places = [], False, [], []
    for k in range(2):
        try:
            place, _ = lock_after(r, t_drift[k] - PLACE_WINDOW, t_drift[k])
        except ValueError as e:
            raise spice.BenchError(f"relock: not locked before the drift at "
                                   f"{t_drift[k] * 1e6:.1f} us: {e}")
        m = (t >= t_drift[k]) & (t <= t_request[k])
        track.append(float(np.max(np.abs(mdl.edge_error(r["psi"][m], place)))))
        flag = r["v(lockflag)"][m] > 0.5
        lost |= bool(flag[0] and not flag.all())
        end = t_drift[1] if k == 0 else tstop
        try:
            place, t_relock = lock_after(r, t_wake[k], end)
        except ValueError as e:
            raise spice.BenchError(f"relock after the wake at {t_wake[k] * 1e6:.1f} us: {e}")
        relocks.append(t_relock)
        places.append(place)
    k = int(np.argmax(relocks))
    log(f"relock: {relocks[0] * 1e6:.3f} / {relocks[1] * 1e6:.3f} us from the wake requests "
        f"(restart {RESTART:+.2f} / {-RESTART:+.2f} cycle); TRACK to {first:g} C "
        f"({f1:+.2f} MHz, gain x{g1:.3f}) and to {second:g} C ({f2:+.2f} MHz, gain "
        f"x{g2:.3f}): edges within {track[0] * 1e12:.2f} / {track[1] * 1e12:.2f} ps of "
        f"their place{'; the lock flag dropped' if lost else ''}")
    return dict(relock_s=relocks[k], track_ps=max(track) * 1e12, lost=lost, run=r,
                temps=(first, second), wake_s=t_wake[k], place=places[k])


def write_trace(name, r, place, t_from, t_to, rows=4000):
    """Phase error, vctrl, codes and logic state over [t_from, t_to], time from t_from."""
    t = r["time"]
    grid = np.linspace(t_from, min(t_to, t[-1]), rows)
    err = mdl.edge_error(np.interp(grid, t, r["psi"]), place)
    cols = [(grid - t_from) * 1e6, err * 1e12, np.interp(grid, t, r["v(vctrl)"])]
    cols += [np.round(np.interp(grid, t, r[f"v({n})"])) for n in
             ("bcode", "dcode", "fcode", "state")]
    np.savetxt(spice.run_dir(BENCH) / name, np.column_stack(cols), delimiter=",",
               fmt=["%.5f", "%.3f", "%.5f", "%d", "%d", "%d", "%d"],
               header="t_us,phase_error_ps,vctrl_v,b,d,f,state", comments="")


def loop_figures(model, start):
    b, d, g = start["b"], start["d"], start["g"]
    v = lock_vctrl(model, b, d)
    freq = np.logspace(4, 9, 2001)
    gain, kvco, slope = mdl.open_loop(model, b, d, v, g, freq)
    try:
        fc, pm, bw = mdl.loop_figures(freq, gain)
    except ValueError as e:
        raise spice.BenchError(f"loop gain: {e}")
    closed = gain / (1 + gain)
    np.savetxt(spice.run_dir(BENCH) / "loop_gain.csv",
               np.column_stack([freq, 20 * np.log10(abs(gain)),
                                np.degrees(np.unwrap(np.angle(gain))),
                                20 * np.log10(abs(closed))])[::4],
               delimiter=",", fmt="%.6g", header="f_hz,open_db,open_deg,closed_db",
               comments="")
    return dict(crossover=fc, pm=pm, bw=bw, kvco=kvco, kpd=abs(slope) * F_REF, vlock=v)


# ==============================================================================
# Bench
# ==============================================================================

def main(argv=None):
    p = argparse.ArgumentParser(prog="loop.py")
    p.add_argument("--tran", action="store_true",
                   help="then the transistor runs of loop_tran.py")
    args = p.parse_args(argv)
    t_start = time.time()
    c = spice.corner()
    log(f"corner {c['name']}: {c['vdd']} V, {c['temp']} C")

    # the drift runs serve only the relock run, which the transistor-cycle bench skips
    blocks = measure_blocks(drift=not args.tran)
    model = fit(blocks)
    d = spice.run_dir(BENCH)
    try:
        osdi = compile_va(d)
    except RuntimeError as e:
        raise spice.BenchError(str(e))
    vvp = compile_logic()

    # cold start in the model; where it ends on other codes than the fit's, the parts
    # of the fit that depend on them are measured again at its codes
    failed = []
    o = blocks["osc"]
    fitted = (o["b_fit"], o["d_cal"])
    cold = cold_start(model, osdi, vvp)
    spice.figure("first_fit_b", fitted[0], "{:d}")
    spice.figure("first_fit_d", fitted[1], "{:d}")
    refits = 0
    while (cold["b"], cold["d"]) != (o["b_fit"], o["d_cal"]) and refits < REFITS:
        refits += 1
        log(f"miss: the model's cold start ends on b={cold['b']} d={cold['d']} (BAND at "
            f"b={cold['b_reset']}), the fit is at b={o['b_fit']} d={o['d_cal']} (BAND at "
            f"b={o['b_cal']}); refit {refits} at the cold start's codes")
        blocks = refit_blocks(blocks, cold, drift=not args.tran)
        model = fit(blocks)
        o = blocks["osc"]
        cold = cold_start(model, osdi, vvp)
    # Codes that still differ after the refits are a miss of the project row
    # loop_codes, judged on codes_match; the loop's figures then come from the last
    # fit, run at the cold start's codes.
    spice.figure("refits", refits, "{:d}")
    spice.figure("fit_b", o["b_fit"], "{:d}")
    spice.figure("fit_d", o["d_cal"], "{:d}")
    spice.figure("codes_match", int((cold["b"], cold["d"]) == (o["b_fit"], o["d_cal"])),
                 "{:d}")
    if (cold["b"], cold["d"]) != (o["b_fit"], o["d_cal"]):
        log(f"miss: the model's cold start ends on b={cold['b']} d={cold['d']} after "
            f"{REFITS} refits at its codes, the fit is at b={o['b_fit']} d={o['d_cal']}")
    t_blocks = time.time() - t_start
    (d / "fit.json").write_text(json.dumps(model.as_dict(), indent=1, default=float))

    spice.figure("bank_low_mhz", np.min(model.bank) / 1e6, "{:.1f}")
    spice.figure("bank_high_mhz", np.max(model.bank) / 1e6, "{:.1f}")
    spice.figure("cal_b", o["b_cal"], "{:d}")
    spice.figure("cal_d", o["d_cal"], "{:d}")
    spice.figure("cal_gain_mhz", max(o["gains"].values()) / 1e6, "{:.2f}")
    spice.figure("r_kohm", model.r / 1e3, "{:.3f}")
    spice.figure("c1_pf", model.c1 * 1e12, "{:.2f}")
    spice.figure("c2_pf", model.c2 * 1e12, "{:.3f}")
    spice.figure("det_amp_mv", model.det_amp * 1e3, "{:.1f}")
    det_gain, det_offset = detector_figures(model)
    spice.figure("det_kpd_mv_per_ps", det_gain * 1e3 / 1e12, "{:.3f}")
    spice.figure("det_offset_ps", det_offset * 1e12, "{:.2f}")
    for name in ("bias", "osc", "inj", "pump"):
        spice.figure(f"start_{name}_ns", model.start[name] * 1e9, "{:.1f}")

    # the loop's figures at the codes the cold start ends on, locked or not
    spice.figure("b", cold["b"], "{:d}")
    spice.figure("d", cold["d"], "{:d}")
    spice.figure("f", cold["f"], "{:d}")
    loop = None
    try:
        loop = loop_figures(model, cold)
        spice.figure("kvco_mhz_per_v", loop["kvco"] / 1e6, "{:.1f}")
        spice.figure("kpd_ua_per_ps", loop["kpd"] * 1e6 / 1e12, "{:.4f}")
        spice.figure("kpd_kvco", loop["kpd"] * 1e6 / 1e12 * loop["kvco"] / 1e6, "{:.3f}")
        spice.figure("crossover_mhz", loop["crossover"] / 1e6, "{:.3f}")
        spice.figure("bw_mhz", loop["bw"] / 1e6, "{:.3f}")
        spice.figure("pm_deg", loop["pm"], "{:.1f}")
    except spice.BenchError as e:
        failed.append(str(e))

    if cold["lock_s"] is None:
        failed.append(cold["error"])
    else:
        write_trace("cold_start.csv", cold["run"], cold["place"], 0.0,
                    cold["run"]["time"][-1])
        spice.figure("cold_lock_us", cold["lock_s"] * 1e6, "{:.2f}")
        t_step, step = step_response(model, cold, osdi)
        np.savetxt(d / "step_model.csv", np.column_stack([t_step * 1e9, step * 1e12]),
                   delimiter=",", fmt="%.5f", header="t_after_step_ns,phase_ps",
                   comments="")
        # the relock row is the loop bench's; the transistor-cycle bench skips its run
        if not args.tran:
            rel = relock(model, osdi, vvp, cold, blocks["drift"])
            write_trace("relock.csv", rel["run"], rel["place"], rel["wake_s"] - 1e-6,
                        rel["wake_s"] + 5e-6)
            spice.figure("relock_us", rel["relock_s"] * 1e6, "{:.3f}")
            spice.figure("track_drift_ps", rel["track_ps"], "{:.2f}")
            spice.figure("track_lock_drops", int(rel["lost"]), "{:d}")

    # random jitter at the cold start's codes and lock level; the transistor-cycle
    # bench skips it, as it does the relock run
    if not args.tran:
        if loop is None:
            failed.append("jitter not estimated: the loop has no figures")
        else:
            try:
                jitter.run(model, cold, loop, det_gain)
            except spice.BenchError as e:
                failed.append(f"jitter: {e}")

    if args.tran:
        if failed:
            failed.append("loop_tran not run: the model's cold start gave no codes to run at "
                          "or no lock")
        else:
            vlock, lock = locked_ic(model, cold)
            loop_tran.run(model, cold, lambda step=STEP, cycles=STEP_CYCLES:
                          step_response(model, cold, osdi, step, cycles),
                          ref_delta=(lock["phase"] - 0.5) / F_C,
                          level=(vlock, model.kvco(cold["b"], cold["d"], vlock)))

    minutes = (time.time() - t_start) / 60
    log(f"blocks and fits {t_blocks / 60:.1f} min, all {minutes:.1f} min")
    spice.figure("minutes", minutes, "{:.1f}")
    spice.figure("cpu_minutes", cpu_seconds() / 60, "{:.1f}")
    if failed:
        raise spice.BenchError("; ".join(failed))


if __name__ == "__main__":
    spice.main_guard(main)
