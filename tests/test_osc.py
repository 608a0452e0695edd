# ==============================================================================
# test_osc.py         the logic's searches as the benches run them
# ==============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import osc  # noqa: E402


def bank(code):
    return (3400.0 - 14.3 * code) * 1e6


def band_of(target, table=bank):
    return osc.binary_search(lambda c: osc.reading(table(c), osc.M_BAND, target),
                             osc.BAND_BITS, lowers=True)


def test_reading_counts():
    # one count is 200 MHz / M, 3.125 MHz at M = 64
    assert osc.reading(3.2e9 + 6.25e6, 64) == 2
    assert osc.reading(3.2e9 - 6.25e6, 64) == -2
    assert osc.reading(3.2e9 + 6.25e6, 128) == 4


@pytest.mark.parametrize("bad", [float("nan"), 0.0, -1e9])
def test_reading_refuses(bad):
    with pytest.raises(ValueError):
        osc.reading(bad, 64)


def test_band_visits_the_logic_path():
    # 16 reads 48.8 MHz low and its bit is dropped, then 8, 12, 14 and 13 follow
    best, seen = band_of(3.2e9)
    assert list(seen) == [16, 8, 12, 14, 13]
    assert best == 14


def test_band_reads_code_zero_last_when_no_try_is_kept():
    best, seen = band_of(3.46e9)
    assert list(seen)[-1] == 0 and best == 0


def test_band_keeps_least_error_not_last():
    # a bank whose code 13 reads nearer than the code the search ends on
    table = {16: 3151e6, 8: 3270e6, 12: 3215e6, 14: 3190e6, 13: 3201e6}
    best, seen = osc.binary_search(lambda c: osc.reading(table[c], 64), 5, lowers=True)
    assert list(seen)[-1] == 13 and best == 13
    table[13] = 3230e6
    best, _ = osc.binary_search(lambda c: osc.reading(table[c], 64), 5, lowers=True)
    assert best == 14


def test_band_ends_at_the_top_code():
    best, _ = band_of(2.95e9)
    assert best == 31


def test_fine_finds_the_level_nearest_the_target():
    levels = np.linspace(0, 1.2, 64)
    volts, freqs = [0.3, 0.9], [3.18e9, 3.24e9]
    code = osc.fine(levels, volts, freqs)
    lock = 0.3 + 0.6 * 20 / 60
    assert abs(levels[code] - lock) <= levels[1]

    # the other sign of gain needs the search the other way
    wrong = osc.fine(levels, volts[::-1], freqs, lowers=False)
    right = osc.fine(levels, volts[::-1], freqs, lowers=True)
    assert abs(levels[right] - (0.9 - 0.6 * 20 / 60)) <= levels[1]
    assert wrong != right


def test_fine_refuses_a_flat_curve():
    with pytest.raises(ValueError):
        osc.fine(np.linspace(0, 1.2, 64), [0.6, 0.6], [3.2e9, 3.2e9])


# ==============================================================================
# Even-period frequency
# ==============================================================================
def wave_through(edges, steps=50):
    """A sine whose rising zero crossings fall at `edges`, sampled `steps` a period."""
    edges = np.asarray(edges, float)
    t = np.concatenate([np.linspace(a, b, steps, endpoint=False)
                        for a, b in zip(edges[:-1], edges[1:])] + [edges[-1:]])
    phase = np.interp(t, edges, 2 * np.pi * np.arange(len(edges)))
    return t, np.sin(phase - 1e-9)


def test_even_frequency_of_a_steady_sine():
    t = np.linspace(0, 20 / 3.3e9, 20 * 50 + 1)
    f, change = osc.even_frequency(t, np.sin(2 * np.pi * 3.3e9 * t), 2e-9, 6e-9)
    assert f == pytest.approx(3.3e9, rel=1e-5)
    assert abs(change) < 1e3


@pytest.mark.parametrize("last", [20, 19])
def test_even_frequency_cancels_alternating_periods(last):
    # periods of 300 and 320 ps in turn read 2 / 620 ps with an odd or even number of
    # crossings in the window
    edges = np.cumsum([0.0] + [300e-12, 320e-12] * 11)
    t, v = wave_through(edges)
    f, change = osc.even_frequency(t, v, -1e-12, edges[last] + 1e-12)
    assert f == pytest.approx(2 / 620e-12, rel=1e-6)
    if last == 20:
        assert abs(change) < 1e-6 * f


@pytest.mark.parametrize("sign", [1, -1])
def test_even_frequency_change_has_the_drift_sign(sign):
    # periods shrink (frequency rises) or grow by 1 ps a cycle
    periods = 312e-12 - sign * 1e-12 * np.arange(13)
    edges = np.cumsum(np.concatenate([[0.0], periods]))
    t, v = wave_through(edges)
    f, change = osc.even_frequency(t, v, -1e-12, edges[12] + 1e-12)
    first, second = 1 / periods[:6].mean(), 1 / periods[6:12].mean()
    assert f == pytest.approx(1 / periods[:12].mean(), rel=1e-6)
    assert change == pytest.approx(second - first, rel=1e-3)
    assert np.sign(change) == sign


def test_even_frequency_needs_two_periods():
    t = np.linspace(0, 1.9 / 3.2e9, 96)
    with pytest.raises(ValueError):
        osc.even_frequency(t, np.sin(2 * np.pi * 3.2e9 * t), 0, t[-1])
    with pytest.raises(ValueError):
        osc.even_frequency(t, np.full_like(t, np.nan), 0, t[-1])


# ==============================================================================
# Lanes
# ==============================================================================
def test_split_keeps_order_longer_first():
    assert osc.split([1, 2, 3, 4, 5]) == [[1, 2, 3], [4, 5]]
    assert osc.split([7]) == [[7]]
    with pytest.raises(ValueError):
        osc.split([])


def test_side_by_side_keeps_order_and_raises():
    assert osc.side_by_side([lambda: 1, lambda: 2, lambda: 3]) == [1, 2, 3]

    def fail():
        raise RuntimeError("ngspice failed")
    with pytest.raises(RuntimeError):
        osc.side_by_side([lambda: 1, fail])


# ==============================================================================
# BAND with a guessed second reading
# ==============================================================================
def curved(code):
    return 3.45e9 * (1 - 0.0058 * code + 0.00005 * code ** 2)


@pytest.mark.parametrize("table", [bank, curved])
@pytest.mark.parametrize("target", [2.95e9, 3.1e9, 3.2e9, 3.3e9, 3.46e9])
def test_band_search_follows_the_plain_search(table, target):
    runs = []

    def read_codes(codes):
        runs.append(list(codes))
        return [table(c) for c in codes]

    best, seen, freqs = osc.band_search(read_codes, target=target)
    plain_best, plain_seen = band_of(target, table)
    assert best == plain_best
    assert list(seen.items()) == list(plain_seen.items())
    assert all(len(r) <= osc.LANES for r in runs)
    assert set(seen) <= set(freqs)
    # a guess that lands saves a run
    assert len(runs) < len(seen) or len(seen) <= 2


def test_guess_next_on_a_straight_bank():
    freqs = {16: bank(16), 8: bank(8)}
    # 16 reads low and 8 high at 3.2 GHz, then 12 is asked and 14 (12 reads high)
    assert osc.guess_next(freqs, 12) == 14
    assert osc.guess_next({c: bank(c) for c in (16, 8, 12, 14)}, 13) is None
    with pytest.raises(ValueError):
        osc.guess_next(freqs, 20)


@pytest.mark.parametrize("d,start", [(0, osc.READ_START), (3, osc.READ_START_LINE)])
def test_band_reads_through_the_line_start_longer(monkeypatch, d, start):
    seen = []

    def sweep(bench, tag, points, **kw):
        seen.append(kw["start"])
        return np.array([bank(points[0]["b"])])

    monkeypatch.setattr(osc, "sweep", sweep)
    b, _, _ = osc.band("t", d, 0.6)
    assert b == band_of(osc.F_NOM)[0]
    assert set(seen) == {start}
