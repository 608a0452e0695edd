"""sspd bench: detector gain of the sub-sampling detector and its pump.

The cell alone (its schematic netlist, or the corner's netlist under signoff) with an
ideal differential tank: tp/tn = vdd +- 0.3 V sin(2 pi 3.2 GHz t), ck2 an ideal 1.6 GHz
rail-to-rail clock, out held at 0.6 V by a source that measures the pump's charge.
REF is 100 MHz; its rising edge is moved from cycle to cycle by fixed steps.

Run 1 (coarse): 12 steps over one carrier period, one REF cycle each; a sine fitted to the
held differential voltage gives the sampled amplitude and the REF offset dt0 at which
the sampling instant sits on a zero crossing of positive slope.
Run 2 (fine): dt0 - 40 ps .. dt0 + 40 ps in 5 ps steps, one cycle each: detector gain
(slope at zero), linear range, and the pump's charge per REF cycle against the held
voltage (Gm x window).
Run 3 (lock): 4 cycles with the edge on the zero crossing (the first a warm-up); run 4:
the same with REF held low (the sampler holds).  Run 4's tank current is subtracted from
run 3's: kick_fc is the largest charge moved into tp or tn during the track pulse
(running integral, first 350 ps after the edge), kick_net_fc what is left 1 ns after the
edge.  The tank-side capacitance is fitted from run 3's tank current while tracking and
while holding.  Runs 1 and 2 start with one warm-up cycle, not used.

Internal nets read: xsspd.hp, xsspd.hn (held voltages) and xsspd.trk (track pulse).
Figures (stdout): sspd.kpd_mv_per_ps, sspd.sampled_amp_mv, sspd.lin_range_ps,
sspd.q_per_v_fc, sspd.gm_window_us (Gm x D, uS), sspd.load_track_ff, sspd.load_hold_ff,
sspd.load_delta_ff, sspd.kick_fc, sspd.kick_net_fc.
"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402

BENCH = "sspd"
F0 = 3.2e9
TREF = 10e-9
AMP = 0.3
T0 = 2e-9            # first REF edge
TR = 20e-12          # REF edge time


def log(*a):
    print(*a, file=sys.stderr, flush=True)


def includes():
    """Corner header and the sspd netlist only (the bench needs no coil or top)."""
    d = spice.run_dir(BENCH)
    hdr = os.environ.get("SIGNOFF_HEADER")
    net = os.environ.get("SIGNOFF_NETLIST")
    if not hdr:
        hdr, net = d / "header.spice", d / "cells.spice"
        spice._own_header(hdr)
        spice._own_cells(net, ["sspd"])
    for f in (Path(hdr), Path(net)):
        if not f.exists():
            raise spice.BenchError(f"missing file {f}")
    return f".include {hdr}\n.include {net}\n"


def ref_pwl(offsets, vdd, static=False):
    """REF: one rising edge a cycle at T0 + k*TREF + offset_k, falling half a period later."""
    pts = [(0.0, 0.0)]
    if not static:
        for k, off in enumerate(offsets):
            t = T0 + k * TREF + off
            pts += [(t, 0.0), (t + TR, vdd), (t + TREF / 2, vdd), (t + TREF / 2 + TR, 0.0)]
    return "PWL(" + " ".join(f"{t:.6e} {v:.4g}" for t, v in pts) + ")"


def deck(offsets, vdd, name, static=False):
    tstop = T0 + len(offsets) * TREF
    return includes() + f"""
* sspd bench: {name}
.option method=trap
Vdd vdd 0 {vdd}
Vss vss 0 0
Ib vdd ibias DC 50u
Vtp tp 0 SIN({vdd} {AMP} {F0} 0 0 0)
Vtn tn 0 SIN({vdd} {-AMP} {F0} 0 0 0)
Vref ref 0 {ref_pwl(offsets, vdd, static)}
Vck2 ck2 0 PULSE(0 {vdd} 0.1n 20p 20p {0.5 / (F0 / 2) - 20e-12:.6e} {2 / F0:.6e})
Vout out 0 0.6
Vg1 g1 0 0
Vg0 g0 0 {vdd}
Ven en 0 {vdd}
Xsspd tp tn ref ck2 out g1 g0 ibias en vdd vss sspd
.control
tran 2p {tstop:.6e} 0 {1 / (50 * F0):.4e}
wrdata {name}.dat v(xsspd.hp) v(xsspd.hn) i(Vout) i(Vtp) i(Vtn) v(xsspd.trk) v(tp)
echo APASILO_DONE
quit
.endc
.end
"""


def run(offsets, vdd, name, static=False):
    d = spice.run(BENCH, name, deck(offsets, vdd, name, static))
    a = spice.read_wrdata(d / f"{name}.dat")
    t = a[:, 0]
    return dict(t=t, hp=a[:, 1], hn=a[:, 3], iout=a[:, 5], itp=a[:, 7], itn=a[:, 9],
                trk=a[:, 11], tp=a[:, 13])


def per_cycle(r, offsets, vdd):
    """Held differential voltage (3 ns after each edge) and pump charge (into out) of each cycle."""
    t = r["t"]
    vs, q = [], []
    for k, off in enumerate(offsets):
        te = T0 + k * TREF + off
        vd = r["hp"] - r["hn"]
        vs.append(np.interp(te + 3e-9, t, vd))
        m = (t >= te) & (t < te + TREF)
        # i(Vout) is the current into the source's + terminal: charge out of the pump is -i
        q.append(-np.trapezoid(r["iout"][m], t[m]))
    return np.array(vs), np.array(q)


def main():
    c = spice.corner()
    vdd = c["vdd"]
    log(f"sspd bench at {c['name']}: vdd {vdd} V, {c['temp']} C")
    per = 1 / F0
    # run 1: coarse, one carrier period
    steps = np.arange(12) * per / 12
    offs = np.concatenate([[0.0], steps])      # one warm-up cycle (the op's held state)
    r1 = run(offs, vdd, "coarse")
    vs, _ = per_cycle(r1, offs, vdd)
    vs = vs[1:]
    w = 2 * np.pi * F0
    M = np.column_stack([np.sin(w * steps), np.cos(w * steps), np.ones_like(steps)])
    (a, b, cm), *_ = np.linalg.lstsq(M, vs, rcond=None)
    amp = float(np.hypot(a, b))
    phi = np.arctan2(b, a)          # vs = amp*sin(w*dt + phi) + cm
    resid = vs - M @ np.array([a, b, cm])
    log(f"coarse: amp {amp*1e3:.1f} mV, offset {cm*1e3:.2f} mV, fit rms {np.std(resid)*1e3:.2f} mV")
    if amp < 0.02:
        raise spice.BenchError(f"sampled amplitude {amp*1e3:.1f} mV: the sampler does not sample")
    # zero crossing of positive slope: w*dt0 + phi = 0 (mod 2 pi), with the offset removed
    dt0 = ((-phi - np.arcsin(np.clip(-cm / amp, -1, 1))) % (2 * np.pi)) / w
    log(f"zero crossing at REF offset {dt0*1e12:.1f} ps")
    # run 2: fine sweep about the zero crossing
    fine = np.arange(-40, 41, 5) * 1e-12
    offs2 = np.concatenate([[dt0], dt0 + fine])
    r2 = run(offs2, vdd, "fine")
    vs2, q2 = per_cycle(r2, offs2, vdd)
    vs2, q2 = vs2[1:], q2[1:]
    for x, v, qq in zip(fine, vs2, q2):
        log(f"  dt {x*1e12:+5.0f} ps  v {v*1e3:+8.2f} mV  q {qq*1e15:+8.2f} fC")
    core = np.abs(fine) <= 10.01e-12
    kpd = np.polyfit(fine[core], vs2[core], 1)[0]           # V/s
    lin = kpd * fine
    ok = np.abs(vs2 - vs2[np.argmin(np.abs(fine))] - lin) <= 0.1 * np.abs(lin) + 1e-3
    # linear range: the largest symmetric |dt| up to which every point is within 10 %
    rng = 0.0
    for x in sorted(np.abs(fine)):
        if all(ok[np.abs(fine) <= x + 1e-15]):
            rng = x
    # pump charge per held volt: slope of q against v over the central points
    qv = np.polyfit(vs2[core], q2[core], 1)[0]
    gmd = qv / TREF
    # run 3: at lock (REF edge on the zero crossing), 4 cycles; run 4: REF static (holding)
    nk = 4
    offs3 = np.full(nk, dt0)
    r2 = run(offs3, vdd, "lock")
    r3 = run(offs3, vdd, "static", static=True)
    tg = np.arange(T0, T0 + nk * TREF, 0.5e-12)
    kick, knet = [], []
    for key in ("itp", "itn"):
        di = np.interp(tg, r2["t"], r2[key]) - np.interp(tg, r3["t"], r3[key])
        for k in range(1, nk - 1):                # the first cycle is the warm-up
            te = T0 + k * TREF + offs3[k]
            m = (tg >= te - 50e-12) & (tg < te + 1e-9)
            qrun = np.cumsum(di[m]) * 0.5e-12
            kick.append(np.max(np.abs(qrun[tg[m] < te + 0.35e-9])))   # over the track pulse
            knet.append(abs(qrun[-1]))                               # left 1 ns after the edge
    # tank-side capacitance: fit i = C dv/dt + G v + I0 over the track pulse and in hold
    t, v, i = r2["t"], r2["tp"], -r2["itp"]
    dv = np.gradient(v, t)
    ctr, cho = [], []
    for k in range(1, nk):
        te = T0 + k * TREF + offs3[k]
        m = (t > te) & (t < te + 1.5e-9)
        on = m & (r2["trk"] > 0.9 * vdd)
        idx = np.where(on)[0]
        if len(idx) < 10:
            raise spice.BenchError("no track pulse seen on xsspd.trk")
        t_on, t_off = t[idx[0]], t[idx[-1]]
        mt = (t > t_on + 40e-12) & (t < t_off - 5e-12)
        mh = (t > t_off + 2e-9) & (t < t_off + 4e-9)
        for mm, lst in ((mt, ctr), (mh, cho)):
            A = np.column_stack([dv[mm], v[mm] - vdd, np.ones(mm.sum())])
            sol, *_ = np.linalg.lstsq(A, i[mm], rcond=None)
            lst.append(sol[0])
        log(f"  track {t_on*1e9:.3f}..{t_off*1e9:.3f} ns ({(t_off-t_on)*1e12:.0f} ps)")
    spice.figure("kpd_mv_per_ps", kpd * 1e3 / 1e12)
    spice.figure("sampled_amp_mv", amp * 1e3)
    spice.figure("lin_range_ps", rng * 1e12)
    spice.figure("q_per_v_fc", qv * 1e15)
    spice.figure("gm_window_us", gmd * 1e6)
    spice.figure("load_track_ff", np.mean(ctr) * 1e15)
    spice.figure("load_hold_ff", np.mean(cho) * 1e15)
    spice.figure("load_delta_ff", (np.mean(ctr) - np.mean(cho)) * 1e15)
    spice.figure("kick_fc", np.max(kick) * 1e15)
    spice.figure("kick_net_fc", np.max(knet) * 1e15)


if __name__ == "__main__":
    spice.main_guard(main)
