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
    # one count is 200 MHz / M: 3.125 MHz at M = 64
    assert osc.reading(3.2e9 + 6.25e6, 64) == 2
    assert osc.reading(3.2e9 - 6.25e6, 64) == -2
    assert osc.reading(3.2e9 + 6.25e6, 128) == 4


@pytest.mark.parametrize("bad", [float("nan"), 0.0, -1e9])
def test_reading_refuses(bad):
    with pytest.raises(ValueError):
        osc.reading(bad, 64)


def test_band_visits_the_logic_path():
    # 16 reads 48.8 MHz low, so its bit is dropped; then 8, 12, 14 and 13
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
