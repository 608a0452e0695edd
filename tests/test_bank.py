# ==============================================================================
# test_bank.py        bank bench: steps and band limits
# ==============================================================================
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import bank  # noqa: E402
import spice  # noqa: E402


# known answer
def test_steps_of_a_geometric_bank():
    f = 3400.0 * 0.995 ** np.arange(32)
    mhz, pct = bank.steps(f)
    assert mhz == pytest.approx(0.005 * f[:-1])
    assert pct == pytest.approx(np.full(31, 100 * 0.005 / 0.995))


def test_step_sign_follows_code_order():
    mhz, pct = bank.steps([3300.0, 3286.0, 3290.0])
    assert mhz == pytest.approx([14.0, -4.0])
    assert pct[1] < 0


# worst step at either end
@pytest.mark.parametrize("f", [[3300.0, 3280.0, 3270.0, 3265.0],
                               [3300.0, 3295.0, 3285.0, 3265.0]])
def test_worst_steps_in_both_orders(f):
    mhz, _ = bank.steps(f)
    assert mhz.min() == pytest.approx(5.0)
    assert mhz.max() == pytest.approx(20.0)


# garbled input
@pytest.mark.parametrize("f", [[], [3200.0], [3200.0, float("nan")], [3200.0, -1.0],
                               [[3200.0, 3190.0]]])
def test_steps_reject_garbled_input(f):
    with pytest.raises(ValueError):
        bank.steps(f)


def test_band_limits_from_the_locked_rows():
    assert bank.band_limits() == (3136.0, 3264.0)


def test_band_limits_missing_row(tmp_path):
    f = tmp_path / "limits.toml"
    f.write_text('[[spec]]\nname = "bank_low"\nfigure = "bank.f_low_mhz"\nmax = 3136\n')
    with pytest.raises(spice.BenchError):
        bank.band_limits(f)


# runs and table
@pytest.mark.parametrize("bits", [1, 2, 3, 5])
def test_chains_cover_every_code_turning_bits_on(bits):
    runs = bank.chains(bits)
    assert sorted(c for chain in runs for c in chain) == list(range(2 ** bits))
    assert len(runs) == math.comb(bits, bits // 2)
    for chain in runs:
        for a, b in zip(chain[:-1], chain[1:]):
            assert a & b == a and bin(b).count("1") == bin(a).count("1") + 1
    assert [len(c) for c in runs] == sorted((len(c) for c in runs), reverse=True)


def test_chains_refuse_no_bits():
    with pytest.raises(ValueError):
        bank.chains(0)


def test_table_puts_each_reading_in_its_place():
    points = [dict(b=0, vctrl=0.3), dict(b=0, vctrl=0.9), dict(b=1, vctrl=0.9),
              dict(b=1, vctrl=0.3)]
    f = bank.table(points, [10.0, 11.0, 21.0, 20.0], [0, 1], [0.3, 0.9])
    assert f.tolist() == [[10.0, 11.0], [20.0, 21.0]]


@pytest.mark.parametrize("points, freqs", [
    ([dict(b=0, vctrl=0.3), dict(b=0, vctrl=0.3)], [1.0, 2.0]),
    ([dict(b=0, vctrl=0.3)], [1.0]),
    ([dict(b=0, vctrl=0.3), dict(b=0, vctrl=0.9)], [1.0])])
def test_table_refuses_a_missing_or_doubled_reading(points, freqs):
    with pytest.raises(ValueError):
        bank.table(points, freqs, [0], [0.3, 0.9]) if len(points) != 1 else \
            bank.table(points, freqs, [0, 1], [0.3, 0.9])
