# ==============================================================================
# sspd.py             detector bench: gain, offset, kick, tank load
# ==============================================================================
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402

BENCH  = "sspd"
F0     = 3.2e9
TREF   = 10e-9
T0     = 2e-9          # first REF edge (a warm-up cycle)
TR     = 50e-12        # REF and ck2 source edges, ahead of their inverters
AMP    = 0.3           # tank swing, peak a side

# tank
# The coil model, tuned to F0 by a capacitance, is driven by a current so that
# the sampler sees the tank's own impedance.
L_DIFF = 1.209e-9      # coil's differential inductance at F0 (coil model)
Q_TANK = 11            # coil's Q at 27 C (coil model)
C_SIDE = 2 / ((2 * np.pi * F0) ** 2 * L_DIFF) - 30e-15
R_DIFF = Q_TANK * 2 * np.pi * F0 * L_DIFF


def log(*a):
    print(*a, file=sys.stderr, flush=True)


# ==============================================================================
# Decks
# ==============================================================================

def includes():
    """Corner header, the sspd netlist, and the coil and filter that load it."""
    d = spice.run_dir(BENCH)
    hdr = os.environ.get("SIGNOFF_HEADER")
    net = os.environ.get("SIGNOFF_NETLIST")
    if not hdr:
        hdr, net = d / "header.spice", d / "cells.spice"
        spice._own_header(hdr)
        spice._own_cells(net, ["sspd"])
    files = [Path(hdr), Path(net), spice.COIL, spice.ROOT / "cells" / "lpf.spice"]
    for f in files:
        if not f.exists():
            raise spice.BenchError(f"missing file {f}")
    return "".join(f".include {f}\n" for f in files)


def ref_pwl(offsets, vdd, static=False):
    """One rising edge a cycle at T0 + k*TREF + offset_k, falling half a period later."""
    pts = [(0.0, 0.0)]
    if not static:
        for k, off in enumerate(offsets):
            t = T0 + k * TREF + off
            pts += [(t, 0.0), (t + TR, vdd), (t + TREF / 2, vdd), (t + TREF / 2 + TR, 0.0)]
    return "PWL(" + " ".join(f"{t:.6e} {v:.4g}" for t, v in pts) + ")"


def deck(offsets, vdd, name, static=False):
    tstop = T0 + len(offsets) * TREF
    i_drive = 2 * AMP / R_DIFF
    return f"""* sspd bench: {name}
{includes()}{spice.OPTIONS}
.subckt bench_inv a y vdd vss
XN y a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XP y a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
.ends

Vdd vdd 0 {vdd}
Vss vss 0 0
Ib vdd ibias DC 50u

* tank
Xcoil kp kn vdd coil
Ckp kp 0 {C_SIDE:.5e}
Ckn kn 0 {C_SIDE:.5e}
Ik kn kp SIN(0 {i_drive:.5e} {F0} 0 0 0)
Vkp kp tp 0
Vkn kn tn 0

* REF and ck2 through two inverters each
Vrs rs 0 {ref_pwl(offsets, vdd, static)}
Xr1 rs rb vdd vss bench_inv
Xr2 rb ref vdd vss bench_inv
Vcs cs 0 PULSE(0 {vdd} 0.1n {TR} {TR} {0.5 / (F0 / 2) - TR:.6e} {2 / F0:.6e})
Xc1 cs cb vdd vss bench_inv
Xc2 cb ck2 vdd vss bench_inv

* detector into the loop filter
Xsspd tp tn ref ck2 out g1 g0 ibias en vdd vss sspd
Vm out vctrl 0
Xlpf vctrl 0 0 0 0 0 0 0 vdd vss lpf
Vg1 g1 0 0
Vg0 g0 0 {vdd}
Ven en 0 {vdd}
.ic v(vctrl)=0.6 v(xlpf.c1n)=0.6 v(out)=0.6

.control
tran 2p {tstop:.6e} 0 {1 / (50 * F0):.4e}
wrdata {name}.dat v(xsspd.hp) v(xsspd.hn) i(Vm) i(Vkp) i(Vkn) v(xsspd.trk) v(tp) v(tn)
echo APASILO_DONE
quit
.endc
.end
"""


def run(offsets, vdd, name, static=False):
    d = spice.run(BENCH, name, deck(offsets, vdd, name, static))
    a = spice.read_wrdata(d / f"{name}.dat")
    return dict(t=a[:, 0], hp=a[:, 1], hn=a[:, 3], iout=a[:, 5], itp=a[:, 7], itn=a[:, 9],
                trk=a[:, 11], tp=a[:, 13], tn=a[:, 15])


# ==============================================================================
# Measurements
# ==============================================================================

def per_cycle(r, offsets, vdd):
    """Held differential voltage and pump charge into the filter of each cycle. The
    held voltage is the mean over two carrier periods from 3 ns after the edge, as the
    drawn hold nodes carry a ripple at the carrier."""
    t = r["t"]
    vd = r["hp"] - r["hn"]
    vs, q = [], []
    for k, off in enumerate(offsets):
        te = T0 + k * TREF + off
        tw = np.linspace(te + 3e-9, te + 3e-9 + 2 / F0, 101)
        vs.append(np.mean(np.interp(tw, t, vd)))
        m = (t >= te) & (t < te + TREF)
        q.append(np.trapezoid(r["iout"][m], t[m]))
    return np.array(vs), np.array(q)


def zero_of(x, y):
    """x at which y, rising or falling through the middle of x, crosses zero."""
    i = np.where(np.sign(y[:-1]) != np.sign(y[1:]))[0]
    if len(i) == 0:
        raise spice.BenchError("no zero crossing in the fine sweep")
    j = i[np.argmin(np.abs(x[i]))]
    return x[j] - y[j] * (x[j + 1] - x[j]) / (y[j + 1] - y[j])


# ==============================================================================
# Bench
# ==============================================================================

def main():
    c = spice.corner()
    vdd = c["vdd"]
    log(f"sspd bench at {c['name']}: vdd {vdd} V, {c['temp']} C")
    per = 1 / F0

    # coarse sweep, one carrier period in 12 steps
    steps = np.arange(12) * per / 12
    offs = np.concatenate([[0.0], steps])
    r1 = run(offs, vdd, "coarse")
    vs, _ = per_cycle(r1, offs, vdd)
    vs = vs[1:]
    w = 2 * np.pi * F0
    M = np.column_stack([np.sin(w * steps), np.cos(w * steps), np.ones_like(steps)])
    (a, b, cm), *_ = np.linalg.lstsq(M, vs, rcond=None)
    amp = float(np.hypot(a, b))
    phi = np.arctan2(b, a)
    resid = vs - M @ np.array([a, b, cm])
    log(f"coarse: amp {amp*1e3:.1f} mV, offset {cm*1e3:.2f} mV, fit rms {np.std(resid)*1e3:.2f} mV")
    if amp < 0.02:
        raise spice.BenchError(f"sampled amplitude {amp*1e3:.1f} mV: the sampler does not sample")
    dt0 = ((-phi - np.arcsin(np.clip(-cm / amp, -1, 1))) % (2 * np.pi)) / w
    log(f"zero crossing at REF offset {dt0*1e12:.1f} ps")

    # fine sweep, 5 ps steps about the zero crossing
    fine = np.arange(-40, 41, 5) * 1e-12
    offs2 = np.concatenate([[dt0], dt0 + fine])
    r2 = run(offs2, vdd, "fine")
    vs2, q2 = per_cycle(r2, offs2, vdd)
    vs2, q2 = vs2[1:], q2[1:]
    for x, v, qq in zip(fine, vs2, q2):
        log(f"  dt {x*1e12:+5.0f} ps  v {v*1e3:+8.2f} mV  q {qq*1e15:+8.2f} fC")
    core = np.abs(fine) <= 10.01e-12
    kpd = np.polyfit(fine[core], vs2[core], 1)[0]
    lin = kpd * fine
    ok = np.abs(vs2 - vs2[np.argmin(np.abs(fine))] - lin) <= 0.1 * np.abs(lin) + 1e-3
    rng = 0.0
    for x in sorted(np.abs(fine)):
        if all(ok[np.abs(fine) <= x + 1e-15]):
            rng = x
    qv = np.polyfit(vs2[core], q2[core], 1)[0]

    # static offset, from the held voltage at zero pump charge less the sampler's
    # own offset (the fitted sine's mean)
    x_q0 = zero_of(fine, q2)
    v_q0 = np.interp(x_q0, fine, vs2)
    offset = np.arcsin(np.clip((v_q0 - cm) / amp, -1, 1)) / w
    log(f"pump charge zero at REF offset {x_q0*1e12:+.2f} ps, held {v_q0*1e3:+.2f} mV")

    # kick at lock, less the same run with REF held low
    nk = 4
    offs3 = np.full(nk, dt0 + x_q0)
    r3 = run(offs3, vdd, "lock")
    r4 = run(offs3, vdd, "static", static=True)
    # each cycle's track pulse, from the track gate
    t = r3["t"]
    pulses = []
    for k in range(1, nk):
        te = T0 + k * TREF + offs3[k]
        idx = np.where((t > te) & (t < te + 1.5e-9) & (r3["trk"] > 0.9 * vdd))[0]
        if len(idx) < 10:
            raise spice.BenchError("no track pulse seen on xsspd.trk")
        pulses.append((t[idx[0]], t[idx[-1]]))
        log(f"  track {t[idx[0]]*1e9:.3f}..{t[idx[-1]]*1e9:.3f} ns "
            f"({(t[idx[-1]]-t[idx[0]])*1e12:.0f} ps)")

    # kick up to 50 ps after the track pulse, and what is left 1 ns after it
    tg = np.arange(T0, T0 + nk * TREF, 0.5e-12)
    kick, knet = [], []
    for key in ("itp", "itn"):
        di = np.interp(tg, t, r3[key]) - np.interp(tg, r4["t"], r4[key])
        for t_on, t_off in pulses[:-1]:
            m = (tg >= t_on - 50e-12) & (tg < t_off + 1e-9)
            qrun = np.cumsum(di[m]) * 0.5e-12
            kick.append(np.max(np.abs(qrun[tg[m] < t_off + 50e-12])))
            knet.append(abs(qrun[-1]))

    # tank load, i = C dv/dt + G v + I0 while tracking and while holding
    # A fit over less than about a third of a carrier period is ill-conditioned, so
    # a shorter pulse leaves the load figures out.
    v, i = r3["tp"], r3["itp"]
    dv = np.gradient(v, t)
    ctr, cho = [], []
    fit_ok = True
    for t_on, t_off in pulses:
        mt = (t > t_on + 40e-12) & (t < t_off - 5e-12)
        fit_ok &= (t_off - t_on - 45e-12) >= 0.35 / F0
        mh = (t > t_off + 2e-9) & (t < t_off + 4e-9)
        for mm, lst in ((mt, ctr), (mh, cho)):
            A = np.column_stack([dv[mm], v[mm] - vdd, np.ones(mm.sum())])
            sol, *_ = np.linalg.lstsq(A, i[mm], rcond=None)
            lst.append(sol[0])

    spice.figure("kpd_mv_per_ps", kpd * 1e3 / 1e12)
    spice.figure("sampled_amp_mv", amp * 1e3)
    spice.figure("lin_range_ps", rng * 1e12)
    spice.figure("q_per_v_fc", qv * 1e15)
    spice.figure("offset_ps", offset * 1e12)
    if fit_ok:
        spice.figure("load_track_ff", np.mean(ctr) * 1e15)
        spice.figure("load_hold_ff", np.mean(cho) * 1e15)
        spice.figure("load_delta_ff", (np.mean(ctr) - np.mean(cho)) * 1e15)
    else:
        log("track pulse too short for the load fit: no load figures")
    spice.figure("kick_fc", np.max(kick) * 1e15)
    spice.figure("kick_net_fc", np.max(knet) * 1e15)


if __name__ == "__main__":
    spice.main_guard(main)
