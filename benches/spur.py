# ==============================================================================
# spur.py             reference spur on the live transistor tank
# ==============================================================================
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import meas  # noqa: E402
import osc  # noqa: E402
import spice  # noqa: E402

BENCH = "spur"

# ------------------------------------------------------------------------------
# Run settings
# ------------------------------------------------------------------------------
N_DIV       = 32
F_REF       = 100e6         # REF, exactly
F_NOM       = N_DIV * F_REF
STEPS       = 50            # time steps a carrier cycle
KICK        = 0.15          # start kick on each tank node, volts
DV_K        = 0.05          # Kvco over +-DV_K about the first guess
START       = 12            # carrier cycles the kicked tank takes to settle
MEASURE     = 8             # carrier cycles an open-loop level is measured
T_AFTER     = 0.75e-9       # after the single REF edge, past its track pulse
LOCK_RUNS   = 3             # open-loop runs that may refine the lock level
LOCK_TOL    = 0.3e6         # open-loop error at which a lock level stands, Hz
SPACE       = 12            # carrier cycles between the lock run's REF edges
HIGH        = 2.5e-9        # REF high time in the lock run (the window closes first)
N_B         = 3             # REF cycles of the closed run
N_AN        = 2             # last whole REF cycles analysed
EDGE        = 20e-12        # REF edges
R_REF       = 50.0          # REF source impedance
WORKERS     = 2             # ngspice runs side by side

T_OPEN      = (START + MEASURE) / F_NOM     # end of an open-loop window, first REF edge

# lock run's samples after the tank's falling crossing
# The first edge starts the sampler and pump, whose first charge differs, and is
# not read.
PROBES      = (30e-12, 30e-12, 0.0, 60e-12)

TP  = "x1.xchip.xcore.tp"
TN  = "x1.xchip.xcore.tn"
TRK = "x1.xchip.xcore.xsspd.trk"
C1N = "x1.xchip.xlpf.c1n"


def log(msg):
    print(f"[{BENCH}] {msg}", file=sys.stderr, flush=True)


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def ripple_amplitude(t, v, f_mod, t_from, t_to):
    """Amplitude of v at f_mod over [t_from, t_to], its linear trend removed."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    keep = (t >= t_from) & (t <= t_to)
    if np.count_nonzero(keep) < 16:
        raise ValueError("too few samples for the ripple")
    tw, vw = t[keep], v[keep]
    vw = vw - np.polyval(np.polyfit(tw, vw, 1), tw)
    return meas.tone_amplitude(tw, vw, f_mod, t_from, t_to)


def timing_modulation(edges, f_mod):
    """Amplitude (s) of the f_mod sine in a run of carrier edges, and their mean
    period.  A quadratic in the edge count takes up the loop's slow settling."""
    edges = np.asarray(edges, float)
    if len(edges) < 8 or not np.all(np.isfinite(edges)):
        raise ValueError(f"{len(edges)} edges: too few for the timing modulation")
    if np.any(np.diff(edges) <= 0):
        raise ValueError("edges not in time order")
    count = np.arange(len(edges))
    basis = np.column_stack([np.ones_like(edges), count, count ** 2,
                             np.sin(2 * np.pi * f_mod * edges),
                             np.cos(2 * np.pi * f_mod * edges)])
    fit, *_ = np.linalg.lstsq(basis, edges, rcond=None)
    return float(np.hypot(fit[3], fit[4])), float(fit[1])


def spur_dbc(beta_fm, beta_pm):
    """Larger sideband of the FM and PM terms added in amplitude (worst phase)."""
    if beta_fm < 0 or beta_pm < 0 or beta_fm + beta_pm <= 0:
        raise ValueError(f"modulation indices {beta_fm}, {beta_pm}: no spur")
    return meas.spur_dbc_from_phase(beta_fm + beta_pm)


def lock_level(v, f, kvco, v_min, v_max, target=F_NOM):
    """vctrl at which the tank meets the target, from its frequency f at v and the
    gain kvco (Hz/V) about v."""
    if not kvco > 0:
        raise ValueError(f"gain {kvco / 1e6:.2f} MHz/V is not of the loop's sign")
    level = v + (target - f) / kvco
    if not v_min <= level <= v_max:
        raise ValueError(f"{target / 1e6:.1f} MHz needs vctrl {level:.3f} V, outside "
                         f"{v_min} to {v_max} V")
    return level


def pump_zero(offsets, charges):
    """Offset at which the pump's charge falls through zero as the sample comes later.
    It is interpolated between the adjacent offsets whose charges bracket it, else
    taken on the line through every point."""
    offsets = np.asarray(offsets, float)
    charges = np.asarray(charges, float)
    if len(offsets) < 2 or len(charges) != len(offsets):
        raise ValueError(f"{len(charges)} charges at {len(offsets)} offsets: no zero")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(charges))):
        raise ValueError("charge or offset not finite")
    order = np.argsort(offsets)
    x, q = offsets[order], charges[order]
    if np.any(np.diff(x) <= 0):
        raise ValueError("two charges at one offset")
    for k in range(len(x) - 1):
        if q[k] > 0 >= q[k + 1]:
            return float(x[k] + q[k] * (x[k + 1] - x[k]) / (q[k] - q[k + 1]))
    slope, intercept = np.polyfit(x, q, 1)
    if not slope < 0:
        raise ValueError("the pump's charge does not fall as the sample comes later")
    return float(-intercept / slope)


def sample_offsets(samples, falling):
    """Time from the nearest falling crossing of the tank to each sampling instant."""
    samples = np.asarray(samples, float)
    falling = np.asarray(falling, float)
    if len(samples) == 0 or len(falling) < 2:
        raise ValueError(f"{len(samples)} samples, {len(falling)} crossings: no offsets")
    if samples.min() < falling[0] or samples.max() > falling[-1]:
        raise ValueError("a sample lies outside the tank's crossings")
    nearest = np.abs(samples[:, None] - falling[None, :]).argmin(axis=1)
    return samples - falling[nearest]


def first_ref_edge(rising_zeros, period, t_sample, t_after, offset=0.0):
    """First REF edge time after t_after whose sampling instant falls `offset` after a
    falling zero crossing of the tank (half a period after a rising one)."""
    if period <= 0 or len(rising_zeros) == 0:
        raise ValueError("no tank phase")
    t0 = rising_zeros[-1] + period / 2 + offset
    count = np.ceil((t_after + t_sample - t0) / period)
    return t0 + count * period - t_sample


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def ref_pwl(vdd, starts, high=None):
    """REF from a real edge: low until starts[0], rising at each start and falling
    `high` later (the last edge stays high)."""
    points = [(0.0, 0.0)]
    for k, t in enumerate(starts):
        points += [(t, 0.0), (t + EDGE, vdd)]
        if k < len(starts) - 1:
            points += [(t + high, vdd), (t + high + EDGE, 0.0)]
    return "PWL(" + " ".join(f"{a:.7e} {b:.4g}" for a, b in points) + ")"


def live_deck(name, b, d, vdd, ref, tstop, v_lock, held=False):
    """The top netlist on the live tank, pump on.  Held, vctrl is forced to v_lock and
    takes the pump's current; else the filter starts at v_lock."""
    step = 1 / (STEPS * F_NOM)
    lines = [f"* spur: {name}",
             spice.includes(BENCH, spice.CELLS),
             f"Vdd vdd 0 {vdd}",
             f"Vref refs 0 {ref}",
             f"Rref refs ref {R_REF}",
             "Cl clk_out 0 100f",
             f"x1 ref clk_out vctrl vdd 0 apasilo b={b} d={d} f=32 g=1 pre=0 pump=1"]
    ic = f".ic v({TP})={vdd + KICK:.4f} v({TN})={vdd - KICK:.4f}"
    if held:
        lines += [f"Vc vctrl 0 {v_lock:.5f}", ic]
    else:
        lines += [f"{ic} v(vctrl)={v_lock:.5f} v({C1N})={v_lock:.5f}"]
    probes = f"v({TP}) v({TN}) v(vctrl) v(ref) v({TRK})" + (" i(vc)" if held else "")
    lines += [f".save {probes}",
              ".control",
              "set filetype=binary",
              f"tran {step:.4g} {tstop:.7e} 0 {step:.4g}",
              f"write {name}.raw {probes}",
              "rusage totcputime",
              "echo APASILO_DONE", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_run(folder, name):
    raw = spice.read_raw(folder / f"{name}.raw")
    (folder / f"{name}.raw").unlink()
    return {"t": raw["time"], "v": raw[f"v({TP})"] - raw[f"v({TN})"],
            "vctrl": raw["v(vctrl)"], "ref": raw["v(ref)"], "trk": raw[f"v({TRK})"],
            "pump": raw.get("i(vc)")}


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def side_by_side(calls):
    """Results of calls [(function, args)], in order, from WORKERS threads (each call
    runs one ngspice process)."""
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = [pool.submit(function, *args) for function, args in calls]
        return [future.result() for future in futures]


def track_ends(run, vdd, after):
    """Sampling instants (the track pulse's falling edges) after `after`."""
    ends = meas.crossings(run["t"], run["trk"], vdd / 2, rising=False)
    return ends[ends > after]


def window(run, name):
    """The tank's frequency, rising crossings and period over the open-loop window."""
    t_from = START / F_NOM
    zeros = meas.crossings(run["t"], run["v"])
    zeros = zeros[(zeros >= t_from) & (zeros < T_OPEN)]
    if len(zeros) < MEASURE - 2:
        raise spice.BenchError(f"{name}: the tank does not oscillate before the REF edge")
    period, _ = np.polyfit(np.arange(len(zeros)), zeros, 1)
    return {"f": (len(zeros) - 1) / (zeros[-1] - zeros[0]), "zeros": zeros, "period": period}


def open_run(name, b, d, vdd, v):
    """vctrl held at v, the tank over its window, and the delay from one REF edge at
    the window's end to the end of its track pulse."""
    tstop = T_OPEN + T_AFTER
    folder = spice.run(BENCH, name, live_deck(name, b, d, vdd, ref_pwl(vdd, [T_OPEN]),
                                              tstop, v, held=True))
    run = read_run(folder, name)
    result = dict(window(run, name), v=v)
    edge = meas.crossings(run["t"], run["ref"], vdd / 2)
    ends = track_ends(run, vdd, T_OPEN)
    if len(edge) != 1 or len(ends) < 1:
        raise spice.BenchError(f"{name}: no track pulse after the REF edge")
    result["t_sample"] = ends[0] - edge[0]
    return result


def predicted_tank(low, high, v):
    """The tank's last rising crossing in the window and its period at level v, linear
    in vctrl between two open runs (the same deck up to the window's end)."""
    a, b = low["zeros"][-1], high["zeros"][-1]
    # the same crossing of both runs
    b -= high["period"] * np.round((b - a) / high["period"])
    w = (v - low["v"]) / (high["v"] - low["v"])
    period = low["period"] + w * (high["period"] - low["period"])
    return {"zeros": [a + w * (b - a)], "period": period,
            "t_sample": 0.5 * (low["t_sample"] + high["t_sample"])}


def lock_run(name, b, d, vdd, v, guide):
    """vctrl held at v, the tank over its window, then REF edges whose samples fall
    PROBES after its falling crossings, placed from the guide (the tank predicted from
    the open runs).  Returns the window, REF to sample at the first edge, and the
    offset at which the pump's charge falls through zero."""
    cycle = 1 / F_NOM
    starts = [first_ref_edge(guide["zeros"], guide["period"], guide["t_sample"],
                             T_OPEN + k * SPACE * cycle, offset) - EDGE / 2
              for k, offset in enumerate(PROBES)]
    tstop = starts[-1] + SPACE * cycle
    folder = spice.run(BENCH, name, live_deck(name, b, d, vdd, ref_pwl(vdd, starts, HIGH),
                                              tstop, v, held=True))
    run = read_run(folder, name)
    result = dict(window(run, name), v=v)

    edges = meas.crossings(run["t"], run["ref"], vdd / 2)
    falling = meas.crossings(run["t"], run["v"], rising=False)
    if len(edges) != len(starts) or run["pump"] is None:
        raise spice.BenchError(f"{name}: {len(edges)} REF edges of {len(starts)}, or no "
                               "pump current")
    ends = track_ends(run, vdd, edges[0])
    if len(ends) < 1:
        raise spice.BenchError(f"{name}: no track pulse after the REF edge")
    t_sample = ends[0] - edges[0]

    # Every sample is timed as REF plus the first edge's delay, as in the closed run,
    # so an error in that delay does not move the closed run's start off the zero.
    offsets, charges = [], []
    for edge, until in zip(edges, list(edges[1:]) + [tstop]):
        ends = track_ends(run, vdd, edge)
        keep = (run["t"] >= edge) & (run["t"] < until)
        if len(ends) < 1 or ends[0] > until:
            raise spice.BenchError(f"{name}: no track pulse after a REF edge")
        try:
            offsets.append(sample_offsets([edge + t_sample], falling)[0])
        except ValueError as e:
            raise spice.BenchError(f"{name}: {e}")
        charges.append(np.trapezoid(run["pump"][keep], run["t"][keep]))
    try:
        zero = pump_zero(offsets[1:], charges[1:])
    except ValueError as e:
        raise spice.BenchError(f"{name} at b = {b}, d = {d}: {e}")
    log(f"{name}: {result['f'] / 1e6:.3f} MHz at {v:.4f} V; REF to sample "
        f"{t_sample * 1e12:.1f} ps; pump " + ", ".join(f"{q * 1e15:+.1f} fC at {x * 1e12:+.1f} ps"
                                                   for x, q in zip(offsets, charges))
        + f" (the first starts the pump), zero at {zero * 1e12:+.1f} ps")
    result.update(t_sample=t_sample, zero=zero)
    return result


def lock_search(b, d, vdd, v_guess):
    """Kvco from two held levels about the guess, run side by side, then lock runs at
    the level its line predicts, refined by Kvco, until the tank is within LOCK_TOL of
    F_NOM.  Returns (Kvco, lock level, last lock run)."""
    centre = float(np.clip(v_guess, osc.VCTRL_MIN + DV_K, osc.VCTRL_MAX - DV_K))
    low, high = side_by_side([(open_run, ("kvco_low", b, d, vdd, centre - DV_K)),
                              (open_run, ("kvco_high", b, d, vdd, centre + DV_K))])
    kvco = (high["f"] - low["f"]) / (2 * DV_K)
    log(f"kvco runs: f({low['v']:.3f}) {low['f'] / 1e6:.2f} MHz, f({high['v']:.3f}) "
        f"{high['f'] / 1e6:.2f} MHz")
    if kvco <= 0:
        raise spice.BenchError(f"Kvco {kvco / 1e6:.1f} MHz/V at b = {b}, d = {d} is not of "
                               "the loop's sign")

    near = min((low, high), key=lambda run: abs(run["f"] - F_NOM))
    v, f = near["v"], near["f"]
    for k in range(LOCK_RUNS):
        try:
            v = lock_level(v, f, kvco, osc.VCTRL_MIN, osc.VCTRL_MAX)
        except ValueError as e:
            raise spice.BenchError(f"no lock level at b = {b}, d = {d}: {e}")
        run = lock_run(f"lock_{k}", b, d, vdd, v, predicted_tank(low, high, v))
        f = run["f"]
        if abs(f - F_NOM) <= LOCK_TOL:
            return kvco, lock_level(v, f, kvco, osc.VCTRL_MIN, osc.VCTRL_MAX), run
    raise spice.BenchError(f"the open-loop tank is {(f - F_NOM) / 1e6:+.2f} MHz from "
                           f"{F_NOM / 1e6:.0f} MHz after {LOCK_RUNS} lock runs")


def closed_run(b, d, vdd, v_lock, lock):
    """Pump and filter live from v_lock, REF at F_REF with its first sample at the
    pump's zero after a falling crossing of the lock run's tank, so the loop starts in
    lock.  Both runs are the same deck up to the window's end."""
    t_ref = 1 / F_REF
    t1 = first_ref_edge(lock["zeros"], lock["period"], lock["t_sample"], T_OPEN,
                        lock["zero"]) - EDGE / 2
    tstop = t1 + N_B * t_ref + 1e-9
    ref = ref_pwl(vdd, t1 + t_ref * np.arange(N_B + 1), t_ref / 2)
    folder = spice.run(BENCH, "closed", live_deck("closed", b, d, vdd, ref, tstop, v_lock))
    run = read_run(folder, "closed")
    t_from = t1 + (N_B - N_AN) * t_ref + 0.5e-9
    t_to = t_from + N_AN * t_ref

    ripple = ripple_amplitude(run["t"], run["vctrl"], F_REF, t_from, t_to)
    zeros = meas.crossings(run["t"], run["v"])
    zeros = zeros[(zeros >= t_from) & (zeros < t_to)]
    pm_time, per = timing_modulation(zeros, F_REF)
    f_carrier = (len(zeros) - 1) / (zeros[-1] - zeros[0])

    # every sampling instant against its falling crossing
    edges = meas.crossings(run["t"], run["ref"], vdd / 2)
    if len(edges) != N_B + 1 or len(track_ends(run, vdd, t1)) != N_B + 1:
        raise spice.BenchError(f"closed run: {len(edges)} REF edges, "
                               f"{len(track_ends(run, vdd, t1))} track pulses for {N_B + 1}")
    samples = edges + lock["t_sample"]
    try:
        offsets = sample_offsets(samples, meas.crossings(run["t"], run["v"], rising=False))
    except ValueError as e:
        raise spice.BenchError(f"closed run: {e}")
    if np.max(np.abs(offsets)) > 0.25 * per:
        raise spice.BenchError("the closed run left lock: a sample "
                               f"{np.max(np.abs(offsets)) * 1e12:.0f} ps from its crossing")
    static = float(np.mean(offsets[N_B - N_AN + 1:]))
    mean_vctrl = float(np.mean(run["vctrl"][(run["t"] >= t_from) & (run["t"] <= t_to)]))

    # settling by REF cycle
    levels, carriers = [], []
    for k in range(N_AN):
        a, z = t_from + k * t_ref, t_from + (k + 1) * t_ref
        levels.append(np.mean(run["vctrl"][(run["t"] >= a) & (run["t"] <= z)]))
        carriers.append(osc.even_frequency(run["t"], run["v"], a, z)[0])
    log("closed run by REF cycle: vctrl " + " ".join(f"{x:.5f}" for x in levels)
        + " V, carrier " + " ".join(f"{x / 1e6:.3f}" for x in carriers) + " MHz")
    change = carriers[-1] - carriers[0]
    if abs(change) > osc.SETTLE_LIMIT:
        log(f"closed run: NOT SETTLED: the carrier moved {change / 1e6:+.3f} MHz across the "
            f"window's REF cycles (limit {osc.SETTLE_LIMIT / 1e6:.2f})")
    log(f"closed run: carrier {f_carrier / 1e6:.3f} MHz, vctrl {mean_vctrl:.4f} V, ripple "
        f"{ripple * 1e3:.3f} mV, timing {pm_time * 1e15:.1f} fs; samples after their "
        "crossings " + " ".join(f"{x * 1e12:.2f}" for x in offsets) + " ps")
    return ripple, pm_time, per, static, f_carrier


def main():
    start = time.time()
    corner = spice.corner()
    vdd = corner["vdd"]
    log(f"{corner['name']}: vdd {vdd} V, {corner['temp']} C")

    codes = osc.loop_codes(BENCH)
    b_reset, b, d = codes["b_reset"], codes["b"], codes["d"]
    if codes["cal_fail"]:
        raise spice.BenchError(f"CAL failed at b = {b_reset}: no delay code gives a gain "
                               "of the loop's sign above the floor, so the loop has no "
                               "oscillator gain to judge the ripple by")
    print(f"codes from the logic's rules: BAND at d 0 gives b {b_reset}, CAL gives d {d}, "
          f"REBAND at d {d} gives b {b}", flush=True)
    log(f"codes after {time.time() - start:.0f} s")

    # First guess from BAND's reading at the preset level and CAL's gain, which was
    # read at b_reset and serves only to place the Kvco levels.
    cal_kvco = codes["gains"][d] / (osc.VCTRL_MAX - osc.VCTRL_MIN)
    try:
        v_guess = lock_level(codes["level"], codes["f_band"], cal_kvco,
                             osc.VCTRL_MIN, osc.VCTRL_MAX)
    except ValueError as e:
        raise spice.BenchError(f"no lock level at b = {b}, d = {d}: {e}")
    kvco, v_lock, lock = lock_search(b, d, vdd, v_guess)
    log(f"lock level {v_lock:.4f} V (first guess {v_guess:.4f} V)")
    ripple, pm_time, per, offset, f_carrier = closed_run(b, d, vdd, v_lock, lock)

    # The tank's timing already carries the FM of the ripple, so adding both
    # terms in amplitude gives an upper bound on the sideband.
    beta_fm = kvco * ripple / F_REF
    beta_pm = 2 * np.pi * pm_time / per
    own = resource.getrusage(resource.RUSAGE_SELF)
    runs = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = own.ru_utime + own.ru_stime + runs.ru_utime + runs.ru_stime
    log(f"{time.time() - start:.0f} s wall, {cpu:.0f} s CPU")
    spice.figure("ref_spur_dbc", spur_dbc(beta_fm, beta_pm), "{:.2f}")
    spice.figure("fm_dbc", meas.spur_dbc_from_phase(beta_fm), "{:.2f}")
    spice.figure("pm_dbc", meas.spur_dbc_from_phase(beta_pm), "{:.2f}")
    spice.figure("kvco_mhz_per_v", kvco / 1e6, "{:.2f}")
    spice.figure("ripple_mv", ripple * 1e3, "{:.4f}")
    spice.figure("pm_ps", pm_time * 1e12, "{:.5f}")
    spice.figure("static_phase_ps", offset * 1e12, "{:.2f}")
    spice.figure("vctrl_lock_v", v_lock, "{:.4f}")
    spice.figure("f_ref_mhz", F_REF / 1e6, "{:.4f}")
    spice.figure("f_carrier_mhz", f_carrier / 1e6, "{:.3f}")
    spice.figure("code_b_reset", b_reset, "{:.0f}")
    spice.figure("code_b", b, "{:.0f}")
    spice.figure("code_d", d, "{:.0f}")


if __name__ == "__main__":
    spice.main_guard(main)
