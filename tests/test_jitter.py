# ==============================================================================
# test_jitter.py      ISF reading, cyclostationary noise, loop transfers
# ==============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import jitter  # noqa: E402
import model as mdl  # noqa: E402
import spice  # noqa: E402
from model import F_C, T_C  # noqa: E402
from test_loop import synthetic  # noqa: E402


def kicked_tank(gamma, share=jitter.KICK_SHARE, amp=0.6, tail=0.0):
    """v = amp*cos(2 pi fc t + phi), phi moved by share*gamma(phase) at the centre of
    each kick, a part `tail` of it only seven cycles later: the waveform an ideal
    reading of kicks must return gamma from."""
    starts, signs = jitter.kick_times(T_C)
    t = np.arange(0, starts[-1] + jitter.KICK_CYCLES * T_C, T_C / jitter.STEPS)
    theta = 2 * np.pi * F_C * t
    phi = np.zeros_like(t)
    jump = 0.0
    centre = (jitter.KICK_WIDTH + jitter.KICK_EDGE) / 2
    for at, sign in zip(starts + centre, signs):
        if sign:
            phase = (2 * np.pi * F_C * at + jump) % (2 * np.pi)
            step = share * gamma(phase)
            phi[t >= at] += (1 - tail) * step
            phi[t >= at + 7 * T_C] += tail * step
            jump += step
    v = amp * np.cos(theta + phi)
    return {"time": t, "v(x1.tp)": v / 2, "v(x1.tn)": -v / 2}, starts, signs


# ==============================================================================
# Impulse sensitivity
# ==============================================================================

def test_pure_sine_isf_read_back():
    r, starts, signs = kicked_tank(lambda p: -np.sin(p))
    isf = jitter.read_isf(r, starts, signs)
    assert np.allclose(isf["gamma"], -np.sin(isf["phase"]), atol=0.01)
    assert np.max(isf["idle"]) < 0.01
    assert isf["freq"] == pytest.approx(F_C, rel=1e-6)
    coef, residue = jitter.isf_fit(isf["phase"], isf["gamma"])
    assert coef[2] == pytest.approx(-1.0, abs=0.01)
    assert abs(coef[1]) < 0.01 and abs(coef[0]) < 0.01
    assert residue < 0.01


def test_kicks_tail_is_taken_by_the_next_slot():
    r, starts, signs = kicked_tank(lambda p: -np.sin(p) + 0.3, tail=0.1)
    isf = jitter.read_isf(r, starts, signs)
    assert np.max(isf["idle"]) < 0.01
    assert np.max(isf["tail"]) > 0.02
    coef, residue = jitter.isf_fit(isf["phase"], isf["gamma"])
    assert coef[0] == pytest.approx(0.3, abs=0.005)
    assert coef[2] == pytest.approx(-1.0, abs=0.01)
    assert residue < 0.05


def test_isf_sign_and_scale_are_read():
    r, starts, signs = kicked_tank(lambda p: 2 * np.sin(p) + 0.5)
    isf = jitter.read_isf(r, starts, signs)
    coef, _ = jitter.isf_fit(isf["phase"], isf["gamma"])
    assert coef[2] == pytest.approx(2.0, abs=0.02)
    assert coef[0] == pytest.approx(0.5, abs=0.02)


def test_kicks_sweep_the_cycle():
    starts, signs = jitter.kick_times(T_C)
    assert np.sum(signs != 0) == jitter.KICKS
    assert signs[0] == 0
    assert list(signs[-2:]) == [0, 0]
    pairs = np.nonzero((signs[1:] == 0) & (signs[:-1] != 0))[0] + 1
    assert all(signs[i + 1] == 0 for i in pairs)
    busy = starts[signs != 0] / T_C
    assert len(np.unique(np.round(busy % 1, 6))) == jitter.KICKS


def test_isf_needs_points_and_crossings():
    with pytest.raises(ValueError):
        jitter.isf_fit(np.linspace(0, 6, 5), np.zeros(5))
    with pytest.raises(ValueError):
        jitter.cycle_fit([1e-9], [])
    r, starts, signs = kicked_tank(lambda p: -np.sin(p))
    flat = dict(r, **{"v(x1.tp)": np.zeros_like(r["time"]), "v(x1.tn)": np.zeros_like(r["time"])})
    with pytest.raises(spice.BenchError):
        jitter.read_isf(flat, starts, signs)


# ==============================================================================
# Cyclostationary noise
# ==============================================================================

PHASE = 2 * np.pi * np.arange(16) / 16
FREQ = np.logspace(3, 10, 71)
OFFSETS = np.array([1e4, 1e6])


def test_stationary_white_source_gives_gamma_rms_squared():
    gamma = -np.sin(PHASE)
    density = np.full((16, len(FREQ)), 1e-22)
    weighted = jitter.cyclostationary(gamma, density, np.ones(16), FREQ, OFFSETS)
    assert np.allclose(weighted, 0.5e-22, rtol=1e-6)
    s_phi = jitter.phase_density(weighted, 1e-12, OFFSETS)
    assert s_phi[1] == pytest.approx(0.5e-22 / (1e-12 * 2 * np.pi * 1e6) ** 2, rel=1e-9)
    assert s_phi[0] / s_phi[1] == pytest.approx(1e4, rel=1e-9)


def test_flicker_enters_through_the_mean_of_gamma():
    gamma = 0.2 - np.sin(PHASE)
    flicker = 1e-18 / FREQ
    density = np.tile(flicker + 1e-24, (16, 1))
    weighted = jitter.cyclostationary(gamma, density, np.ones(16), FREQ, OFFSETS)
    expected = 0.2 ** 2 * (1e-18 / OFFSETS + 1e-24) + (0.5 + 0.04 - 0.04) * 1e-24
    assert np.allclose(weighted, expected, rtol=1e-3)


def test_a_steered_source_cancels_at_dc():
    gamma = -np.sin(PHASE) + 0.1 * np.cos(PHASE)
    density = np.tile(1e-18 / FREQ, (16, 1))
    steer = np.sign(np.cos(PHASE) + 1e-9)
    one_signed = jitter.cyclostationary(gamma, density, np.ones(16), FREQ, OFFSETS)
    steered = jitter.cyclostationary(gamma, density, steer, FREQ, OFFSETS)
    assert one_signed[0] < 1e-3 * steered[0]
    c0 = np.mean(gamma * steer)
    assert steered[0] == pytest.approx(c0 ** 2 * 1e-18 / 1e4, rel=0.02)


def test_dbc_of_a_phase_density():
    assert jitter.dbc(2e-12) == pytest.approx(-120.0)


# ==============================================================================
# Jitter and transfers
# ==============================================================================

def test_flat_phase_noise_integrates_to_known_jitter():
    f = np.logspace(3, 9, 121)
    s_time = jitter.timing(np.full(len(f), 2e-12), F_C)
    expected = np.sqrt(2e-12 * (40e6 - 10e3)) / (2 * np.pi * F_C)
    assert jitter.rms_jitter(f, s_time) == pytest.approx(expected, rel=1e-3)
    assert jitter.rms_jitter(f, 4 * s_time) == pytest.approx(2 * expected, rel=1e-3)


def loop_gain(f):
    m = synthetic()
    v = 0.6
    return mdl.open_loop(m, 16, 1, v, 1, f)[0]


def test_reference_is_multiplied_by_n_squared_in_band():
    f = np.array([1e3, 1e9])
    low, high = jitter.transfers(loop_gain(f))
    out = jitter.dbc(jitter.output_phase(jitter.reference_timing(f) * low))
    assert out[0] == pytest.approx(-150 + 20 * np.log10(32), abs=0.05)
    assert out[1] < -170


def test_oscillator_passes_above_the_bandwidth_only():
    f = np.array([1e4, 1e9])
    low, high = jitter.transfers(loop_gain(f))
    assert high[1] == pytest.approx(1.0, rel=0.01)
    assert high[0] < 1e-3
    assert low[0] == pytest.approx(1.0, rel=0.01)


def test_filter_resistor_at_vctrl():
    r, c1, c2 = 8e3, 50e-12, 2e-12
    low = jitter.filter_voltage(r, c1, c2, [1.0], 27.0)[0]
    four_ktr = 4 * jitter.K_B * 300.15 * r
    assert low == pytest.approx(four_ktr * (c1 / (c1 + c2)) ** 2, rel=1e-4)
    high = jitter.filter_voltage(r, c1, c2, [1e11], 27.0)[0]
    assert high < 1e-3 * four_ktr
    v = jitter.vctrl_timing([1e-16], 100e6, [1e6])[0]
    assert v == pytest.approx(1e-16 * (100e6 / F_C) ** 2 / (2 * np.pi * 1e6) ** 2)


def test_windowed_and_sampled_sources():
    f = np.logspace(3, 10, 71)
    white = jitter.windowed(f, np.full(len(f), 1e-24), 0.25)
    assert np.allclose(white, 0.25e-24)
    slow = jitter.windowed(f, 1e-18 / f + 1e-24, 0.25)
    assert slow[0] == pytest.approx(0.0625 * 1e-21 + 0.25e-24, rel=1e-3)
    assert jitter.sampled(1e-6, f)[0] == pytest.approx(2e-6 / 100e6)


# ==============================================================================
# Inputs
# ==============================================================================

def raw_text(names, rows):
    head = ["Title: t", "Plotname: Noise Spectral Density Curves", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    head += [f"\t{k}\t{n}\tnoise" for k, n in enumerate(names)]
    return ("\n".join(head) + "\nBinary:\n").encode() + np.asarray(rows, "<f8").tobytes()


def test_noise_raw_devices_and_sum(tmp_path):
    names = ["frequency", "onoise_spectrum", "onoise_n.x1.xosc.xm1.n",
             "onoise_n.x1.xosc.xm1.n_flicker", "onoise_r.x1.xbank.r1"]
    rows = [[1e3, 5.0, 3.0, 1.0, 4.0], [1e6, 5.0, 4.0, 0.5, 3.0]]
    p = tmp_path / "n.raw"
    p.write_bytes(raw_text(names, rows))
    f, spectrum, devices = jitter.read_noise_raw(p)
    assert list(f) == [1e3, 1e6]
    assert sorted(devices) == ["n.x1.xosc.xm1.n", "r.x1.xbank.r1"]
    assert jitter.block_of("n.x1.xosc.xm1.n") == "core"
    assert jitter.block_of("r.x1.xcoil.rp") is None
    assert jitter.block_of("rin") == "other"


def test_noise_raw_that_does_not_add_up_fails(tmp_path):
    names = ["frequency", "onoise_spectrum", "onoise_a.x1.xosc.m"]
    p = tmp_path / "n.raw"
    p.write_bytes(raw_text(names, [[1e3, 5.0, 3.0]]))
    with pytest.raises(spice.BenchError):
        jitter.read_noise_raw(p)


def test_missing_or_garbled_noise_raw_fails(tmp_path):
    with pytest.raises(spice.BenchError):
        jitter.read_noise_raw(tmp_path / "none.raw")
    p = tmp_path / "bad.raw"
    p.write_bytes(b"Title: t\nNo. Variables: x\nBinary:\n" + bytes(64))
    with pytest.raises(spice.BenchError):
        jitter.read_noise_raw(p)
    names = ["frequency", "onoise_spectrum"]
    p.write_bytes(raw_text(names, [[1e3, 1.0]])[:-8])
    with pytest.raises(spice.BenchError):
        jitter.read_noise_raw(p)


def test_echoed_lines_must_all_be_there(tmp_path):
    (tmp_path / "run.txt").write_text("APASILO_PAIR 0 0.25\nAPASILO_PAIR 2 -0.1\n")
    with pytest.raises(spice.BenchError):
        jitter.echoed(tmp_path, "run.txt", "PAIR", 3)
    (tmp_path / "run.txt").write_text("APASILO_PAIR 1 -0.1\nAPASILO_PAIR 0 0.25\n")
    assert list(jitter.echoed(tmp_path, "run.txt", "PAIR", 2)) == [0.25, -0.1]
