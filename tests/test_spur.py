# ==============================================================================
# test_spur.py        spur bench measurements on known signals
# ==============================================================================
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import spur  # noqa: E402

F_REF = 100e6
T_CAR = 1 / 3.2e9


# ------------------------------------------------------------------------------
# Control voltage ripple
# ------------------------------------------------------------------------------

def test_ripple_on_a_ramp():
    t = np.arange(0, 40e-9, 1e-12)
    v = 0.6 + 2e6 * t + 2e-3 * np.sin(2 * np.pi * F_REF * t + 0.4)
    assert spur.ripple_amplitude(t, v, F_REF, 0, 40e-9) == pytest.approx(2e-3, rel=0.02)


def test_ripple_ignores_other_tones():
    t = np.arange(0, 40e-9, 1e-12)
    v = 1e-3 * np.sin(2 * np.pi * F_REF * t) + 5e-3 * np.sin(2 * np.pi * 3.2e9 * t)
    assert spur.ripple_amplitude(t, v, F_REF, 0, 40e-9) == pytest.approx(1e-3, rel=0.03)


def test_ripple_needs_samples():
    t = np.linspace(0, 40e-9, 10)
    with pytest.raises(ValueError):
        spur.ripple_amplitude(t, np.zeros_like(t), F_REF, 0, 40e-9)


# ------------------------------------------------------------------------------
# Timing modulation of the tank's crossings
# ------------------------------------------------------------------------------

def carrier_edges(amplitude, cycles=128, drift=0.0):
    count = np.arange(cycles)
    edges = 1e-9 + count * T_CAR + drift * count ** 2
    return edges + amplitude * np.sin(2 * np.pi * F_REF * edges + 1.1)


def test_timing_modulation_known_amplitude():
    amplitude, period = spur.timing_modulation(carrier_edges(50e-15), F_REF)
    assert amplitude == pytest.approx(50e-15, rel=0.02)
    assert period == pytest.approx(T_CAR, rel=1e-6)


def test_timing_modulation_takes_up_settling():
    amplitude, _ = spur.timing_modulation(carrier_edges(20e-15, drift=1e-17), F_REF)
    assert amplitude == pytest.approx(20e-15, rel=0.05)


def test_timing_modulation_garbled():
    with pytest.raises(ValueError):
        spur.timing_modulation(carrier_edges(1e-15, cycles=5), F_REF)
    with pytest.raises(ValueError):
        spur.timing_modulation(carrier_edges(1e-15)[::-1], F_REF)


# ------------------------------------------------------------------------------
# Spur from the two terms
# ------------------------------------------------------------------------------

def test_spur_of_known_index():
    # beta = 0.02 rad gives sidebands of 0.01 of the carrier
    assert spur.spur_dbc(0.02, 0.0) == pytest.approx(-40.0, abs=1e-9)
    assert spur.spur_dbc(0.0, 0.02) == pytest.approx(-40.0, abs=1e-9)


def test_spur_adds_both_terms_in_either_order():
    assert spur.spur_dbc(0.015, 0.005) == pytest.approx(-40.0, abs=1e-9)
    assert spur.spur_dbc(0.005, 0.015) == pytest.approx(-40.0, abs=1e-9)


def test_spur_rejects_bad_index():
    with pytest.raises(ValueError):
        spur.spur_dbc(-0.01, 0.02)
    with pytest.raises(ValueError):
        spur.spur_dbc(0.0, 0.0)


# ------------------------------------------------------------------------------
# Lock level and first REF edge
# ------------------------------------------------------------------------------

def test_lock_level_known():
    # at 80 MHz/V, 10 MHz short of the target needs 0.125 V more and 10 MHz over less
    low = spur.lock_level(0.6, 3.19e9, 80e6, 0.3, 0.9, target=3.2e9)
    high = spur.lock_level(0.6, 3.21e9, 80e6, 0.3, 0.9, target=3.2e9)
    assert low == pytest.approx(0.725, abs=1e-9)
    assert high == pytest.approx(0.475, abs=1e-9)


def test_lock_level_wrong_sign_or_out_of_range():
    with pytest.raises(ValueError):
        spur.lock_level(0.6, 3.19e9, -80e6, 0.3, 0.9)
    with pytest.raises(ValueError):
        spur.lock_level(0.6, 3.19e9, 0.0, 0.3, 0.9)
    with pytest.raises(ValueError):
        spur.lock_level(0.6, 3.10e9, 80e6, 0.3, 0.9)


def test_first_edge_samples_a_falling_crossing():
    rising = 0.3e-9 + np.arange(20) * T_CAR
    t_sample = 180e-12
    edge = spur.first_ref_edge(rising, T_CAR, t_sample, 5e-9)
    assert edge >= 5e-9
    assert edge < 5e-9 + T_CAR
    # the sample sits half a period after a rising crossing, never on one
    phase = ((edge + t_sample - rising[0]) / T_CAR) % 1.0
    assert phase == pytest.approx(0.5, abs=1e-6)


def test_first_edge_with_an_offset():
    rising = 0.3e-9 + np.arange(20) * T_CAR
    t_sample = 180e-12
    for offset in (30e-12, -40e-12):
        edge = spur.first_ref_edge(rising, T_CAR, t_sample, 5e-9, offset)
        assert 5e-9 <= edge < 5e-9 + T_CAR
        phase = ((edge + t_sample - rising[0]) / T_CAR) % 1.0
        assert phase == pytest.approx(0.5 + offset / T_CAR, abs=1e-6)


def open_tank(v, last, period):
    return {"v": v, "zeros": np.array([last - period, last]), "period": period, "t_sample": 260e-12}


def test_predicted_tank_between_two_levels():
    low = open_tank(0.54, 6.20e-9, T_CAR * 1.002)
    high = open_tank(0.64, 6.16e-9, T_CAR * 0.998)
    guide = spur.predicted_tank(low, high, 0.59)
    assert guide["zeros"][-1] == pytest.approx(6.18e-9, abs=1e-16)
    assert guide["period"] == pytest.approx(T_CAR, rel=1e-9)
    guide = spur.predicted_tank(low, high, 0.565)
    assert guide["zeros"][-1] == pytest.approx(6.19e-9, abs=1e-16)


def test_predicted_tank_takes_the_same_crossing():
    # the faster run's last crossing in its window is one cycle on
    low = open_tank(0.54, 6.05e-9, T_CAR)
    high = open_tank(0.64, 6.05e-9 - 40e-12 + T_CAR, T_CAR)
    assert spur.predicted_tank(low, high, 0.59)["zeros"][-1] == pytest.approx(6.03e-9, abs=1e-16)


def test_first_edge_needs_a_phase():
    with pytest.raises(ValueError):
        spur.first_ref_edge(np.array([]), T_CAR, 180e-12, 5e-9)


# ------------------------------------------------------------------------------
# Pump's zero and sample offsets
# ------------------------------------------------------------------------------

def test_pump_zero_between_bracketing_offsets():
    # +16 fC at 9 ps and -1 fC at 29 ps, zero 16/17 of the way
    offsets = np.array([29e-12, 9e-12, 49e-12])
    charges = np.array([-1e-15, 16e-15, -11e-15])
    zero = 9e-12 + 20e-12 * 16 / 17
    assert spur.pump_zero(offsets, charges) == pytest.approx(zero, abs=1e-16)
    assert spur.pump_zero(offsets[::-1], charges[::-1]) == pytest.approx(zero, abs=1e-16)


def test_pump_zero_skips_a_rising_crossing():
    # rising through zero near 10 ps (unstable), falling at 50 ps
    offsets = np.array([0.0, 20e-12, 40e-12, 60e-12])
    charges = np.array([-5e-15, 5e-15, 5e-15, -5e-15])
    assert spur.pump_zero(offsets, charges) == pytest.approx(50e-12, abs=1e-16)


def test_pump_zero_on_the_line_outside():
    # -0.8 fC/ps through zero at 80 ps, every point before it
    offsets = np.array([0.0, 30e-12, 60e-12])
    charges = -0.8e-15 * (offsets - 80e-12) / 1e-12
    assert spur.pump_zero(offsets, charges) == pytest.approx(80e-12, abs=1e-16)


def test_pump_zero_garbled():
    with pytest.raises(ValueError):
        spur.pump_zero([10e-12], [1e-15])
    with pytest.raises(ValueError):
        spur.pump_zero([0.0, 30e-12, 60e-12], [1e-15, 2e-15, 3e-15])
    with pytest.raises(ValueError):
        spur.pump_zero([0.0, 30e-12, 60e-12], [1e-15, float("nan"), -1e-15])
    with pytest.raises(ValueError):
        spur.pump_zero([0.0, 30e-12, 30e-12], [1e-15, 0.0, -1e-15])


def test_sample_offsets_known():
    falling = 0.1e-9 + np.arange(40) * T_CAR
    offsets = np.array([30e-12, -12e-12, 100e-12])
    got = spur.sample_offsets(falling[[5, 20, 35]] + offsets, falling)
    assert got == pytest.approx(offsets, abs=1e-16)


def test_sample_offsets_garbled():
    falling = 0.1e-9 + np.arange(40) * T_CAR
    with pytest.raises(ValueError):
        spur.sample_offsets([], falling)
    with pytest.raises(ValueError):
        spur.sample_offsets([falling[-1] + 1e-9], falling)


# ------------------------------------------------------------------------------
# Runs side by side
# ------------------------------------------------------------------------------

def test_side_by_side_keeps_order():
    def slow(value, wait):
        time.sleep(wait)
        return value
    assert spur.side_by_side([(slow, (1, 0.2)), (slow, (2, 0.0)), (slow, (3, 0.1))]) == [1, 2, 3]


def test_side_by_side_raises():
    def fail():
        raise spur.spice.BenchError("ngspice run failed")
    with pytest.raises(spur.spice.BenchError):
        spur.side_by_side([(fail, ()), (abs, (-1,))])


# ------------------------------------------------------------------------------
# Failed simulation
# ------------------------------------------------------------------------------

def test_failed_ngspice_gives_no_figure(tmp_path):
    root = Path(__file__).resolve().parent.parent
    for folder in ("benches", "cells", "top", "models", "signoff"):
        shutil.copytree(root / folder, tmp_path / folder)
    cell = tmp_path / "cells" / "osc_core.spice"
    cell.write_text(cell.read_text().replace(".ends", "XMbad tp tn vss vss nokit_nmos w=1u l=1u\n.ends"))
    env = {k: v for k, v in os.environ.items() if not k.startswith(("SIGNOFF_", "APASILO_"))}
    env["CORNER"] = "tt"
    run = subprocess.run([sys.executable, str(tmp_path / "benches" / "spur.py")], cwd=tmp_path,
                         env=env, capture_output=True, text=True, timeout=600)
    assert run.returncode != 0
    assert "BENCH FAILED" in run.stderr and "ngspice" in run.stderr, run.stderr[-2000:]
    assert " = " not in run.stdout
