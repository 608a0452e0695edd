# ==============================================================================
# lpf.py              filter preset: settling, ladder levels, hold
# ==============================================================================
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402

BENCH     = "lpf"
F_CODE    = 32
T_PRE     = 10e-9               # pre rises
T_RELEASE = 1000e-9             # pre falls
T_STOP    = 1100e-9
T_LEVEL   = 50e-9               # level averaged before the release
EDGE      = 100e-12
R_PIN     = 500                 # logic output resistance on pre and the code pins
TOL       = 5e-3
V_HOLD    = (0.3, 0.9)          # ends of the vctrl range
LSB_CODES = 64


# ==============================================================================
# Measurements
# ==============================================================================

def settle_time(t, waves, level, tol, t_start):
    """Time from t_start until every wave stays within tol of level."""
    t = np.asarray(t, float)
    if t.ndim != 1 or len(t) < 2 or not np.all(np.diff(t) > 0):
        raise spice.BenchError("settle_time: time vector missing or not increasing")
    off = np.zeros_like(t)
    for w in waves:
        w = np.asarray(w, float)
        if w.shape != t.shape or not np.all(np.isfinite(w)):
            raise spice.BenchError("settle_time: wave missing, cut short or not finite")
        off = np.maximum(off, np.abs(w - level))
    if off[-1] > tol:
        raise spice.BenchError("settle_time: still off at the end of the window")
    bad = np.nonzero((off > tol) & (t >= t_start))[0]
    return float(t[bad[-1]] - t_start) if len(bad) else 0.0


def ladder_figures(levels, vdd):
    """Largest error from vdd*f/64 and least step, both in LSB, over codes 0..63."""
    levels = np.asarray(levels, float)
    if levels.shape != (LSB_CODES,) or not np.all(np.isfinite(levels)):
        raise spice.BenchError(f"ladder_figures: need {LSB_CODES} finite levels")
    lsb = vdd / LSB_CODES
    err = (levels - lsb * np.arange(LSB_CODES)) / lsb
    worst = err[np.argmax(np.abs(err))]
    return float(worst), float(np.min(np.diff(levels)) / lsb)


def read_sweep(path, columns):
    """The columns of a wrdata file of a code sweep, one row a code."""
    p = Path(path)
    if not p.exists() or p.stat().st_size == 0:
        raise spice.BenchError(f"ngspice wrote no data to {p}")
    try:
        a = np.loadtxt(p, ndmin=2)
    except ValueError as e:
        raise spice.BenchError(f"{p}: unreadable sweep ({e})") from e
    if a.shape != (LSB_CODES, 2 * columns) or not np.all(np.isfinite(a)):
        raise spice.BenchError(f"{p}: {a.shape} values, expected {LSB_CODES} rows of {columns}")
    if not np.allclose(a[:, 0], np.arange(LSB_CODES)):
        raise spice.BenchError(f"{p}: the sweep is not codes 0 to 63")
    return [a[:, 2 * k + 1] for k in range(columns)]


# ==============================================================================
# Decks
# ==============================================================================

def code_sources(code):
    """Rail-level bits of Vcode through the pins' output resistance."""
    lines = [f"Vcode code 0 {code}"]
    for k in range(6):
        lines += [f"Bf{k} fs{k} 0 v = {{vdd}}*(floor((v(code)+0.5)/{2 ** k})"
                  f" - 2*floor((v(code)+0.5)/{2 ** (k + 1)}))",
                  f"Rf{k} fs{k} f{k} {R_PIN}"]
    return lines


def preset_deck():
    pre = (f"PWL(0 0 {T_PRE:.4g} 0 {T_PRE + EDGE:.4g} {{vdd}} "
           f"{T_RELEASE:.4g} {{vdd}} {T_RELEASE + EDGE:.4g} 0)")
    lines = ["* lpf: preset from a long standby, code sweep",
             spice.includes(BENCH, ["lpf"]),
             "Vdd vdd 0 {vdd}",
             "Vdl vdd vddl 0",
             f"Vpre pres 0 {pre}",
             f"Rpre pres pre {R_PIN}"]
    lines += code_sources(F_CODE)

    # C1 and vctrl 0.6 V below (xlo) and above (xhi) the level
    lines += ["xlo vctrl_lo pre f5 f4 f3 f2 f1 f0 vddl 0 lpf",
              "xhi vctrl_hi pre f5 f4 f3 f2 f1 f0 vdd 0 lpf",
              ".ic v(vctrl_lo)=0 v(xlo.c1n)=0 v(vctrl_hi)={vdd} v(xhi.c1n)={vdd}",
              ".control",
              "set filetype=binary",
              f"tran 0.2n {T_STOP:.4g} 0 1n",
              "write preset.raw v(vctrl_lo) v(xlo.c1n) v(vctrl_hi) v(xhi.c1n)",
              "alter vpre dc = {vdd}",
              "dc vcode 0 63 1",
              "wrdata sweep.txt v(vctrl_lo) i(vdl)",
              "echo APASILO_DONE", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def hold_deck():
    lines = ["* lpf: pre low, vctrl held at each end of its range",
             spice.includes(BENCH, ["lpf"]),
             "Vdd vdd 0 {vdd}",
             "Vpre pre 0 0"]
    lines += code_sources(F_CODE)
    for k, v in enumerate(V_HOLD):
        lines += [f"Vhold{k} vctrl{k} 0 {v}",
                  f"x{k} vctrl{k} pre f5 f4 f3 f2 f1 f0 vdd 0 lpf"]
    lines += [".control", "op"]
    for k in range(len(V_HOLD)):
        lines += [f"let hold_leak{k} = -i(vhold{k})", f"print hold_leak{k}"]
    lines += ["echo APASILO_DONE", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def worst_magnitude(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise spice.BenchError("worst_magnitude: no finite values")
    return float(values[np.argmax(np.abs(values))])


def printed(text, name):
    for line in text.splitlines():
        parts = line.split()
        if len(parts) == 3 and parts[0] == name and parts[1] == "=":
            return float(parts[2])
    raise spice.BenchError(f"ngspice printed no {name}")


# ==============================================================================
# Bench
# ==============================================================================

def main():
    vdd = spice.corner()["vdd"]

    # preset and code sweep
    d = spice.run(BENCH, "preset", preset_deck())
    r = spice.read_raw(d / "preset.raw")
    (d / "preset.raw").unlink()
    t = r["time"]
    before = (t > T_RELEASE - T_LEVEL) & (t <= T_RELEASE)
    level = float(np.mean(r["v(vctrl_lo)"][before]))
    upto = t <= T_RELEASE
    waves = [r[n][upto] for n in ("v(vctrl_lo)", "v(xlo.c1n)", "v(vctrl_hi)", "v(xhi.c1n)")]
    settle = settle_time(t[upto], waves, level, TOL, T_PRE)
    release = float(r["v(vctrl_lo)"][-1]) - level

    levels, supply = read_sweep(d / "sweep.txt", 2)
    worst, step = ladder_figures(levels, vdd)
    ladder = supply

    # hold leakage through the open switches
    d = spice.run(BENCH, "hold", hold_deck())
    text = (d / "hold.log").read_text(errors="replace")
    leak = worst_magnitude([printed(text, f"hold_leak{k}") for k in range(len(V_HOLD))])

    spice.figure("preset_level_v", level)
    spice.figure("preset_settle_ns", settle * 1e9, "{:.1f}")
    spice.figure("release_step_mv", release * 1e3, "{:.3f}")
    spice.figure("level_err_lsb", worst, "{:.3f}")
    spice.figure("level_step_min_lsb", step, "{:.3f}")
    spice.figure("ladder_ma_max", float(np.max(ladder)) * 1e3, "{:.3f}")
    spice.figure("ladder_ma_mid", float(ladder[F_CODE]) * 1e3, "{:.3f}")
    spice.figure("hold_leak_na", leak * 1e9, "{:.3f}")


if __name__ == "__main__":
    spice.main_guard(main)
