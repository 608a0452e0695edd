# ==============================================================================
# loop_tran.py        loop settling and ten transistor REF cycles
# ==============================================================================
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import meas  # noqa: E402
import model as mdl  # noqa: E402
import osc  # noqa: E402
import spice  # noqa: E402

# ------------------------------------------------------------------------------
# Loop constants
# ------------------------------------------------------------------------------
BENCH           = "loop_tran"
F_REF           = 100e6
N_DIV           = 32
T_REF           = 1 / F_REF
T_OUT           = T_REF / N_DIV
STEPS_PER_CYCLE = 50
STEP            = 30e-12     # REF step of the ten cycles

# The settling run goes beside both ten-cycle runs so that the bench's last runs are
# not queued behind each other.
JOBS            = 3          # ngspice runs side by side

# REF driver
R_REF           = 100.0
T_EDGE          = 30e-12

# REF held low until here, so the tank and the bias have settled
T_FIRST_REF     = 20e-9

# ten transistor cycles
N_CYCLES        = 10
V_SWEEP         = (0.3, 0.45, 0.6, 0.75, 0.9)
MIN_SPAN        = 0.02       # V between the two readings of a refined level
CORRECT_MIN     = 0.1        # of the step, for a correction to count
MODEL_REACH     = 1e-9       # model response held past its ends

# settling run
N_SETTLE        = 80         # REF cycles after the release
N_WINDOW        = 20         # final window of lock_ps

# top instance x1 of the apasilo subcircuit
TP    = "x1.xchip.xcore.tp"
TN    = "x1.xchip.xcore.tn"
TRK   = "x1.xchip.xcore.xsspd.trk"
C1N   = "x1.xchip.xlpf.c1n"
CNT   = [f"x1.cnt{k}" for k in (3, 2, 1, 0)]


def log(msg):
    print(f"[{BENCH}] {msg}", file=sys.stderr, flush=True)


# ==============================================================================
# Codes and lock level
# ==============================================================================

def own_codes(bench):
    """b and d as BAND, CAL and REBAND keep them, in this bench's runs."""
    codes = osc.loop_codes(bench)
    if codes["cal_fail"]:
        log("calibration found no gain of the loop's sign: d = 0 is kept")
    return {"b": int(codes["b"]), "d": int(codes["d"]), "cal_fail": bool(codes["cal_fail"])}


def lock_level(bench, b, d, steps=STEPS_PER_CYCLE):
    """vctrl at which the open-loop oscillator runs at 32 x REF at the run's time step."""
    target = N_DIV * F_REF
    vs = np.array(V_SWEEP)
    f = osc.sweep(bench, f"vlock_b{b}_d{d}", [dict(b=b, d=d, vctrl=v) for v in vs],
                  steps=steps)
    log(f"tuning at b={b} d={d}: " + ", ".join(f"{v:.2f} V {x / 1e6:.2f} MHz"
                                              for v, x in zip(vs, f)))
    level = crossing_level(vs, f, target)
    f1 = osc.sweep(bench, f"vlock_refine_b{b}_d{d}", [dict(b=b, d=d, vctrl=level)],
                   steps=steps)[0]

    # secant through the nearer sweep point
    j = int(np.argmin(abs(vs - level)))
    refined, kvco = secant(vs[j], f[j], level, f1, target, b, d)
    log(f"lock level {refined:.4f} V (f({level:.4f}) = {f1 / 1e6:.3f} MHz, "
        f"Kvco {kvco / 1e6:.1f} MHz/V)")
    return refined, kvco


def refine_level(bench, b, d, guess, slope, steps=STEPS_PER_CYCLE):
    """vctrl at which the open-loop oscillator runs at 32 x REF, from two single
    readings (as BAND reads) about a guessed level and slope. The second reading lies
    where the guess's slope points, at least MIN_SPAN away, and the level is taken on
    the secant through both."""
    target = N_DIV * F_REF
    if not (np.isfinite(guess) and np.isfinite(slope)) or slope <= 0:
        raise spice.BenchError(f"guess of {guess:.4f} V at {slope / 1e6:.1f} MHz/V is not "
                               "of the loop's sign")

    def read(tag, level):
        return osc.sweep(bench, f"vlock_{tag}_b{b}_d{d}", [dict(b=b, d=d, vctrl=level)],
                         steps=steps, start=osc.read_start(d), measure=osc.READ_CYCLES)[0]

    f0 = read("guess", guess)
    move = (target - f0) / slope
    second = guess + (move if abs(move) >= MIN_SPAN else np.copysign(MIN_SPAN, move))
    f1 = read("secant", second)
    level, kvco = secant(guess, f0, second, f1, target, b, d)
    log(f"lock level {level:.4f} V (f({guess:.4f}) = {f0 / 1e6:.3f} MHz, f({second:.4f}) = "
        f"{f1 / 1e6:.3f} MHz, Kvco {kvco / 1e6:.1f} MHz/V)")
    return level, kvco


def secant(v0, f0, v1, f1, target, b, d):
    """The level on the line through (v0, f0) and (v1, f1) at target, and its slope.
    A slope not of the loop's sign fails."""
    kvco = (f1 - f0) / (v1 - v0)
    if kvco <= 0:
        raise spice.BenchError(f"Kvco {kvco / 1e6:.1f} MHz/V at b={b} d={d} is not of "
                               "the loop's sign")
    return v1 + (target - f1) / kvco, kvco


def crossing_level(levels, freqs, target):
    """Level at which a measured tuning curve reaches the target, by linear
    interpolation between the two points about it."""
    levels = np.asarray(levels, float)
    freqs = np.asarray(freqs, float)
    if levels.shape != freqs.shape or len(levels) < 2 or not np.all(np.isfinite(freqs)):
        raise spice.BenchError("tuning curve: unequal, short or non-finite data")
    above = freqs >= target
    turns = np.nonzero(above[:-1] != above[1:])[0]
    if len(turns) == 0:
        raise spice.BenchError(f"32 x REF lies outside the tuning range "
                               f"{freqs.min() / 1e6:.1f} to {freqs.max() / 1e6:.1f} MHz")
    k = turns[0]
    x0, x1, y0, y1 = levels[k], levels[k + 1], freqs[k], freqs[k + 1]
    return float(x0 + (target - y0) * (x1 - x0) / (y1 - y0))


# ==============================================================================
# REF and the whole-chip deck
# ==============================================================================

def side_folder(bench, tag, cells=spice.CELLS):
    """A folder of its own under the run folder, for runs that go side by side, and
    the include lines of its decks. The folder holds its own copies of the header,
    the cells and the init file, so that no run reads a file that another rewrites.
    Call it from the thread that starts the runs, before any of them starts."""
    text = spice.includes(bench, cells)
    folder = spice.run_dir(bench) / tag
    folder.mkdir(exist_ok=True)
    if not os.environ.get("SIGNOFF_HEADER"):
        main = spice.run_dir(bench)
        for name in ("header.spice", "cells.spice"):
            (folder / name).write_text((main / name).read_text())
            text = text.replace(f".include {main / name}", f".include {folder / name}")
    spice._spiceinit(folder)
    return folder, text


def control(tmax, tstop, save, tag, first=()):
    """The deck's last lines: trap, the saved vectors, the transient and its raw file."""
    return [".option method=trap",
            ".save " + " ".join(save),
            ".control",
            *first,
            "set filetype=binary",
            f"tran {tmax:.4g} {tstop:.7g} 0 {tmax:.4g}",
            f"write {tag}.raw " + " ".join(save),
            "rusage totaltime",
            "echo APASILO_DONE",
            "quit",
            ".endc",
            ".end"]


def ref_pwl(t0, n_edges, step=0.0, t_step=0.0, vdd=1.2):
    """REF low until t0, then n_edges rising edges a period apart. Edges from t_step
    on come `step` later."""
    pts = [(0.0, 0.0)]
    for k in range(n_edges):
        t = t0 + k * T_REF
        t += step if t >= t_step else 0.0
        pts += [(t, 0.0), (t + T_EDGE, vdd),
                (t + T_REF / 2, vdd), (t + T_REF / 2 + T_EDGE, 0.0)]
    return "PWL(" + " ".join(f"{a:.7e} {b:.4g}" for a, b in pts) + ")"


def chip_deck(includes, codes, vctrl0, ref, tstop, save, tag, steps=STEPS_PER_CYCLE):
    vdd = spice.corner()["vdd"]
    tmax = T_OUT / steps
    return "\n".join([
        f"* {BENCH}: {tag}",
        includes,
        "Vdd vdd 0 {vdd}",
        f"Vref refsrc 0 {ref}",
        f"Rref refsrc ref {R_REF:g}",
        "Cl clk_out 0 100f",
        f"x1 ref clk_out vctrl vdd 0 apasilo b={codes['b']} d={codes['d']} "
        f"f={codes.get('f', 32)} g={codes.get('g', 1)} pre=0 pump=1",
        f".ic v({TP})={vdd + 0.15:.4f} v({TN})={vdd - 0.15:.4f} "
        f"v(vctrl)={vctrl0:.5f} v({C1N})={vctrl0:.5f}",
        *control(tmax, tstop, save, tag)]) + "\n"


def prerun(bench, codes, vctrl0, steps=STEPS_PER_CYCLE):
    """Tank phase before REF starts and the delay from the start of a REF edge at the
    source to the sample. Returns (falling zero crossings of v(tp) - v(tn) before
    T_FIRST_REF, their period, that delay)."""
    vdd = spice.corner()["vdd"]
    save = [f"v({TP})", f"v({TN})", "v(ref)", f"v({TRK})", "v(vctrl)"]
    deck = chip_deck(spice.includes(bench, spice.CELLS), codes, vctrl0,
                     ref_pwl(T_FIRST_REF, 1, vdd=vdd),
                     T_FIRST_REF + 2e-9, save, "prerun", steps)
    r = spice.read_raw(spice.run(bench, "prerun", deck) / "prerun.raw")
    t = r["time"]
    v = r[f"v({TP})"] - r[f"v({TN})"]
    fall = meas.crossings(t, v, rising=False)
    fall = fall[(fall >= T_FIRST_REF - 16 * T_OUT) & (fall < T_FIRST_REF)]
    if len(fall) < 8:
        raise spice.BenchError("the oscillator did not start before REF")
    period = float(np.polyfit(np.arange(len(fall)), fall, 1)[0])
    trk = meas.crossings(t, r[f"v({TRK})"], level=vdd / 2, rising=False)
    trk = trk[trk > T_FIRST_REF]
    if len(trk) < 1:
        raise spice.BenchError("no track pulse from the sampler after the REF edge")
    held = r["v(vctrl)"][t < T_FIRST_REF]
    log(f"pre-run: tank {1 / period / 1e6:.3f} MHz, vctrl {held[0]:.4f} to {held[-1]:.4f} V "
        "before REF")
    return fall, period, float(trk[0] - T_FIRST_REF)


def first_edge(fall, period, delay, offset=0.0):
    """Start of REF's first edge at the source, before T_FIRST_REF, whose sample falls
    `offset` after a falling zero crossing of the tank."""
    t0 = fall[-1] + offset - delay
    while t0 >= T_FIRST_REF - T_EDGE:
        t0 -= period
    return t0


# ==============================================================================
# Ten-cycle measurements
# ==============================================================================

def pair_edges(reference, moved):
    """Each edge of `reference` with the nearest edge of `moved`. Fails where none
    lies within a quarter of an output period."""
    reference = np.asarray(reference, float)
    moved = np.asarray(moved, float)
    if len(reference) == 0 or len(moved) == 0:
        raise spice.BenchError("no output edges to pair")
    k = np.clip(np.searchsorted(moved, reference), 1, len(moved) - 1)
    nearer = np.where(abs(moved[k - 1] - reference) < abs(moved[k] - reference), k - 1, k)
    delta = moved[nearer] - reference
    if np.any(abs(delta) > T_OUT / 4):
        raise spice.BenchError(f"output edges of the two runs differ by "
                               f"{np.max(abs(delta)) * 1e12:.0f} ps: no common edge")
    return delta


def step_response(edges_plain, edges_stepped, t0, n_cycles=N_CYCLES):
    """Response to the REF step, as stepped minus unstepped output edge, for the
    plain run's edges in the n_cycles REF cycles from t0. Returns (time after t0,
    delta)."""
    e = np.asarray(edges_plain, float)
    e = e[(e >= t0) & (e < t0 + n_cycles * T_REF)]
    if len(e) < 0.9 * n_cycles * N_DIV:
        raise spice.BenchError(f"only {len(e)} output edges in {n_cycles} REF cycles")
    return e - t0, pair_edges(e, edges_stepped)


def correction_sign(t, delta, step=STEP):
    """+1 where the last REF cycle's mean response has moved toward the step by at
    least CORRECT_MIN of it, -1 where it moved as far the other way, 0 otherwise."""
    t = np.asarray(t, float)
    delta = np.asarray(delta, float)
    last = delta[t >= t.max() - T_REF + T_OUT / 2]
    if len(last) == 0:
        raise spice.BenchError("no response in the last REF cycle")
    moved = float(np.mean(last)) * np.sign(step)
    if moved >= CORRECT_MIN * abs(step):
        return 1
    if moved <= -CORRECT_MIN * abs(step):
        return -1
    return 0


def agreement_pct(t, delta, model, step=STEP):
    """Largest |model - transistors| over the run, in percent of the step."""
    t = np.asarray(t, float)
    delta = np.asarray(delta, float)
    predicted = np.asarray(model(t), float)
    if predicted.shape != delta.shape or not np.all(np.isfinite(predicted)):
        raise spice.BenchError("the model's response does not cover the run's edges")
    return float(np.max(np.abs(predicted - delta)) / abs(step) * 100)


def drift(edges, t0, n_cycles=N_CYCLES):
    """Output phase against the REF grid (t0 + k*T_OUT), unwrapped, as its mean over
    the last REF cycle minus its mean over the first."""
    e = np.asarray(edges, float)
    e = e[(e >= t0) & (e < t0 + n_cycles * T_REF)]
    if len(e) < 0.9 * n_cycles * N_DIV:
        raise spice.BenchError(f"only {len(e)} output edges in {n_cycles} REF cycles")
    angle = np.unwrap(2 * np.pi * meas.phase_error(e, T_OUT, t0) / T_OUT)
    phase = angle * T_OUT / (2 * np.pi)
    first = phase[e < t0 + T_REF]
    last = phase[e >= t0 + (n_cycles - 1) * T_REF]
    return float(np.mean(last) - np.mean(first))


def read_counts(t, bits, t_reads, vdd):
    """cnt[3:0] at each read time from the waveforms of cnt3 to cnt0. A bit between
    20 % and 80 % of vdd at a read is not a count and fails."""
    t = np.asarray(t, float)
    if len(bits) != 4:
        raise spice.BenchError("four count bits expected")
    if len(t_reads) == 0 or np.min(t_reads) < t[0] or np.max(t_reads) > t[-1]:
        raise spice.BenchError("count reads outside the run")
    counts = []
    for tr in t_reads:
        level = [float(np.interp(tr, t, np.asarray(v, float))) / vdd for v in bits]
        if any(0.2 < x < 0.8 for x in level):
            raise spice.BenchError(f"count bit mid-rail at {tr * 1e9:.3f} ns: {level}")
        counts.append(sum(int(x > 0.5) << (3 - k) for k, x in enumerate(level)))
    return counts


def count_errors(*runs):
    """Cycles, over every run, whose count is not the locked one (the count held by
    most cycles)."""
    counts = [c for run in runs for c in run]
    if not counts:
        raise spice.BenchError("no counts read")
    held = max(set(counts), key=counts.count)
    return sum(c != held for c in counts), held


# ==============================================================================
# Ten REF cycles of the whole chip
# ==============================================================================

def ten_cycles(bench, codes, model=None, pool=None, ref_delta=None, level=None):
    """Two whole-chip runs from one start in lock, without and with the REF step.
    ref_delta places REF's edge after the tank's falling zero crossing where the
    model's pump gives no charge. Without it the sample falls on the crossing. level,
    a guessed lock level and slope, is refined by two readings in place of the tuning
    sweep. Returns the figures and the response (t, delta)."""
    vdd = spice.corner()["vdd"]
    start = time.time()
    if level is None:
        vlock, kvco = lock_level(bench, codes["b"], codes["d"])
    else:
        vlock, kvco = refine_level(bench, codes["b"], codes["d"], *level)
    fall, period, delay = prerun(bench, codes, vlock)
    if ref_delta is None:
        t0 = first_edge(fall, period, delay)
    else:
        # the detector's fit times REF by the middle of its edge
        t0 = first_edge(fall, period, 0.0, offset=ref_delta - T_EDGE / 2)
    log(f"REF to sample {delay * 1e12:.1f} ps, first REF edge {t0 * 1e9:.4f} ns, "
        f"setup {time.time() - start:.0f} s")

    # both runs side by side, counts at REF edges 1 to 10
    tstop = t0 + N_CYCLES * T_REF + 1e-9
    save = ["v(clk_out)", "v(vctrl)"] + [f"v({n})" for n in CNT]

    def one(folder, tag, deck):
        began = time.time()
        spice.run_in(folder, tag, deck)
        r = spice.read_raw(folder / f"{tag}.raw")
        (folder / f"{tag}.raw").unlink()
        return r, time.time() - began

    jobs = {}
    for tag, step in (("cycles_plain", 0.0), ("cycles_step", STEP)):
        folder, includes = side_folder(bench, tag)
        jobs[tag] = (folder, tag, chip_deck(includes, codes, vlock,
                                            ref_pwl(t0, N_CYCLES + 1, step, t0 - 1e-9, vdd),
                                            tstop, save, tag))
    own = pool is None
    pool = ThreadPoolExecutor(max_workers=JOBS) if own else pool
    plain_job = pool.submit(one, *jobs["cycles_plain"])
    stepped_job = pool.submit(one, *jobs["cycles_step"])
    (plain, t_plain), (stepped, t_stepped) = plain_job.result(), stepped_job.result()
    if own:
        pool.shutdown()

    reads = t0 + T_EDGE / 2 + T_REF * np.arange(1, N_CYCLES + 1)
    edges = {}
    counts = {}
    for name, r, shift in (("plain", plain, 0.0), ("step", stepped, STEP)):
        edges[name] = meas.crossings(r["time"], r["v(clk_out)"], level=vdd / 2)
        counts[name] = read_counts(r["time"], [r[f"v({n})"] for n in CNT],
                                   reads + shift, vdd)
    errors, held = count_errors(counts["plain"], counts["step"])
    t, delta = step_response(edges["plain"], edges["step"], t0)
    sign = correction_sign(t, delta)
    wander = drift(edges["plain"], t0)
    log(f"counts plain {counts['plain']}, stepped {counts['step']} (locked {held})")
    log(f"response after 1, 5, 10 cycles: " + ", ".join(
        f"{np.mean(delta[(t >= (k - 1) * T_REF) & (t < k * T_REF)]) * 1e12:.2f} ps"
        for k in (1, 5, 10)))
    np.savetxt(spice.run_dir(bench) / "step_response.csv",
               np.column_stack([t * 1e9, delta * 1e12]), delimiter=",",
               header="t_after_step_ns,response_ps", comments="")

    figures = {"count_errors": errors, "correction_sign": sign,
               "drift_ps": wander * 1e12,
               "response_ps": float(np.mean(delta[t >= t.max() - T_REF + T_OUT / 2])) * 1e12,
               "vctrl_start_v": vlock, "kvco_mhz_per_v": kvco / 1e6,
               "run_plain_min": t_plain / 60, "run_step_min": t_stepped / 60}
    if model is not None:
        figures["step_agree_pct"] = agreement_pct(t, delta, model)
    return figures, (t, delta)


# ==============================================================================
# Settling run
# ==============================================================================

SETTLE_CELLS = ["sspd", "lpf", "cgm_bias"]
T_RELEASE    = T_FIRST_REF - 5e-9      # pre falls here
R_CK2        = 300.0                   # div2's output drive
EDGE_CK2     = 5.0                     # tanh slope of the divided clock (25 ps edges)


def coil_values(path=spice.COIL):
    """Half-coil inductance and loss resistance at the corner's temperature, read
    from the coil model."""
    text = Path(path).read_text()
    inductor = re.search(r"^Lp\s+\S+\s+\S+\s+([0-9.eE+-]+)n\s*$", text, re.M)
    resistor = re.search(r"^Rp\s+\S+\s+\S+\s+([0-9.eE+-]+)\s+tc1=([0-9.eE+-]+)\s+"
                         r"tc2=([0-9.eE+-]+)\s*$", text, re.M)
    if not inductor or not resistor:
        raise spice.BenchError(f"{path}: no half-coil Lp and Rp with tc1 and tc2")
    r0, tc1, tc2 = (float(x) for x in resistor.groups())
    dt = spice.corner()["temp"] - 27.0
    return float(inductor.group(1)) * 1e-9, r0 * (1 + tc1 * dt + tc2 * dt * dt)


def tank_impedance(inductance, resistance, f=N_DIV * F_REF):
    """Parallel R, L, C of one tank side resonant at f with the coil's Q."""
    w = 2 * np.pi * f
    return (w * inductance) ** 2 / resistance, inductance, 1 / (w * w * inductance)


def settle_deck(folder, includes, model, start, osdi, ref, tstop, save, tag):
    vdd = spice.corner()["vdd"]
    r, l, c = tank_impedance(*coil_values())
    tmax = T_OUT / STEPS_PER_CYCLE
    bits = {f"f{k}": (start["f"] >> k) & 1 for k in range(6)}
    bits.update({f"g{k}": (start["g"] >> k) & 1 for k in range(2)})
    fit_file = folder / f"{tag}_fit.spice"
    fit_file.write_text(model.fit_text())
    return "\n".join([
        f"* {BENCH}: {tag}",
        includes,
        f".include {fit_file}",
        f".include {mdl.NETLIST}",
        model.osc_subckt("osc_codes", start["b"], start["d"]),
        "Vdd vdd 0 {vdd}",
        f"Vref refsrc 0 {ref}",
        f"Rref refsrc ref {R_REF:g}",
        "",
        "* oscillator model, seen through the tank's impedance",
        "Xosc vctrl phase mp mn osc_codes",
        f"Rtp mp tp {r:.4g}",
        f"Ltp mp tp {l:.4g}",
        f"Ctp mp tp {c:.4g}",
        f"Rtn mn tn {r:.4g}",
        f"Ltn mn tn {l:.4g}",
        f"Ctn mn tn {c:.4g}",
        "",
        "* divided clock from the model's phase",
        f"Bck2 ck2src 0 V = {vdd / 2:.4g} * (1 + tanh({EDGE_CK2:g} * "
        f"sin({np.pi:.12g} * ({N_DIV * F_REF:.6g} * time + v(phase)))))",
        f"Rck2 ck2src ck2 {R_CK2:g}",
        "",
        "* detector, pump, filter and bias in transistors",
        "Xsspd tp tn ref ck2 vctrl g1 g0 ibias_sspd vdd vdd 0 sspd",
        "Xlpf vctrl pre f5 f4 f3 f2 f1 f0 vdd 0 lpf",
        "Xbias ibias_osc ibias_dly ibias_inj ibias_sspd vdd vdd 0 cgm_bias",
        "",
        "* bias outputs into the mirror inputs of the core, line and injector",
        "XMosc ibias_osc ibias_osc 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1",
        "XMdly ibias_dly ibias_dly 0 0 sg13_lv_nmos w=1u l=0.5u ng=1 m=1",
        "XMinj ibias_inj ibias_inj 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1",
        "",
        "* wire loads as in the top netlist",
        "Cw_ck2 ck2 0 20f",
        "Cw_vctrl vctrl 0 10f",
        "Cw_ref ref 0 10f",
        "Cw_is ibias_sspd 0 10f",
        "",
        "* logic outputs: codes, and pre released before the first REF edge",
        *[f"V{name} {name} 0 {vdd * level:.4g}" for name, level in bits.items()],
        f"Vpre pre 0 PWL(0 {vdd:.4g} {T_RELEASE:.6e} {vdd:.4g} "
        f"{T_RELEASE + 50e-12:.6e} 0)",
        "",
        ".ic v(phase)=0",
        *control(tmax, tstop, save, tag, [f"pre_osdi {osdi}"])]) + "\n"


def model_edges(t, phase):
    """Rising edges of the model's carrier, where fc*t + phase crosses a whole
    cycle."""
    t = np.asarray(t, float)
    carrier = N_DIV * F_REF * t
    cycles = carrier - np.floor(carrier[0]) + np.asarray(phase, float)
    return meas.crossings(t, np.sin(2 * np.pi * cycles))


def settling_run(side, model, start, osdi):
    """The loop on the behavioural oscillator from the logic's codes and preset, REF
    first a quarter period off.  Returns its figures."""
    vdd = spice.corner()["vdd"]
    began = time.time()

    # tank crossings and sampling delay
    save = ["v(tp)", "v(tn)", f"v(xsspd.trk)", "v(vctrl)", "v(phase)"]
    folder, includes = side
    deck = settle_deck(folder, includes, model, start, osdi,
                       ref_pwl(T_FIRST_REF, 1, vdd=vdd),
                       T_FIRST_REF + 2e-9, save, "settle_pre")
    r = spice.read_raw(spice.run_in(folder, "settle_pre", deck) / "settle_pre.raw")
    fall = meas.crossings(r["time"], r["v(tp)"] - r["v(tn)"], rising=False)
    fall = fall[(fall >= T_FIRST_REF - 16 * T_OUT) & (fall < T_FIRST_REF)]
    trk = meas.crossings(r["time"], r["v(xsspd.trk)"], level=vdd / 2, rising=False)
    trk = trk[trk > T_FIRST_REF]
    if len(fall) < 8 or len(trk) < 1:
        raise spice.BenchError("settling pre-run: no tank crossings or no track pulse")
    period = float(np.polyfit(np.arange(len(fall)), fall, 1)[0])
    t0 = first_edge(fall, period, float(trk[0] - T_FIRST_REF), offset=-period / 4)

    # closed loop
    tstop = t0 + N_SETTLE * T_REF
    deck = settle_deck(folder, includes, model, start, osdi,
                       ref_pwl(t0, N_SETTLE + 1, vdd=vdd),
                       tstop, ["v(phase)", "v(vctrl)"], "settle")
    spice.run_in(folder, "settle", deck)
    r = spice.read_raw(folder / "settle.raw")
    (folder / "settle.raw").unlink()
    edges = model_edges(r["time"], r["v(phase)"])
    figures = settle_figures(edges, t0, N_SETTLE, N_WINDOW)
    error = meas.phase_error(edges - figures["offset_s"], T_OUT, t0)
    np.savetxt(folder / "settle_transient.csv",
               np.column_stack([edges * 1e9, error * 1e12,
                                np.interp(edges, r["time"], r["v(vctrl)"])])[::4],
               delimiter=",", header="t_ns,phase_error_ps,vctrl_v", comments="")
    figures["vctrl_end_v"] = float(r["v(vctrl)"][-1])
    figures["settle_run_min"] = (time.time() - began) / 60
    return figures


def settle_figures(edges, t0, n_cycles=N_SETTLE, n_window=N_WINDOW):
    """lock_ps over the final window, the start's phase and the time after which
    every edge stays within 10 ps of its locked place."""
    edges = np.asarray(edges, float)
    end = t0 + n_cycles * T_REF
    window = edges[(edges >= end - n_window * T_REF) & (edges < end)]
    if len(window) < 0.9 * n_window * N_DIV:
        raise spice.BenchError(f"only {len(window)} output edges in the lock window")
    lock_err, offset = meas.lock_error(window, T_OUT, t0)
    run = edges[(edges >= t0) & (edges < end)]
    err = meas.phase_error(run - offset, T_OUT, t0)
    head = err[:4]
    start_deg = float(np.degrees(np.angle(np.mean(np.exp(2j * np.pi * head / T_OUT)))))
    bad = run[np.abs(err) > 10e-12]
    return {"lock_ps": lock_err * 1e12, "start_phase_deg": start_deg, "offset_s": offset,
            "settle_ns": (bad[-1] - t0) * 1e9 if len(bad) else 0.0}


# ==============================================================================
# Bench
# ==============================================================================

def model_curve(step_response, cycles=N_CYCLES):
    """The model's step response as a function of time after the step. Its ends are
    held over at most MODEL_REACH, because the model's time steps follow REF and need
    not fall on the run's first and last edges."""
    t_model, response = (np.asarray(x, float) for x in step_response(STEP, cycles))
    if (t_model.shape != response.shape or len(t_model) < 2
            or not np.all(np.isfinite(response)) or np.any(np.diff(t_model) <= 0)):
        raise spice.BenchError("the model's step response is empty, unsorted or not finite")

    def curve(t):
        t = np.asarray(t, float)
        if t.min() < t_model[0] - MODEL_REACH or t.max() > t_model[-1] + MODEL_REACH:
            raise spice.BenchError(f"the model's response covers {t_model[0] * 1e9:.2f} to "
                                   f"{t_model[-1] * 1e9:.2f} ns, not the run's edges")
        return np.interp(t, t_model, response)
    return curve


def run(model, start, step_response, ref_delta=None, level=None):
    """Settling run and ten transistor cycles at the codes of the model's cold start
    (`start`), with JOBS ngspice runs at most. level is the model's lock level and
    its slope. Prints the figures."""
    began = time.time()
    codes = {k: int(start[k]) for k in ("b", "d", "f", "g")}
    log(f"codes from the logic's cold start in the model: b={codes['b']} d={codes['d']} "
        f"f={codes['f']} g={codes['g']}")
    curve = model_curve(step_response)
    try:
        osdi = mdl.compile_va(spice.run_dir(BENCH))
    except RuntimeError as e:
        raise spice.BenchError(str(e))

    # the settling run goes beside the ten cycles' setup, then beside their runs
    side = side_folder(BENCH, "settle", SETTLE_CELLS)
    failed = []
    settle = cycles = None
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        settle_job = (pool.submit(settling_run, side, model, codes, osdi)
                      if JOBS > 1 else None)
        if settle_job is None:
            settle = guarded(failed, "settling run", settling_run, side, model, codes, osdi)
        cycles = guarded(failed, "ten cycles", ten_cycles, BENCH, codes, curve, pool,
                         ref_delta, level)
        if settle_job is not None:
            settle = guarded(failed, "settling run", settle_job.result)

    if settle:
        spice.figure("lock_ps", settle["lock_ps"], "{:.3f}")
        spice.figure("settle_ns", settle["settle_ns"], "{:.1f}")
        spice.figure("start_phase_deg", settle["start_phase_deg"], "{:.1f}")
        spice.figure("settle_run_min", settle["settle_run_min"], "{:.1f}")
    if cycles:
        figures = cycles[0]
        spice.figure("count_errors", figures["count_errors"], "{:d}")
        spice.figure("correction_sign", figures["correction_sign"], "{:d}")
        spice.figure("step_agree_pct", figures["step_agree_pct"], "{:.1f}")
        spice.figure("drift_ps", figures["drift_ps"], "{:.2f}")
        spice.figure("response_ps", figures["response_ps"], "{:.2f}")
        spice.figure("cycle_run_min", max(figures["run_plain_min"],
                                          figures["run_step_min"]), "{:.1f}")
    spice.figure("code_b", codes["b"], "{:d}")
    spice.figure("code_d", codes["d"], "{:d}")
    spice.figure("code_f", codes["f"], "{:d}")
    spice.figure("tran_min", (time.time() - began) / 60, "{:.1f}")
    if failed:
        raise spice.BenchError("; ".join(failed))


def guarded(failed, name, function, *args):
    """function(*args), or None with the failure noted, so one run's failure still
    lets the other run print its figures."""
    try:
        return function(*args)
    except spice.BenchError as e:
        failed.append(f"{name}: {e}")
        log(f"{name} failed: {e}")
        return None


# ==============================================================================
# Ten cycles alone
# ==============================================================================

def main():
    # codes by the logic's rules, found in this run
    codes = own_codes(BENCH)
    log(f"codes b={codes['b']} d={codes['d']} (band, calibration and band again, "
        "this run)")
    figures, _ = ten_cycles(BENCH, codes)
    spice.figure("count_errors", figures["count_errors"], "{:d}")
    spice.figure("correction_sign", figures["correction_sign"], "{:d}")
    spice.figure("drift_ps", figures["drift_ps"], "{:.2f}")
    spice.figure("response_ps", figures["response_ps"], "{:.2f}")
    spice.figure("code_b", codes["b"], "{:d}")
    spice.figure("code_d", codes["d"], "{:d}")


if __name__ == "__main__":
    spice.main_guard(main)
