# ==============================================================================
# test_loop_whole.py  whole-loop drift, settling and step on synthetic records
# ==============================================================================
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import loop_whole as lw  # noqa: E402
import meas  # noqa: E402
import spice  # noqa: E402

T_OUT = lw.T_OUT
T_REF = lw.T_REF
T0 = 20e-9
TAU = 200e-9


def edges(phase, n_cycles=120, t0=T0):
    """Rising output edges on the REF grid, each moved by phase(t after t0)."""
    grid = t0 + T_OUT * np.arange(n_cycles * lw.N_DIV)
    return grid + phase(grid - t0)


def tail(amplitude, tau=TAU):
    return lambda t: amplitude * np.exp(-t / tau)


def expected_settle(amplitude, tau=TAU, limit=lw.DRIFT_LIMIT):
    """Reading time at which an exponential tail's drift over 100 ns falls to the
    limit: the window means sit half a REF cycle before each reading."""
    k = np.exp(lw.N_DRIFT * T_REF / tau) - 1
    return T0 + T_REF / 2 + tau * np.log(amplitude * k / limit)


# ------------------------------------------------------------------------------
# Phase and drift
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("offset", [7e-12, -7e-12, 150e-12])
def test_window_phase_reads_an_offset(offset):
    e = edges(lambda t: offset + 0 * t, n_cycles=3)
    assert lw.window_phase(e, T0, T0 + T_REF, T0 + 2 * T_REF) == pytest.approx(offset, abs=1e-15)


def test_window_phase_without_edges_fails():
    e = edges(lambda t: 0 * t, n_cycles=3)
    with pytest.raises(spice.BenchError, match="output edges"):
        lw.window_phase(e, T0, T0 + 5 * T_REF, T0 + 6 * T_REF)
    with pytest.raises(spice.BenchError):
        lw.window_phase(np.array([]), T0, T0, T0 + T_REF)


@pytest.mark.parametrize("rate", [2e-12, -2e-12, 4e-12])
def test_drift_of_a_ramp(rate):
    e = edges(lambda t: rate * t / 100e-9, n_cycles=30)
    assert lw.drift(e, T0, T0 + 25 * T_REF) == pytest.approx(rate, rel=1e-6)


def test_drift_over_a_carrier_slip_is_the_small_one():
    # a phase that has crossed half an output period still reads its own drift
    e = edges(lambda t: 150e-12 + 2e-12 * t / 100e-9, n_cycles=30)
    assert lw.drift(e, T0, T0 + 25 * T_REF) == pytest.approx(2e-12, rel=1e-6)


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("amplitude", [20e-12, 40e-12, -20e-12])
def test_settle_time_of_a_known_tail(amplitude):
    e = edges(tail(amplitude))
    t_step = T0 + 110 * T_REF
    settled = lw.settle_time(e, T0, T0, t_step)
    assert settled == pytest.approx(expected_settle(abs(amplitude)), abs=T_REF)


def test_settle_time_doubles_with_the_tail():
    # twice the tail takes tau * ln 2 longer, not the same and not twice as long
    t_step = T0 + 110 * T_REF
    one = lw.settle_time(edges(tail(20e-12)), T0, T0, t_step)
    two = lw.settle_time(edges(tail(40e-12)), T0, T0, t_step)
    assert two - one == pytest.approx(TAU * np.log(2), abs=T_REF)


def test_settle_time_none_while_drifting():
    e = edges(lambda t: 3e-12 * t / 100e-9)
    assert lw.settle_time(e, T0, T0, T0 + 110 * T_REF) is None


def test_settle_time_with_a_gap_fails():
    e = edges(tail(20e-12))
    e = e[(e < T0 + 50 * T_REF) | (e > T0 + 52 * T_REF)]
    with pytest.raises(spice.BenchError, match="output edges"):
        lw.settle_time(e, T0, T0, T0 + 110 * T_REF)


# ------------------------------------------------------------------------------
# Step
# ------------------------------------------------------------------------------
def test_step_time_first_armed_point():
    t = np.linspace(0, 100e-9, 101)
    assert lw.step_time(t, (t > 40.5e-9).astype(float)) == pytest.approx(41e-9)


@pytest.mark.parametrize("arm", [np.zeros(11), np.ones(11), np.array([])])
def test_step_time_never_armed_fails(arm):
    with pytest.raises(spice.BenchError, match="never armed"):
        lw.step_time(np.linspace(0, 1e-8, len(arm)), arm)


@pytest.mark.parametrize("step", [30e-12, -30e-12, 60e-12])
def test_ref_shift(step):
    refs = T0 + T_REF * np.arange(20)
    t_step = T0 + 9.75 * T_REF
    refs = np.where(refs >= t_step, refs + step, refs)
    assert lw.ref_shift(refs, t_step) == pytest.approx(step, abs=1e-15)


def test_ref_shift_without_edges_after_fails():
    with pytest.raises(spice.BenchError, match="after"):
        lw.ref_shift(T0 + T_REF * np.arange(5), T0 + 10 * T_REF)


@pytest.mark.parametrize("before, after", [(5e-12, 35e-12), (35e-12, 5e-12)])
def test_step_final_against_the_phase_before(before, after):
    t_step = T0 + 40 * T_REF
    e = edges(lambda t: np.where(t < t_step - T0, before, after), n_cycles=80)
    final = lw.step_final(e, T0, t_step, T0 + 80 * T_REF)
    assert final == pytest.approx(after - before, abs=1e-15)


def test_step_final_reads_a_settling_response():
    # a response still 2 ps short halfway through its last 100 ns reads about 28 ps
    t_step = T0 + 40 * T_REF
    end = T0 + 80 * T_REF
    tau = -(end - T_REF * lw.N_DRIFT / 2 - t_step) / np.log(2 / 30)
    e = edges(lambda t: np.where(t < t_step - T0, 0.0,
                                 30e-12 * (1 - np.exp(-(t - (t_step - T0)) / tau))),
              n_cycles=80)
    assert lw.step_final(e, T0, t_step, end) == pytest.approx(28e-12, abs=0.1e-12)


# ------------------------------------------------------------------------------
# ngspice log and deck
# ------------------------------------------------------------------------------
PAUSE = ("1: condition met: stop  when time > 2.7e-08\ndoAnalyses: pause requested\n\n"
         "simulation interrupted\n")
LINES = ("WHOLE_CYCLE 31 3.2e-07 -4.1 0.8 10\nWHOLE_ARMED 31 3.2e-07\n"
         "WHOLE_END 71 7.2e-07\n")


def test_judge_log_accepts_its_own_pauses():
    # the first pause of a run whose operating point retried prints a stale message
    first = PAUSE.replace("pause requested", "Too many iterations without convergence")
    lines = lw.judge_log(first + PAUSE * 3 + LINES + "APASILO_DONE\n")
    assert lw.armed_cycle(lines) == (31, 0.8)


@pytest.mark.parametrize("text, rc", [
    (PAUSE + LINES, 0),
    (PAUSE + LINES + "APASILO_DONE\n", 1),
    (PAUSE + "Error: no such vector v(phase_cos)\n" + LINES + "APASILO_DONE\n", 0),
    (PAUSE + " meas tran mean_cos avg v(phase_cos) from=1e-08 to=2e-08 failed!\n"
     + LINES + "APASILO_DONE\n", 0),
    ("simulation interrupted\n" + LINES + "APASILO_DONE\n", 0),
    (PAUSE + "doAnalyses: TRAN:  Timestep too small\n" + LINES + "APASILO_DONE\n", 0),
    ("doAnalyses: Too many iterations without convergence\n" + LINES + "APASILO_DONE\n", 0),
])
def test_judge_log_failures(text, rc):
    with pytest.raises(spice.BenchError):
        lw.judge_log(text, rc)


@pytest.mark.parametrize("lines", [[], ["WHOLE_ARMED 31 3.2e-07"],
                                   ["WHOLE_CYCLE 30 3.1e-07 -4.1 0.8 10",
                                    "WHOLE_ARMED 31 3.2e-07"]])
def test_armed_cycle_missing_fails(lines):
    with pytest.raises(spice.BenchError):
        lw.armed_cycle(lines)


def test_whole_deck_replaces_ref_and_control():
    deck = lw.whole_deck("* includes", {"b": 14, "d": 0}, 0.6, T0, 1.2, "loop")
    assert "Vref refsrc 0" not in deck
    assert deck.count("Bref refsrc 0") == 1 and deck.count(".control") == 1
    assert deck.count(".end\n") == 1 and "alter varm dc=1" in deck
    assert "Rref refsrc ref" in deck and "apasilo b=14 d=0" in deck


# ------------------------------------------------------------------------------
# The control block on a synthetic clock
# ------------------------------------------------------------------------------
def synthetic_deck(amplitude, tau, counts):
    """A clock on the REF grid whose phase decays from `amplitude` with tau and
    follows the armed step through an RC of 50 ns."""
    w = 2 * np.pi / T_OUT
    n = counts["arm_max"] + counts["response_max"]
    tstop = T0 + (n + 2) * T_REF
    lines = ["* synthetic clock", *lw.ref_lines(T0, n + 3, 1.2), "Rref refsrc ref 100",
             "Rfollow arm follow 50k", "Cfollow follow 0 1p",
             f"Bclk clk_out 0 V = 0.6 * (1 + tanh(2 * sin({w:.10e} * (time - {T0:.6e} - "
             f"{amplitude:.4e} * exp(-(time - {T0:.6e}) / {tau:.4e}) - "
             f"{lw.STEP:.4e} * v(follow)))))",
             *lw.meter_lines(T0, 1.2)]
    control = lw.armed_control(T0, T_OUT / 50, tstop, ["v(clk_out)", "v(ref)", "v(arm)"],
                               "synthetic", **counts)
    return "\n".join(lines + control) + "\n"


def test_control_block_arms_after_the_tail(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("missing tool: ngspice")
    counts = dict(arm_min=30, arm_max=100, response=15, response_max=70)
    amplitude, tau = 60e-12, 100e-9
    (tmp_path / "synthetic.sp").write_text(synthetic_deck(amplitude, tau, counts))
    r = subprocess.run(["ngspice", "-b", "synthetic.sp"], cwd=tmp_path, capture_output=True,
                       text=True, timeout=300)
    lines = lw.judge_log(r.stdout + r.stderr, r.returncode)
    k, in_run = lw.armed_cycle(lines)

    # armed N_HOLD readings after the drift fell under ARM_LIMIT
    settled = expected_settle(amplitude, tau, lw.ARM_LIMIT) - T0
    assert k == pytest.approx(settled / T_REF + 0.75 + lw.N_HOLD - 1, abs=1.5)
    assert abs(in_run) < lw.ARM_LIMIT * 1e12

    # the step moved REF once, by 30 ps, and the clock followed within the run
    raw = spice.read_raw(tmp_path / "synthetic.raw")
    t = raw["time"]
    t_step = lw.step_time(t, raw["v(arm)"])
    assert t_step == pytest.approx(T0 + (k - 0.25) * T_REF, abs=10e-12)
    refs = meas.crossings(t, raw["v(ref)"], level=0.6)
    assert lw.ref_shift(refs, t_step) == pytest.approx(lw.STEP, abs=0.2e-12)
    e = meas.crossings(t, raw["v(clk_out)"], level=0.6)
    assert abs(lw.drift(e, T0, t_step)) < 2 * lw.ARM_LIMIT
    assert lw.step_final(e, T0, t_step, t[-1]) == pytest.approx(lw.STEP, abs=1e-12)
    assert t[-1] >= t_step + counts["response"] * T_REF
