# ==============================================================================
# test_meas.py        measurements on waveforms with known answers
# ==============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import meas  # noqa: E402

F0 = 3.2e9


def sine(f, t_end, phase=0.0, step_per_cycle=50, amp=0.3):
    t = np.arange(0, t_end, 1 / (f * step_per_cycle))
    return t, amp * np.sin(2 * np.pi * f * t + phase)


def test_crossings_known_times():
    t, v = sine(F0, 10 / F0, phase=0.3)
    tc = meas.crossings(t, v)
    # rising zero of sin(2 pi f t + 0.3) at t = (k - 0.3/2pi)/f
    want = (np.arange(1, len(tc) + 1) - 0.3 / (2 * np.pi)) / F0
    assert np.allclose(tc, want, atol=1e-14)


def test_falling_crossings():
    t, v = sine(F0, 5 / F0)
    tc = meas.crossings(t, v, rising=False)
    assert np.allclose(tc, (np.arange(len(tc)) + 0.5) / F0, atol=1e-14)


def test_frequency_to_1e_6():
    f = 3.2137e9
    t, v = sine(f, 200 / f)
    assert meas.frequency(t, v) == pytest.approx(f, rel=1e-6)


def test_frequency_after_t_from():
    t1, v1 = sine(3.0e9, 50 / 3.0e9)
    t = np.concatenate([t1, t1[-1] + 1e-13 + t1])
    v = np.concatenate([v1, 0.3 * np.sin(2 * np.pi * 3.3e9 * t1)])
    assert meas.frequency(t, v, t_from=t1[-1] + 1e-12) == pytest.approx(3.3e9, rel=1e-4)


def test_frequency_needs_crossings():
    t = np.linspace(0, 1e-9, 100)
    with pytest.raises(ValueError):
        meas.frequency(t, np.ones_like(t))


def test_phase_error_and_lock_error():
    period = 1 / F0
    k = np.arange(640)
    edges = 1e-9 + k * period + 5e-12 + 2e-12 * np.sin(2 * np.pi * k / 32)
    err, off = meas.lock_error(edges, period, 1e-9)
    assert off == pytest.approx(5e-12, abs=1e-14)
    assert err == pytest.approx(2e-12, rel=1e-3)


def test_lock_error_offset_near_half_period():
    period = 1 / F0
    k = np.arange(100)
    edges = k * period + 0.499 * period + 1e-12 * (-1) ** k
    err, _ = meas.lock_error(edges, period, 0.0)
    assert err == pytest.approx(1e-12, rel=1e-3)


def test_lock_error_sees_frequency_error():
    # 1 MHz off over 200 ns slips 0.2 cycle * 312 ps = 62 ps, not locked
    f = F0 + 1e6
    edges = np.arange(640) / f
    err, _ = meas.lock_error(edges, 1 / F0, 0.0)
    assert err > 25e-12


def test_span_and_overlap():
    assert meas.span(3190e6, 3225e6) == pytest.approx(35e6)
    ranges = [(3300, 3330), (3285, 3318), (3270, 3299)]
    assert meas.overlap(ranges) == pytest.approx(min(3318 - 3300, 3299 - 3285))
    # a gap is negative
    assert meas.overlap([(10, 20), (25, 30)]) == pytest.approx(-5)
    # order of the two ends inside a range does not matter
    assert meas.overlap([(20, 10), (30, 15)]) == pytest.approx(5)
    with pytest.raises(ValueError):
        meas.overlap([(1, 2)])


def test_tone_amplitude():
    t = np.arange(0, 200e-9, 1 / (F0 * 50))
    v = 0.25 * np.sin(2 * np.pi * 100e6 * t) + 0.6
    assert meas.tone_amplitude(t, v, 100e6, 0, 200e-9) == pytest.approx(0.25, rel=1e-3)


def test_spur_from_pm_spectrum():
    # carrier phase-modulated at 100 MHz with beta = 0.02, sidebands at -40 dBc
    beta = 0.02
    t = np.arange(0, 400e-9, 1 / (F0 * 50))
    v = np.sin(2 * np.pi * F0 * t + beta * np.sin(2 * np.pi * 100e6 * t))
    got = meas.spectrum_dbc(t, v, F0, 100e6, 0, 400e-9)
    assert got == pytest.approx(meas.spur_dbc_from_phase(beta), abs=0.1)
    assert meas.spur_dbc_from_phase(beta) == pytest.approx(-40.0, abs=0.01)


def test_spur_from_ripple():
    # 1 mV of ripple at 100 MHz through 60 MHz/V, beta = 6e-4 and -70.5 dBc
    assert meas.spur_dbc_from_ripple(1e-3, 60e6, 100e6) == pytest.approx(
        20 * np.log10(3e-4), abs=1e-6)


# ==============================================================================
# Delay through a block
# ==============================================================================

def test_edge_delay_known_shift():
    t, v_in = sine(F0, 40 / F0)
    v_out = 0.3 * np.sin(2 * np.pi * F0 * (t - 47e-12))
    delay, period = meas.edge_delay(t, v_in, v_out, 5 / F0, 35 / F0)
    assert delay == pytest.approx(47e-12, abs=0.2e-12)
    assert period == pytest.approx(1 / F0, rel=1e-6)


def test_edge_delay_sees_the_sign_of_the_output():
    t, v_in = sine(F0, 40 / F0)
    v_out = -0.3 * np.sin(2 * np.pi * F0 * (t - 47e-12))
    delay, _ = meas.edge_delay(t, v_in, v_out, 5 / F0, 35 / F0)
    assert delay == pytest.approx(47e-12 + 0.5 / F0, abs=0.2e-12)


def test_edge_delay_needs_crossings():
    t = np.linspace(0, 10 / F0, 500)
    with pytest.raises(ValueError):
        meas.edge_delay(t, np.ones_like(t), np.sin(2 * np.pi * F0 * t), 0, 10 / F0)


def test_unwrap_delays_across_the_period():
    period = 312.5e-12
    true = 80e-12 + 13e-12 * np.arange(31)
    got = meas.unwrap_delays(true % period, period)
    assert np.allclose(got, true, atol=1e-18)
    falling = meas.unwrap_delays((true[::-1]) % period, period)
    assert np.allclose(np.diff(falling), -13e-12, atol=1e-18)


def test_unwrap_delays_refuses_bad_input():
    with pytest.raises(ValueError):
        meas.unwrap_delays([1e-12], 312.5e-12)
    with pytest.raises(ValueError):
        meas.unwrap_delays([1e-12, float("nan")], 312.5e-12)


# ==============================================================================
# Delay calibration rule
# ==============================================================================

def sine_gains(peak, codes, amp=40e6):
    return {c: amp * np.cos(2 * np.pi * (c - peak) / 32) for c in codes}


def test_peak_window_between_coarse_codes():
    coarse = sine_gains(13.4, range(0, 29, 4))
    assert meas.first_peak(coarse) == (12, 12)
    assert meas.peak_window(coarse, 12) == [11, 12, 13, 14, 15]


def test_peak_window_follows_the_flank_either_side():
    assert meas.peak_window(sine_gains(10.6, range(0, 29, 4)), 12) == [9, 10, 11, 12, 13]
    assert meas.peak_window(sine_gains(13.4, range(0, 29, 4)), 12) == [11, 12, 13, 14, 15]
    assert meas.peak_window(sine_gains(17.9, range(0, 29, 4)), 16) == [16, 17, 18, 19, 20]


def test_peak_window_at_the_ends():
    assert meas.peak_window(sine_gains(30.0, range(0, 29, 4)), 28) == [26, 27, 28, 29, 30, 31]
    assert meas.peak_window(sine_gains(1.0, range(0, 29, 4)), 4) == [1, 2, 3, 4, 5, 6]


def test_first_peak_before_a_higher_one_a_period_on():
    gains = sine_gains(7.0, range(0, 29, 4), amp=40e6)
    gains[24] = 42e6
    assert meas.first_peak(gains) == (8, 24)
    # in the other order the higher peak comes first and is the only one searched
    gains = sine_gains(7.0, range(0, 29, 4), amp=40e6)
    gains[8] = 44e6
    assert meas.first_peak(gains) == (8, 8)


def test_first_peak_never_uses_the_bypass():
    gains = sine_gains(5.0, range(0, 29, 4))
    gains[0] = 90e6
    assert meas.first_peak(gains) == (4, 4)


def test_first_peak_skips_a_small_bump():
    gains = {0: 0.0, 4: 5e6, 8: 2e6, 12: 10e6, 16: 30e6, 20: 40e6, 24: 30e6, 28: 10e6}
    assert meas.first_peak(gains) == (20, 20)


def test_peak_window_refuses_bad_input():
    with pytest.raises(ValueError):
        meas.first_peak({0: 1.0, 4: 2.0})
    with pytest.raises(ValueError):
        meas.peak_window(sine_gains(5.0, range(0, 29, 4)), 10)
    with pytest.raises(ValueError):
        meas.first_peak({**sine_gains(5.0, range(0, 29, 4)), 8: float("nan")})


def test_cal_pick_keeps_the_shortest_path_within_the_reading_error():
    gains = {0: 20e6, 8: 33e6, 9: 35e6, 10: 34e6, 24: 35.5e6}
    assert meas.cal_pick(gains, 3.2e6, 3.2e6) == (8, False)
    reordered = dict(reversed(list(gains.items())))
    assert meas.cal_pick(reordered, 3.2e6, 3.2e6) == (8, False)


def test_cal_pick_takes_code_0_when_it_is_close_enough():
    assert meas.cal_pick({0: 33e6, 4: 36e6, 5: 35e6}, 3.2e6, 3.2e6) == (0, False)
    assert meas.cal_pick({0: 32e6, 4: 36e6, 5: 35e6}, 3.2e6, 3.2e6) == (4, False)


def test_cal_pick_ignores_gains_of_the_wrong_sign():
    assert meas.cal_pick({0: -50e6, 4: 10e6, 8: -60e6}, 3.2e6, 3.2e6) == (4, False)


def test_cal_pick_fails_below_the_floor():
    assert meas.cal_pick({0: -20e6, 4: 2e6, 8: -5e6}, 3.2e6, 3.2e6) == (0, True)
    assert meas.cal_pick({4: 3.2e6, 8: -5e6}, 3.2e6, 3.2e6) == (0, True)


def test_cal_pick_refuses_bad_input():
    with pytest.raises(ValueError):
        meas.cal_pick({}, 3.2e6, 3.2e6)
    with pytest.raises(ValueError):
        meas.cal_pick({0: float("nan"), 4: 1e7}, 3.2e6, 3.2e6)
