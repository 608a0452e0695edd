# ==============================================================================
# loop_whole.py       whole transistor loop: acquire, settle, 30 ps step
# ==============================================================================
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop_tran  # noqa: E402
import meas  # noqa: E402
import spice  # noqa: E402
from loop_tran import N_DIV, STEP, T_OUT, T_REF  # noqa: E402

# ------------------------------------------------------------------------------
# Run constants
# ------------------------------------------------------------------------------
BENCH          = "whole"      # own run folder, apart from the loop bench's
DV_START       = 0.020        # vctrl above the lock level at the start
N_WINDOW       = 20           # lock window, the last REF cycles before the step
N_DRIFT        = 10           # REF cycles between the two readings of a drift (100 ns)
DRIFT_LIMIT    = 1e-12        # phase drift per 100 ns before the step
ARM_LIMIT      = 0.25e-12     # drift per 100 ns that arms the step and ends the run
N_HOLD         = 10           # drift readings in a row under ARM_LIMIT
N_ARM_MIN      = 30           # earliest REF cycle of the step
N_ARM_MAX      = 200          # the step is armed here whatever the drift
N_RESPONSE     = 40           # least REF cycles after the step
N_RESPONSE_MAX = 100          # most REF cycles after the step
STEP_BAND      = 2e-12        # final output phase within this of the step

# The loop's last tail decays with 0.30 to 0.37 us. A step armed at 1 ps per 100 ns
# still had 1.9 to 2.5 ps of it to come (make loop on 044fc47), and arming at
# ARM_LIMIT leaves less than 1 ps.

# top-level nets of the deck's own REF switch and phase meter
ARM   = "arm"
METER = ("phase_cos", "phase_sin")


def log(msg):
    print(f"[{BENCH}] {msg}", file=sys.stderr, flush=True)


# ------------------------------------------------------------------------------
# Deck: REF stepped when the run arms it
# ------------------------------------------------------------------------------
def ref_lines(t0, n_edges, vdd):
    """REF switched from the plain edges to edges STEP later by the node ARM.  ARM is
    set while REF is low and both sources agree, so REF itself stays continuous and
    the first moved edge is the next rising one."""
    return [f"Vref_plain ref_plain 0 {loop_tran.ref_pwl(t0, n_edges, vdd=vdd)}",
            f"Vref_step ref_step 0 {loop_tran.ref_pwl(t0, n_edges, STEP, 0.0, vdd)}",
            f"Varm {ARM} 0 0",
            f"Bref refsrc 0 V = v({ARM}) > 0.5 ? v(ref_step) : v(ref_plain)"]


def meter_lines(t0, vdd):
    """clk_out times the REF grid's quadratures at 32 x REF. Their means over one REF
    cycle give the output's phase without the pattern the sampler repeats each cycle."""
    w = 2 * np.pi * N_DIV / T_REF
    return [f"B{net} {net} 0 V = (v(clk_out) - {vdd / 2:.4g}) * {fn}({w:.10e} * "
            f"(time - {t0:.10e}))" for net, fn in zip(METER, ("cos", "sin"))]


def armed_control(t0, tmax, tstop, save, tag, arm_min=N_ARM_MIN, arm_max=N_ARM_MAX,
                  response=N_RESPONSE, response_max=N_RESPONSE_MAX):
    """Control block that pauses the transient once a REF cycle, reads the output
    phase over that cycle, arms the step once N_HOLD drift readings in a row lie under
    ARM_LIMIT (from REF cycle arm_min on, or at arm_max whatever they read), and ends
    once the stepped phase holds as well (from `response` cycles after the step on, at
    most response_max).  Each pause lies a quarter REF period before a rising edge."""
    cos_net, sin_net = METER
    first = t0 + T_REF - T_REF / 4
    return [
        ".option method=trap",
        ".save " + " ".join(save + [f"v({n})" for n in METER]),
        ".control",
        "set filetype=binary",
        f"let tref = {T_REF:.6e}",
        f"let tout = {T_OUT:.6e}",
        f"let limit = {ARM_LIMIT:.4e}",
        f"let kend = {arm_max + response_max}",
        "let k = 0",
        "let karm = 0",
        "let held = 0",
        "let pprev = 0",
        "let unow = 0",
        "let drift = 1",
        "let u = vector(kend + 1) * 0",
        f"let tnext = {first:.10e}",
        "stop when time > $&tnext",
        f"tran {tmax:.4g} {tstop:.7g} 0 {tmax:.4g}",
        "",
        "* phase of the REF cycle that ends at the pause, unwrapped",
        "while k < kend",
        "  let k = k + 1",
        "  let tfrom = tnext - tref",
        f"  meas tran mean_cos avg v({cos_net}) from=$&tfrom to=$&tnext",
        f"  meas tran mean_sin avg v({sin_net}) from=$&tfrom to=$&tnext",
        "  let p = ph(mean_sin + j(0 - mean_cos)) * tout / (2 * pi)",
        "  let dp = p - pprev",
        "  let dp = dp - tout * floor(dp / tout + 0.5)",
        "  let pprev = p",
        "  let unow = unow + dp",
        "  let u[k] = unow",
        "",
        "  * drift over 100 ns and the readings in a row under the limit",
        f"  if k > {N_DRIFT}",
        f"    let kold = k - {N_DRIFT}",
        "    let uold = u[kold]",
        "    let drift = unow - uold",
        "  end",
        "  if abs(drift) < limit",
        "    let held = held + 1",
        "  else",
        "    let held = 0",
        "  end",
        "  let phase_ps = unow * 1e12",
        "  let drift_ps = drift * 1e12",
        "  echo WHOLE_CYCLE $&k $&tnext $&phase_ps $&drift_ps $&held",
        "",
        "  * step armed, or the stepped phase holds",
        "  if karm eq 0",
        f"    if (k >= {arm_min} & held >= {N_HOLD}) | k >= {arm_max}",
        f"      alter v{ARM} dc=1",
        "      let karm = k",
        "      let held = 0",
        f"      let kend = k + {response_max}",
        "      echo WHOLE_ARMED $&k $&tnext",
        "    end",
        "  else",
        f"    if k >= karm + {response} & held >= {N_HOLD}",
        "      let kend = k",
        "    end",
        "  end",
        "  if k < kend",
        "    let tnext = tnext + tref",
        "    delete all",
        "    stop when time > $&tnext",
        "    resume",
        "  end",
        "end",
        "echo WHOLE_END $&k $&tnext",
        f"write {tag}.raw " + " ".join(save),
        "rusage totaltime",
        "echo APASILO_DONE",
        "quit",
        ".endc",
        ".end"]


def whole_deck(includes, codes, vctrl0, t0, vdd, tag, counts=None):
    """loop_tran's chip deck with its REF source replaced by the armed switch, the
    phase meter added and the armed control block in place of its own."""
    counts = counts or {}
    n_cycles = counts.get("arm_max", N_ARM_MAX) + counts.get("response_max", N_RESPONSE_MAX)
    tmax = T_OUT / loop_tran.STEPS_PER_CYCLE
    tstop = t0 + (n_cycles + 2) * T_REF
    save = ["v(clk_out)", "v(vctrl)", "v(ref)", f"v({ARM})"]
    placeholder = "Vref refsrc 0 DC 0"
    text = loop_tran.chip_deck(includes, codes, vctrl0, "DC 0", tstop, save, tag)
    head, sep, _ = text.partition("\n.option method=trap\n")
    if not sep or head.count(placeholder) != 1:
        raise spice.BenchError("loop_tran.chip_deck no longer has the REF line or the "
                               "control block this bench replaces")
    sources = ref_lines(t0, n_cycles + 3, vdd) + meter_lines(t0, vdd)
    head = head.replace(placeholder, "\n".join(sources))
    return "\n".join([head, *armed_control(t0, tmax, tstop, save, tag, **counts)]) + "\n"


# ------------------------------------------------------------------------------
# ngspice with pauses
# ------------------------------------------------------------------------------
def judge_log(text, returncode=0):
    """Fails on what spice.py fails on, except for the lines of each pause that the
    control block asked for: a 'doAnalyses:' line right after 'condition met: stop'
    and a 'simulation interrupted' line.  A failed measurement fails as well.
    Returns the log's WHOLE_ lines."""
    lines = [l for l in text.splitlines() if l.strip()]
    # The first pause can print a message left over from the operating point's own
    # retries (ngspice reports the last error text it holds), so a pause is known by
    # the stop line before it and not by its text.
    stops = sum("condition met: stop" in l for l in lines)
    interrupts = sum("simulation interrupted" in l.lower() for l in lines)
    bad = [l for k, l in enumerate(lines)
           if l.lower().startswith(("error", "fatal")) or "timestep too small" in l.lower()
           or "failed!" in l
           or (l.lower().startswith("doanalyses")
               and (k == 0 or "condition met: stop" not in lines[k - 1]))]
    if interrupts > stops:
        bad.append(f"{interrupts} interruptions for {stops} pauses")
    if returncode != 0 or bad or "APASILO_DONE" not in text:
        tail = "\n".join(lines[-15:])
        raise spice.BenchError(f"ngspice failed (exit {returncode}): {bad[:3]}\n{tail}")
    return [l for l in lines if l.startswith("WHOLE_")]


def run_paused(folder, name, deck):
    """ngspice in batch on a deck whose control block pauses and resumes the run."""
    folder = Path(folder)
    spice._spiceinit(folder)
    (folder / f"{name}.sp").write_text(deck)
    log_file = folder / f"{name}.log"
    with open(log_file, "w") as fh:
        rc = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=fh,
                            stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL).returncode
    return judge_log(log_file.read_text(errors="replace"), rc)


def armed_cycle(lines):
    """REF cycle and in-run drift (ps) at which the control block armed the step."""
    armed = [l.split() for l in lines if l.startswith("WHOLE_ARMED")]
    if len(armed) != 1:
        raise spice.BenchError(f"{len(armed)} arming lines in the run's log")
    k = armed[0][1]
    cycle = [l.split() for l in lines if l.startswith("WHOLE_CYCLE") and l.split()[1] == k]
    if len(cycle) != 1:
        raise spice.BenchError(f"no phase reading for REF cycle {k} in the run's log")
    return int(float(k)), float(cycle[0][4])


# ------------------------------------------------------------------------------
# Phase, drift and step on the output edges
# ------------------------------------------------------------------------------
def window_phase(edges, grid, start, end):
    """Circular mean of the output edges' phase against the REF grid over [start,
    end), in seconds within half an output period."""
    e = np.asarray(edges, float)
    e = e[(e >= start) & (e < end)]
    if len(e) < 0.9 * N_DIV * (end - start) / T_REF:
        raise spice.BenchError(f"only {len(e)} output edges between {start * 1e9:.2f} and "
                               f"{end * 1e9:.2f} ns")
    angle = 2 * np.pi * meas.phase_error(e, T_OUT, grid) / T_OUT
    return float(np.angle(np.mean(np.exp(1j * angle)))) * T_OUT / (2 * np.pi)


def wrapped(delta):
    return delta - T_OUT * np.round(delta / T_OUT)


def drift(edges, grid, end):
    """Phase over the REF cycle that ends at `end` minus the phase over the one that
    ends N_DRIFT cycles (100 ns) earlier."""
    now = window_phase(edges, grid, end - T_REF, end)
    before = window_phase(edges, grid, end - (N_DRIFT + 1) * T_REF, end - N_DRIFT * T_REF)
    return float(wrapped(now - before))


def settle_time(edges, grid, t0, t_step, limit=DRIFT_LIMIT):
    """Earliest reading time, REF cycles before the step, from which every drift
    reading up to the step lies under the limit. None where the last one does not."""
    ends = t_step - T_REF * np.arange(0, int((t_step - t0) / T_REF) - N_DRIFT)
    settled = None
    for end in ends:
        if abs(drift(edges, grid, end)) >= limit:
            break
        settled = float(end)
    return settled


def step_time(t, arm):
    """Time of the first point at which the run had armed the step."""
    t = np.asarray(t, float)
    armed = np.nonzero(np.asarray(arm, float) > 0.5)[0]
    if len(t) == 0 or len(armed) == 0 or armed[0] == 0:
        raise spice.BenchError("the step was never armed in the run")
    return float(t[armed[0]])


def ref_shift(refs, t_step):
    """Mean place of REF's rising edges after t_step against the grid of those
    before it."""
    refs = np.asarray(refs, float)
    before, after = refs[refs < t_step], refs[refs >= t_step]
    if len(before) < 2 or len(after) < 2:
        raise spice.BenchError(f"{len(before)} REF edges before the step and "
                               f"{len(after)} after")
    return float(np.mean(meas.phase_error(after, T_REF, before[0])))


def step_final(edges, grid, t_step, end, cycles=N_DRIFT):
    """Output phase over the last `cycles` REF cycles before `end`, against its phase
    over the REF cycle before the step."""
    now = window_phase(edges, grid, end - cycles * T_REF, end)
    return float(wrapped(now - window_phase(edges, grid, t_step - T_REF, t_step)))


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------
def main():
    vdd = spice.corner()["vdd"]
    began = time.time()

    # codes and start
    codes = loop_tran.own_codes(BENCH)
    log(f"codes b={codes['b']} d={codes['d']} (band, calibration, band again)")
    vlock, kvco = loop_tran.lock_level(BENCH, codes["b"], codes["d"])
    v0 = vlock + DV_START
    fall, period, delay = loop_tran.prerun(BENCH, codes, v0)

    # first sample a quarter period (90 degrees) ahead of the falling crossing
    t0 = loop_tran.first_edge(fall, period, delay, offset=-period / 4)
    setup = time.time() - began

    # closed loop in one transient, the step armed inside it
    folder = spice.run_dir(BENCH)
    deck = whole_deck(spice.includes(BENCH, spice.CELLS), codes, v0, t0, vdd, "loop")
    lines = run_paused(folder, "loop", deck)
    armed_at, run_drift = armed_cycle(lines)
    r = spice.read_raw(folder / "loop.raw")
    (folder / "loop.raw").unlink()
    t = r["time"]
    edges = meas.crossings(t, r["v(clk_out)"], level=vdd / 2)
    refs = meas.crossings(t, r["v(ref)"], level=vdd / 2)
    t_step = step_time(t, r[f"v({ARM})"])
    end = t[-1]
    if len(refs) < N_ARM_MIN:
        raise spice.BenchError(f"only {len(refs)} REF edges in the run")
    grid = refs[0]
    moved = ref_shift(refs, t_step)
    if abs(moved - STEP) > 1e-12:
        raise spice.BenchError(f"REF moved {moved * 1e12:.2f} ps at the step, "
                               f"not {STEP * 1e12:.0f} ps")
    log(f"step armed in REF cycle {armed_at} at {t_step * 1e9:.1f} ns (in-run drift "
        f"{run_drift:+.3f} ps), run ended at {end * 1e9:.1f} ns")

    # lock window
    window = edges[(edges >= t_step - N_WINDOW * T_REF) & (edges < t_step)]
    if len(window) < 0.9 * N_WINDOW * N_DIV:
        raise spice.BenchError(f"only {len(window)} output edges in the lock window")
    lock_err, offset = meas.lock_error(window, T_OUT, grid)
    err = meas.phase_error(edges - offset, T_OUT, grid)

    # start, acquisition, settling
    head = (edges >= t0) & (edges < t0 + 4 * T_OUT)
    if not head.any():
        raise spice.BenchError("no output edges after the first REF edge")
    start_deg = float(np.degrees(np.angle(np.mean(np.exp(2j * np.pi * err[head] / T_OUT)))))
    before = (edges >= t0) & (edges < t_step)
    bad = edges[before][np.abs(err[before]) > 10e-12]
    acquire = bad[-1] - t0 if len(bad) else 0.0
    settled = settle_time(edges, grid, t0, t_step)
    step_drift = drift(edges, grid, t_step)

    # step
    final = step_final(edges, grid, t_step, end)
    end_drift = drift(edges, grid, end)
    reference = window_phase(edges, grid, t_step - T_REF, t_step)
    after = edges >= t_step - 50e-9
    np.savetxt(folder / "step_response.csv",
               np.column_stack([(edges[after] - t_step) * 1e9,
                                wrapped(meas.phase_error(edges[after], T_OUT, grid)
                                        - reference) * 1e12]),
               delimiter=",", header="t_after_step_ns,phase_ps", comments="")
    np.savetxt(folder / "lock_transient.csv",
               np.column_stack([edges[before] * 1e9, err[before] * 1e12,
                                np.interp(edges[before], t, r["v(vctrl)"])]),
               delimiter=",", header="t_ns,phase_error_ps,vctrl_v", comments="")

    log(f"setup {setup / 60:.1f} min, loop run {(time.time() - began - setup) / 60:.1f} min")
    if settled is None:
        log("the drift did not fall below 1 ps per 100 ns before the step")
    spice.figure("b", codes["b"], "{:d}")
    spice.figure("d", codes["d"], "{:d}")
    spice.figure("vctrl_lock_v", vlock)
    spice.figure("kvco_mhz_per_v", kvco / 1e6, "{:.1f}")
    spice.figure("start_phase_deg", start_deg, "{:.1f}")
    spice.figure("acquire_ns", acquire * 1e9, "{:.1f}")
    if settled is not None:
        spice.figure("settle_ns", (settled - t0) * 1e9, "{:.1f}")
    spice.figure("step_at_ns", (t_step - t0) * 1e9, "{:.1f}")
    spice.figure("lock_ps", lock_err * 1e12, "{:.3f}")
    spice.figure("drift_ps_per_100ns", step_drift * 1e12, "{:+.3f}")
    spice.figure("response_ns", (end - t_step) * 1e9, "{:.1f}")
    spice.figure("step_final_ps", final * 1e12, "{:.2f}")
    spice.figure("end_drift_ps_per_100ns", end_drift * 1e12, "{:+.3f}")
    spice.figure("run_min", (time.time() - began) / 60, "{:.1f}")

    # verdict
    misses = []
    if abs(step_drift) > DRIFT_LIMIT:
        misses.append(f"drift before the step {step_drift * 1e12:+.3f} ps per 100 ns, "
                      f"limit {DRIFT_LIMIT * 1e12:.0f} ps")
    if abs(final - STEP) > STEP_BAND:
        misses.append(f"output {final * 1e12:.2f} ps after the step, not within "
                      f"{STEP_BAND * 1e12:.0f} ps of {STEP * 1e12:.0f} ps")
    for miss in misses:
        print(f"MISS: {miss}", flush=True)
    if misses:
        sys.exit(1)
    print(f"PASS: drift {step_drift * 1e12:+.3f} ps per 100 ns, step to "
          f"{final * 1e12:.2f} ps", flush=True)


if __name__ == "__main__":
    spice.main_guard(main)
