# ==============================================================================
# test_inj.py         injection bench: runs, drift temperatures, line delay
# ==============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import inj  # noqa: E402
import osc  # noqa: E402


def test_drift_temperatures_stay_inside_the_range():
    assert inj.drift_temps(27.0) == [-13.0, 67.0]
    assert inj.drift_temps(85.0) == [45.0]
    assert inj.drift_temps(-40.0) == [0.0]


def test_held_runs_full_then_least_current():
    a, b = inj.held(14, 3)
    assert (a["vctrl"], b["vctrl"]) == (osc.VCTRL_MIN, osc.VCTRL_MAX)
    assert a["b"] == b["b"] == 14 and a["d"] == b["d"] == 3


def test_corner_run_reads_the_held_code_then_the_line():
    points = inj.corner_points(14, 3)
    held, line = points[:2], points[2:]
    # the held code takes the run's own settling and its span is f[1] - f[0]
    assert held == inj.held(14, 3)
    assert not any("settle" in p or "measure" in p for p in held)
    assert [p["d"] for p in line] == inj.LINE_CODES
    assert all(p["b"] == 14 and p["vctrl"] == osc.VCTRL_MIN for p in line)
    assert all((p["settle"], p["measure"]) == (inj.LINE_SETTLE, inj.LINE_MEASURE)
               for p in line)


def line_record(delays, period=312.5e-12, cycles=8, steps=50):
    """Line input and output (x1.cp/cn, x1.dp/dn) through windows of `cycles` periods,
    the output delayed by delays[k] in window k."""
    n = len(delays) * cycles * steps
    t = np.arange(n + 1) * period / steps
    k = np.minimum((t / (cycles * period)).astype(int), len(delays) - 1)
    v_in = np.sin(2 * np.pi * t / period)
    v_out = np.sin(2 * np.pi * (t - np.asarray(delays)[k]) / period)
    r = {"time": t, "v(x1.cp)": v_in / 2, "v(x1.cn)": -v_in / 2,
         "v(x1.dp)": v_out / 2, "v(x1.dn)": -v_out / 2}
    windows = [(i * cycles * period + period / 4, (i + 1) * cycles * period - period / 4)
               for i in range(len(delays))]
    return r, windows


def test_delays_in_each_window():
    r, windows = line_record([40e-12, 55e-12, 300e-12, 312.4e-12])
    mod, periods, changes, err = inj.delays_in(r, windows, (["cp", "cn"], ["dp", "dn"]))
    assert err is None
    assert np.allclose(mod, [40e-12, 55e-12, 300e-12, 312.4e-12], atol=0.2e-12)
    assert np.allclose(changes, 0, atol=0.05e-12)
    assert np.allclose(periods, 312.5e-12, rtol=1e-4)


def test_delays_in_stops_where_the_line_does_not_toggle():
    r, windows = line_record([40e-12, 55e-12])
    r["v(x1.dp)"][len(r["time"]) // 2:] = 0.3
    r["v(x1.dn)"][len(r["time"]) // 2:] = -0.3
    mod, _, _, err = inj.delays_in(r, windows, (["cp", "cn"], ["dp", "dn"]))
    assert len(mod) == 1 and err


def test_delays_in_tells_a_moving_delay():
    # the delay grows by 1 ps a period through the second window
    period, cycles, steps = 312.5e-12, 8, 50
    t = np.arange(2 * cycles * steps + 1) * period / steps
    delay = 40e-12 + np.clip(t - cycles * period, 0, None) / period * 1e-12
    v_in = np.sin(2 * np.pi * t / period)
    v_out = np.sin(2 * np.pi * (t - delay) / period)
    r = {"time": t, "v(x1.cp)": v_in, "v(x1.cn)": 0 * t, "v(x1.dp)": v_out, "v(x1.dn)": 0 * t}
    windows = [(period / 4, (cycles - 0.25) * period),
               ((cycles + 0.25) * period, (2 * cycles - 0.25) * period)]
    _, _, changes, err = inj.delays_in(r, windows, (["cp", "cn"], ["dp", "dn"]))
    assert err is None
    assert abs(changes[0]) < 0.05e-12
    assert changes[1] == pytest.approx(6e-12, abs=0.3e-12)


def test_delays_in_needs_its_nets():
    r, windows = line_record([40e-12])
    del r["v(x1.dp)"]
    with pytest.raises(KeyError):
        inj.delays_in(r, windows, (["cp", "cn"], ["dp", "dn"]))
