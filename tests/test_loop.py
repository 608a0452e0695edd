# ==============================================================================
# test_loop.py        model fits, loop figures and the phase model
# ==============================================================================
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import loop  # noqa: E402
import model as mdl  # noqa: E402
import spice  # noqa: E402
from model import F_C, T_C  # noqa: E402


def synthetic(kvco_sign=1.0):
    """A model with round numbers: 14 MHz a bank code, 40 MHz of injection."""
    v = np.array([0.0, 0.3, 0.9, 1.2])
    u = np.array([0.0, 0.0, 1.0, 1.1]) * kvco_sign
    return mdl.Model(
        corner="tt", vdd=1.2, temp=27.0, bank=3.42e9 - 14e6 * np.arange(32),
        gain0_codes=np.array([0, 31]), gain0=np.array([30e6, 20e6]),
        gaind_codes=np.array([1, 31]), gaind=np.array([40e6, 10e6]), b_cal=16, d_cal=1,
        shape0_v=v, shape0_u=u, shaped_v=v, shaped_u=u, amp=0.6,
        det_amp=0.4, det_phase=0.0, det_offset=0.0, t_hold=200e-12,
        pump_v=np.array([-0.5, 0.5]), pump_q=np.array([45e-15, -45e-15]),
        pump_g=np.array([0.5, 1.0, 1.5, 2.0]), t_window=0.4e-9, window=0.6e-9,
        r=8e3, c1=50e-12, c2=2e-12, preset=1.2 * np.arange(64) / 64,
        r_pre_v=500.0, r_pre_c=2e3, start=dict(bias=50e-9, osc=10e-9, inj=10e-9, pump=20e-9))


# ==============================================================================
# Fits
# ==============================================================================

def test_sine_fit_known_answer():
    delta = np.arange(12) * T_C / 12
    v = 0.4 * np.sin(2 * np.pi * F_C * delta + 1.0) + 0.01
    amp, phase, offset, rms = mdl.sine_fit(delta, v)
    assert amp == pytest.approx(0.4, rel=1e-9)
    assert phase == pytest.approx(1.0, abs=1e-9)
    assert offset == pytest.approx(0.01, abs=1e-12)
    assert rms < 1e-12


def test_sine_fit_sign_of_phase():
    delta = np.arange(12) * T_C / 12
    _, plus, _, _ = mdl.sine_fit(delta, np.sin(2 * np.pi * F_C * delta + 0.5))
    _, minus, _, _ = mdl.sine_fit(delta, np.sin(2 * np.pi * F_C * delta - 0.5))
    assert plus == pytest.approx(0.5, abs=1e-9)
    assert minus == pytest.approx(-0.5, abs=1e-9)


def test_sine_fit_too_few_points():
    with pytest.raises(ValueError):
        mdl.sine_fit([0, 1e-12, 2e-12], [0, 1, 0])


def admittance(r, c1, c2, f):
    s = 2j * np.pi * np.asarray(f)
    return 1 / mdl.filter_impedance(r, c1, c2, s)


@pytest.mark.parametrize("order", [[1e3, 200e6], [200e6, 1e3]])
def test_filter_fit_known_answer(order):
    r, c1, c2 = mdl.filter_from_admittance(order, admittance(8e3, 50e-12, 2e-12, order))
    assert r == pytest.approx(8e3, rel=1e-3)
    assert c1 == pytest.approx(50e-12, rel=1e-3)
    assert c2 == pytest.approx(2e-12, rel=1e-3)


def test_filter_fit_half_resistor():
    f = [1e3, 200e6]
    r, _, _ = mdl.filter_from_admittance(f, admittance(4e3, 50e-12, 2e-12, f))
    assert r == pytest.approx(4e3, rel=1e-3)


@pytest.mark.parametrize("y", [[1j * 1e-8, np.nan], [-1j * 1e-8, 1e-4 + 1e-3j],
                               [1j * 3e-10, 1e-4 + 3e-3j]])
def test_filter_fit_garbled(y):
    with pytest.raises(ValueError):
        mdl.filter_from_admittance([1e3, 200e6], y)


def test_settle_time_exponential():
    t = np.linspace(0, 1e-6, 100001)
    v = 0.6 * np.exp(-t / 100e-9)
    # 0.6*exp(-t/tau) = 5 mV at tau*ln(120)
    assert mdl.settle_time(t, v, 0.0, 5e-3, 0.0) == pytest.approx(100e-9 * np.log(120), rel=1e-3)


def test_settle_time_never_settles():
    t = np.linspace(0, 1e-6, 1001)
    with pytest.raises(ValueError):
        mdl.settle_time(t, np.ones_like(t), 0.0, 5e-3, 0.0)
    with pytest.raises(ValueError):
        mdl.settle_time(t, np.zeros_like(t), 0.0, 5e-3, 2e-6)


def test_pwl_func_checks():
    assert mdl.pwl_func("fx", [0, 1], [2, 3]) == ".func fx(x) = pwl(x, 0, 2, 1, 3)"
    with pytest.raises(ValueError):
        mdl.pwl_func("fx", [1, 0], [2, 3])
    with pytest.raises(ValueError):
        mdl.pwl_func("fx", [0, 1], [2, np.nan])


# ==============================================================================
# Model law and loop figures
# ==============================================================================

def test_frequency_law_branches():
    m = synthetic()
    # d = 0, bank plus gain0 at b = 0 times the shape
    assert m.frequency(0, 0, 0.6) == pytest.approx(3.42e9 + 30e6 * 0.5)
    # d = 1 at b_cal, no scaling
    assert m.frequency(16, 1, 0.9) == pytest.approx(m.bank[16] + 40e6)
    # scaled by (f/f_cal)^2 elsewhere
    ratio = (m.bank[0] / m.bank[16]) ** 2
    assert m.frequency(0, 1, 0.9) == pytest.approx(m.bank[0] + 40e6 * ratio)
    assert m.kvco(16, 1, 0.6) == pytest.approx(40e6 / 0.6, rel=1e-6)


def test_lock_delta_follows_the_sign():
    m = synthetic()
    # charge = -90 fC/V * 0.4 V * sin(w delta), a falling zero at delta = 0 for kvco > 0
    delta, slope = m.lock_delta(+1e8)
    assert min(delta, T_C - delta) < T_C / 1000
    assert slope < 0
    # the other sign settles half a carrier period away
    delta, slope = m.lock_delta(-1e8)
    assert delta == pytest.approx(T_C / 2, abs=T_C / 1000)
    assert slope > 0


def analytic_loop(k, r, c1, c2, freq):
    s = 2j * np.pi * freq
    return k * mdl.filter_impedance(r, c1, c2, s) / s


def test_loop_figures_known_answer():
    r, c1, c2 = 8e3, 50e-12, 2e-12
    freq = np.logspace(4, 9, 4001)
    # K chosen so that |K Z / s| = 1 at 2 MHz
    w = 2 * np.pi * 2e6
    k = w / abs(mdl.filter_impedance(r, c1, c2, 1j * w))
    fc, pm, bw = mdl.loop_figures(freq, analytic_loop(k, r, c1, c2, freq))
    assert fc == pytest.approx(2e6, rel=1e-3)
    expect = np.degrees(np.arctan(w * r * c1) - np.arctan(w * r * c1 * c2 / (c1 + c2)))
    assert pm == pytest.approx(expect, abs=0.1)
    closed = lambda f: abs(analytic_loop(k, r, c1, c2, np.array([f]))[0]  # noqa: E731
                           / (1 + analytic_loop(k, r, c1, c2, np.array([f]))[0]))
    assert closed(bw) == pytest.approx(1 / np.sqrt(2), rel=1e-3)
    assert 2e6 < bw < 6e6


def test_loop_figures_gain_doubles_crossover():
    r, c1, c2 = 8e3, 50e-12, 2e-12
    freq = np.logspace(4, 9, 4001)
    k = 2.8e3
    fc1, _, _ = mdl.loop_figures(freq, analytic_loop(k, r, c1, c2, freq))
    fc2, _, _ = mdl.loop_figures(freq, analytic_loop(2 * k, r, c1, c2, freq))
    # above the zero |L| falls as 1/f, so twice the gain is about twice the crossover
    assert 1.8 < fc2 / fc1 < 2.1


def test_loop_figures_no_crossing():
    freq = np.logspace(4, 9, 101)
    with pytest.raises(ValueError):
        mdl.loop_figures(freq, np.full(101, 10.0 + 0j))


def test_open_loop_delay_costs_phase():
    m = synthetic()
    freq = np.logspace(4, 9, 2001)
    gain, kvco, slope = mdl.open_loop(m, 16, 1, 0.6, 1, freq)
    fc, pm, _ = mdl.loop_figures(freq, gain)
    m.t_window += 2e-9
    fc2, pm2, _ = mdl.loop_figures(freq, mdl.open_loop(m, 16, 1, 0.6, 1, freq)[0])
    assert fc2 == pytest.approx(fc, rel=1e-6)
    assert pm - pm2 == pytest.approx(360 * fc * 2e-9, rel=1e-3)


# ==============================================================================
# Phase records
# ==============================================================================

def test_lock_time_exponential():
    t = np.linspace(0, 2e-6, 20001)
    # 0.3 cycles (93.75 ps) decaying with 200 ns to the place 0.25
    phase = 0.25 + 0.3 * np.exp(-t / 200e-9)
    place, spread = mdl.lock_place(t, phase, 1.5e-6, 2e-6)
    assert place == pytest.approx(0.25, abs=1e-3)
    assert mdl.lock_time(t, phase, place, 0.0) == pytest.approx(
        200e-9 * np.log(0.3 / (10e-12 * F_C)), rel=2e-3)


def test_lock_place_wraps():
    t = np.linspace(0, 1e-6, 1001)
    phase = np.where(np.arange(1001) % 2, 0.499, -0.499) + 7
    place, spread = mdl.lock_place(t, phase, 0, 1e-6)
    assert abs(abs(place) - 0.5) < 1e-3
    assert spread < 1e-12


def test_lock_time_ends_outside():
    t = np.linspace(0, 1e-6, 1001)
    with pytest.raises(ValueError):
        mdl.lock_time(t, 0.1 * t / 1e-6, 0.0, 0.0)


# ==============================================================================
# Netlist and Verilog-A
# ==============================================================================

def test_fit_text_defines_every_table():
    text = synthetic().fit_text()
    netlist = mdl.NETLIST.read_text()
    used = set(re.findall(r"\b(f[a-z0-9]+)\(V\(", netlist)) - {"floor"}
    defined = set(re.findall(r"^\.func (\w+)\(", text, re.M))
    assert used and used <= defined
    params = set(re.findall(r"\{(\w+)", netlist)) | set(
        re.findall(r"[(*/ ](det_\w+|window|r_pre_\w|fc|kf)\b", netlist))
    declared = set(re.findall(r"(\w+)=", " ".join(
        line for line in text.splitlines() if line.startswith(".param"))))
    assert params - {"tau"} <= declared


def test_core_pins_read_from_top():
    pins = spice.core_pins()
    for name in ("ref", "vctrl", "vdd", "vss", "b0", "d4", "en_osc", "en_pump"):
        assert name in pins


def require_tools():
    missing = [t for t in ("openvaf", "ngspice") if shutil.which(t) is None]
    if missing:
        pytest.fail(f"missing tools: {', '.join(missing)}")


def test_osc_phase_integrates(tmp_path):
    require_tools()
    osdi = mdl.compile_va(tmp_path)
    deck = f"""* osc_phase
Vf f 0 2.0
N1 f ph tp tn osc
.model osc osc_phase amp=0.6 vcm=1.2
.ic v(ph)=0.25
.control
pre_osdi {osdi}
tran 6.25p 20n 0 6.25p
let vd = v(tp) - v(tn)
meas tran t1 when vd=0 rise=2
meas tran t2 when vd=0 rise=52
meas tran ph find v(ph) at=20n
meas tran vmax max vd
.endc
.end
"""
    (tmp_path / "t.sp").write_text(deck)
    out = subprocess.run(["ngspice", "-b", "t.sp"], cwd=tmp_path, capture_output=True,
                         text=True).stdout
    val = {m[0]: float(m[1]) for m in re.findall(r"^(\w+)\s+=\s+(\S+)", out, re.M)}
    # 2 V at 1 MHz a volt gives 3.202 GHz and 0.04 cycles gained over 20 ns
    assert 50 / (val["t2"] - val["t1"]) == pytest.approx(3.202e9, rel=2e-5)
    assert val["ph"] == pytest.approx(0.29, abs=1e-6)
    # first rising crossing a quarter cycle before the second whole cycle
    assert val["t1"] == pytest.approx(1.75 / 3.202e9, rel=1e-3)
    assert val["vmax"] == pytest.approx(0.6, rel=1e-3)


# ==============================================================================
# Model runs
# ==============================================================================

@pytest.mark.parametrize("step", [30e-12, -30e-12])
def test_model_step_follows_the_reference(tmp_path, monkeypatch, step):
    require_tools()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    m = synthetic()
    osdi = mdl.compile_va(tmp_path)
    t, resp = loop.step_response(m, dict(b=16, d=1, f=32, g=1), osdi, step, 300)
    # a type-II loop takes the whole step, most of it ten cycles in
    assert resp[-1] == pytest.approx(step, abs=0.3e-12)
    early = resp[np.searchsorted(t, 100e-9)]
    assert 0.4 < early / step < 1.0


def test_model_counter_advance(tmp_path, monkeypatch):
    require_tools()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    m = synthetic()
    osdi = mdl.compile_va(tmp_path)
    # b = 0, d = 0 and vctrl at 0 give 3.42 GHz, 1.1 counts of ck2 a REF cycle
    deck = loop.model_deck(m, "count", 30 * mdl.T_REF, osdi, codes=dict(b=0, d=0, f=0, g=1),
                           ic={"vctrl": 0.0, "xlpf.c1n": 0.0},
                           extra=["v(c3)", "v(c2)", "v(c1)", "v(c0)"])
    deck = deck.replace("Va_en_pump a_en_pump 0 1", "Va_en_pump a_en_pump 0 0")
    r = loop.run_model("count", deck)
    reads = mdl.T_REF * (np.arange(5, 30) + 1)
    count = sum(np.round(np.interp(reads, r["time"], r[f"v(c{k})"])) * 2 ** k
                for k in range(4))
    advance = np.diff(count) % 16
    # 1.1 counts a cycle, ten cycles of 1 and one of 2 in every eleven
    assert set(advance) <= {1, 2}
    assert np.sum(advance) == pytest.approx(1.1 * len(advance), abs=1.01)


# ==============================================================================
# Bench helpers
# ==============================================================================

class _Shape:
    d = 0
    volts = np.array([0.0, 0.3, 0.6, 0.9, 1.18])


def test_shape_normalised_between_the_ends():
    f = 3.2e9 + np.array([0.0, 0.0, 20e6, 40e6, 44e6])
    volts, u, lo, hi = loop.shape_of(_Shape, f)
    assert u == pytest.approx([0.0, 0.0, 0.5, 1.0, 1.1])
    assert hi - lo == pytest.approx(40e6)
    # a falling shift keeps its sign in the gain, not in the shape
    volts, u, lo, hi = loop.shape_of(_Shape, 3.2e9 - (f - 3.2e9))
    assert u == pytest.approx([0.0, 0.0, 0.5, 1.0, 1.1])
    assert hi - lo == pytest.approx(-40e6)


def test_shape_without_gain_is_a_line():
    volts, u, lo, hi = loop.shape_of(_Shape, np.full(5, 3.2e9))
    assert u == pytest.approx((_Shape.volts - 0.3) / 0.6)


# ==============================================================================
# Detector run through the tank
# ==============================================================================

def test_tank_parts_resonate_at_fc():
    half_l, half_r, shunt = 0.6e-9, 1.08866, 30e-15
    c_side, r_diff = loop.tank_parts(half_l, half_r, shunt)
    w = 2 * np.pi * F_C
    y = 1 / (half_r + 1j * w * half_l) + 1j * w * (c_side + shunt)
    assert abs(y.imag) < 1e-6 * y.real
    assert r_diff == pytest.approx(2 / y.real, rel=1e-6)
    # the coil model's Q of 11, about 267 Ohm differential and 4.06 pF a side
    assert r_diff == pytest.approx(11 * w * 1.209e-9, rel=0.02)
    assert c_side == pytest.approx(4.06e-12, rel=0.01)


def test_tank_parts_garbled():
    with pytest.raises(loop.spice.BenchError):
        loop.tank_parts(0.6e-9, 0.0, 30e-15)
    with pytest.raises(loop.spice.BenchError):
        loop.tank_parts(0.6e-9, 1.0, 10e-12)


def test_coil_shunt_read(tmp_path):
    assert loop.coil_shunt() == pytest.approx(30e-15)
    bad = tmp_path / "coil.spice"
    bad.write_text(".subckt coil tp tn ct\nLp tp ct 0.6n\n.ends coil\n")
    with pytest.raises(loop.spice.BenchError):
        loop.coil_shunt(bad)


@pytest.mark.parametrize("phase", [0.2, -0.3])
def test_tank_phase_known(phase):
    t = np.arange(0, 4e-9, T_C / 50)
    v = 0.55 * np.sin(2 * np.pi * (F_C * t + phase)) + 0.02
    got, amp = loop.tank_phase(t, v, 1e-9, 3.9e-9)
    assert got == pytest.approx(phase, abs=1e-6)
    assert amp == pytest.approx(0.55, rel=1e-6)


def test_tank_phase_garbled():
    t = np.arange(0, 4e-9, T_C / 50)
    with pytest.raises(ValueError):
        loop.tank_phase(t, np.sign(np.sin(2 * np.pi * F_C * t)), 1e-9, 3.9e-9)
    with pytest.raises(ValueError):
        loop.tank_phase(t, np.sin(2 * np.pi * F_C * t), 5e-9, 6e-9)


def test_circular_mean_wraps():
    assert abs(loop.circular_mean([0.49, -0.49])) == pytest.approx(0.5, abs=1e-9)
    assert loop.circular_mean([0.1, 0.2]) == pytest.approx(0.15, abs=1e-9)


@pytest.mark.parametrize("zero, sign", [(0.1, 1), (-0.1, -1)])
def test_detector_figures_known(zero, sign):
    m = synthetic()
    m.pump_v = np.linspace(-0.5, 0.5, 17)
    m.pump_q = -90e-15 * (m.pump_v - zero)
    gain, offset = loop.detector_figures(m)
    w = 2 * np.pi * F_C
    # 0.4 V peak gives 8.04 mV/ps at the zero
    assert gain * 1e3 / 1e12 == pytest.approx(w * 0.4 * 1e-9, rel=1e-9)
    assert offset == pytest.approx(sign * np.arcsin(0.25) / w, rel=1e-6)


def test_detector_figures_offset_of_the_sine():
    m = synthetic()
    m.det_offset = 0.1
    m.pump_v = np.linspace(-0.5, 0.5, 17)
    m.pump_q = -90e-15 * (m.pump_v - 0.1)
    gain, offset = loop.detector_figures(m)
    # the sampler's own offset is taken out of both
    assert gain == pytest.approx(2 * np.pi * F_C * np.sqrt(0.4 ** 2 - 0.1 ** 2))
    assert offset == pytest.approx(0.0, abs=1e-15)


def test_detector_figures_garbled():
    m = synthetic()
    m.pump_q = np.array([45e-15, 10e-15])
    with pytest.raises(loop.spice.BenchError):
        loop.detector_figures(m)
    m = synthetic()
    m.det_offset = 0.5
    with pytest.raises(loop.spice.BenchError):
        loop.detector_figures(m)


def synthetic_detector_run(offsets, t0, tank_phase, held_of_delta, charge_of_held):
    """Waveforms of a detector run: a tank of the given phase, one REF edge a cycle,
    the held voltage from each edge's delta, a track pulse and a pump pulse."""
    t = np.arange(0, t0 + len(offsets) * mdl.T_REF, T_C / 50)
    edges = t0 + np.arange(len(offsets)) * mdl.T_REF + np.asarray(offsets)
    ramps = [(x + s * 10e-12, v) for e in edges for x, s, v in
             ((e, -1, 0.0), (e, 1, 1.2), (e + mdl.T_REF / 2, -1, 1.2),
              (e + mdl.T_REF / 2, 1, 0.0))]
    ref = np.interp(t, [0.0] + [x for x, _ in ramps], [0.0] + [v for _, v in ramps])
    hp = np.zeros_like(t)
    trk = np.zeros_like(t)
    i = np.zeros_like(t)
    for k, off in enumerate(offsets):
        te = t0 + k * mdl.T_REF + off
        delta = ((F_C * te + tank_phase - 0.5) % 1) / F_C
        v = held_of_delta(delta)
        hp[t >= te + 0.2e-9] = v
        trk[(t >= te) & (t < te + 0.2e-9)] = 1.2
        window = (t >= te + 1e-9) & (t < te + 2e-9)
        i[window] = charge_of_held(v) / 1e-9
    tank = 0.6 * np.sin(2 * np.pi * (F_C * t + tank_phase))
    return {"time": t, "v(ref)": ref, "v(xsspd.hp)": hp, "v(xsspd.hn)": np.zeros_like(t),
            "v(tp)": 1.2 + tank / 2, "v(tn)": 1.2 - tank / 2, "v(xsspd.trk)": trk,
            "i(vam)": i}


@pytest.mark.parametrize("tank_phase", [0.2, -0.35])
def test_detector_read_takes_the_tank_phase(tmp_path, monkeypatch, tank_phase):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    job = loop.detector_job(0.6)
    offsets = np.concatenate([[0.0], np.arange(loop.DET_STEPS) * T_C / loop.DET_STEPS])
    r = synthetic_detector_run(
        offsets, 10e-9, tank_phase,
        lambda delta: 0.3 * np.sin(2 * np.pi * F_C * delta + 0.7) + 0.01,
        lambda v: -100e-15 * v / 0.3)
    out = job.read(r)
    assert out["det_amp"] == pytest.approx(0.3, rel=1e-3)
    assert out["det_phase"] == pytest.approx(0.7, abs=1e-3)
    assert out["det_offset"] == pytest.approx(0.01, abs=1e-4)
    assert out["tank_phase"] == pytest.approx(tank_phase, abs=1e-4)
    assert out["t_hold"] == pytest.approx(0.2e-9, abs=T_C / 10)


def test_detector_deck_drives_the_coil(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    deck = loop.detector_job(0.6).deck
    assert re.search(r"^Xcoil tp tn vdd coil$", deck, re.M)
    assert re.search(r"^Itank tn tp SIN\(0 ", deck, re.M)
    assert "osc_phase" not in deck


def test_band_at_cal_last_stretch():
    state = [0, 1, 1, 2, 2, 3, 1, 2, 2, 2, 3, 4]
    bcode = [0, 16, 8, 12, 12, 12, 16, 14, 14, 14, 14, 14]
    assert loop.band_at_cal(bcode, state) == 14
    assert loop.band_at_cal(bcode[:6], state[:6]) == 12
    assert loop.band_at_cal(bcode, [1] * len(bcode)) is None


def test_bank_jobs_read_each_bit_and_the_gain_every_8th_code(monkeypatch):
    seen = {}
    monkeypatch.setattr(loop, "sweep_job", lambda tag, points, settle: seen.setdefault(
        tag, ([p["b"] for p in points], {p["vctrl"] for p in points}, settle)))
    low, top = loop.bank_jobs()
    assert low[0] == [0, 1, 2, 4, 8, 16, 31] and low[1] == {loop.VMIN}
    assert top[0] == loop.COARSE_BANK == [0, 8, 16, 24, 31] and top[1] == {loop.VMAX}
    assert {x[2] for x in (low, top)} == {loop.BANK_SETTLE}


def test_bank_law_known_answer():
    # a tank of 1 nH whose bits add 0 .. 16 fF, each bit 3 % larger than its binary
    # share, and a cross term of 1e-3 a (fF)^2, returned exactly by the law
    unit = 0.5e-15 * np.array([1.0, 2.0, 4.0, 8.0, 16.0]) * 1.03
    bits = np.array([[(b >> k) & 1 for k in range(5)] for b in range(32)])
    c = 1e-12 + bits @ unit
    own = bits @ unit ** 2
    lc = 1e-9 * (c + 2e12 * ((c - 1e-12) ** 2 - own))
    f = 1 / (2 * np.pi * np.sqrt(lc))
    codes = [0, 1, 2, 4, 8, 16, 31]
    assert np.allclose(mdl.bank_law(codes, f[codes]), f, rtol=1e-9, atol=0)
    with pytest.raises(ValueError, match="needs f at codes"):
        mdl.bank_law([0, 1, 2, 4, 8, 31], f[[0, 1, 2, 4, 8, 31]])


def test_readings_pin_the_frequency_at_the_codes_read():
    m = synthetic()
    level = 0.6
    reads0 = {16: m.frequency(16, 0, level) + 2e6, 8: m.frequency(8, 0, level) - 1e6}
    readsd = {24: m.frequency(24, 1, level) + 3e6}
    m.pin_readings(level, reads0, readsd)
    for b, f in reads0.items():
        assert m.frequency(b, 0, level) == pytest.approx(f, abs=1.0)
    assert m.frequency(24, 1, level) == pytest.approx(readsd[24], abs=1.0)
    # held flat beyond the codes read, and between them on a straight line
    assert m.correction(31, 0) == pytest.approx(2e6)
    assert m.correction(12, 0) == pytest.approx(0.5e6)
    assert m.correction(0, 1) == pytest.approx(3e6)
    text = m.fit_text()
    assert ".func fcor0(x) = pwl(" in text and ".func fcord(x) = pwl(" in text


