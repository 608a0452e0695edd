# ==============================================================================
# test_sspd.py        detector bench: zero of the fine sweep
# ==============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import spice  # noqa: E402
import sspd  # noqa: E402

X = np.arange(-40, 41, 5) * 1e-12


def test_zero_rising_and_falling():
    assert sspd.zero_of(X, 2.0 * (X - 3e-12)) == pytest.approx(3e-12, abs=1e-16)
    assert sspd.zero_of(X, -0.5 * (X + 7e-12)) == pytest.approx(-7e-12, abs=1e-16)


def test_zero_nearest_the_middle():
    y = (X - 12e-12) * (X + 35e-12)        # zeros at -35 and +12 ps
    assert sspd.zero_of(X, y) == pytest.approx(12e-12, abs=0.5e-12)


def test_no_zero_fails():
    with pytest.raises(spice.BenchError):
        sspd.zero_of(X, X * 0 + 1e-3)
