# ==============================================================================
# div16.py            counter bench: captured count and div2 range
# ==============================================================================
import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spice  # noqa: E402

BENCH   = "div16"
CELLS   = ["div2", "div16"]
STEPS   = int(os.environ.get("DIV16_STEPS", "16"))
CYCLES  = int(os.environ.get("DIV16_CYCLES", "4"))
JOBS    = min(2, int(os.environ.get("DIV16_JOBS", "2")))   # ngspice runs at once
T_EN    = 0.5e-9       # en rises, cells held in their known state before
T_REF0  = 2.0e-9       # first REF rise of phase step 0
TREF    = 10e-9
F_SWEEP = [2.0e9, 2.4e9, 2.8e9, 3.2e9, 3.5e9, 3.8e9, 4.1e9, 4.4e9, 5.0e9]


# ==============================================================================
# Decks and measurements
# ==============================================================================

def crossings(t, v, level, rising):
    """Interpolated times where v crosses level."""
    s = v - level
    idx = np.where((s[:-1] < 0) & (s[1:] >= 0))[0] if rising else \
        np.where((s[:-1] >= 0) & (s[1:] < 0))[0]
    return t[idx] - s[idx] * (t[idx + 1] - t[idx]) / (s[idx + 1] - s[idx])


def deck(head, vdd, fck, tph, ncyc, ref_on=True):
    tstop = T_REF0 + tph + 5e-9 + ncyc * TREF + 1e-9 if ref_on else T_EN + 60 / fck
    per = 1.0 / fck
    ref = (f"Vref ref 0 PULSE(0 {vdd} {T_REF0 + tph:.6e} 50p 50p {5e-9 - 50e-12:.6e} {TREF:.6e})"
           if ref_on else "Vref ref 0 0")
    return f"""* div16 bench: carrier {fck/1e9:.3f} GHz, REF phase {tph*1e12:.1f} ps
{head}
Vdd vdd 0 {vdd}
Vss vss 0 0
Ven en 0 PWL(0 0 {T_EN:.3e} 0 {T_EN + 50e-12:.3e} {vdd})
Vck ck 0 PULSE(0 {vdd} 0 20p 20p {per/2 - 20e-12:.6e} {per:.6e})
{ref}
Xd2 ck ck2 ck2b en vdd vss div2
Xd16 ck2 ref cnt3 cnt2 cnt1 cnt0 en vdd vss div16
* wire loads of the top netlist, with 10 fF on ck2 for sspd's window logic and
* 2 fF on each cnt for CTRL's input
Cw_ck2 ck2 0 20f
Cs_ck2 ck2 0 10f
Cw_ck2b ck2b 0 20f
Cw_ref ref 0 10f
Cw3 cnt3 0 12f
Cw2 cnt2 0 12f
Cw1 cnt1 0 12f
Cw0 cnt0 0 12f
.option method=trap
.control
set wr_singlescale
tran 1p {tstop:.6e} 0 5p
wrdata out.dat v(ck2) v(ref) v(cnt3) v(cnt2) v(cnt1) v(cnt0) v(ck)
echo APASILO_DONE
quit
.endc
.end
"""


def run_one(head, vdd, name, fck, tph, ncyc, ref_on=True):
    text = deck(head, vdd, fck, tph, ncyc, ref_on).replace("out.dat", f"{name}.dat")
    d = spice.run(BENCH, name, text)
    return spice.read_wrdata(d / f"{name}.dat")


def analyse(a, vdd):
    """Count errors, advance errors and cnt crossing times after REF fall for one run.

    The ideal count at a REF fall is the number of ck2 rises since en, mod 16. The
    counter's not-b word is 15 after en and reads k-1 after k edges, and the capture
    loads one edge after REF's fall, so the two offsets cancel. cnt is read at the
    next REF rise, where CTRL samples it."""
    t, ck2, ref = a[:, 0], a[:, 1], a[:, 2]
    bits = a[:, 3:7]
    edges = crossings(t, ck2, vdd / 2, True)
    edges = edges[edges > T_EN]
    falls = crossings(t, ref, vdd / 2, False)
    rises = crossings(t, ref, vdd / 2, True)
    errs, vals, ideals = [], [], []
    for tf in falls:
        nxt = rises[rises > tf]
        if len(nxt) == 0:
            continue
        tr = nxt[0]
        ideal = int(np.sum(edges < tf)) % 16
        b = [float(np.interp(tr, t, bits[:, k])) > vdd / 2 for k in range(4)]
        val = 8 * b[0] + 4 * b[1] + 2 * b[2] + b[3]
        e = (val - ideal + 8) % 16 - 8
        errs.append(e)
        vals.append(val)
        ideals.append(ideal)
    adv = [((vals[j + 1] - vals[j]) - (ideals[j + 1] - ideals[j]) + 8) % 16 - 8
           for j in range(len(vals) - 1)]
    settle = []
    for k in range(4):
        for tc in np.concatenate([crossings(t, bits[:, k], vdd / 2, r) for r in (True, False)]):
            prev = falls[falls < tc]
            if len(prev):
                settle.append(tc - prev[-1])
    return errs, adv, settle, vals, ideals


def toggles(a, vdd, fck):
    """1 if q runs at fck/2 (within 1 %) rail to rail after the first 10 carrier cycles."""
    t, ck2 = a[:, 0], a[:, 1]
    sel = t > T_EN + 10 / fck
    e = crossings(t[sel], ck2[sel], vdd / 2, True)
    if len(e) < 5:
        return 0
    f = (len(e) - 1) / (e[-1] - e[0])
    swing = ck2[sel].min() < 0.15 * vdd and ck2[sel].max() > 0.85 * vdd
    return int(abs(f - fck / 2) < 0.01 * fck / 2 and swing)


# ==============================================================================
# Bench
# ==============================================================================

def main():
    c = spice.corner()
    vdd = c["vdd"]
    head = spice.includes(BENCH, CELLS)
    per2 = 2.0 / 3.2e9

    # REF phase steps across one ck2 period
    jobs = [(f"ph{i:02d}", 3.2e9, i * per2 / STEPS, CYCLES, True) for i in range(STEPS)]

    # carrier 50 MHz high, 16.25 ck2 edges a REF period
    jobs.append(("offset", 3.25e9, 0.0, 2 * CYCLES, True))

    # div2 alone, div16 as its load
    jobs += [(f"tog{int(f/1e8):02d}", f, 0.0, 0, False) for f in F_SWEEP]
    with ThreadPoolExecutor(max_workers=JOBS) as ex:
        res = list(ex.map(lambda j: run_one(head, vdd, *j), jobs))
    out = dict(zip([j[0] for j in jobs], res))

    errs, advs, settle = [], [], []
    log = []
    for j in jobs:
        if not j[4]:
            continue
        e, adv, s, vals, ideals = analyse(out[j[0]], vdd)
        errs += e
        advs += adv
        settle += s
        log.append(f"{j[0]} fck={j[1]/1e9:.3f}GHz tph={j[2]*1e12:.1f}ps cnt={vals} "
                   f"ideal={ideals} err={e} adv_err={adv} "
                   f"settle_ns={[round(float(x) * 1e9, 3) for x in s]}")
    tog = {f: toggles(out[f"tog{int(f/1e8):02d}"], vdd, f) for f in F_SWEEP}
    log.append("div2 toggles: " + ", ".join(f"{f/1e9:.1f}GHz:{v}" for f, v in tog.items()))
    d = spice.run_dir(BENCH)
    (d / "summary.txt").write_text("\n".join(log) + "\n")
    print("\n".join(log), file=sys.stderr)
    if not errs:
        raise spice.BenchError("no REF cycle was read")
    # contiguous toggling range around 3.2 GHz
    fs = sorted(F_SWEEP)
    i0 = fs.index(3.2e9)
    lo = hi = None
    if tog[3.2e9]:
        lo = hi = i0
        while lo > 0 and tog[fs[lo - 1]]:
            lo -= 1
        while hi < len(fs) - 1 and tog[fs[hi + 1]]:
            hi += 1
    settle_max = max(settle) if settle else 0.0
    stable = int(all(s < 2e-9 for s in settle))
    count_err = max(abs(x) for x in errs)
    adv_err = max(abs(x) for x in advs) if advs else 0
    spice.figure("count_err_max", count_err)
    spice.figure("count_adv_err_max", adv_err)
    spice.figure("cnt_settle_ns_max", settle_max * 1e9)
    spice.figure("cnt_stable", stable)
    spice.figure("div2_toggles_2g8", tog[2.8e9])
    spice.figure("div2_toggles_3g8", tog[3.8e9])
    if lo is not None:
        spice.figure("div2_fmin_ghz", fs[lo] / 1e9)
        spice.figure("div2_fmax_ghz", fs[hi] / 1e9)
    bad = []
    if count_err > 1:
        bad.append(f"count_err_max {count_err} > 1")
    if adv_err > 1:
        bad.append(f"count_adv_err_max {adv_err} > 1")
    if not stable:
        bad.append("cnt changes later than REF fall + 2 ns")
    if not (tog[2.8e9] and tog[3.8e9]):
        bad.append("div2 does not toggle at 2.8 or 3.8 GHz")
    if bad:
        raise spice.BenchError("; ".join(bad))


if __name__ == "__main__":
    spice.main_guard(main)
