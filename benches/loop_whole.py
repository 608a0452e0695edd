# ==============================================================================
# loop_whole.py       whole transistor loop: acquire, lock, 30 ps step
# ==============================================================================
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop_tran  # noqa: E402
import meas  # noqa: E402
import spice  # noqa: E402
from loop_tran import N_DIV, STEP, T_OUT, T_REF  # noqa: E402

BENCH      = "whole"      # own run folder, apart from the loop bench's
DV_START   = 0.020       # vctrl above the lock level at the start
N_ACQUIRE  = 75          # REF cycles before the step
N_WINDOW   = 20          # lock window, the last cycles before the step
N_RESPONSE = 40          # REF cycles after the step


def log(msg):
    print(f"[{BENCH}] {msg}", file=sys.stderr, flush=True)


def main():
    vdd = spice.corner()["vdd"]
    began = time.time()

    # codes and start
    codes = loop_tran.own_codes(BENCH)
    log(f"codes b={codes['b']} d={codes['d']} (band, calibration, band again)")
    vlock, kvco = loop_tran.lock_level(BENCH, codes["b"], codes["d"])
    v0 = vlock + DV_START
    fall, period, delay = loop_tran.prerun(BENCH, codes, v0)

    # first sample a quarter period ahead of the falling crossing: 90 degrees off
    t0 = loop_tran.first_edge(fall, period, delay, offset=-period / 4)
    t_step = t0 + (N_ACQUIRE - 0.25) * T_REF
    n_ref = N_ACQUIRE + N_RESPONSE
    tstop = t0 + n_ref * T_REF
    setup = time.time() - began

    # closed loop
    ref = loop_tran.ref_pwl(t0, n_ref + 1, STEP, t_step, vdd)
    deck = loop_tran.chip_deck(spice.includes(BENCH, spice.CELLS), codes, v0, ref, tstop,
                               ["v(clk_out)", "v(vctrl)", "v(ref)"], "loop")
    folder = spice.run(BENCH, "loop", deck)
    r = spice.read_raw(folder / "loop.raw")
    (folder / "loop.raw").unlink()
    t = r["time"]
    edges = meas.crossings(t, r["v(clk_out)"], level=vdd / 2)
    refs = meas.crossings(t, r["v(ref)"], level=vdd / 2)
    if len(refs) < n_ref:
        raise spice.BenchError(f"only {len(refs)} REF edges in the run")
    grid = refs[0]

    # lock window
    window = edges[(edges >= t_step - N_WINDOW * T_REF) & (edges < t_step)]
    if len(window) < 0.9 * N_WINDOW * N_DIV:
        raise spice.BenchError(f"only {len(window)} output edges in the lock window")
    lock_err, offset = meas.lock_error(window, T_OUT, grid)
    err = meas.phase_error(edges - offset, T_OUT, grid)

    # start, acquisition, step
    head = (edges >= t0) & (edges < t0 + 4 * T_OUT)
    if not head.any():
        raise spice.BenchError("no output edges after the first REF edge")
    start_deg = float(np.degrees(np.angle(np.mean(np.exp(2j * np.pi * err[head] / T_OUT)))))
    before = (edges >= t0) & (edges < t_step)
    bad = edges[before][np.abs(err[before]) > 10e-12]
    acquire = bad[-1] - t0 if len(bad) else 0.0
    after = edges >= t_step - 50e-9
    np.savetxt(folder / "step_response.csv",
               np.column_stack([(edges[after] - t_step) * 1e9, err[after] * 1e12]),
               delimiter=",", header="t_after_step_ns,phase_ps", comments="")
    np.savetxt(folder / "lock_transient.csv",
               np.column_stack([edges[before] * 1e9, err[before] * 1e12,
                                np.interp(edges[before], t, r["v(vctrl)"])]),
               delimiter=",", header="t_ns,phase_error_ps,vctrl_v", comments="")
    step_final = float(np.mean(err[edges >= tstop - 100e-9]))

    log(f"setup {setup / 60:.1f} min, loop run {(time.time() - began - setup) / 60:.1f} min")
    spice.figure("b", codes["b"], "{:d}")
    spice.figure("d", codes["d"], "{:d}")
    spice.figure("vctrl_lock_v", vlock)
    spice.figure("kvco_mhz_per_v", kvco / 1e6, "{:.1f}")
    spice.figure("start_phase_deg", start_deg, "{:.1f}")
    spice.figure("acquire_ns", acquire * 1e9, "{:.1f}")
    spice.figure("lock_ps", lock_err * 1e12, "{:.3f}")
    spice.figure("step_final_ps", step_final * 1e12, "{:.2f}")
    spice.figure("run_min", (time.time() - began) / 60, "{:.1f}")


if __name__ == "__main__":
    spice.main_guard(main)
