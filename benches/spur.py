"""spur bench: reference spur of the sampler and pump on the live transistor tank.

Specification: the larger sideband at 100 MHz offset, in dBc, from the ripple of the
control voltage times the measured oscillator gain, and from the detector's kick on
the tank.  Everything is measured here, at this corner, on the top netlist (every leaf
cell; APASILO_STANDIN may swap cells for their stand-ins while designing):

1. Gain run (pump off, vctrl forced; the loop's codes: at tt the design's b and d as the
   loop bench takes them, at slow and fast d = 0, the reset code, and b = 16 first): two points,
   vctrl = V_RUN and V_RUN + 2*DV_K, 72 carrier cycles each; REF is low until T_REF0,
   then gives one edge.  Kvco = df/dv between them.  If f(V_RUN) is more than one bank
   step (0.45 %) from 3.2 GHz, b moves by the rounded number of steps and the run is
   repeated once (the short band search).
   From the V_RUN point: the tank's rising zero crossings before T_REF0 (its period T
   and phase) and the track pulse x1.xchip.xcore.xsspd.trk after the edge (the delay from a REF
   edge to the sampling instant).
2. Run B: the same deck with the pump on and the filter live (vctrl and C1's node start
   at V_RUN, pre = 0): identical to the V_RUN point until REF's first edge, which is
   placed so the sampling instant falls on a falling zero crossing (the stable one,
   as a run started on a rising crossing showed), REF period = 32*T; so the loop
   starts locked.  Over the last N_AN whole REF cycles:
   (b) FM term: the 100 MHz component Vr of vctrl (linear trend removed) ->
       20*log10(Kvco*Vr/(2*fref));
   (c) kick and switched-load term: the tank's rising zero crossings against a line
       (plus a quadratic term for the loop's slow settling) fitted with a 100 MHz sine;
       that sine's amplitude as phase, beta (rad) -> 20*log10(beta/2).
   ref_spur_dbc: worst case, amplitudes added: 20*log10(beta_fm/2 + beta_pm/2).  (c)
   already holds the FM of (b) as the tank integrates it, so the sum is an upper bound.
Figures (the bench's name spur. is signoff's prefix): ref_spur_dbc, fm_dbc, pm_dbc,
kvco_mhz_per_v, ripple_mv, pm_ps, static_phase_ps, code_b, code_d.
"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import meas  # noqa: E402
import spice  # noqa: E402
from loop_tran import CODES_TT  # noqa: E402

BENCH = "spur"
N = 32
F_NOM = 3.2e9
STEP = 0.0045        # bank step, relative
V_RUN = 0.55         # vctrl of the run
DV_K = 0.05          # Kvco from V_RUN to V_RUN + 2*DV_K
T_REF0 = 15e-9       # REF held low until here: the tank settles from its kick
T_GAIN = 22.5e-9     # length of a gain point (72 carrier cycles)
N_B = 5              # REF cycles of run B
N_AN = 4             # last whole REF cycles analysed
STEPS = 50           # time steps a carrier cycle


def log(*a):
    print(*a, file=sys.stderr, flush=True)


def live_deck(b, d, vdd, pump, ref_src, tstop, vpoints=None, name="run"):
    """The top netlist on the live tank.  vpoints: forced vctrl levels (one transient
    each, pump off) -> files NAME_k.dat; else the filter is live -> NAME.dat."""
    tmax = 1 / (STEPS * F_NOM)
    v0 = vpoints[0] if vpoints else V_RUN
    lines = [f"* spur: live tank, {name}",
             spice.includes(BENCH, spice.CELLS),
             f".param pv={v0}",
             f"Vdd vdd 0 {vdd}",
             f"Vref ref 0 {ref_src}",
             "Cl clk_out 0 100f",
             f"x1 ref clk_out vctrl vdd 0 apasilo b={b} d={d} f=32 g=1 pre=0 pump={pump}"]
    if vpoints:
        lines += ["Vc vctrl 0 {pv}",
                  f".ic v(x1.xchip.xcore.tp)={vdd + 0.15:.4f} v(x1.xchip.xcore.tn)={vdd - 0.15:.4f}"]
    else:
        lines += [f".ic v(x1.xchip.xcore.tp)={vdd + 0.15:.4f} v(x1.xchip.xcore.tn)={vdd - 0.15:.4f} v(vctrl)={V_RUN} "
                  f"v(x1.xchip.xlpf.c1n)={V_RUN}"]
    lines += [".option method=trap",
              ".save v(x1.xchip.xcore.tp) v(x1.xchip.xcore.tn) v(vctrl) v(ref) v(x1.xchip.xcore.xsspd.trk)",
              ".control"]
    outs = "v(x1.xchip.xcore.tp,x1.xchip.xcore.tn) v(vctrl) v(ref) v(x1.xchip.xcore.xsspd.trk)"
    if vpoints:
        for k, v in enumerate(vpoints):
            if k:
                lines += [f"alterparam pv={v}", "reset"]
            lines += [f"tran {tmax:.4g} {tstop:.6e} 0 {tmax:.4g}",
                      f"wrdata {name}_{k}.dat {outs}", "destroy all"]
    else:
        lines += [f"tran {tmax:.4g} {tstop:.6e} 0 {tmax:.4g}", f"wrdata {name}.dat {outs}"]
    lines += ["echo APASILO_DONE", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _cols(a):
    return dict(t=a[:, 0], v=a[:, 1], vc=a[:, 3], ref=a[:, 5], trk=a[:, 7])


def ref_pulse(vdd, t1, period, tr=20e-12):
    return (f"PULSE(0 {vdd} {t1:.6e} {tr:.3e} {tr:.3e} {period / 2 - tr:.6e} {period:.6e})")


def gain_run(b, d, vdd, tag):
    """Two forced-vctrl points; returns f at each, Kvco, the V_RUN point's waveform."""
    vp = [V_RUN, V_RUN + 2 * DV_K]
    dd = spice.run(BENCH, tag, live_deck(b, d, vdd, 0, ref_pulse(vdd, T_REF0, 10e-9), T_GAIN,
                                         vpoints=vp, name=tag))
    f, w0 = [], None
    for k in range(2):
        w = _cols(spice.read_wrdata(dd / f"{tag}_{k}.dat"))
        try:
            f.append(meas.frequency(w["t"], w["v"], t_from=T_REF0 - 7.5e-9, t_to=T_GAIN))
        except ValueError as e:
            raise spice.BenchError(f"{tag} b={b} vctrl={vp[k]}: {e} (no oscillation?)")
        if k == 0:
            w0 = w
    kvco = (f[1] - f[0]) / (vp[1] - vp[0])
    log(f"  b {b} d {d}: f({vp[0]}) {f[0]/1e6:.2f} MHz, f({vp[1]}) {f[1]/1e6:.2f} MHz, "
        f"Kvco {kvco/1e6:.1f} MHz/V")
    return f[0], kvco, w0


def main():
    c = spice.corner()
    vdd = c["vdd"]
    log(f"spur bench at {c['name']}: vdd {vdd} V, {c['temp']} C")
    # the loop's codes: at tt the design's (the loop bench's CODES_TT), elsewhere the
    # reset code d = 0 with a band found below, as the loop bench takes them
    b, d = (CODES_TT["b"], CODES_TT["d"]) if c["name"] == "tt" else (16, 0)
    f0, kvco, ra = gain_run(b, d, vdd, "gain")
    # code up = frequency down: a tank below 3.2 GHz needs a lower code
    nstep = int(np.round((F_NOM / f0 - 1) / STEP))
    if abs(nstep) >= 1:
        b = int(np.clip(b - nstep, 0, 31))
        f0, kvco, ra = gain_run(b, d, vdd, "gain2")
    if kvco <= 0:
        raise spice.BenchError(f"Kvco {kvco/1e6:.1f} MHz/V is not of the loop's sign")
    tc = meas.crossings(ra["t"], ra["v"], 0.0, rising=True)
    pre = tc[(tc > T_REF0 - 7.5e-9) & (tc < T_REF0)]
    if len(pre) < 10:
        raise spice.BenchError("the tank does not oscillate before REF starts")
    k = np.arange(len(pre))
    per, t0 = np.polyfit(k, pre, 1)
    fosc = 1 / per
    # delay from a REF edge to the end of its track pulse (the sampling instant)
    fall = meas.crossings(ra["t"], ra["trk"], vdd / 2, rising=False)
    redge = meas.crossings(ra["t"], ra["ref"], vdd / 2, rising=True)
    fall = fall[fall > redge[0]] if len(redge) else fall[:0]
    if len(fall) < 1:
        raise spice.BenchError("no track pulse after the REF edge")
    ts = fall[0] - redge[0]
    log(f"gain run: f {fosc/1e6:.3f} MHz, REF-to-sample {ts*1e12:.0f} ps")
    # run B: REF at fosc/32, first edge so the sampling instant hits the stable
    # crossing: the falling one (half a period after a rising one): started on a rising
    # crossing, a first run of this bench slipped by half a period to it (tt)
    tref = N * per
    kc = np.ceil((T_REF0 + ts - t0) / per)
    t1 = t0 + kc * per + per / 2 - ts - 10e-12   # REF edge centre: the edge takes 20 ps
    tb = t1 + N_B * tref + 1e-9
    dd = spice.run(BENCH, "run_b", live_deck(b, d, vdd, 1, ref_pulse(vdd, t1, tref), tb,
                                             name="run_b"))
    rb = _cols(spice.read_wrdata(dd / "run_b.dat"))
    t_from = t1 + (N_B - N_AN) * tref + 0.5e-9
    t_to = t_from + N_AN * tref
    fref = 1 / tref
    # (b) vctrl ripple at fref, linear trend removed
    m = (rb["t"] >= t_from) & (rb["t"] <= t_to)
    tt, vc = rb["t"][m], rb["vc"][m]
    vc = vc - np.polyval(np.polyfit(tt, vc, 1), tt)
    vr = meas.tone_amplitude(tt, vc, fref, t_from, t_to)
    fm_beta = kvco * vr / fref
    # (c) phase of the tank: rising zero crossings against a line (+ quadratic)
    cr = meas.crossings(rb["t"], rb["v"], 0.0, rising=True)
    cr = cr[(cr >= t_from) & (cr < t_to)]
    n = np.arange(len(cr))
    x = cr - cr[0]
    A = np.column_stack([np.ones_like(x), n, n ** 2,
                         np.sin(2 * np.pi * fref * cr), np.cos(2 * np.pi * fref * cr)])
    sol, *_ = np.linalg.lstsq(A, cr, rcond=None)
    pm_t = float(np.hypot(sol[3], sol[4]))        # seconds of timing modulation
    pm_beta = 2 * np.pi * pm_t / sol[1]
    # static phase: the sampling instants against the tank's crossings
    redges = meas.crossings(rb["t"], rb["ref"], vdd / 2, rising=True)
    redges = redges[(redges >= t_from) & (redges < t_to)] + ts
    err = meas.phase_error(redges, sol[1], cr[0] + sol[1] / 2)
    vcm = float(np.mean(rb["vc"][m]))
    log(f"run B: vctrl mean {vcm:.4f} V, ripple {vr*1e3:.3f} mV, pm {pm_t*1e15:.1f} fs, "
        f"sample-to-crossing {np.mean(err)*1e12:.1f} +- {np.std(err)*1e12:.2f} ps")
    if np.max(np.abs(err)) > 0.25 * per:
        raise spice.BenchError(f"run B did not stay locked: sample {np.max(np.abs(err))*1e12:.0f} ps "
                               "from the crossing")
    fm_dbc = meas.spur_dbc_from_phase(fm_beta)
    pm_dbc = meas.spur_dbc_from_phase(pm_beta)
    spice.figure("ref_spur_dbc", meas.spur_dbc_from_phase(fm_beta + pm_beta), "{:.2f}")
    spice.figure("fm_dbc", fm_dbc, "{:.2f}")
    spice.figure("pm_dbc", pm_dbc, "{:.2f}")
    spice.figure("kvco_mhz_per_v", kvco / 1e6)
    spice.figure("ripple_mv", vr * 1e3)
    spice.figure("pm_ps", pm_t * 1e12)
    spice.figure("static_phase_ps", float(np.mean(err)) * 1e12)
    spice.figure("code_b", b, "{:.0f}")
    spice.figure("code_d", d, "{:.0f}")


if __name__ == "__main__":
    spice.main_guard(main)
