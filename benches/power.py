"""Supply power of the whole transistor top, and of the bias and output buffer alone.

Figures (stdout):
  total_mw       average vdd power of the top netlist over whole REF cycles after
                 start-up: power-on from zero (uic), bias started by its own start-up,
                 oscillator started (a differential kick), REF at 100 MHz,
                 pump on, clk_out loaded with 100 fF, codes b=16 d=0 f=32 g=1, vctrl
                 forced to 0.6 V through 1 kOhm (the pump still runs and its current
                 still comes from vdd; the filter cannot move vctrl away from mid range)
  obuf_mw        obuf alone: tank-like differential sine (+-0.35 V each side around
                 vdd, 3.2 GHz), 100 fF on clk_out, en high
  obuf_duty_pct  duty of that clk_out at vdd/2
  bias_mw        cgm_bias alone, every output into a diode-connected NMOS (2u/0.5u)
Everything else (start time of the bias, output currents, oscillator frequency,
which cells were stand-ins) goes to stderr.
"""
import os
import sys

import numpy as np

import meas
import spice

BENCH = "power"
F_REF = 100e6
F_CAR = 3.2e9
STEPS_PER_CYCLE = 50            # carrier cycles, for tmax
SETTLE_REF = 10                 # REF cycles before the power window (start-up)
MEASURE_REF = 10                # REF cycles averaged
OBUF_SETTLE = 32                # carrier cycles before the obuf window
OBUF_MEASURE = 32               # carrier cycles averaged
TANK_AMP = 0.35                 # each side, volts
VCTRL_MID = 0.6
R_FORCE = 1e3
C_LOAD = 100e-15
BIAS_EN_AT = 100e-9             # en of the bias rises here (start-time check)
BIAS_STOP = 2e-6


def log(msg):
    print(msg, file=sys.stderr, flush=True)


def standins():
    """Cells taken from stand_in/ in this run (outside signoff only)."""
    if os.environ.get("SIGNOFF_HEADER"):
        return []
    sub = os.environ.get("APASILO_STANDIN", "")
    if sub == "all":
        return list(spice.CELLS)
    return [c for c in sub.split(",") if c]


def meas_values(text, names):
    """Values of `meas` results `names` from an ngspice log; BenchError if one is missing."""
    out = {}
    for line in text.splitlines():
        parts = line.split()
        if len(parts) >= 3 and parts[0] in names and parts[1] == "=":
            out[parts[0]] = float(parts[2])
    missing = [n for n in names if n not in out]
    if missing:
        raise spice.BenchError(f"ngspice measured no {missing}")
    return out


def run_meas(name, deck, names):
    d = spice.run(BENCH, name, deck)
    return d, meas_values((d / f"{name}.log").read_text(errors="replace"), names)


def duty(t, v, level):
    """High fraction of v (percent), averaged over whole cycles."""
    r = meas.crossings(t, v, level, rising=True)
    f = meas.crossings(t, v, level, rising=False)
    if len(r) < 3:
        raise spice.BenchError(f"clk_out toggles {len(r)} times: no duty")
    highs = [f[f > x][0] - x for x in r[:-1] if np.any(f > x)]
    return 100 * np.mean(highs) / np.mean(np.diff(r))


def bias_run():
    vdd = spice.corner()["vdd"]
    outs = ["ibias_osc", "ibias_dly", "ibias_inj", "ibias_sspd"]
    lines = ["* power: cgm_bias alone, outputs into diode-connected NMOS",
             spice.includes(BENCH, spice.CELLS),
             "Vdd vdd 0 {vdd}",
             f"Ven en 0 pulse(0 {{vdd}} {BIAS_EN_AT:.4g} 100p 100p 1 2)",
             "xb " + " ".join(outs) + " en vdd 0 cgm_bias"]
    for k, o in enumerate(outs):
        lines += [f"Vm{k} {o} d{k} 0",
                  f"XD{k} d{k} d{k} 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1"]
    t0, t1 = BIAS_STOP - 0.5e-6, BIAS_STOP
    lines += [".option method=trap", ".control",
              f"tran 1n {BIAS_STOP:.4g}",
              f"meas tran pwb_idd avg i(Vdd) from={t0:.4g} to={t1:.4g}",
              f"meas tran pwb_off avg i(Vm0) from=10n to={BIAS_EN_AT - 10e-9:.4g}"]
    lines += [f"meas tran pwb_i{k} avg i(Vm{k}) from={t0:.4g} to={t1:.4g}" for k in range(4)]
    lines += [f"meas tran pwb_tst when i(Vm0)={0.9 * 50e-6:.4g} rise=1",
              "echo APASILO_DONE", "quit", ".endc", ".end"]
    names = ["pwb_idd", "pwb_off", "pwb_tst"] + [f"pwb_i{k}" for k in range(4)]
    _, m = run_meas("bias", "\n".join(lines) + "\n", names)
    cur = [m[f"pwb_i{k}"] for k in range(4)]
    log(f"bias: outputs {', '.join(f'{c * 1e6:.2f}' for c in cur)} uA; "
        f"off (en low) {m['pwb_off'] * 1e9:.3f} nA; "
        f"start (90 % of 50 uA) {(m['pwb_tst'] - BIAS_EN_AT) * 1e9:.1f} ns after en")
    return -m["pwb_idd"] * vdd * 1e3


def obuf_run():
    vdd = spice.corner()["vdd"]
    tc = 1 / F_CAR
    tstop = (OBUF_SETTLE + OBUF_MEASURE) * tc
    t0 = OBUF_SETTLE * tc
    lines = ["* power: obuf alone, tank-like differential sine, 100 fF load",
             spice.includes(BENCH, spice.CELLS),
             "Vdd vdd 0 {vdd}",
             "Vmo vdd vddo 0",
             "Ven en 0 {vdd}",
             f"Vp tp 0 sin({{vdd}} {TANK_AMP} {F_CAR:.6g})",
             f"Vn tn 0 sin({{vdd}} {-TANK_AMP} {F_CAR:.6g})",
             "xo tp tn clk_out en vddo 0 obuf",
             f"Cl clk_out 0 {C_LOAD:.4g}",
             ".option method=trap", ".control",
             f"tran {tc / STEPS_PER_CYCLE:.4g} {tstop:.4g} 0 {tc / STEPS_PER_CYCLE:.4g}",
             f"meas tran pwo_idd avg i(Vmo) from={t0:.6g} to={tstop:.6g}",
             f"wrdata obuf_clk.txt v(clk_out)",
             "echo APASILO_DONE", "quit", ".endc", ".end"]
    d, m = run_meas("obuf", "\n".join(lines) + "\n", ["pwo_idd"])
    a = spice.read_wrdata(d / "obuf_clk.txt")
    w = a[:, 0] >= t0
    dty = duty(a[w, 0], a[w, 1], vdd / 2)
    log(f"obuf: clk_out {a[w, 1].min():.3f}..{a[w, 1].max():.3f} V")
    return m["pwo_idd"] * vdd * 1e3, dty


def top_run():
    vdd = spice.corner()["vdd"]
    tref = 1 / F_REF
    t0 = SETTLE_REF * tref
    tstop = (SETTLE_REF + MEASURE_REF) * tref
    tmax = 1 / F_CAR / STEPS_PER_CYCLE
    lines = ["* power: whole top netlist running, average vdd power over whole REF cycles",
             spice.includes(BENCH, spice.CELLS),
             "Vdd vdd 0 {vdd}",
             f"Vref ref 0 pulse(0 {{vdd}} 1n 50p 50p {tref / 2 - 50e-12:.4g} {tref:.4g})",
             f"Vc vmid 0 {VCTRL_MID}",
             f"Rc vmid vctrl {R_FORCE:.4g}",
             f"Cl clk_out 0 {C_LOAD:.4g}",
             "x1 ref clk_out vctrl vdd 0 apasilo b=16 d=0 f=32 g=1 pre=0 pump=1",
             # power-on from zero (uic): the whole top's operating point does not
             # converge; the bias starts by itself and the kick starts the tank
             f".ic v(x1.xchip.xcore.tp)={vdd + 0.15:.4f} v(x1.xchip.xcore.tn)={vdd - 0.15:.4f}",
             ".option method=trap",
             ".save i(Vdd) v(x1.xchip.xcore.tp) v(x1.xchip.xcore.tn) v(clk_out) v(vctrl)",
             ".control",
             f"tran {tmax:.4g} {tstop:.4g} 0 {tmax:.4g} uic",
             f"meas tran pwt_idd avg i(Vdd) from={t0:.6g} to={tstop:.6g}",
             f"meas tran pwt_vc avg v(vctrl) from={t0:.6g} to={tstop:.6g}",
             f"wrdata top_wave.txt v(x1.xchip.xcore.tp,x1.xchip.xcore.tn) v(clk_out)",
             "echo APASILO_DONE", "quit", ".endc", ".end"]
    d, m = run_meas("top", "\n".join(lines) + "\n", ["pwt_idd", "pwt_vc"])
    a = spice.read_wrdata(d / "top_wave.txt")
    w = a[:, 0] >= t0
    t, vt, vc = a[w, 0], a[w, 1], a[w, 3]
    try:
        f_tank = meas.frequency(t, vt)
        f_clk = meas.frequency(t, vc, level=vdd / 2)
    except ValueError as e:
        raise spice.BenchError(f"top: {e} (oscillator or obuf not running)")
    amp = (vt.max() - vt.min()) / 2
    log(f"top: tank {f_tank / 1e9:.4f} GHz, {amp:.3f} V peak differential; clk_out "
        f"{f_clk / 1e9:.4f} GHz, duty {duty(t, vc, vdd / 2):.2f} %; "
        f"vctrl mean {m['pwt_vc']:.3f} V")
    if abs(f_clk - f_tank) > 0.01 * f_tank or amp < 0.2:
        raise spice.BenchError("top: the oscillator or obuf is not running as it should")
    (d / "top_wave.txt").unlink()
    return -m["pwt_idd"] * vdd * 1e3


def main():
    c = spice.corner()
    si = standins()
    log(f"power at {c['name']}: stand-ins: {', '.join(si) if si else 'none'}")
    (spice.run_dir(BENCH) / "standins.txt").write_text((",".join(si) or "none") + "\n")
    bias_mw = bias_run()
    obuf_mw, obuf_duty = obuf_run()
    total_mw = top_run()
    spice.figure("total_mw", total_mw)
    spice.figure("obuf_mw", obuf_mw)
    spice.figure("obuf_duty_pct", obuf_duty)
    spice.figure("bias_mw", bias_mw)


if __name__ == "__main__":
    spice.main_guard(main)
