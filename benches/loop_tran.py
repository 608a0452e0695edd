"""loop_tran: the whole transistor loop at one corner, acquiring lock, then a 30 ps
reference phase step.

Steps (each measured in this run, at this corner; benches share no results):
1. Codes.  At tt, b and d are the design's chosen codes (CODES_TT; see its comment).  At slow and fast the
   script finds the band as CTRL's band search keeps it (the measured code nearest
   3.2 GHz, benches/osc.py) at the reset code d = 0; lock there is not yet required.
2. The vctrl at which the open-loop oscillator runs at 32 x REF, by interpolation of
   measured frequencies (pump off, vctrl forced), at the loop run's time step; a code
   whose range misses 32 x REF gives way to its neighbour.
3. A pre-run (REF low, then one edge) gives the tank's phase and the delay from a REF
   edge to the sampling instant; the closed-loop run then starts with vctrl 20 mV
   above the lock level and REF's first edge placed so that the first sample falls a
   quarter period after a zero crossing: 90 degrees off.
4. The closed loop runs N_ACQUIRE REF cycles; lock_ps is the largest |phase error| of
   clk_out's rising edges over the last N_WINDOW (200 ns) before the step, against
   their locked place (the REF grid of period Tref/32 plus the mean static offset in
   that window).  start_phase_deg is the first edges' error against that place.
5. Then every REF edge moves 30 ps later; the output's phase over N_RESPONSE REF cycles
   is written to step_response.csv in the run folder, for the comparison with the
   model (a later issue).  lock_transient.csv holds the acquisition.

Figures: lock_ps, start_phase_deg, acquire_ns, step_final_ps, vctrl_lock_v, b, d.
"""
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import meas  # noqa: E402
import osc  # noqa: E402
import spice  # noqa: E402

BENCH = "loop_tran"
F_REF = 100e6
N_DIV = 32
T_REF = 1 / F_REF
T_OUT = T_REF / N_DIV
# Codes at tt: d = 1 is the injection bench's code of largest gain at tt (sign-off run
# of commit 81249e6); b = 13 puts 3.2 GHz near mid vctrl at d = 1 (this bench's own
# tuning there: lock level 0.61 V).
CODES_TT = {"b": 13, "d": 1}
# Start: vctrl offset and where REF's first edge falls
DV_START = 0.020
T_FIRST_REF = 20e-9          # REF held low until about here (oscillator settled)
# Run length, counted in REF cycles
N_ACQUIRE = 75               # REF cycles before the step (lock window = the last 20)
N_WINDOW = 20                # 200 ns
N_RESPONSE = 40              # 0.4 us of step response
STEP = 30e-12
# Time steps a carrier cycle: 25 (12.5 ps).  The vctrl that sets 32 x REF is found at
# the same step, so the trapezoidal rule's frequency error (about (w*h)^2/12, 0.5 %)
# is the same in both runs; 50 steps would double the run's cost (design review R10).
STEPS_PER_CYCLE = 25
# the tank's nodes inside the top instance x1
TP, TN = "x1.xchip.xcore.tp", "x1.xchip.xcore.tn"
# the sampler's track pulse (high while tracking; the sample is taken at its fall)
TRK = "x1.xchip.xcore.xsspd.trk"


def log(msg):
    print(f"[loop_tran] {msg}", file=sys.stderr, flush=True)


def lock_level(b, d):
    """Bank code and vctrl at which the oscillator runs at 32 x REF (pump off), at the
    loop run's time step.  Where 32 x REF lies outside the code's tuning range, the
    neighbouring code towards it is taken (code up = frequency down), twice at most."""
    target = N_DIV * F_REF
    vs = np.array([0.3, 0.5, 0.7, 0.9])
    for _ in range(3):
        f = osc.sweep(BENCH, f"vlock_b{b}", [dict(b=b, d=d, vctrl=v) for v in vs],
                      steps=STEPS_PER_CYCLE)
        log(f"tuning at b={b}: " + ", ".join(f"{v:.2f} V {x / 1e6:.2f} MHz"
                                             for v, x in zip(vs, f)))
        if min(f) <= target <= max(f):
            break
        b = b - 1 if max(f) < target else b + 1
        if not 0 <= b <= 31:
            break
    else:
        b = -1
    if not (0 <= b <= 31 and min(f) <= target <= max(f)):
        raise spice.BenchError(f"32 x REF is outside the tuning range near the chosen "
                               f"band at d={d}: last {min(f) / 1e6:.1f}..{max(f) / 1e6:.1f} MHz")
    order = np.argsort(f)
    v1 = float(np.interp(target, f[order], vs[order]))
    f1 = osc.sweep(BENCH, "vlock_refine", [dict(b=b, d=d, vctrl=v1)],
                   steps=STEPS_PER_CYCLE)[0]
    # secant through the nearest measured point
    j = int(np.argmin(abs(vs - v1)))
    if abs(f1 - f[j]) > 1e3:
        v2 = v1 + (target - f1) * (v1 - vs[j]) / (f1 - f[j])
    else:
        v2 = v1
    kvco = (f1 - f[j]) / (v1 - vs[j]) if abs(v1 - vs[j]) > 1e-4 else float("nan")
    log(f"lock level {v2:.4f} V at b={b} (f({v1:.4f}) = {f1 / 1e6:.3f} MHz, "
        f"local Kvco {kvco / 1e6:.1f} MHz/V)")
    return b, v2


def ref_pwl(t0, n_cycles, t_step):
    """REF: low until t0, then a 100 MHz square wave (20 ps edges); edges from t_step
    on are STEP later."""
    tr = 20e-12
    vdd = spice.corner()["vdd"]
    pts = [(0.0, 0.0)]
    for k in range(n_cycles):
        t = t0 + k * T_REF + (STEP if t0 + k * T_REF >= t_step else 0.0)
        pts += [(t, 0.0), (t + tr, vdd), (t + T_REF / 2, vdd), (t + T_REF / 2 + tr, 0.0)]
    return "PWL(" + " ".join(f"{a:.6e} {b:.4g}" for a, b in pts) + ")"


def loop_deck(b, d, v0, ref, tstop, save, tag):
    vdd = spice.corner()["vdd"]
    tmax = T_OUT / STEPS_PER_CYCLE
    return "\n".join([
        f"* {BENCH}: {tag}",
        spice.includes(BENCH, spice.CELLS),
        "Vdd vdd 0 {vdd}",
        f"Vref ref 0 {ref}",
        "Cl clk_out 0 100f",
        f"x1 ref clk_out vctrl vdd 0 apasilo b={b} d={d} f=32 g=1 pre=0 pump=1",
        f".ic v({TP})={vdd + 0.15:.4f} v({TN})={vdd - 0.15:.4f} v(vctrl)={v0:.5f}",
        ".option method=trap",
        ".save " + " ".join(save),
        ".control",
        "set filetype=binary",
        f"tran {tmax:.4g} {tstop:.6g} 0 {tmax:.4g}",
        f"write {tag}.raw " + " ".join(save),
        "rusage all",
        "echo APASILO_DONE",
        "quit",
        ".endc",
        ".end"]) + "\n"


def main():
    c = spice.corner()
    t_start = time.time()
    if c["name"] == "tt":
        b, d = CODES_TT["b"], CODES_TT["d"]
    else:
        # band at the reset code only: the delay calibration's sweep would add about
        # 10 minutes a corner (design review R10); lock at slow and fast is not yet required
        b, _ = osc.nearest_band(BENCH, 0)
        d = 0
    b, vlock = lock_level(b, d)
    v0 = vlock + DV_START

    # pre-run: REF low until T_FIRST_REF, then one edge.  The tank's crossings before
    # it give its phase; the sampler's track pulse after it gives the delay from a REF
    # edge to the sampling instant (the end of the track pulse).
    t_pre = T_FIRST_REF + 1e-9
    ref1 = ref_pwl(T_FIRST_REF, 1, 1.0)
    dpre = spice.run(BENCH, "prerun", loop_deck(b, d, v0, ref1, t_pre,
                                                 [f"v({TP})", f"v({TN})", "v(ref)", f"v({TRK})"],
                                                 "prerun"))
    r = spice.read_raw(dpre / "prerun.raw")
    tz = meas.crossings(r["time"], r[f"v({TP})"] - r[f"v({TN})"])
    tz = tz[(tz >= T_FIRST_REF - 8 * T_OUT) & (tz < T_FIRST_REF)]
    if len(tz) < 4:
        raise spice.BenchError("the oscillator did not start in the pre-run")
    period = (tz[-1] - tz[0]) / (len(tz) - 1)
    t_edge = meas.crossings(r["time"], r["v(ref)"], level=c["vdd"] / 2)
    t_trk = meas.crossings(r["time"], r[f"v({TRK})"], level=c["vdd"] / 2, rising=False)
    t_trk = t_trk[t_trk > T_FIRST_REF]
    if len(t_edge) != 1 or len(t_trk) < 1:
        raise spice.BenchError("no track pulse from the sampler after the pre-run's REF edge")
    t_sample = t_trk[0] - t_edge[0]
    # first REF edge t0 < T_FIRST_REF, so the tank's history up to it is the pre-run's;
    # its sample falls a quarter period after a rising zero crossing: 90 degrees off
    t0 = tz[-1] + period / 4 - t_sample
    while t0 >= T_FIRST_REF - 20e-12:
        t0 -= period
    log(f"sampling delay {t_sample * 1e12:.1f} ps; first REF edge at {t0 * 1e9:.4f} ns")

    # closed loop: acquire, hold, then the 30 ps step
    t_step = t0 + N_ACQUIRE * T_REF - T_REF / 4
    n_ref = N_ACQUIRE + N_RESPONSE
    tstop = t0 + n_ref * T_REF
    deck = loop_deck(b, d, v0, ref_pwl(t0, n_ref + 1, t_step), tstop,
                     ["v(clk_out)", "v(vctrl)", "v(ref)"], "loop")
    dl = spice.run(BENCH, "loop", deck)
    r = spice.read_raw(dl / "loop.raw")
    (dl / "loop.raw").unlink()
    t = r["time"]
    edges = meas.crossings(t, r["v(clk_out)"], level=c["vdd"] / 2)
    refe = meas.crossings(t, r["v(ref)"], level=c["vdd"] / 2)
    if len(refe) < n_ref:
        raise spice.BenchError(f"only {len(refe)} REF edges in the run")
    grid0 = refe[0]
    win = edges[(edges >= t_step - N_WINDOW * T_REF) & (edges < t_step)]
    if len(win) < 0.9 * N_WINDOW * N_DIV:
        raise spice.BenchError(f"only {len(win)} output edges in the lock window: no clock")
    lock_err, off = meas.lock_error(win, T_OUT, grid0)

    # phase error of every edge against the locked place (before the step)
    err = meas.phase_error(edges - off, T_OUT, grid0)
    first = edges[(edges >= t0) & (edges < t0 + T_OUT * 4)]
    start_deg = float(np.degrees(np.angle(np.mean(np.exp(
        2j * np.pi * meas.phase_error(first - off, T_OUT, grid0) / T_OUT))))) if len(first) else float("nan")
    # acquisition: time from the first REF edge after which |err| stays below 10 ps
    pre = (edges >= t0) & (edges < t_step)
    bad = edges[pre][np.abs(err[pre]) > 10e-12]
    acquire = (bad[-1] - t0) if len(bad) else 0.0

    # step response, against the pre-step locked place
    post = edges >= t_step - 50e-9
    resp = np.column_stack([edges[post] - t_step, err[post]])
    np.savetxt(dl / "step_response.csv", resp * np.array([1e9, 1e12]), delimiter=",",
               header="t_after_step_ns,phase_ps (output edge minus its pre-step locked place; ref step +30 ps)",
               comments="")
    step_final = float(np.mean(err[edges >= tstop - 100e-9]))

    # lock transient for the plot: phase error per output edge, vctrl decimated
    sel = edges < t_step
    np.savetxt(dl / "lock_transient.csv",
               np.column_stack([edges[sel] * 1e9, err[sel] * 1e12,
                                np.interp(edges[sel], t, r["v(vctrl)"])]),
               delimiter=",", header="t_ns,phase_error_ps,vctrl_v", comments="")

    log(f"codes b={b} d={d}; {time.time() - t_start:.0f} s in all")
    spice.figure("b", b, "{:d}")
    spice.figure("d", d, "{:d}")
    spice.figure("vctrl_lock_v", vlock)
    spice.figure("start_phase_deg", start_deg, "{:.1f}")
    spice.figure("acquire_ns", acquire * 1e9, "{:.1f}")
    spice.figure("lock_ps", lock_err * 1e12, "{:.3f}")
    spice.figure("step_final_ps", step_final * 1e12, "{:.2f}")


if __name__ == "__main__":
    spice.main_guard(main)
