# ==============================================================================
# test_crossings.py   crossings: phase, bank figures, decks, table cells
# ==============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import crossings  # noqa: E402
import spice  # noqa: E402

F = 3.2e9
T = 1 / F


def record(delay, sign=1.0, cycles=20, steps=50):
    t = np.arange(cycles * steps + 1) * T / steps
    tank = 0.7 * np.sin(2 * np.pi * F * t)
    sink = sign * 2e-3 * np.sin(2 * np.pi * F * (t - delay))
    return t, tank, sink


# injection phase, known answers
@pytest.mark.parametrize("delay, theta", [(70e-12, 99.36), (35e-12, 139.68),
                                          (200e-12, -50.4), (300e-12, -165.6)])
def test_phase_of_a_delayed_current(delay, theta):
    t, tank, sink = record(delay)
    got, tau = crossings.injection_phase(t, tank, sink, F, 2 * T, 18 * T)
    assert got == pytest.approx(theta, abs=0.05)
    assert tau == pytest.approx(delay, abs=0.05e-12)


def test_current_in_phase_is_half_a_period_of_lead():
    t, tank, sink = record(0.0)
    got, _ = crossings.injection_phase(t, tank, sink, F, 2 * T, 18 * T)
    assert abs(got) == pytest.approx(180.0, abs=0.05)


def test_turned_over_current_is_half_a_period_off():
    t, tank, sink = record(70e-12, sign=-1.0)
    got, tau = crossings.injection_phase(t, tank, sink, F, 2 * T, 18 * T)
    assert got == pytest.approx(99.36 - 180, abs=0.05)
    assert tau == pytest.approx(70e-12 + T / 2, abs=0.05e-12)


def test_moved_current_leaves_out_the_displacement_current():
    t, tank, _ = record(0.0)
    displacement = 0.5e-3 * np.cos(2 * np.pi * F * t)
    least = displacement + 0.2e-3 * np.sin(2 * np.pi * F * (t - 70e-12))
    full = displacement + 2.0e-3 * np.sin(2 * np.pi * F * (t - 70e-12))
    y = {k: crossings.admittance(t, tank, w, F, 2 * T, 18 * T) for k, w in
         (("least", least), ("full", full))}
    assert crossings.phase(y["full"] - y["least"], F)[0] == pytest.approx(99.36, abs=0.05)
    assert crossings.phase(y["least"] - y["full"], F)[0] == pytest.approx(99.36 - 180, abs=0.05)
    assert abs(crossings.phase(y["full"], F)[0] - 99.36) > 2


def test_phase_of_no_current_fails():
    with pytest.raises(ValueError):
        crossings.phase(0j, F)
    with pytest.raises(ValueError):
        crossings.phase(complex(np.nan, 1.0), F)


def test_fundamental_amplitude_and_phase():
    t = np.arange(2001) * T / 100
    c = crossings.fundamental(t, 0.3 * np.cos(2 * np.pi * F * t + 0.5) + 0.1, F, 0.0, 19 * T)
    assert abs(c) == pytest.approx(0.3, rel=1e-3)
    assert np.angle(c) == pytest.approx(0.5, abs=1e-3)


# missing or garbled input
def test_phase_without_current_fails():
    t, tank, _ = record(70e-12)
    with pytest.raises(ValueError):
        crossings.injection_phase(t, tank, np.zeros_like(t), F, 2 * T, 18 * T)


@pytest.mark.parametrize("window", [(2 * T, 3.5 * T), (15 * T, 25 * T)])
def test_phase_outside_the_record_fails(window):
    t, tank, sink = record(70e-12)
    with pytest.raises(ValueError):
        crossings.injection_phase(t, tank, sink, F, *window)


def test_phase_of_a_garbled_wave_fails():
    t, tank, sink = record(70e-12)
    sink[100] = np.nan
    with pytest.raises(ValueError):
        crossings.injection_phase(t, tank, sink, F, 2 * T, 18 * T)
    with pytest.raises(ValueError):
        crossings.injection_phase(t, tank[:-5], sink, F, 2 * T, 18 * T)


# bank figures
def bank_freqs(f_high_code, f_low_code):
    lo, hi = crossings.osc.VCTRL_MIN, crossings.osc.VCTRL_MAX
    f = {(0, lo): 3400.0, (0, hi): 3450.0, (1, lo): 3380.0, (1, hi): 3430.0,
         (30, lo): 3000.0, (30, hi): 3040.0, (31, lo): 2985.0, (31, hi): 3025.0}
    f[f_high_code] = 3500.0
    f[f_low_code] = 2900.0
    return f


@pytest.mark.parametrize("high, low", [((0, 0.9), (31, 0.3)), ((1, 0.3), (30, 0.9))])
def test_bank_margins_take_the_extremes_in_either_place(high, low):
    got = crossings.bank_figures(bank_freqs(high, low), 3136.0, 3264.0)
    assert got["margin_high_mhz"] == pytest.approx(3500.0 - 3264.0)
    assert got["margin_low_mhz"] == pytest.approx(3136.0 - 2900.0)


def test_bank_steps_known_answer():
    lo = crossings.osc.VCTRL_MIN
    f = bank_freqs((0, 0.9), (31, 0.9))
    got = crossings.bank_figures(f, 3136.0, 3264.0)
    assert got["step_01_pct"] == pytest.approx(100 * (f[(0, lo)] - f[(1, lo)]) / f[(1, lo)])
    assert got["step_3031_pct"] == pytest.approx(100 * 15.0 / 2985.0)


def test_bank_missing_code_fails():
    f = bank_freqs((0, 0.9), (31, 0.3))
    del f[(30, crossings.osc.VCTRL_MIN)]
    with pytest.raises(ValueError):
        crossings.bank_figures(f, 3136.0, 3264.0)


def test_gain_sign_and_scale():
    assert crossings.gain(3200.0, 3260.0) == pytest.approx(100.0)
    assert crossings.gain(3260.0, 3200.0) == pytest.approx(-100.0)


# output parsing
def test_figures_read_and_garbled_fail():
    assert crossings.figures("codes: b 16\nkick_fc = 2.5\n  span = -1e-3\n") == \
        {"kick_fc": 2.5, "span": -1e-3}
    with pytest.raises(spice.BenchError):
        crossings.figures("kick_fc = nan-ish\n")


def test_failure_reason():
    assert crossings.failure(0, "BENCH FAILED: x") is None
    assert crossings.failure(1, "log\nBENCH FAILED: no | oscillation\n") == "no / oscillation"
    assert crossings.failure(1, "") == "exit 1 with no message"
    assert crossings.failure(1, "Traceback\nKeyError: 'x'\n") == "KeyError: 'x'"


# decks made from the top netlist
def test_probe_core_has_ammeters_in_the_injector_pins():
    text = crossings.core_variant("probe_core", probe=True)
    assert "Vinjp tp tinjp 0" in text and "Vinjn tn tinjn 0" in text
    xinj = [l for l in text.splitlines() if l.lower().startswith("xinj")]
    assert len(xinj) == 1 and xinj[0].split()[1:3] == ["tinjp", "tinjn"]
    assert text.splitlines()[0].startswith(".subckt probe_core ref ck2")


def test_driven_core_drops_the_coil_and_takes_the_tank_pins():
    text = crossings.core_variant("driven", drop=("Xcoil",), ports=("tp", "tn"))
    assert not any(l.lower().startswith("xcoil") for l in text.splitlines())
    assert text.splitlines()[0].startswith(".subckt driven tp tn ref")


def test_dropping_an_unknown_instance_fails():
    with pytest.raises(spice.BenchError):
        crossings.core_variant("x", drop=("Xnothing",))


def test_osc_deck_saves_the_injector_current(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("CORNER", "tt")
    text, windows = crossings.osc_deck([dict(b=0, d=0, vctrl=0.3), dict(b=0, d=0, vctrl=0.9)])
    assert "+ en_bias en_osc en_inj en_div en_pump en_out apasilo_core_probe\n" in text
    assert ".subckt apasilo_core_probe ref ck2" in text
    assert text.count("i(v.x1.vinjp)") == 2
    assert len(windows) == 2 and windows[1][0] > windows[0][1]


# table cells
def test_cells_missing_figure_and_misses():
    ok = dict(figures={"a": 1.0, "b": 600.0}, failure=None, wall=1.0)
    assert crossings.cell(ok, ["a"], "{:.1f}") == "1.0"
    assert crossings.cell(ok, ["b"], "{:.0f}", check=lambda v: v <= 500) == "**600**"
    bad = dict(figures={}, failure="ngspice run failed", wall=1.0)
    assert crossings.cell(bad, ["a"], "{:.1f}") == "fails: ngspice run failed"
    quiet = dict(figures={}, failure=None, wall=1.0)
    assert crossings.cell(quiet, ["a"], "{:.1f}").startswith("fails: no figure a")


def test_div2_and_obuf_cells():
    names = [f"div2_{f / 1e8:.0f}" for f in crossings.DIV2_FREQS]
    all_good = dict(figures={n: 1.0 for n in names}, failure=None, wall=1.0)
    assert crossings.div2_cell(all_good) == "2.8, 3.2, 3.6, 3.8, 4.0 GHz"
    top_out = dict(figures={**{n: 1.0 for n in names}, "div2_38": 0.0}, failure=None, wall=1.0)
    assert crossings.div2_cell(top_out).startswith("**")
    assert crossings.div2_cell(dict(figures={}, failure="x", wall=0)) == "fails: x"
    obuf = dict(figures={"obuf_022_edges": 0.0, "obuf_030_duty_pct": 56.0, "obuf_030_edges": 1.0,
                         "obuf_055_duty_pct": 50.2, "obuf_055_edges": 1.0}, failure=None, wall=1.0)
    assert crossings.obuf_cell(obuf) == "**no edges** / **56.0** / 50.2 %"


@pytest.mark.parametrize("high, low, bold", [(20.0, 30.0, False), (10.0, 30.0, True),
                                             (30.0, 10.0, True)])
def test_margin_against_the_step_at_its_end(high, low, bold):
    r = dict(figures={"margin_high_mhz": high, "margin_low_mhz": low, "step_01_mhz": 15.0,
                      "step_3031_mhz": 12.0}, failure=None, wall=1.0)
    assert crossings.margin_cell(r).startswith("**") == bold


# the generated document
def fake_results(drop=None):
    figures = {"theta_b0_deg": 99.0, "theta_b16_deg": 101.0, "theta_b31_deg": 140.0,
               "theta_moved_b0_deg": 99.0, "theta_moved_b16_deg": 101.0,
               "theta_moved_b31_deg": 102.0, "tau_b0_ps": 70.0, "tau_b16_ps": 69.0, "tau_b31_ps": 35.0,
               "gain_b0_mhz_per_v": 80.0, "gain_b16_mhz_per_v": 85.0, "gain_b31_mhz_per_v": 90.0,
               "margin_high_mhz": 90.0, "margin_low_mhz": 300.0, "step_01_mhz": 20.0,
               "step_3031_mhz": 13.0, "step_01_pct": 0.6, "step_3031_pct": 0.45,
               "preset_settle_ns": 300.0, "kpd_mv_per_ps": 9.0, "kick_fc": 2.5,
               "count_err_max": 1.0, "dly_span_ps": 50.0, "peak_start_v": 1.7,
               "peak_steady_v": 1.55, "peak_step_v": 1.6, "peak_start_ns": 9.0,
               **{f"bias_{o}_ua": 40.0 for o in ("osc", "dly", "inj", "sspd")},
               **{f"div2_{f / 1e8:.0f}": 1.0 for f in crossings.DIV2_FREQS},
               **{f"obuf_{a * 100:03.0f}_edges": 1.0 for a in crossings.OBUF_AMPS},
               **{f"obuf_{a * 100:03.0f}_duty_pct": 50.0 for a in crossings.OBUF_AMPS}}
    out = {}
    for c in crossings.CROSSINGS:
        for j in crossings.ORDER:
            if j != "peak":
                out[(c, j)] = dict(figures=dict(figures), failure=None, wall=60.0)
    for c in crossings.PEAKS:
        out[(c, "peak")] = dict(figures=dict(figures), failure=None, wall=60.0)
    if drop:
        out[drop] = dict(figures={}, failure="ngspice run failed", wall=1.0)
    return out


def test_document_first_lines_and_cells():
    text = crossings.table(fake_results(), "abc1234", "", 3000.0)
    first = text.splitlines()[:2]
    assert "make crossings" in first[0] and "abc1234" in first[1]
    assert "fails" not in text and "| |" not in text
    assert "**99.0 / 101.0 / 140.0**" in text and "**1.700 V**" in text and "**2.50**" in text
    assert "50.0 minutes" in text


def test_document_gives_the_reason_of_a_failed_run():
    text = crossings.table(fake_results(drop=("ss_bcs", "sspd")), "abc1234", " M benches/x.py",
                           60.0)
    assert text.count("fails: ngspice run failed") == 2
    assert "local changes: M benches/x.py" in text.splitlines()[1]
