# ==============================================================================
# test_power.py       power bench measurements on known signals
# ==============================================================================
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import power  # noqa: E402
import spice  # noqa: E402

F_CAR = 3.2e9
VDD   = 1.2


def square(high_share, cycles=40, start=0.0, t_end=None):
    t = np.arange(0, t_end or cycles / F_CAR, 1 / (F_CAR * 200))
    phase = (t - start) * F_CAR % 1.0
    v = np.where((phase < high_share) & (t >= start), VDD, 0.0)
    return t, v


# ==============================================================================
# Duty and start times
# ==============================================================================

def test_duty_known():
    t, v = square(0.30)
    assert power.duty(t, v, VDD / 2) == pytest.approx(30.0, abs=0.6)
    t, v = square(0.55)
    assert power.duty(t, v, VDD / 2) == pytest.approx(55.0, abs=0.6)


def test_duty_needs_edges():
    t = np.linspace(0, 1e-9, 100)
    with pytest.raises(ValueError):
        power.duty(t, np.zeros_like(t), VDD / 2)


def test_full_swing_start_known():
    # mid-rail until 2 ns, low until 2.5 ns, then toggling
    t = np.arange(0, 6e-9, 1e-12)
    v = np.full_like(t, VDD / 2)
    v[t >= 2e-9] = 0.0
    toggle = t >= 2.5e-9
    v[toggle] = np.where(((t[toggle] - 2.5e-9) * F_CAR % 1.0) < 0.5, VDD, 0.0)
    assert power.full_swing_start(t, v, 0.1 * VDD, 0.9 * VDD, 1e-9) == pytest.approx(1.5e-9, abs=2e-12)


def test_full_swing_start_without_swing():
    t = np.arange(0, 6e-9, 1e-12)
    v = VDD / 2 + 0.3 * np.sin(2 * np.pi * F_CAR * t)
    with pytest.raises(ValueError):
        power.full_swing_start(t, v, 0.1 * VDD, 0.9 * VDD, 1e-9)


def test_envelope_start_of_a_growing_tank():
    # amplitude 1 mV * exp(t/tau), limited at 0.6 V, from an enable at 1 ns
    tau = 1e-9
    t = np.arange(0, 20e-9, 1 / (F_CAR * 50))
    grow = np.clip(1e-3 * np.exp(np.clip(t - 1e-9, 0, None) / tau), None, 0.6)
    v = grow * np.sin(2 * np.pi * F_CAR * t)
    start, final = power.envelope_start(t, v, 1 / F_CAR, 1e-9, 20e-9)
    assert final == pytest.approx(0.6, rel=0.01)
    assert start == pytest.approx(tau * np.log(0.9 * 0.6 / 1e-3), abs=1 / F_CAR)


def test_envelope_start_still_growing():
    t = np.arange(0, 20e-9, 1 / (F_CAR * 50))
    v = 1e-3 * np.exp(t / 2e-9) * np.sin(2 * np.pi * F_CAR * t)
    with pytest.raises(ValueError):
        power.envelope_start(t, v, 1 / F_CAR, 1e-9, 20e-9)


def test_envelope_start_without_oscillation():
    t = np.arange(0, 20e-9, 1 / (F_CAR * 50))
    with pytest.raises(ValueError):
        power.envelope_start(t, np.zeros_like(t), 1 / F_CAR, 1e-9, 20e-9)


def test_settle_time_of_a_bias_start():
    # 50 uA with a 20 ns time constant from an enable at 100 ns
    t = np.arange(0, 1e-6, 1e-9)
    v = np.where(t < 100e-9, 0.0, 50e-6 * (1 - np.exp(-(t - 100e-9) / 20e-9)))
    assert power.settle_time(t, v, 100e-9, 50e-6) == pytest.approx(20e-9 * np.log(10), abs=1e-9)


def test_settle_time_never_settles():
    t = np.arange(0, 1e-6, 1e-9)
    with pytest.raises(ValueError):
        power.settle_time(t, np.full_like(t, 10e-6), 100e-9, 50e-6)
    with pytest.raises(ValueError):
        power.settle_time(t, np.zeros_like(t), 100e-9, 0.0)


# ==============================================================================
# Worst standby code, logs and the top netlist
# ==============================================================================

def test_worst_in_either_order():
    assert power.worst({0: 1.6, 21: 2.3, 42: 2.2}) == (21, 2.3)
    assert power.worst({42: 2.2, 21: 2.3, 0: 1.6}) == (21, 2.3)
    assert power.worst({21: 1.6, 0: 2.3}) == (0, 2.3)


def test_worst_garbled():
    with pytest.raises(ValueError):
        power.worst({})
    with pytest.raises(ValueError):
        power.worst({0: float("nan"), 1: float("nan")})
    with pytest.raises(ValueError):
        power.worst({0: 1.0, 1: float("nan")})


def test_meas_values_read_and_missing():
    log = "pw_idd              =  -1.165149e-02 from=  4.0e-08 to=  8.0e-08\nother = 3\n"
    assert power.meas_values(log, ["pw_idd"]) == {"pw_idd": pytest.approx(-1.165149e-02)}
    with pytest.raises(spice.BenchError):
        power.meas_values(log, ["pw_idd", "pwb_tst"])
    with pytest.raises(spice.BenchError):
        power.meas_values("pw_idd = failed\n", ["pw_idd"])


def test_line_input_follows_the_top_netlist():
    assert power.line_input("Xdiv2 lp ck2 ck2b en_div vdd vss div2\n") == "x1.xcore.lp"
    assert power.line_input("Xlbuf a\nXdiv2 cp ck2 ck2b en_div vdd vss div2\n") == "x1.xcore.cp"
    with pytest.raises(ValueError):
        power.line_input("Xdiv16 ck2 ref cnt3 cnt2 cnt1 cnt0 en_div vdd vss div16\n")


# ==============================================================================
# Lock level, preset code and the decks at the loop's codes
# ==============================================================================

def line(volts, f_at_half, gain):
    return [f_at_half + gain * (v - 0.5) for v in volts]


def test_lock_level_known():
    volts = [0.3, 0.45, 0.6, 0.75, 0.9]
    assert power.lock_level(volts, line(volts, F_CAR, 100e6), F_CAR) == pytest.approx(0.5)
    assert power.lock_level(volts, line(volts, F_CAR + 10e6, 100e6), F_CAR) == pytest.approx(0.4)
    assert power.lock_level(volts, line(volts, F_CAR, -100e6), F_CAR) == pytest.approx(0.5)


def test_lock_level_in_either_order():
    volts = [0.9, 0.3, 0.6, 0.45, 0.75]
    assert power.lock_level(volts, line(volts, F_CAR + 10e6, 100e6), F_CAR) == pytest.approx(0.4)


def test_lock_level_outside_or_garbled():
    volts = [0.3, 0.6, 0.9]
    with pytest.raises(ValueError):
        power.lock_level(volts, line(volts, F_CAR + 50e6, 100e6), F_CAR)
    with pytest.raises(ValueError):
        power.lock_level(volts, line(volts, F_CAR, 100e6)[:2], F_CAR)
    with pytest.raises(ValueError):
        power.lock_level(volts, [3.1e9, float("nan"), 3.3e9], F_CAR)
    with pytest.raises(ValueError):
        power.lock_level([0.3, 0.3, 0.9], [3.1e9, 3.15e9, 3.3e9], F_CAR)


def codes_for(cal_fail=False, gain_d0=60e6):
    return {"b_reset": 6, "b": 6, "d": 0, "cal_fail": cal_fail, "gains": {0: gain_d0},
            "levels": np.arange(64) * VDD / 64}


def test_preset_known(monkeypatch):
    # lock at 0.5 V, where f = 27 (0.50625 V) reads 0.6 MHz high, zero counts
    monkeypatch.setattr(power, "curve_lane", lambda b, d, volts: line(volts, F_CAR, 100e6))
    level, f_code = power.preset(codes_for())
    assert level == pytest.approx(0.5)
    assert f_code == 27


def test_preset_reads_the_sign_of_a_failed_cal(monkeypatch):
    monkeypatch.setattr(power, "curve_lane", lambda b, d, volts: line(volts, F_CAR, -100e6))
    level, f_code = power.preset(codes_for(cal_fail=True, gain_d0=-20e6))
    assert level == pytest.approx(0.5)
    assert f_code == 27


def test_preset_runs_the_upper_lanes_only_where_read(monkeypatch):
    lanes = []

    def lane(b, d, volts):
        lanes.append(volts)
        return line(volts, F_CAR + offset, 100e6)

    monkeypatch.setattr(power, "curve_lane", lane)
    # lock at 0.5 V, FINE reading down from 0.6 V within the lower lanes
    offset = 0.0
    assert power.preset(codes_for()) == (pytest.approx(0.5), 27)
    assert lanes == list(power.CURVE_LANES[0])
    # lock at 0.75 V, FINE reading up to 0.9 V
    lanes.clear()
    offset = -25e6
    level, f_code = power.preset(codes_for())
    assert level == pytest.approx(0.75)
    assert f_code == 40
    assert lanes == list(power.CURVE_LANES[0]) + list(power.CURVE_LANES[1])


def test_preset_without_lock_level(monkeypatch):
    monkeypatch.setattr(power, "curve_lane", lambda b, d, volts: line(volts, F_CAR + 200e6, 100e6))
    with pytest.raises(spice.BenchError):
        power.preset(codes_for())


def test_curve_lane_needs_its_own_raw_file(monkeypatch):
    monkeypatch.setattr(power.osc, "deck", lambda *a, **kw: ("* deck\n.end\n", [(0.0, 1e-9)]))
    with pytest.raises(spice.BenchError):
        power.curve_lane(6, 0, (0.3, 0.6))


def test_cycle_powers_read_and_missing():
    log = "pw_c0 = -1.000000e-02 from= 5e-08 to= 6e-08\npw_c1 = -1.200000e-02 from= 6e-08 to= 7e-08\n"
    assert power.cycle_powers(log, VDD, 2) == pytest.approx([0.012, 0.0144])
    with pytest.raises(spice.BenchError):
        power.cycle_powers(log, VDD, 3)


def pin_levels(deck):
    levels = {}
    for line in deck.splitlines():
        parts = line.split()
        if len(parts) == 4 and parts[0][0] == "V" and parts[2] == "0":
            try:
                levels[parts[1]] = float(parts[3])
            except ValueError:
                pass
    return levels


def test_decks_hold_the_codes(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("CORNER", "tt")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    for deck in (power.wake_deck(VDD, 6, 1, 41, "x1.xcore.cp"), power.running_deck(VDD, 6, 1, 41)):
        pins = pin_levels(deck)
        assert [pins[f"b{k}"] for k in range(5)] == [0, VDD, VDD, 0, 0]
        assert [pins[f"d{k}"] for k in range(5)] == [VDD, 0, 0, 0, 0]
        assert [pins[f"f{k}"] for k in range(6)] == [VDD, 0, 0, VDD, 0, VDD]
    running = power.running_deck(VDD, 6, 1, 41).splitlines()
    assert sum(l.startswith("meas tran pw_c") for l in running) == power.N_POWER
    pins = pin_levels(power.standby_deck(VDD, "x1.xcore.cp", 17, 2))
    assert [pins[f"b{k}"] for k in range(5)] == [VDD, 0, 0, 0, VDD]
    assert [pins[f"d{k}"] for k in range(5)] == [0, VDD, 0, 0, 0]


# ==============================================================================
# Failed simulation
# ==============================================================================

def test_failed_ngspice_gives_no_figure(tmp_path):
    root = Path(__file__).resolve().parent.parent
    for folder in ("benches", "cells", "top", "models", "signoff"):
        shutil.copytree(root / folder, tmp_path / folder)
    cell = tmp_path / "cells" / "cgm_bias.spice"
    cell.write_text(cell.read_text().replace(".ends", "XMbad nb pb vss vss nokit_nmos w=1u l=1u\n.ends"))
    env = {k: v for k, v in os.environ.items() if not k.startswith(("SIGNOFF_", "APASILO_"))}
    env["CORNER"] = "tt"
    run = subprocess.run([sys.executable, str(tmp_path / "benches" / "power.py")], cwd=tmp_path,
                         env=env, capture_output=True, text=True, timeout=600)
    assert run.returncode != 0
    assert "BENCH FAILED" in run.stderr and "ngspice" in run.stderr, run.stderr[-2000:]
    assert " = " not in run.stdout
