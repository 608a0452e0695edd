# ==============================================================================
# crossings.py        shortest block benches at the four crossings
# ==============================================================================
import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bank  # noqa: E402
import div16  # noqa: E402
import meas  # noqa: E402
import osc  # noqa: E402
import power  # noqa: E402
import spice  # noqa: E402

BENCH = "crossings"
ROOT = spice.ROOT
RUNS = ROOT / "build" / "crossings"
DOC = ROOT / "doc" / "crossings.md"
# ngspice processes at once, each job one process after the other
JOBS = 2

# ------------------------------------------------------------------------------
# Conditions
# ------------------------------------------------------------------------------
# CORNER names the base corner, whose process, passives, supply and temperature the
# other variables replace (benches/spice.py, _own_header).
CROSSINGS = {
    "ss_cold":    ("ss, 1.14 V, −40 °C",
                   dict(CORNER="slow", APASILO_PROCESS="ss", SIGNOFF_VDD="1.14", SIGNOFF_TEMP="-40")),
    "ff_hot_low": ("ff, 1.14 V, 85 °C",
                   dict(CORNER="fast", APASILO_PROCESS="ff", SIGNOFF_VDD="1.14", SIGNOFF_TEMP="85")),
    "ss_bcs":     ("ss, bcs passives, 1.14 V, 85 °C",
                   dict(CORNER="slow", APASILO_PROCESS="ss", APASILO_PASSIVES="bcs")),
    "ff_wcs":     ("ff, wcs passives, 1.26 V, −40 °C",
                   dict(CORNER="fast", APASILO_PROCESS="ff", APASILO_PASSIVES="wcs")),
}
# the core's gate limit is judged at the highest supply and temperature
PEAKS = {
    "tt_126_hot": ("tt, 1.26 V, 85 °C",
                   dict(CORNER="tt", APASILO_PROCESS="tt", SIGNOFF_VDD="1.26", SIGNOFF_TEMP="85")),
    "ff_126_hot": ("ff, bcs passives, 1.26 V, 85 °C",
                   dict(CORNER="fast", APASILO_PROCESS="ff", SIGNOFF_TEMP="85")),
}
CLEARED = ("CORNER", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_DIR",
           "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "APASILO_PROCESS", "APASILO_PASSIVES",
           "DIV16_STEPS", "DIV16_CYCLES", "DIV16_JOBS")

# jobs, own decks of this file or whole benches, longest first
OWN_JOBS = ("osc", "peak", "div2", "counter", "obuf", "bias")
BENCH_JOBS = ("sspd", "dly", "lpf")
ORDER = ("osc", "peak", "sspd", "counter", "div2", "dly", "obuf", "lpf", "bias")

# ------------------------------------------------------------------------------
# Deck settings
# ------------------------------------------------------------------------------
OSC_CODES   = (0, 1, 16, 30, 31)
PHASE_CODES = (0, 16, 31)
OSC_SETTLE  = 16            # carrier cycles a point, as the bank bench
OSC_MEASURE = 12
# REF phases across one ck2 period (the div16 bench's own sweep has 16 of 4 REF cycles,
# and its toggle sweep is the div2 job here)
COUNTER_PHASES = 8
COUNTER_CYCLES = 2
DIV2_FREQS  = (2.8e9, 3.2e9, 3.6e9, 3.8e9, 4.0e9)
DIV2_AMP    = 0.22          # tank swing, volts a side
DIV2_CYCLES = 32            # carrier cycles a run
OBUF_AMPS   = (0.22, 0.30, 0.55)
OBUF_LOAD   = 120e-15
OBUF_SETTLE = 32
OBUF_CYCLES = 32
CORE_B      = 16            # mid band for the driven decks
# start from rest with the power bench's kick
# The .ic of osc.deck (0.15 V a side) drives 0.14 A through the coil at the
# operating point and rings the tank to 2.3 V at release.
PEAK_CODES  = (0, 31)
PEAK_KICK   = power.START_KICK
PEAK_ENABLE = 0.2e-9
PEAK_START  = 80
GATE_LIMIT  = 1.65          # lv gate voltage, SG13G2 Process Specification


def log(msg):
    print(f"[{BENCH}] {msg}", file=sys.stderr, flush=True)


# ==============================================================================
# Measurements
# ==============================================================================

def fundamental(t, x, f, t_from, t_to):
    """Complex amplitude of x at f over the whole periods of f from t_from, from a
    uniform resampling (x = |c| cos(2 pi f t + angle c))."""
    t = np.asarray(t, float)
    x = np.asarray(x, float)
    if t.shape != x.shape or t.size < 2 or not np.all(np.isfinite(x)):
        raise ValueError("fundamental: wave missing, cut short or not finite")
    periods = int(np.floor((t_to - t_from) * f + 1e-9))
    if periods < 2 or t_from < t[0] or t_from + periods / f > t[-1] * (1 + 1e-12):
        raise ValueError(f"fundamental: window holds {periods} periods inside the record")
    n = 64 * periods
    tt = t_from + np.arange(n) / (64 * f)
    xx = np.interp(tt, t, x)
    return 2 * np.mean(xx * np.exp(-2j * np.pi * f * tt))


def admittance(t, tank, sink, f, t_from, t_to):
    """Current drawn from the tank over the tank voltage, both as their fundamentals."""
    cv = fundamental(t, tank, f, t_from, t_to)
    ci = fundamental(t, sink, f, t_from, t_to)
    if abs(cv) == 0 or abs(ci) == 0:
        raise ValueError("admittance: no tank voltage or no injected current")
    return ci / cv


def phase(y, f):
    """theta = 180 deg - 360 deg * tau / T of a drawn current y (over the tank voltage),
    tau its delay (0 to T) behind the tank. The injector is inverting, so the injected
    current is the drawn one turned over. Returns (theta in degrees within
    (-180, 180], tau in seconds)."""
    if not np.isfinite(y) or y == 0:
        raise ValueError(f"phase: no current ({y})")
    lag = (-np.angle(y)) % (2 * np.pi)
    tau = lag / (2 * np.pi * f)
    theta = 180.0 - 360.0 * tau * f
    theta = -((-theta + 180.0) % 360.0 - 180.0)
    return float(theta), float(tau)


def injection_phase(t, tank, sink, f, t_from, t_to):
    """theta and tau (see phase) of the current drawn from the tank."""
    return phase(admittance(t, tank, sink, f, t_from, t_to), f)


def bank_figures(freqs, band_low, band_high):
    """Margins (MHz) and end steps (%) from {(b, vctrl): f in MHz} over codes 0, 1, 30
    and 31 at VCTRL_MIN and VCTRL_MAX. The high margin is f_max - band_high, the low
    one band_low - f_min, and the steps are taken at VCTRL_MIN as by the bank bench."""
    need = [(b, v) for b in (0, 1, 30, 31) for v in (osc.VCTRL_MIN, osc.VCTRL_MAX)]
    missing = [k for k in need if k not in freqs]
    if missing:
        raise ValueError(f"bank_figures: no frequency at {missing}")
    f = [freqs[k] for k in need]
    _, low_end = bank.steps([freqs[(0, osc.VCTRL_MIN)], freqs[(1, osc.VCTRL_MIN)]])
    _, high_end = bank.steps([freqs[(30, osc.VCTRL_MIN)], freqs[(31, osc.VCTRL_MIN)]])
    return dict(margin_high_mhz=max(f) - band_high, margin_low_mhz=band_low - min(f),
                step_01_pct=float(low_end[0]), step_3031_pct=float(high_end[0]),
                step_01_mhz=freqs[(0, osc.VCTRL_MIN)] - freqs[(1, osc.VCTRL_MIN)],
                step_3031_mhz=freqs[(30, osc.VCTRL_MIN)] - freqs[(31, osc.VCTRL_MIN)])


def gain(f_least, f_full):
    """Oscillator gain (MHz/V) over the injector's control range, frequencies in MHz."""
    return (f_full - f_least) / (osc.VCTRL_MAX - osc.VCTRL_MIN)


def figures(text):
    """Figures 'name = number' of a bench's output."""
    found = {}
    for line in text.splitlines():
        m = re.fullmatch(r"\s*([A-Za-z_][\w]*)\s*=\s*(\S+)\s*", line)
        if m:
            try:
                found[m.group(1)] = float(m.group(2))
            except ValueError:
                raise spice.BenchError(f"unparsed figure line {line!r}")
    return found


def failure(rc, stderr):
    """Why a job failed, in one short line; None when it ran through."""
    if rc == 0:
        return None
    for line in stderr.splitlines():
        if line.startswith("BENCH FAILED:"):
            reason = line[len("BENCH FAILED:"):].strip()
            break
    else:
        tail = [l for l in stderr.splitlines() if l.strip()]
        reason = tail[-1].strip() if tail else f"exit {rc} with no message"
    reason = re.sub(r"\s+", " ", reason).replace("|", "/")
    return reason if len(reason) <= 90 else reason[:87] + "..."


# ==============================================================================
# Decks
# ==============================================================================

def core_variant(name, drop=(), probe=False, ports=()):
    """apasilo_core of the top netlist as subcircuit `name`, with the instances in
    `drop` left out, ammeters Vinjp and Vinjn in the injector's tank pins (probe), and
    nets `ports` made pins ahead of the others."""
    text = spice.TOP.read_text()
    m = re.search(r"^\.subckt apasilo_core (.*?)^\.ends apasilo_core", text, re.S | re.M | re.I)
    if not m:
        raise spice.BenchError("no apasilo_core subcircuit in the top netlist")
    lines = m.group(0).splitlines()
    lines[0] = f".subckt {name} {' '.join(ports)} {lines[0].split(None, 2)[2]}".replace("  ", " ")
    lines[-1] = f".ends {name}"
    kept = []
    for line in lines:
        head = line.split()[0].lower() if line.split() else ""
        if head in [d.lower() for d in drop]:
            drop = [d for d in drop if d.lower() != head]
            continue
        if probe and head == "xinj":
            fields = line.split()
            if fields[1:3] != ["tp", "tn"]:
                raise spice.BenchError(f"injector line {line!r}: tank pins not first")
            kept += ["Vinjp tp tinjp 0", "Vinjn tn tinjn 0",
                     " ".join([fields[0], "tinjp", "tinjn"] + fields[3:])]
            probe = False
            continue
        kept.append(line)
    if drop or probe:
        raise spice.BenchError(f"top netlist has no {list(drop) or 'Xinj'} in apasilo_core")
    return "\n".join(kept) + "\n"


def osc_deck(points):
    """The oscillator assembly of osc.deck, with ammeters in the injector's tank pins."""
    text, windows = osc.deck(BENCH, points, settle=OSC_SETTLE, measure=OSC_MEASURE)
    saved = "v(x1.tp) v(x1.tn)"
    currents = "i(v.x1.vinjp) i(v.x1.vinjn)"
    swaps = [("apasilo_core\n", "apasilo_core_probe\n"),
             (f".save {saved}\n", f".save {saved} {currents}\n"),
             (f"write sweep.raw {saved}\n", f"write sweep.raw {saved} {currents}\n"),
             ("Vdd vdd 0 {vdd}\n", core_variant("apasilo_core_probe", probe=True)
              + "Vdd vdd 0 {vdd}\n")]
    for old, new in swaps:
        if text.count(old) != 1:
            raise spice.BenchError(f"osc.deck changed: {old.strip()!r} found {text.count(old)} times")
        text = text.replace(old, new)
    return text, windows


def peak_deck(points):
    """The oscillator assembly of osc.deck started from rest: en_osc rises at
    PEAK_ENABLE, the tank held PEAK_KICK apart a side."""
    text, windows = osc.deck(BENCH, points, settle=OSC_SETTLE, measure=OSC_MEASURE,
                             start=PEAK_START)
    ic = [l for l in text.splitlines() if l.startswith(".ic v(x1.tp)=")]
    if len(ic) != 1 or text.count("Ven_osc en_osc 0 {vdd}\n") != 1:
        raise spice.BenchError("osc.deck changed: no single .ic line or en_osc source")
    vdd = spice.corner()["vdd"]
    text = text.replace(ic[0], f".ic v(x1.tp)={vdd + PEAK_KICK:.6f} v(x1.tn)={vdd - PEAK_KICK:.6f}")
    return text.replace("Ven_osc en_osc 0 {vdd}\n",
                        f"Ven_osc en_osc 0 PWL(0 0 {PEAK_ENABLE:.4g} 0 "
                        f"{PEAK_ENABLE + osc.EDGE:.4g} {{vdd}})\n"), windows


def driven_lines(vdd, amp, f, side, tag=""):
    """Sine sources for both tank nodes at amp a side about vdd."""
    return [f"Vtp{tag} {side}p 0 SIN({vdd} {amp} {f:.6g})",
            f"Vtn{tag} {side}n 0 SIN({vdd} {-amp} {f:.6g})"]


def div2_deck(vdd, f):
    """The core without its coil, both tank nodes driven at DIV2_AMP a side, and the
    counter on ck2 as in apasilo_pins."""
    step = 1 / (osc.STEPS_PER_CYCLE * f)
    lines = [f"* crossings: div2 from the limiting buffer's copy at {f / 1e9:.2f} GHz",
             spice.includes(BENCH, spice.CELLS),
             core_variant("apasilo_core_driven", drop=("Xcoil",), ports=("tp", "tn")),
             f"Vdd vdd 0 {vdd}", "Vref ref 0 0", "Cl clk_out 0 100f",
             f"Vc vctrl 0 {osc.VCTRL_MAX}"]
    lines += driven_lines(vdd, DIV2_AMP, f, "t")
    lines += power.bits("b", CORE_B, 5, vdd) + power.bits("d", 0, 5, vdd)
    lines += ["Vg1 g1 0 0", f"Vg0 g0 0 {vdd}", "Ven_pump en_pump 0 0"]
    lines += [f"V{n} {n} 0 {vdd}" for n in ("en_bias", "en_osc", "en_inj", "en_div", "en_out")]
    lines += ["x1 tp tn ref ck2 clk_out vctrl vdd 0 b4 b3 b2 b1 b0 d4 d3 d2 d1 d0 g1 g0",
              "+ en_bias en_osc en_inj en_div en_pump en_out apasilo_core_driven",
              "Xdiv16 ck2 ref cnt3 cnt2 cnt1 cnt0 en_div vdd 0 div16"]
    lines += [f"Cw_cnt{k} cnt{k} 0 10f" for k in range(4)]
    lines += [".save v(ck2) v(x1.cp)", ".control",
              f"tran {step:.4g} {DIV2_CYCLES / f:.6g} 0 {step:.4g}",
              "wrdata div2.txt v(ck2) v(x1.cp)",
              "echo APASILO_DONE", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def obuf_deck(vdd):
    """obuf alone at each swing of OBUF_AMPS, each copy on its own sources."""
    cycle = 1 / osc.F_NOM
    step = cycle / osc.STEPS_PER_CYCLE
    lines = ["* crossings: obuf alone, tank swings of OBUF_AMPS, 120 fF",
             spice.includes(BENCH, spice.CELLS),
             f"Vdd vdd 0 {vdd}", f"Ven en 0 {vdd}"]
    saved = []
    for k, amp in enumerate(OBUF_AMPS):
        lines += driven_lines(vdd, amp, osc.F_NOM, f"t{k}", tag=str(k))
        lines += [f"xo{k} t{k}p t{k}n clk{k} en vdd 0 obuf", f"Cl{k} clk{k} 0 {OBUF_LOAD:.4g}"]
        saved.append(f"v(clk{k})")
    lines += [".control",
              f"tran {step:.4g} {(OBUF_SETTLE + OBUF_CYCLES) * cycle:.6g} 0 {step:.4g}",
              "wrdata obuf.txt " + " ".join(saved),
              "echo APASILO_DONE", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ==============================================================================
# Jobs (each in its own process, with the crossing's environment)
# ==============================================================================

def job_osc():
    points = [dict(b=b, d=0, vctrl=v) for b in OSC_CODES for v in (osc.VCTRL_MIN, osc.VCTRL_MAX)]
    text, windows = osc_deck(points)
    folder = spice.run(BENCH, "osc", text)
    r = spice.read_raw(folder / "sweep.raw")
    (folder / "sweep.raw").unlink()
    t = r["time"]
    tank = r["v(x1.tp)"] - r["v(x1.tn)"]
    sink = r["i(v.x1.vinjp)"] - r["i(v.x1.vinjn)"]

    freqs, drawn = {}, {}
    for p, (a, b) in zip(points, windows):
        try:
            f = meas.frequency(t, tank, t_from=a, t_to=b)
            freqs[(p["b"], p["vctrl"])] = f / 1e6
            if p["b"] in PHASE_CODES:
                drawn[(p["b"], p["vctrl"])] = admittance(t, tank, sink, f, a, b)
        except ValueError as e:
            raise spice.BenchError(f"osc point {p}: {e}")

    # pin current at full injector current, and the part that vctrl moves
    # The pin current also holds the displacement current of the pairs' drains and
    # coupling capacitors.
    theta, moved = {}, {}
    try:
        for b in PHASE_CODES:
            f = freqs[(b, osc.VCTRL_MAX)] * 1e6
            theta[b] = phase(drawn[(b, osc.VCTRL_MAX)], f)
            moved[b] = phase(drawn[(b, osc.VCTRL_MAX)] - drawn[(b, osc.VCTRL_MIN)], f)
    except ValueError as e:
        raise spice.BenchError(f"injection phase: {e}")
    for (b, v), f in sorted(freqs.items()):
        log(f"b {b:2d}, vctrl {v} V: {f:.2f} MHz")

    for b in PHASE_CODES:
        spice.figure(f"theta_b{b}_deg", theta[b][0], "{:.1f}")
        spice.figure(f"tau_b{b}_ps", theta[b][1] * 1e12, "{:.1f}")
        spice.figure(f"theta_moved_b{b}_deg", moved[b][0], "{:.1f}")
        spice.figure(f"gain_b{b}_mhz_per_v",
                     gain(freqs[(b, osc.VCTRL_MIN)], freqs[(b, osc.VCTRL_MAX)]), "{:+.1f}")
    low, high = bank.band_limits()
    for name, value in bank_figures(freqs, low, high).items():
        spice.figure(name, value, "{:.3f}" if name.endswith("pct") else "{:.2f}")



def job_peak():
    points = [dict(b=b, d=0, vctrl=osc.VCTRL_MAX) for b in PEAK_CODES]
    text, windows = peak_deck(points)
    folder = spice.run(BENCH, "peak", text)
    r = spice.read_raw(folder / "sweep.raw")
    (folder / "sweep.raw").unlink()
    t = r["time"]
    tank = r["v(x1.tp)"] - r["v(x1.tn)"]
    nodes = np.maximum(r["v(x1.tp)"], r["v(x1.tn)"])
    try:
        f = meas.frequency(t, tank, *windows[0])
        start, amplitude = power.envelope_start(t, tank, 1 / f, PEAK_ENABLE, windows[0][1])
    except ValueError as e:
        raise spice.BenchError(f"peak run, start at b = {PEAK_CODES[0]}: {e}")
    # the start (first point), the windows, and the bank's step between the points
    spans = {"start": (0.0, windows[0][1]), "step": (windows[0][1], windows[1][0])}
    found = {k: float(nodes[(t >= a) & (t <= b)].max()) for k, (a, b) in spans.items()}
    found["steady"] = max(float(nodes[(t >= a) & (t <= b)].max()) for a, b in windows)
    log(f"start {start * 1e9:.2f} ns to {amplitude:.3f} V differential at {f / 1e6:.1f} MHz; "
        + ", ".join(f"highest node {v:.4f} V ({k})" for k, v in found.items()))
    spice.figure("peak_start_v", found["start"], "{:.3f}")
    spice.figure("peak_steady_v", found["steady"], "{:.3f}")
    spice.figure("peak_step_v", found["step"], "{:.3f}")
    spice.figure("peak_start_ns", start * 1e9, "{:.2f}")


def job_div2():
    vdd = spice.corner()["vdd"]
    for f in DIV2_FREQS:
        tag = f"div2_{f / 1e8:.0f}"
        folder = spice.run(BENCH, tag, div2_deck(vdd, f).replace("div2.txt", f"{tag}.txt"))
        a = spice.read_wrdata(folder / f"{tag}.txt")
        (folder / f"{tag}.txt").unlink()
        if a.shape[1] < 4:
            raise spice.BenchError(f"{tag}: {a.shape[1]} columns, expected 4")
        # div16.toggles reads after its own enable time, and the enables here are high
        # from the start
        ok = div16.toggles(a[:, :2], vdd, f)
        keep = a[:, 0] > 10 / f
        log(f"{f / 1e9:.1f} GHz: cp {a[keep, 3].min():.3f} to {a[keep, 3].max():.3f} V, "
            f"ck2 {a[keep, 1].min():.3f} to {a[keep, 1].max():.3f} V, divides {ok}")
        spice.figure(f"div2_{f / 1e8:.0f}", ok, "{:.0f}")


def job_obuf():
    vdd = spice.corner()["vdd"]
    folder = spice.run(BENCH, "obuf", obuf_deck(vdd))
    a = spice.read_wrdata(folder / "obuf.txt")
    (folder / "obuf.txt").unlink()
    if a.shape[1] < 2 * len(OBUF_AMPS):
        raise spice.BenchError(f"obuf: {a.shape[1]} columns, expected {2 * len(OBUF_AMPS)}")
    keep = a[:, 0] >= OBUF_SETTLE / osc.F_NOM
    for k, amp in enumerate(OBUF_AMPS):
        name = f"obuf_{amp * 100:03.0f}"
        try:
            spice.figure(f"{name}_duty_pct", power.duty(a[keep, 0], a[keep, 2 * k + 1], vdd / 2),
                         "{:.2f}")
            spice.figure(f"{name}_edges", 1, "{:.0f}")
        except ValueError as e:
            log(f"{amp} V a side: {e}")
            spice.figure(f"{name}_edges", 0, "{:.0f}")


def job_counter():
    vdd = spice.corner()["vdd"]
    head = spice.includes(div16.BENCH, div16.CELLS)
    period = 2 / osc.F_NOM
    errors = []
    for k in range(COUNTER_PHASES):
        shift = k * period / COUNTER_PHASES
        a = div16.run_one(head, vdd, f"ph{k:02d}", osc.F_NOM, shift, COUNTER_CYCLES)
        found, _, _, values, ideals = div16.analyse(a, vdd)
        log(f"REF at {shift * 1e12:.0f} ps: cnt {values}, ideal {ideals}, errors {found}")
        if not found:
            raise spice.BenchError(f"counter at REF phase {shift * 1e12:.0f} ps: no REF cycle read")
        errors += found
    spice.figure("count_err_max", max(abs(e) for e in errors), "{:.0f}")


def job_bias():
    vdd = spice.corner()["vdd"]
    power.bias_run(vdd)
    text = (spice.run_dir(power.BENCH) / "bias.log").read_text(errors="replace")
    found = power.meas_values(text, [f"pwb_i{k}" for k in range(4)])
    for k, out in enumerate(("osc", "dly", "inj", "sspd")):
        spice.figure(f"bias_{out}_ua", found[f"pwb_i{k}"] * 1e6, "{:.2f}")


# ==============================================================================
# Runs
# ==============================================================================

def environment(env, folder, job):
    e = {k: v for k, v in os.environ.items() if k not in CLEARED}
    e.update(env)
    e["SIGNOFF_DIR"] = str(folder)
    return e


def run_job(condition, env, job):
    """Figures, failure and wall time of one job run in its own process."""
    folder = RUNS / condition / job
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    if job in OWN_JOBS:
        cmd = [sys.executable, str(Path(__file__).resolve()), "--job", job]
    else:
        cmd = [sys.executable, str(ROOT / "benches" / f"{job}.py")]
    start = time.monotonic()
    p = subprocess.run(cmd, cwd=ROOT, env=environment(env, folder, job), capture_output=True,
                       text=True, stdin=subprocess.DEVNULL)
    wall = time.monotonic() - start
    (folder / f"{job}.out").write_text(p.stdout)
    (folder / f"{job}.err").write_text(p.stderr)
    try:
        found = figures(p.stdout)
        why = failure(p.returncode, p.stderr)
    except spice.BenchError as e:
        found, why = {}, str(e)
    print(f"[{BENCH}] {condition} {job}: {wall / 60:.1f} min, "
          f"{'fails: ' + why if why else 'ran'}", flush=True)
    return dict(figures=found, failure=why, wall=wall)


# ==============================================================================
# Table
# ==============================================================================

def fmt(value, form):
    return form.format(value)


def cell(result, names, form, join=" / ", check=None):
    """Figures `names` of a job's result, or why they are missing, in bold where check
    says the value misses."""
    found = result["figures"]
    if not all(n in found for n in names):
        return f"fails: {result['failure'] or 'no figure ' + ', '.join(n for n in names if n not in found)}"
    text = join.join(fmt(found[n], form) for n in names)
    if check is not None and not all(check(found[n]) for n in names):
        text = f"**{text}**"
    return text


def div2_cell(result):
    found = result["figures"]
    names = [f"div2_{f / 1e8:.0f}" for f in DIV2_FREQS]
    if not all(n in found for n in names):
        return f"fails: {result['failure'] or 'no toggle figure'}"
    good = [f"{f / 1e9:.1f}" for f, n in zip(DIV2_FREQS, names) if found[n] == 1]
    bad = [f"{f / 1e9:.1f}" for f, n in zip(DIV2_FREQS, names) if found[n] != 1]
    text = (", ".join(good) + " GHz" if good else "none")
    if bad:
        text += f" (not at {', '.join(bad)})"
    missing = any(found[f"div2_{f / 1e8:.0f}"] != 1 for f in (2.8e9, 3.2e9, 3.8e9))
    return f"**{text}**" if missing else text


def obuf_cell(result):
    found = result["figures"]
    parts = []
    for amp in OBUF_AMPS:
        name = f"obuf_{amp * 100:03.0f}"
        if found.get(f"{name}_edges") == 0:
            parts.append("**no edges**")
        elif f"{name}_duty_pct" in found:
            d = found[f"{name}_duty_pct"]
            parts.append(f"{d:.1f}" if abs(d - 50) <= 5 else f"**{d:.1f}**")
        else:
            return f"fails: {result['failure'] or 'no duty figure'}"
    return " / ".join(parts) + " %"


def margin_cell(result):
    """Margins, bold where one is smaller than the step at its end of the bank."""
    text = cell(result, ["margin_high_mhz", "margin_low_mhz", "step_01_mhz", "step_3031_mhz"],
                "{:.1f}")
    if text.startswith("fails"):
        return text
    found = result["figures"]
    text = f"{found['margin_high_mhz']:.1f} / {found['margin_low_mhz']:.1f}"
    short = (found["margin_high_mhz"] < found["step_01_mhz"]
             or found["margin_low_mhz"] < found["step_3031_mhz"])
    return f"**{text}**" if short else text


def counter_cell(result):
    return cell(result, ["count_err_max"], "{:.0f}", check=lambda v: v <= 1)


ROWS = [
    ("reset path θ0 of the injector's pin current at vctrl 0.9 V, b = 0 / 16 / 31 (°)",
     "71° to 127°", "osc",
     lambda r: cell(r, [f"theta_b{b}_deg" for b in PHASE_CODES], "{:.1f}",
                    check=lambda v: 71 <= v <= 127)),
    ("reset path τ0 of the same current, b = 0 / 16 / 31 (ps)", "–", "osc",
     lambda r: cell(r, [f"tau_b{b}_ps" for b in PHASE_CODES], "{:.1f}")),
    ("θ0 of the current that vctrl moves from 0.3 to 0.9 V, b = 0 / 16 / 31 (°)",
     "71° to 127°", "osc",
     lambda r: cell(r, [f"theta_moved_b{b}_deg" for b in PHASE_CODES], "{:.1f}",
                    check=lambda v: 71 <= v <= 127)),
    ("oscillator gain at d = 0, b = 0 / 16 / 31 (MHz/V)", "> 0", "osc",
     lambda r: cell(r, [f"gain_b{b}_mhz_per_v" for b in PHASE_CODES], "{:+.1f}",
                    check=lambda v: v > 0)),
    ("bank margin high / low (MHz)", "≥ one step", "osc", margin_cell),
    ("bank step 0→1 / 30→31 (%)", "about 0.45 %", "osc",
     lambda r: cell(r, ["step_01_pct", "step_3031_pct"], "{:.3f}")),
    ("filter preset to 5 mV (ns)", "≤ 500 ns", "lpf",
     lambda r: cell(r, ["preset_settle_ns"], "{:.1f}", check=lambda v: v <= 500)),
    ("bias output current, osc / dly / inj / sspd (µA)", "–", "bias",
     lambda r: cell(r, [f"bias_{o}_ua" for o in ("osc", "dly", "inj", "sspd")], "{:.1f}")),
    ("detector gain (mV/ps)", "≥ 5 mV/ps", "sspd",
     lambda r: cell(r, ["kpd_mv_per_ps"], "{:.2f}", check=lambda v: v >= 5)),
    ("detector kick (fC)", "2 fC (budget)", "sspd",
     lambda r: cell(r, ["kick_fc"], "{:.2f}", check=lambda v: v <= 2)),
    ("counter: largest count error", "≤ 1", "counter", counter_cell),
    ("div2 from the limiting buffer's copy, 0.22 V a side: divides at", "2.8 to 3.8 GHz",
     "div2", div2_cell),
    ("output buffer alone, duty at 0.22 / 0.30 / 0.55 V a side", "50 ± 5 %", "obuf", obuf_cell),
    ("delay line span, codes 1 to 31 (ps)", "≥ 312.5 ps", "dly",
     lambda r: cell(r, ["dly_span_ps"], "{:.1f}", check=lambda v: v >= 312.5)),
]

RUN_NAMES = {job: f"{job} ({job if job in BENCH_JOBS else 'crossings'}.py)" for job in ORDER}

DECKS = {
    "osc": "The oscillator assembly of osc.deck (apasilo_core of the top netlist) with "
           "ammeters in the injector's tank pins, one transient through b = 0, 1, 16, 30 and "
           f"31 at vctrl {osc.VCTRL_MIN} and {osc.VCTRL_MAX} V, d = 0, {OSC_SETTLE} settling "
           f"and {OSC_MEASURE} measured carrier cycles a point. θ0 and τ0 come from the "
           "fundamentals of the tank voltage and of the current drawn by the injector's "
           f"tank pins at {osc.VCTRL_MAX} V. The pin current also holds the displacement "
           "current of the pairs' drains and coupling capacitors, so θ0 is also given for "
           "the difference of the pin currents (over the tank voltage) between the two "
           "levels, the part that tunes. The gain comes from the two levels, the margins from the band of the "
           "locked limits file, and the steps at the least injector current.",
    "peak": "The same assembly started from rest (section 2).",
    "sspd": "The sspd bench whole, on the schematic cell (its run outside signoff).",
    "counter": "The div16 bench's deck and count check (div2 and div16 on an ideal 3.2 GHz "
               f"clock), REF at {COUNTER_PHASES} phases across one ck2 period, "
               f"{COUNTER_CYCLES} REF cycles each.",
    "div2": "apasilo_core of the top netlist without its coil, both tank nodes driven at "
            f"{DIV2_AMP} V a side, b = {CORE_B}, d = 0, vctrl {osc.VCTRL_MAX} V, the counter "
            f"on ck2 as in apasilo_pins; one run of {DIV2_CYCLES} carrier cycles at each "
            "frequency. div2 divides when ck2 runs at half the carrier, rail to rail (the div16 "
            "bench's rule).",
    "dly": "The dly bench whole (the line alone, loaded by the injector, codes 1 to 31).",
    "obuf": f"obuf alone, both inputs driven at each swing, {OBUF_LOAD * 1e15:.0f} fF load, "
            f"{OBUF_SETTLE} settling and {OBUF_CYCLES} measured cycles at 3.2 GHz; duty at "
            "half the supply.",
    "lpf": "The lpf bench whole (preset from both rails to the level of f = 32).",
    "bias": "The power bench's bias deck (cgm_bias alone, each output into a diode-connected "
            "NMOS), the currents averaged over its last 0.5 µs.",
}


def provenance():
    """Commit of the scripts, and whether they differ from it."""
    def git(*args):
        p = subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True)
        if p.returncode != 0:
            raise spice.BenchError(f"git {' '.join(args)}: {p.stderr.strip()}")
        return p.stdout.strip()
    commit = git("rev-parse", "--short", "HEAD")
    dirty = git("status", "--porcelain", "--", "benches", "cells", "top", "models", "signoff",
                "Makefile")
    return commit, dirty


def table(results, commit, dirty, wall):
    names = list(CROSSINGS)
    conditions = {**CROSSINGS, **PEAKS}
    lines = ["<!-- Generated by `make crossings` (benches/crossings.py); do not edit. -->",
             f"<!-- Scripts of commit {commit}"
             + (f", with local changes: {' '.join(dirty.split())}" if dirty else ", unchanged")
             + ". -->",
             "",
             "# apasilo crossings",
             "",
             "## 1. Blocks at the crossings",
             "",
             "Each block's shortest bench was run once at the four crossings that the "
             "specification's ranges allow, by `make crossings` on the scripts of commit "
             f"{commit}. Every figure comes from the IHP SG13G2 models and from a run of "
             "that target in `build/crossings/<crossing>/<job>`. Misses are in bold, and a "
             "run that failed gives its reason. The targets are the specification's rows "
             "and the block targets of the architecture (sections 2 and 3). Frequencies read "
             "at 50 time steps a carrier cycle are about 0.13 % low.",
             "",
             "The crossings and the two conditions of section 2 are set as follows.",
             "",
             "| name | process | passives | supply | temperature |",
             "|---|---|---|---|---|"]
    for key, (_, env) in conditions.items():
        base = spice_corner(env["CORNER"])
        lines.append(f"| {key} | {env.get('APASILO_PROCESS', base['process'])} | "
                     f"{env.get('APASILO_PASSIVES', base.get('res', 'typ'))} | "
                     f"{float(env.get('SIGNOFF_VDD', base['vdd'])):.2f} V | "
                     f"{float(env.get('SIGNOFF_TEMP', base['temp'])):g} °C |")
    lines += ["",
              "The table gives each block's figures at the crossings. The job column names "
              "the deck of section 3, which ran in `build/crossings/<name>/<job>`.",
              "",
              "| block and figure | target | " + " | ".join(names) + " | job |",
              "|---|---|" + "---|" * len(names) + "---|"]
    for label, target, job, make in ROWS:
        row = [make(results[(c, job)]) for c in names]
        lines.append(f"| {label} | {target} | " + " | ".join(row) + f" | {RUN_NAMES[job]} |")
    lines += ["",
              "## 2. Core peak node voltage at 1.26 V and 85 °C",
              "",
              "The oscillator assembly of osc.deck is started from rest (en_osc rises with the "
              f"tank {PEAK_KICK * 1e3:g} mV apart a side) at b = {PEAK_CODES[0]} and vctrl "
              f"{osc.VCTRL_MAX} V, and b is then stepped to {PEAK_CODES[1]}, all five bits at "
              f"once with {osc.EDGE * 1e12:.0f} ps edges. The table gives the highest tank "
              "node during the start, in the measuring windows and after the code step, and "
              "the start time to 90 % of the final amplitude. The limit is 1.65 V on an lv "
              "gate (SG13G2 Process Specification, §2.1).",
              "",
              "| condition | start | windows | code step | start time | job |",
              "|---|---|---|---|---|---|"]
    for key in PEAKS:
        r = results[(key, "peak")]
        row = [cell(r, [f"peak_{k}_v"], "{:.3f} V", check=lambda v: v <= GATE_LIMIT)
               for k in ("start", "steady", "step")]
        row.append(cell(r, ["peak_start_ns"], "{:.1f} ns"))
        lines.append(f"| {key} ({conditions[key][0]}) | " + " | ".join(row)
                     + f" | {RUN_NAMES['peak']} |")
    lines += ["",
              "## 3. Jobs",
              "",
              "Each job runs in its own process with the condition's environment, one "
              f"ngspice run after the other, and at most {JOBS} jobs run at once. The jobs' "
              "decks are listed below.",
              "",
              "| job | deck |",
              "|---|---|"]
    lines += [f"| {RUN_NAMES[job]} | {DECKS[job]} |" for job in ORDER]
    lines += ["",
              "## 4. Run times",
              "",
              f"The whole target took {wall / 60:.1f} minutes. Each job's wall time in "
              "minutes is given below.",
              "",
              "| job | " + " | ".join(conditions) + " |",
              "|---|" + "---|" * len(conditions)]
    for job in ORDER:
        row = [f"{results[(c, job)]['wall'] / 60:.1f}" if (c, job) in results else "not run"
               for c in conditions]
        lines.append(f"| {job} | " + " | ".join(row) + " |")
    return "\n".join(lines) + "\n"


def spice_corner(name):
    import tomllib
    rows = {c["name"]: c for c in tomllib.loads(spice.LIMITS.read_text())["corner"]}
    if name not in rows:
        raise spice.BenchError(f"unknown corner {name!r}")
    return rows[name]


def main():
    commit, dirty = provenance()
    runs = [(c, CROSSINGS[c][1], "osc") for c in CROSSINGS]
    runs += [(c, PEAKS[c][1], "peak") for c in PEAKS]
    runs += [(c, CROSSINGS[c][1], j) for j in ORDER if j != "osc" for c in CROSSINGS]
    start = time.monotonic()
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        done = list(pool.map(lambda r: run_job(*r), runs))
    wall = time.monotonic() - start
    results = {(c, j): res for (c, _, j), res in zip(runs, done)}
    DOC.write_text(table(results, commit, dirty, wall))
    print(f"[{BENCH}] wrote {DOC.relative_to(ROOT)} in {wall / 60:.1f} min", flush=True)


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("--job", choices=OWN_JOBS)
    parser.add_argument("--run", nargs=2, metavar=("CONDITION", "JOB"),
                        help="one job at one condition, its figures printed")
    args = parser.parse_args()
    if args.run:
        condition, job = args.run
        result = run_job(condition, {**CROSSINGS, **PEAKS}[condition][1], job)
        for name, value in result["figures"].items():
            print(f"{name} = {value:g}")
    elif args.job:
        spice.main_guard({"osc": job_osc, "peak": job_peak, "div2": job_div2,
                          "counter": job_counter, "obuf": job_obuf, "bias": job_bias}[args.job])
    else:
        spice.main_guard(main)
