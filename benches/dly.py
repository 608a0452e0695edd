# ==============================================================================
# dly.py              delay-line bench: delay against code, cell alone
# ==============================================================================
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import meas  # noqa: E402
import spice  # noqa: E402

BENCH           = "dly"
F_CAR           = 3.2e9
TC              = 1 / F_CAR
STEPS_PER_CYCLE = 50
CYCLES_PER_CODE = 8
SKIP_CYCLES     = 4
MARK_SLOT       = 20         # cycles of code 1's slot (the first)
MARK_CYCLE      = 8          # the input cycle left out in it
T_START         = 100e-12    # input starts toggling from rest
T_EDGE          = 20e-12     # input and code edges
ORDER           = list(range(1, 32)) + [0]


# ==============================================================================
# Decks
# ==============================================================================

def slot(k):
    """Start and end of the k-th code slot (seconds). Slot 0 (code 1) is MARK_SLOT
    cycles long."""
    if k == 0:
        return T_START, T_START + MARK_SLOT * TC
    t0 = T_START + (MARK_SLOT + (k - 1) * CYCLES_PER_CODE) * TC
    return t0, t0 + CYCLES_PER_CODE * TC


def input_pwl(vdd, invert):
    """PWL of ip (or in, inverted), a square wave from T_START with T_EDGE edges. The
    input cycle MARK_CYCLE is left out, so ip stays low through it."""
    lo, hi = (vdd, 0.0) if invert else (0.0, vdd)
    pts = [(0.0, lo)]
    n = MARK_SLOT + (len(ORDER) - 1) * CYCLES_PER_CODE
    for c in range(n):
        t = T_START + c * TC
        if c == MARK_CYCLE:
            continue
        pts += [(t, lo), (t + T_EDGE, hi), (t + TC / 2, hi), (t + TC / 2 + T_EDGE, lo)]
    return "pwl(" + " ".join(f"{a:.6g} {b:.4g}" for a, b in pts) + ")"


def code_pwl(bit, vdd):
    """PWL text of one code pin over the ORDER of codes."""
    pts = []
    for k, c in enumerate(ORDER):
        v = vdd * ((c >> bit) & 1)
        t0, t1 = slot(k)
        pts.append(f"{0.0 if k == 0 else t0:.6g} {v:.4g}")
        pts.append(f"{t1 - T_EDGE:.6g} {v:.4g}")
    return "pwl(" + " ".join(pts) + ")"


def deck(includes, vdd, subckt="dly"):
    """The bench deck; `includes` are the .include lines (cells, models)."""
    tstop = slot(len(ORDER) - 1)[1]
    tmax = TC / STEPS_PER_CYCLE
    lines = ["* dly bench: delay against code, all codes in one transient",
             includes,
             f"Vdd vdd 0 {vdd}",
             f"Ven en 0 {vdd}",
             "Ib vdd ibias 50u",
             "Ibi vdd ibi 50u",
             "Vc vc 0 0.9",
             f"Vsp sp 0 {input_pwl(vdd, False)}",
             f"Vsn sn 0 {input_pwl(vdd, True)}",
             # drivers as lbuf's rail-to-rail output, two stages from each source
             "Xdp1 sp1 sp vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 m=1",
             "Xdn1 sp1 sp 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1",
             "Xdp2 ip sp1 vdd vdd sg13_lv_pmos w=12.5u l=0.13u ng=1 m=1",
             "Xdn2 ip sp1 0 0 sg13_lv_nmos w=5u l=0.13u ng=1 m=1",
             "Xdp3 sn1 sn vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 m=1",
             "Xdn3 sn1 sn 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1",
             "Xdp4 in sn1 vdd vdd sg13_lv_pmos w=12.5u l=0.13u ng=1 m=1",
             "Xdn4 in sn1 0 0 sg13_lv_nmos w=5u l=0.13u ng=1 m=1"]
    for bit in range(4, -1, -1):
        lines.append(f"Vd{bit} d{bit} 0 {code_pwl(bit, vdd)}")
    lines += [f"Xd ip in op on d4 d3 d2 d1 d0 ibias en vdd 0 {subckt}",
              "Cop op 0 20f",
              "Con on 0 20f",
              "* the injector as the load, line pair on op/on, drains at vdd through 100 Ohm",
              injector(),
              "Vbq bq 0 0",
              "Rtp tp vdd 100",
              "Rtn tn vdd 100",
              ".option method=trap",
              ".save v(ip) v(in) v(op) v(on)",
              ".control",
              f"tran {tmax:.4g} {tstop:.6g} 0 {tmax:.4g}",
              "wrdata dly_wave.txt v(ip,in) v(op,on)",
              "echo APASILO_DONE", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def injector():
    """Instance line of the inj cell with its line pair on op/on, whatever its port list."""
    net = {"tp": "tp", "tn": "tn", "ip": "op", "in": "on", "dp": "op", "dn": "on",
           "bp": "bq", "bn": "bq", "vctrl": "vc", "ibias": "ibi", "en": "en", "vdd": "vdd",
           "vss": "0", **{f"d{k}": f"d{k}" for k in range(5)}}
    for line in (spice.ROOT / "cells" / "inj.spice").read_text().splitlines():
        fields = line.split()
        if fields[:2] == [".subckt", "inj"]:
            try:
                return "Xi " + " ".join(net[p] for p in fields[2:]) + " inj"
            except KeyError as e:
                raise spice.BenchError(f"inj port {e} has no net in the dly bench")
    raise spice.BenchError("no inj subcircuit in cells/inj.spice")


# ==============================================================================
# Measurements
# ==============================================================================

def delays(path):
    """Per-code delays (s), in code order 0..31, from the wrdata file."""
    a = spice.read_wrdata(path)
    t, vi, vo = a[:, 0], a[:, 1], a[:, 3]
    ti = meas.crossings(t, vi)
    to = meas.crossings(t, vo)
    if len(ti) < 10 or len(to) < 10:
        raise spice.BenchError("dly: the input or the output does not toggle")
    # drivers' own delay, the mean lag of ip - in behind the sources
    lag = ti[ti > T_START + 2 * TC] - T_START - T_EDGE / 2
    lag = np.angle(np.mean(np.exp(2j * np.pi * lag / TC))) % (2 * np.pi) / (2 * np.pi) * TC
    mod = {}
    for k, c in enumerate(ORDER):
        t0, t1 = slot(k)
        skip = MARK_SLOT - CYCLES_PER_CODE + SKIP_CYCLES if k == 0 else SKIP_CYCLES
        sel = to[(to >= t0 + skip * TC) & (to < t1)]
        if len(sel) < 2:
            raise spice.BenchError(f"dly code {c}: output does not toggle in its slot")
        ph = 2 * np.pi * ((sel - T_START - T_EDGE / 2 - lag) % TC) / TC
        m = np.angle(np.mean(np.exp(1j * ph))) % (2 * np.pi)
        mod[c] = m / (2 * np.pi) * TC
    # code 1 absolute, from the left-out input cycle and the output's missing edge
    t_mark = T_START + MARK_CYCLE * TC + T_EDGE / 2 + lag
    out1 = to[(to > T_START + 2 * TC) & (to < slot(0)[1])]
    gaps = np.diff(out1)
    g = int(np.argmax(gaps))
    if not 1.7 * TC < gaps[g] < 2.3 * TC:
        raise spice.BenchError(f"dly code 1: no clean missing output edge (gap {gaps[g] * 1e12:.0f} ps)")
    first = out1[g] + TC - t_mark
    d = {1: mod[1] + TC * np.round((first - mod[1]) / TC)}
    for c in range(2, 32):
        step = (mod[c] - mod[c - 1]) - TC * np.round((mod[c] - mod[c - 1]) / TC)
        d[c] = d[c - 1] + step
    d[0] = mod[0]
    return np.array([d[c] for c in range(32)]), first


def figures(dl, run):
    ps = dl * 1e12
    with open(run / "dly_codes.csv", "w") as fh:
        fh.write(f"# dly bench at {F_CAR / 1e9} GHz, corner {spice.corner()['name']}; ps\n")
        fh.write("d,delay_ps\n")
        for c in range(32):
            fh.write(f"{c},{ps[c]:.2f}\n")
    steps = np.diff(ps[1:])
    spice.figure("dly_code0_ps", ps[0], "{:.2f}")
    spice.figure("dly_code1_ps", ps[1], "{:.2f}")
    spice.figure("dly_span_ps", ps[31] - ps[1], "{:.2f}")
    spice.figure("dly_lsb_ps_max", float(steps.max()), "{:.2f}")
    spice.figure("dly_lsb_ps_min", float(steps.min()), "{:.2f}")
    spice.figure("dly_span_periods", ps[31] / (TC * 1e12), "{:.3f}")
    spice.figure("dly_monotonic", 1 if (steps > 0).all() else 0, "{:d}")


# ==============================================================================
# Bench
# ==============================================================================

def main():
    vdd = spice.corner()["vdd"]
    inc = spice.includes(BENCH, spice.CELLS)
    run = spice.run(BENCH, "dly", deck(inc, vdd))
    dl, first = delays(run / "dly_wave.txt")
    print(f"dly: code 1 from the mark {first * 1e12:.1f} ps", file=sys.stderr)
    figures(dl, run)


if __name__ == "__main__":
    spice.main_guard(main)
