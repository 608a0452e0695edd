# ==============================================================================
# test_lpf.py         preset bench measurements on known signals
# ==============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import lpf  # noqa: E402
import spice  # noqa: E402

VDD = 1.2


def exponential(tau, t_start=10e-9, start=0.0, level=0.6, t_end=1e-6):
    t = np.arange(0, t_end, 0.2e-9)
    v = np.where(t < t_start, start, level + (start - level) * np.exp(-(t - t_start) / tau))
    return t, v


# ==============================================================================
# Settling time
# ==============================================================================

def test_settle_of_an_exponential():
    # 0.6 V to 5 mV in tau * ln(120)
    t, v = exponential(60e-9)
    got = lpf.settle_time(t, [v], 0.6, 5e-3, 10e-9)
    assert got == pytest.approx(60e-9 * np.log(120), abs=0.5e-9)


def test_settle_scales_with_tau():
    t, v1 = exponential(60e-9)
    _, v2 = exponential(120e-9)
    s1 = lpf.settle_time(t, [v1], 0.6, 5e-3, 10e-9)
    s2 = lpf.settle_time(t, [v2], 0.6, 5e-3, 10e-9)
    assert s2 / s1 == pytest.approx(2.0, rel=0.01)


def test_settle_takes_the_slowest_wave_in_both_orders():
    t, fast = exponential(50e-9)
    _, slow = exponential(90e-9, start=1.2)
    want = 90e-9 * np.log(120)
    assert lpf.settle_time(t, [fast, slow], 0.6, 5e-3, 10e-9) == pytest.approx(want, abs=0.5e-9)
    assert lpf.settle_time(t, [slow, fast], 0.6, 5e-3, 10e-9) == pytest.approx(want, abs=0.5e-9)


def test_settle_from_above_and_below_agree():
    t, low = exponential(70e-9, start=0.0)
    _, high = exponential(70e-9, start=1.2)
    assert lpf.settle_time(t, [low], 0.6, 5e-3, 10e-9) == pytest.approx(
        lpf.settle_time(t, [high], 0.6, 5e-3, 10e-9), abs=0.3e-9)


def test_settle_counts_from_the_start_not_from_zero():
    t, v = exponential(60e-9, t_start=100e-9)
    got = lpf.settle_time(t, [v], 0.6, 5e-3, 100e-9)
    assert got == pytest.approx(60e-9 * np.log(120), abs=0.5e-9)


def test_settle_fails_when_never_settled():
    t, v = exponential(400e-9)
    with pytest.raises(spice.BenchError):
        lpf.settle_time(t, [v], 0.6, 5e-3, 10e-9)


def test_settle_fails_on_a_garbled_wave():
    t, v = exponential(60e-9)
    with pytest.raises(spice.BenchError):
        lpf.settle_time(t, [v[:-10]], 0.6, 5e-3, 10e-9)
    v[50] = np.nan
    with pytest.raises(spice.BenchError):
        lpf.settle_time(t, [v], 0.6, 5e-3, 10e-9)
    with pytest.raises(spice.BenchError):
        lpf.settle_time(t[::-1], [v], 0.6, 5e-3, 10e-9)


# ==============================================================================
# Ladder levels
# ==============================================================================

def ideal():
    return VDD * np.arange(64) / 64


def test_ideal_ladder():
    worst, step = lpf.ladder_figures(ideal(), VDD)
    assert worst == pytest.approx(0.0, abs=1e-12)
    assert step == pytest.approx(1.0)


def test_worst_error_keeps_its_sign_in_both_orders():
    lsb = VDD / 64
    levels = ideal()
    levels[10] += 0.3 * lsb
    levels[40] -= 0.6 * lsb
    assert lpf.ladder_figures(levels, VDD)[0] == pytest.approx(-0.6)
    levels = ideal()
    levels[10] -= 0.3 * lsb
    levels[40] += 0.6 * lsb
    assert lpf.ladder_figures(levels, VDD)[0] == pytest.approx(0.6)


def test_a_gain_error_of_two_is_seen():
    worst, step = lpf.ladder_figures(ideal() / 2, VDD)
    assert worst == pytest.approx(-31.5)
    assert step == pytest.approx(0.5)


def test_a_non_monotonic_step_is_negative():
    lsb = VDD / 64
    levels = ideal()
    levels[32] -= 1.4 * lsb
    assert lpf.ladder_figures(levels, VDD)[1] == pytest.approx(-0.4)


def test_ladder_rejects_a_short_sweep():
    with pytest.raises(spice.BenchError):
        lpf.ladder_figures(ideal()[:63], VDD)


# ==============================================================================
# Sweep file
# ==============================================================================

def test_sweep_file_read(tmp_path):
    f = tmp_path / "sweep.txt"
    rows = [f"{k} {k * 0.01} {k} {-k * 1e-6}" for k in range(64)]
    f.write_text("\n".join(rows) + "\n")
    level, current = lpf.read_sweep(f, 2)
    assert level[63] == pytest.approx(0.63)
    assert current[10] == pytest.approx(-10e-6)


def test_sweep_file_missing_or_garbled(tmp_path):
    with pytest.raises(spice.BenchError):
        lpf.read_sweep(tmp_path / "none.txt", 2)
    f = tmp_path / "sweep.txt"
    f.write_text("0 0.0 0 0\n1 nonsense 1 0\n")
    with pytest.raises(spice.BenchError):
        lpf.read_sweep(f, 2)
    f.write_text("\n".join(f"{k} 0 {k} 0" for k in range(40)) + "\n")
    with pytest.raises(spice.BenchError):
        lpf.read_sweep(f, 2)


# ==============================================================================
# Hold leakage
# ==============================================================================

def test_worst_magnitude_in_both_orders():
    assert lpf.worst_magnitude([1e-9, -3e-9]) == pytest.approx(-3e-9)
    assert lpf.worst_magnitude([-3e-9, 1e-9]) == pytest.approx(-3e-9)
    assert lpf.worst_magnitude([2e-9, -0.5e-9]) == pytest.approx(2e-9)


def test_worst_magnitude_rejects_nothing_or_nan():
    with pytest.raises(spice.BenchError):
        lpf.worst_magnitude([])
    with pytest.raises(spice.BenchError):
        lpf.worst_magnitude([1e-9, float("nan")])
