# ==============================================================================
# test_loop_tran.py   loop_tran measurements on synthetic records
# ==============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import loop_tran as lt  # noqa: E402
import spice  # noqa: E402

T_OUT = lt.T_OUT
T_REF = lt.T_REF
T0    = 20e-9


def grid(n_cycles=lt.N_CYCLES, t0=T0):
    return t0 + T_OUT * np.arange(n_cycles * lt.N_DIV)


def exponential(t, final=30e-12, tau=40e-9):
    return final * (1 - np.exp(-np.asarray(t) / tau))


# ==============================================================================
# Tuning curve
# ==============================================================================

def test_crossing_level_rising_curve():
    levels = [0.3, 0.45, 0.6, 0.75, 0.9]
    freqs = [3.17e9 + 100e6 * (v - 0.3) for v in levels]
    assert lt.crossing_level(levels, freqs, 3.2e9) == pytest.approx(0.6, abs=1e-9)


def test_crossing_level_falling_curve():
    levels = [0.3, 0.6, 0.9]
    freqs = [3.23e9, 3.20e9 - 10e6, 3.17e9]
    assert lt.crossing_level(levels, freqs, 3.2e9) == pytest.approx(0.3 + 0.3 * 30 / 40)


def test_crossing_level_outside_range_fails():
    with pytest.raises(spice.BenchError, match="outside"):
        lt.crossing_level([0.3, 0.9], [3.21e9, 3.25e9], 3.2e9)


@pytest.mark.parametrize("freqs", [[3.1e9, np.nan, 3.3e9], [3.1e9, 3.3e9]])
def test_crossing_level_garbled_fails(freqs):
    with pytest.raises(spice.BenchError):
        lt.crossing_level([0.3, 0.6, 0.9], freqs, 3.2e9)


# ==============================================================================
# REF and its first edge
# ==============================================================================

def test_ref_step_moves_only_later_edges():
    text = lt.ref_pwl(T0, 3, 30e-12, T0 + 0.5 * T_REF)
    values = [float(x) for x in text[4:-1].split()]
    times = values[0::2]
    rises = [times[k] for k in range(1, len(times), 4)]
    assert rises == pytest.approx([T0, T0 + T_REF + 30e-12, T0 + 2 * T_REF + 30e-12])


def test_first_edge_samples_on_the_crossing():
    period = 312.0e-12
    fall = T0 - 7e-12 - period * np.arange(10)[::-1]
    delay = 140e-12
    for offset in (0.0, -period / 4):
        t0 = lt.first_edge(fall, period, delay, offset)
        assert t0 < lt.T_FIRST_REF - lt.T_EDGE
        sample = t0 + delay
        assert ((sample - fall[-1] - offset) / period) % 1 == pytest.approx(0, abs=1e-9)


# ==============================================================================
# Ten cycles
# ==============================================================================

def test_step_response_known_curve():
    plain = grid()
    stepped = plain + exponential(plain - T0)
    t, delta = lt.step_response(plain, stepped, T0)
    assert np.allclose(delta, exponential(t), atol=1e-16)
    assert delta[-1] == pytest.approx(30e-12 * (1 - np.exp(-100 / 40)), rel=1e-9)


def test_step_response_missing_edges_fails():
    plain = grid()
    with pytest.raises(spice.BenchError, match="only"):
        lt.step_response(plain[:100], plain[:100], T0)


def test_pair_edges_far_apart_fails():
    plain = grid()
    with pytest.raises(spice.BenchError, match="no common edge"):
        lt.pair_edges(plain, plain + T_OUT / 2)


@pytest.mark.parametrize("step,final,sign", [
    (30e-12, 23e-12, 1), (30e-12, -23e-12, -1), (30e-12, 1e-12, 0),
    (-30e-12, -23e-12, 1), (-30e-12, 23e-12, -1)])
def test_correction_sign(step, final, sign):
    t = grid() - T0
    assert lt.correction_sign(t, exponential(t, final), step) == sign


def test_agreement_pct_both_orders():
    t = grid() - T0
    delta = exponential(t)
    bump = np.where(np.arange(len(t)) == 100, 3e-12, 0.0)
    assert lt.agreement_pct(t, delta, lambda x: exponential(x) + bump) == pytest.approx(10)
    assert lt.agreement_pct(t, delta + bump, exponential) == pytest.approx(10)
    assert lt.agreement_pct(t, delta, lambda x: exponential(x) / 2) == pytest.approx(
        50 * (1 - np.exp(-t[-1] / 40e-9)))


def test_agreement_pct_short_model_fails():
    t = grid() - T0
    with pytest.raises(spice.BenchError):
        lt.agreement_pct(t, exponential(t), lambda x: exponential(x)[:-1])


def test_drift_of_a_frequency_error():
    # 1 MHz above 3.2 GHz, each output edge T_OUT*(1e6/3.2e9) early
    edges = T0 + 5e-12 + T_OUT / (1 + 1e6 / 3.2e9) * np.arange(10 * lt.N_DIV)
    want = -(T_OUT - T_OUT / (1 + 1e6 / 3.2e9)) * 9 * lt.N_DIV
    assert lt.drift(edges, T0) == pytest.approx(want, rel=1e-6)
    slow = T0 + 5e-12 + T_OUT / (1 - 1e6 / 3.2e9) * np.arange(10 * lt.N_DIV)
    want = (T_OUT / (1 - 1e6 / 3.2e9) - T_OUT) * 9 * lt.N_DIV
    assert lt.drift(slow, T0) == pytest.approx(want, rel=1e-6)


def test_drift_across_the_wrap():
    # edges start just short of half a period late and drift later past it
    edges = T0 + 0.45 * T_OUT + (T_OUT + 0.2e-12) * np.arange(10 * lt.N_DIV)
    assert lt.drift(edges, T0) == pytest.approx(0.2e-12 * 9 * lt.N_DIV, rel=1e-6)


def bits_for(counts, t, reads, vdd=1.2):
    waves = np.zeros((4, len(t)))
    for k, (tr, c) in enumerate(zip(reads, counts)):
        held = (t >= tr - 5e-9) & (t < tr + 5e-9)
        for bit in range(4):
            waves[bit, held] = vdd * ((c >> (3 - bit)) & 1)
    return list(waves)


def test_read_counts_known():
    t = np.linspace(0, 120e-9, 12001)
    reads = T0 + T_REF * np.arange(1, 11)
    counts = [5, 5, 6, 5, 12, 5, 5, 0, 15, 5]
    assert lt.read_counts(t, bits_for(counts, t, reads), reads, 1.2) == counts


def test_read_counts_mid_rail_fails():
    t = np.linspace(0, 120e-9, 12001)
    reads = T0 + T_REF * np.arange(1, 11)
    bits = bits_for([5] * 10, t, reads)
    bits[2] = np.full(len(t), 0.6)
    with pytest.raises(spice.BenchError, match="mid-rail"):
        lt.read_counts(t, bits, reads, 1.2)


def test_read_counts_outside_run_fails():
    t = np.linspace(0, 50e-9, 101)
    with pytest.raises(spice.BenchError):
        lt.read_counts(t, [np.zeros(101)] * 4, [60e-9], 1.2)


def test_count_errors_both_orders():
    good, bad = [9] * 10, [9] * 8 + [10, 8]
    assert lt.count_errors(good, bad) == (2, 9)
    assert lt.count_errors(bad, good) == (2, 9)
    assert lt.count_errors([3] * 10, [4] * 10)[0] == 10
    with pytest.raises(spice.BenchError):
        lt.count_errors([], [])


# ==============================================================================
# Settling run
# ==============================================================================

def test_model_edges_follow_the_phase():
    t = np.arange(0, 5e-9, T_OUT / 50)
    edges = lt.model_edges(t, np.full(len(t), 0.25))
    assert np.allclose(np.diff(edges), T_OUT, atol=1e-16)
    assert (edges[0] / T_OUT) % 1 == pytest.approx(0.75, abs=1e-6)


def test_settle_figures_known_transient():
    n = 100
    edges = T0 + 40e-12 + T_OUT * np.arange(n * lt.N_DIV)
    error = 80e-12 * np.exp(-(edges - T0) / 50e-9)
    late = edges + error
    fig = lt.settle_figures(late, T0, n, 20)
    settled = 50e-9 * np.log(80 / 10)
    assert fig["settle_ns"] == pytest.approx(settled * 1e9, abs=T_OUT * 1e9)
    window = error[edges >= T0 + 80 * T_REF]
    assert fig["lock_ps"] == pytest.approx(
        max(window.max() - window.mean(), window.mean() - window.min()) * 1e12, rel=1e-3)
    assert fig["offset_s"] == pytest.approx(40e-12 + window.mean(), abs=1e-14)


def test_settle_figures_no_clock_fails():
    with pytest.raises(spice.BenchError, match="lock window"):
        lt.settle_figures(grid(10), T0, 100, 20)


def test_tank_impedance_of_the_coil():
    inductance, resistance = lt.coil_values()
    r, l, c = lt.tank_impedance(inductance, resistance)
    w = 2 * np.pi * 3.2e9
    assert l == pytest.approx(0.6e-9)
    assert r / (w * l) == pytest.approx(w * l / resistance)
    assert 1 / np.sqrt(l * c) == pytest.approx(w)
    assert 120 < r < 150


def test_coil_values_garbled_fails(tmp_path):
    f = tmp_path / "coil.spice"
    f.write_text(".subckt coil tp tn ct\nLp tp mp 0.6n\n.ends\n")
    with pytest.raises(spice.BenchError, match="Rp"):
        lt.coil_values(f)


def test_model_curve_checks():
    t = np.linspace(0, 100e-9, 201)
    curve = lt.model_curve(lambda step, cycles: (t, exponential(t)))
    assert curve(np.array([40e-9]))[0] == pytest.approx(exponential(40e-9), rel=1e-3)
    assert curve(np.array([100.5e-9]))[0] == pytest.approx(exponential(100e-9))
    with pytest.raises(spice.BenchError, match="covers"):
        curve(np.array([101.5e-9]))
    with pytest.raises(spice.BenchError, match="unsorted"):
        lt.model_curve(lambda step, cycles: (t[::-1], exponential(t)))


# ==============================================================================
# Lock level readings
# ==============================================================================

def linear_sweep(slope, level=0.6, seen=None):
    def sweep(bench, tag, points, **kw):
        if seen is not None:
            seen.append(points[0]["vctrl"])
        return np.array([3.2e9 + slope * (points[0]["vctrl"] - level)])
    return sweep


@pytest.mark.parametrize("guess, slope", [(0.55, 50e6), (0.66, 200e6), (0.6, 100e6)])
def test_refine_level_linear_curve(monkeypatch, guess, slope):
    seen = []
    monkeypatch.setattr(lt.osc, "sweep", linear_sweep(100e6, seen=seen))
    level, kvco = lt.refine_level("t", 14, 0, guess, slope)
    assert level == pytest.approx(0.6, abs=1e-9)
    assert kvco == pytest.approx(100e6, rel=1e-6)
    assert len(seen) == 2 and abs(seen[1] - seen[0]) >= lt.MIN_SPAN - 1e-12


def test_refine_level_wrong_sign_fails(monkeypatch):
    monkeypatch.setattr(lt.osc, "sweep", linear_sweep(-100e6))
    with pytest.raises(lt.spice.BenchError):
        lt.refine_level("t", 14, 0, 0.55, 100e6)
    with pytest.raises(lt.spice.BenchError):
        lt.refine_level("t", 14, 0, 0.55, -100e6)


def test_secant_level_and_sign():
    level, kvco = lt.secant(0.5, 3.19e9, 0.6, 3.205e9, 3.2e9, 14, 0)
    assert kvco == pytest.approx(150e6)
    assert level == pytest.approx(0.6 - 5e6 / 150e6)
    with pytest.raises(spice.BenchError, match="not of the loop's sign"):
        lt.secant(0.5, 3.21e9, 0.6, 3.205e9, 3.2e9, 14, 0)
