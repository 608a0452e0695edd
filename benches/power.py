# ==============================================================================
# power.py            supply power, standby power and block start times
# ==============================================================================
import re
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import meas  # noqa: E402
import osc  # noqa: E402
import spice  # noqa: E402

BENCH = "power"

# ------------------------------------------------------------------------------
# Run settings
# ------------------------------------------------------------------------------
F_REF         = 100e6
F_CAR         = 3.2e9
STEPS         = 50            # time steps a carrier cycle
C_LOAD        = 100e-15       # ADC sampler's clock input
R_REF         = 50.0          # REF source impedance
EDGE          = 50e-12        # REF edges
JOBS          = 2             # ngspice runs side by side

# g at its register's reset value
# BAND, CAL and REBAND set b and d, and FINE sets f, as the logic does.
CODE_G        = 1

# Tuning curve at the loop's b and d, two lanes side by side. The upper lanes run only
# where the lock level or a level FINE reads lies above the lower ones.
CURVE_LANES   = (((0.3, 0.54), (0.42, 0.66)),
                 ((0.78,), (0.9,)))
CURVE_START   = 12            # carrier cycles before the first window
CURVE_SETTLE  = 12
CURVE_MEASURE = 8

# standby at one f code of each ladder class
STANDBY_F     = [0, 21, 32, 42, 63]

# wake from standby
# The enables follow the logic's order, and the run ends as pre is released. A start
# moves with the tank's phase at its enable by up to a carrier cycle (0.19 ns for div2
# at tt). en_div and en_out are therefore placed whole cycles earlier than in the 42 ns
# schedule (16 and 25.6 cycles after en_inj), at the same phases.
T_OSC         = 0.2e-9
T_INJ         = 30e-9         # at slow the tank's start reads the same from 25 ns on
T_DIV         = T_INJ + 10 / F_CAR
T_OUT         = T_INJ + 15.6 / F_CAR
T_TRACK       = T_OUT + 2e-9  # pre released, pump on
START_KICK    = 0.025e-3      # tank's initial imbalance, each side (about its kT/C)

# running chip
# The running chip needs no start from noise, so its tank is kicked to about its
# amplitude. Its enables follow in the same order, and it runs beside the wake run.
RUN_KICK      = 0.15          # each side, the assembly sweeps' kick

# The supply current over a REF cycle settles within 1 ns of track at tt and within
# 2 ns at slow. It then follows vctrl, which still moves while the loop acquires
# (about +1 uW a ns at tt and -5 uW a ns at slow). One cycle is read from 3 ns after
# track.
RUN_ENABLES   = dict(osc=0.2e-9, inj=3e-9, div=5e-9, out=7e-9, track=10e-9)
T_POWER       = 13e-9         # power averaged from here over whole REF cycles
N_POWER       = 1

# bias alone
BIAS_EN_AT    = 100e-9
BIAS_STOP     = 2e-6

# obuf alone
TANK_AMP      = 0.35          # each side, volts
R_TANK        = 130.0         # the tank's parallel resistance, each side
OBUF_SETTLE   = 32            # carrier cycles
OBUF_CYCLES   = 32

# top instance x1
PINS = ("ref clk_out vctrl vdd 0 b4 b3 b2 b1 b0 d4 d3 d2 d1 d0 f5 f4 f3 f2 f1 f0 g1 g0 pre "
        "en_bias en_osc en_inj en_div en_pump en_out cnt3 cnt2 cnt1 cnt0")
TP  = "x1.xcore.tp"
TN  = "x1.xcore.tn"
CK2 = "x1.ck2"


def log(msg):
    print(f"[{BENCH}] {msg}", file=sys.stderr, flush=True)


# ==============================================================================
# Measurements
# ==============================================================================

def meas_values(text, names):
    """Values of ngspice `meas` results from a log; every name must be there."""
    found = {}
    for line in text.splitlines():
        parts = line.split()
        if len(parts) >= 3 and parts[0] in names and parts[1] == "=":
            try:
                found[parts[0]] = float(parts[2])
            except ValueError:
                raise spice.BenchError(f"unreadable value in {line!r}")
    missing = [n for n in names if n not in found]
    if missing:
        raise spice.BenchError(f"ngspice measured no {missing}")
    return found


def duty(t, v, level):
    """High fraction of v over its whole cycles, percent."""
    rises = meas.crossings(t, v, level, rising=True)
    falls = meas.crossings(t, v, level, rising=False)
    if len(rises) < 3:
        raise ValueError(f"{len(rises)} rising edges: no duty")
    highs = [falls[falls > r][0] - r for r in rises[:-1] if np.any(falls > r)]
    return 100 * np.mean(highs) / np.mean(np.diff(rises))


def full_swing_start(t, v, low, high, t_enable):
    """Time from t_enable to the first rise from below `low` to above `high`."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    after = t >= t_enable
    t, v = t[after], v[after]
    below = np.nonzero(v < low)[0]
    if len(below) == 0:
        raise ValueError("never below the low level after the enable")
    above = np.nonzero((v > high) & (np.arange(len(v)) > below[0]))[0]
    if len(above) == 0:
        raise ValueError("no full swing after the enable")
    return float(t[above[0]] - t_enable)


def envelope_start(t, v, period, t_enable, t_final, share=0.9):
    """Time from t_enable until the peak |v| of each period first reaches `share` of
    its mean over the last five periods before t_final."""
    t = np.asarray(t, float)
    v = np.abs(np.asarray(v, float))
    edges = np.arange(t_enable, t_final + period / 2, period)
    if len(edges) < 8:
        raise ValueError("window shorter than eight periods")
    index = np.searchsorted(t, edges)
    peaks = np.array([v[a:z].max() if z > a else np.nan for a, z in zip(index[:-1], index[1:])])
    if np.isnan(peaks).any():
        raise ValueError("a period with no samples")
    final = peaks[-5:].mean()
    if len(peaks) < 10 or abs(peaks[-10:-5].mean() - final) > 0.05 * final:
        raise ValueError("amplitude still moving at the end of the window")
    reached = np.nonzero(peaks >= share * final)[0]
    if final <= 0 or len(reached) == 0:
        raise ValueError("no amplitude")
    return float(edges[reached[0] + 1] - t_enable), float(final)


def settle_time(t, v, t_enable, final, share=0.9):
    """Time from t_enable until v first reaches `share` of its final value."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if not final > 0:
        raise ValueError(f"final value {final} not positive")
    after = t >= t_enable
    crossed = meas.crossings(t[after], v[after], share * final, rising=True)
    if len(crossed) == 0:
        raise ValueError(f"never reaches {share:.0%} of {final:.4g}")
    return float(crossed[0] - t_enable)


def worst(values):
    """Key and value of the largest entry."""
    if not values:
        raise ValueError("no values")
    if not all(np.isfinite(v) for v in values.values()):
        raise ValueError(f"a value not finite in {values}")
    key = max(values, key=values.get)
    return key, values[key]


def lock_level(volts, freqs, target):
    """vctrl at which a measured tuning curve first reaches target, by linear
    interpolation between the two levels about it."""
    volts = np.asarray(volts, float)
    freqs = np.asarray(freqs, float)
    if volts.shape != freqs.shape or len(volts) < 2:
        raise ValueError("a tuning curve needs two levels or more, each with its frequency")
    if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(freqs))):
        raise ValueError("a tuning curve value is not finite")
    order = np.argsort(volts)
    volts, freqs = volts[order], freqs[order]
    if np.any(np.diff(volts) <= 0):
        raise ValueError("a tuning curve needs distinct levels")
    above = freqs >= target
    turns = np.nonzero(above[:-1] != above[1:])[0]
    if len(turns) == 0:
        raise ValueError(f"{target / 1e6:.1f} MHz lies outside the tuning range "
                         f"{freqs.min() / 1e6:.1f} to {freqs.max() / 1e6:.1f} MHz")
    k = turns[0]
    return float(volts[k] + (target - freqs[k]) * (volts[k + 1] - volts[k])
                 / (freqs[k + 1] - freqs[k]))


def cycle_powers(text, vdd, count):
    """Supply power (W) of each REF cycle from the running log's pw_c<k> results."""
    names = [f"pw_c{k}" for k in range(count)]
    found = meas_values(text, names)
    return np.array([-found[n] * vdd for n in names])


# ==============================================================================
# Decks
# ==============================================================================

def bits(name, value, width, vdd):
    return [f"V{name}{k} {name}{k} 0 {vdd * ((value >> k) & 1)}" for k in reversed(range(width))]


def line_input(text):
    """The net that clocks div2 in the top netlist (lbuf's rail-to-rail output)."""
    found = re.search(r"^Xdiv2\s+(\S+)", text, flags=re.MULTILINE | re.IGNORECASE)
    if not found:
        raise ValueError("no Xdiv2 line in the top netlist")
    return f"x1.xcore.{found.group(1)}"


def enable(name, vdd, t_on):
    if t_on is None:
        return f"V{name} {name} 0 0"
    return f"V{name} {name} 0 PWL(0 0 {t_on:.4e} 0 {t_on + 20e-12:.4e} {vdd})"


def standby_deck(vdd, probe, b, d):
    """Standby as the logic keeps it: bias on, pre on, the ladder at code fcode."""
    lines = ["* power: standby, every block off but the bias, pre on",
             spice.includes(BENCH, spice.CELLS),
             f".param fcode={STANDBY_F[0]}",
             f"Vdd vdd 0 {vdd}",
             "Vref ref 0 0",
             f"Cl clk_out 0 {C_LOAD:.4g}"]
    lines += bits("b", b, 5, vdd) + bits("d", d, 5, vdd) + bits("g", CODE_G, 2, vdd)
    lines += [f"Vf{k} f{k} 0 {{{vdd}*(floor(fcode/{2 ** k})-2*floor(fcode/{2 ** (k + 1)}))}}"
              for k in range(6)]
    lines += [f"Vpre pre 0 {vdd}", f"Ven_bias en_bias 0 {vdd}"]
    lines += [f"V{n} {n} 0 0" for n in ("en_osc", "en_inj", "en_div", "en_pump", "en_out")]
    lines += [f"x1 {PINS} apasilo_pins", ".control"]
    for k, code in enumerate(STANDBY_F):
        if k:
            lines += [f"alterparam fcode={code}", "reset"]
        lines += ["op", f"let standby_{code} = -i(Vdd)*{vdd}", f"let vctrl_{code} = v(vctrl)",
                  f"let clock_{code} = v({probe})",
                  f"print standby_{code} vctrl_{code} clock_{code} > standby_{code}.txt"]
    lines += ["echo APASILO_DONE", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def chip_deck(title, vdd, b, d, f_code, kick, enables, tstop, probes, raw, measures=()):
    """The whole chip waking from standby: enables at enables[block], pre released
    and the pump on at enables['track'], the tank started by a kick."""
    t_ref = 1 / F_REF
    step = 1 / (STEPS * F_CAR)
    lines = [f"* power: {title}",
             spice.includes(BENCH, spice.CELLS),
             f"Vdd vdd 0 {vdd}",
             f"Vrefs refs 0 PULSE(0 {vdd} 1n {EDGE:.3g} {EDGE:.3g} {t_ref / 2 - EDGE:.4g} {t_ref:.4g})",
             f"Rref refs ref {R_REF}",
             f"Cl clk_out 0 {C_LOAD:.4g}"]
    lines += bits("b", b, 5, vdd) + bits("d", d, 5, vdd) + bits("g", CODE_G, 2, vdd)
    lines += bits("f", f_code, 6, vdd)
    track = enables["track"]
    lines += [f"Vpre pre 0 PWL(0 {vdd} {track:.4e} {vdd} {track + 20e-12:.4e} 0)",
              f"Ven_bias en_bias 0 {vdd}",
              enable("en_osc", vdd, enables["osc"]), enable("en_inj", vdd, enables["inj"]),
              enable("en_div", vdd, enables["div"]), enable("en_out", vdd, enables["out"]),
              enable("en_pump", vdd, track),
              f"x1 {PINS} apasilo_pins",
              f".ic v({TP})={vdd + kick:.6f} v({TN})={vdd - kick:.6f}"]
    lines += [f".save i(Vdd) {probes}",
              ".control",
              "set filetype=binary",
              f"tran {step:.4g} {tstop:.6e} 0 {step:.4g}"]
    lines += list(measures)
    lines += [f"write {raw} {probes}",
              "rusage totcputime",
              "echo APASILO_DONE", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def wake_deck(vdd, b, d, f_code, probe):
    """Wake from standby up to the release of pre. The kick is kT/C-sized because the
    tank's own noise starts it in silicon."""
    enables = dict(osc=T_OSC, inj=T_INJ, div=T_DIV, out=T_OUT, track=T_TRACK)
    probes = f"v({TP}) v({TN}) v({probe}) v({CK2}) v(clk_out)"
    return chip_deck("wake from standby, block starts", vdd, b, d, f_code, START_KICK,
                     enables, T_TRACK, probes, "wake.raw")


def running_deck(vdd, b, d, f_code):
    """The running chip: supply current over N_POWER whole REF cycles from T_POWER."""
    t_ref = 1 / F_REF
    tstop = T_POWER + N_POWER * t_ref
    measures = [f"meas tran pw_idd avg i(Vdd) from={T_POWER:.6e} to={tstop:.6e}"]
    measures += [f"meas tran pw_c{k} avg i(Vdd) from={T_POWER + k * t_ref:.6e} "
                 f"to={T_POWER + (k + 1) * t_ref:.6e}" for k in range(N_POWER)]
    probes = f"v({TP}) v({TN}) v(clk_out) v(vctrl)"
    return chip_deck("the whole chip running", vdd, b, d, f_code, RUN_KICK, RUN_ENABLES,
                     tstop, probes, "running.raw", measures)


# ==============================================================================
# Runs
# ==============================================================================

def bias_run(vdd):
    outs = ["ibias_osc", "ibias_dly", "ibias_inj", "ibias_sspd"]
    lines = ["* power: cgm_bias alone, outputs into diode-connected NMOS",
             spice.includes(BENCH, spice.CELLS),
             f"Vdd vdd 0 {vdd}",
             f"Ven en 0 PWL(0 0 {BIAS_EN_AT:.4g} 0 {BIAS_EN_AT + 100e-12:.4g} {vdd})",
             "xb " + " ".join(outs) + " en vdd 0 cgm_bias"]
    for k, out in enumerate(outs):
        lines += [f"Vm{k} {out} d{k} 0",
                  f"XD{k} d{k} d{k} 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1"]
    t0 = BIAS_STOP - 0.5e-6
    names = ["pwb_idd", "pwb_off"] + [f"pwb_i{k}" for k in range(4)]
    lines += [".control",
              f"tran 1n {BIAS_STOP:.4g}",
              f"meas tran pwb_idd avg i(Vdd) from={t0:.4g} to={BIAS_STOP:.4g}",
              f"meas tran pwb_off avg i(Vm0) from=10n to={BIAS_EN_AT - 10e-9:.4g}"]
    lines += [f"meas tran pwb_i{k} avg i(Vm{k}) from={t0:.4g} to={BIAS_STOP:.4g}" for k in range(4)]
    lines += ["wrdata bias_osc.txt i(Vm0)", "echo APASILO_DONE", "quit", ".endc", ".end"]

    folder = spice.run(BENCH, "bias", "\n".join(lines) + "\n")
    found = meas_values((folder / "bias.log").read_text(errors="replace"), names)
    currents = ", ".join(f"{found[f'pwb_i{k}'] * 1e6:.2f}" for k in range(4))
    log(f"bias: outputs {currents} uA, {found['pwb_off'] * 1e9:.3f} nA with en low")
    wave = spice.read_wrdata(folder / "bias_osc.txt")
    (folder / "bias_osc.txt").unlink()
    try:
        start = settle_time(wave[:, 0], wave[:, 1], BIAS_EN_AT, found["pwb_i0"])
    except ValueError as e:
        raise spice.BenchError(f"bias: {e}")
    return -found["pwb_idd"] * vdd * 1e3, start * 1e9


def obuf_run(vdd):
    cycle = 1 / F_CAR
    tstop = (OBUF_SETTLE + OBUF_CYCLES) * cycle
    t0 = OBUF_SETTLE * cycle
    lines = ["* power: obuf alone, driven as by the tank, 100 fF load",
             spice.includes(BENCH, spice.CELLS),
             f"Vdd vdd 0 {vdd}",
             "Vmo vdd vddo 0",
             f"Ven en 0 {vdd}",
             f"Vp sp 0 SIN({vdd} {TANK_AMP} {F_CAR:.6g})",
             f"Vn sn 0 SIN({vdd} {-TANK_AMP} {F_CAR:.6g})",
             f"Rp sp tp {R_TANK}",
             f"Rn sn tn {R_TANK}",
             "xo tp tn clk_out en vddo 0 obuf",
             f"Cl clk_out 0 {C_LOAD:.4g}",
             ".control",
             f"tran {cycle / STEPS:.4g} {tstop:.6g} 0 {cycle / STEPS:.4g}",
             f"meas tran pwo_idd avg i(Vmo) from={t0:.6g} to={tstop:.6g}",
             "wrdata obuf_clk.txt v(clk_out)",
             "echo APASILO_DONE", "quit", ".endc", ".end"]

    folder = spice.run(BENCH, "obuf", "\n".join(lines) + "\n")
    found = meas_values((folder / "obuf.log").read_text(errors="replace"), ["pwo_idd"])
    wave = spice.read_wrdata(folder / "obuf_clk.txt")
    (folder / "obuf_clk.txt").unlink()
    keep = wave[:, 0] >= t0
    try:
        high = duty(wave[keep, 0], wave[keep, 1], vdd / 2)
    except ValueError as e:
        raise spice.BenchError(f"obuf: {e}")
    return found["pwo_idd"] * vdd * 1e3, high


def standby_run(vdd, probe, b, d):
    folder = spice.run(BENCH, "standby", standby_deck(vdd, probe, b, d))
    powers, clock = {}, {}
    for code in STANDBY_F:
        path = folder / f"standby_{code}.txt"
        if not path.exists():
            raise spice.BenchError(f"standby at f = {code}: ngspice wrote no {path.name}")
        found = meas_values(path.read_text(), [f"standby_{code}", f"vctrl_{code}", f"clock_{code}"])
        powers[code] = found[f"standby_{code}"] * 1e3
        clock[code] = found[f"clock_{code}"]
        log(f"standby at f = {code}: {powers[code]:.4f} mW, vctrl {found[f'vctrl_{code}']:.4f} V, "
            f"div2 clock {clock[code]:.3f} V")
    return powers, clock


def blocks_alone(vdd):
    return bias_run(vdd) + obuf_run(vdd)


def curve_lane(b, d, volts):
    """Frequencies (Hz) of the open-loop assembly at b, d and each level of volts,
    from one transient of osc's sweep deck."""
    points = [dict(b=b, d=d, vctrl=v) for v in volts]
    text, windows = osc.deck(BENCH, points, settle=CURVE_SETTLE, measure=CURVE_MEASURE,
                             start=CURVE_START)

    # every osc sweep writes sweep.raw, so a lane beside another writes its own
    tag = f"curve_b{b}_d{d}_{volts[0]:.2f}"
    if text.count("write sweep.raw") != 1:
        raise spice.BenchError("osc.deck changed: no single 'write sweep.raw' line")
    folder = spice.run(BENCH, tag, text.replace("write sweep.raw", f"write {tag}.raw"))
    raw = spice.read_raw(folder / f"{tag}.raw")
    (folder / f"{tag}.raw").unlink()
    t, v = raw["time"], raw["v(x1.tp)"] - raw["v(x1.tn)"]

    freqs, drift = [], []
    for level, (start, end) in zip(volts, windows):
        middle = 0.5 * (start + end)
        try:
            freqs.append(meas.frequency(t, v, t_from=start, t_to=end))
            drift.append(meas.frequency(t, v, t_from=middle, t_to=end)
                         - meas.frequency(t, v, t_from=start, t_to=middle))
        except ValueError as e:
            raise spice.BenchError(f"{tag} at {level} V: {e} (no oscillation?)")
    k = int(np.argmax(np.abs(drift)))
    log(f"{tag}: largest change within a window {drift[k] / 1e6:+.3f} MHz at {volts[k]} V")
    return freqs


class ReadLevels:
    """The filter's preset levels, noting each code read."""

    def __init__(self, levels):
        self.levels = levels
        self.codes = []

    def __getitem__(self, code):
        self.codes.append(code)
        return self.levels[code]


def preset(codes, pool=None):
    """Lock level and FINE's f code on a tuning curve of the open-loop assembly at the
    loop's b and d."""
    b, d = int(codes["b"]), int(codes["d"])
    # FINE reads the other way where CAL failed on a gain of the other sign
    lowers = bool(codes["cal_fail"]) and codes["gains"][0] < 0

    # The curve grows from its lowest level, so its first crossing of the carrier is
    # the whole curve's, and FINE's readings at or below its top level are the same.
    volts, freqs = np.array([]), np.array([])
    for stage, lanes in enumerate(CURVE_LANES):
        if pool is None:
            found = [curve_lane(b, d, lane) for lane in lanes]
        else:
            found = [job.result() for job in [pool.submit(curve_lane, b, d, lane) for lane in lanes]]
        volts = np.concatenate([volts, *lanes])
        freqs = np.concatenate([freqs, *found])
        order = np.argsort(volts)
        volts, freqs = volts[order], freqs[order]
        if stage == len(CURVE_LANES) - 1:
            break
        read = ReadLevels(codes["levels"])
        try:
            lock_level(volts, freqs, F_CAR)
            osc.fine(read, volts, freqs, lowers)
        except ValueError:
            continue
        if max(codes["levels"][c] for c in read.codes) <= volts[-1]:
            break
    log(f"tuning at b = {b}, d = {d}: " + ", ".join(
        f"{v:.2f} V {f / 1e6:.2f} MHz" for v, f in zip(volts, freqs)))

    try:
        level = lock_level(volts, freqs, F_CAR)
        f_code = osc.fine(codes["levels"], volts, freqs, lowers)
    except ValueError as e:
        raise spice.BenchError(f"tuning at b = {b}, d = {d}: {e}")
    return level, int(f_code)


def wake_run(vdd, b, d, f_code, probe):
    """Start times of the tank, the line, the divider and the output from their own
    enables."""
    folder = spice.run(BENCH, "wake", wake_deck(vdd, b, d, f_code, probe))
    raw = spice.read_raw(folder / "wake.raw")
    (folder / "wake.raw").unlink()
    t = raw["time"]
    tank = raw[f"v({TP})"] - raw[f"v({TN})"]
    settled = (t >= T_INJ - 5e-9) & (t <= T_INJ)
    try:
        f_tank = meas.frequency(t[settled], tank[settled])
        starts = {"osc": envelope_start(t, tank, 1 / f_tank, T_OSC, T_INJ)[0],
                  "inj": full_swing_start(t, raw[f"v({probe})"], 0.1 * vdd, 0.9 * vdd, T_INJ),
                  "div": full_swing_start(t, raw[f"v({CK2})"], 0.1 * vdd, 0.9 * vdd, T_DIV),
                  "out": full_swing_start(t, raw["v(clk_out)"], 0.1 * vdd, 0.9 * vdd, T_OUT)}
    except ValueError as e:
        raise spice.BenchError(f"wake run: {e}")
    log("wake: " + ", ".join(f"{k} {v * 1e9:.3f} ns" for k, v in starts.items()))
    return starts


def running_run(vdd, b, d, f_code):
    """Supply power, clk_out's duty, carrier, tank amplitude and vctrl of the running
    chip."""
    folder = spice.run(BENCH, "running", running_deck(vdd, b, d, f_code))
    text = (folder / "running.log").read_text(errors="replace")
    total = -meas_values(text, ["pw_idd"])["pw_idd"] * vdd
    cycles = cycle_powers(text, vdd, N_POWER)
    raw = spice.read_raw(folder / "running.raw")
    (folder / "running.raw").unlink()
    t = raw["time"]
    tank = raw[f"v({TP})"] - raw[f"v({TN})"]
    window = t >= T_POWER

    try:
        f_tank = meas.frequency(t[window], tank[window])
    except ValueError as e:
        raise spice.BenchError(f"running chip: the tank does not oscillate ({e})")
    try:
        f_clk = meas.frequency(t[window], raw["v(clk_out)"][window], level=vdd / 2)
        clk_duty = duty(t[window], raw["v(clk_out)"][window], vdd / 2)
    except ValueError as e:
        raise spice.BenchError(f"running chip: clk_out does not toggle with the tank at "
                               f"{f_tank / 1e6:.1f} MHz ({e})")
    amplitude = (tank[window].max() - tank[window].min()) / 2
    if abs(f_clk - f_tank) > 0.01 * f_tank or amplitude < 0.2:
        raise spice.BenchError(f"running chip: tank {f_tank / 1e6:.1f} MHz, {amplitude:.3f} V, "
                               f"clk_out {f_clk / 1e6:.1f} MHz: not running")
    vctrl = float(raw["v(vctrl)"][window].mean())
    log(f"running: tank {f_tank / 1e6:.2f} MHz, {amplitude:.3f} V peak differential, clk_out "
        f"duty {clk_duty:.2f} %, vctrl {vctrl:.4f} V; power by REF cycle "
        + ", ".join(f"{p * 1e3:.3f}" for p in cycles) + " mW")
    return dict(total_mw=total * 1e3, duty=clk_duty, carrier=f_tank, amplitude=amplitude,
                vctrl=vctrl)


# ==============================================================================
# Bench
# ==============================================================================

def main():
    wall = time.time()
    corner = spice.corner()
    vdd = corner["vdd"]
    log(f"{corner['name']}: vdd {vdd} V, {corner['temp']} C")
    try:
        probe = line_input(spice.TOP.read_text())
    except ValueError as e:
        raise spice.BenchError(str(e))

    # blocks alone beside the code searches
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        alone = pool.submit(blocks_alone, vdd)
        codes = osc.loop_codes(BENCH)
        b, d = int(codes["b"]), int(codes["d"])
        if codes["cal_fail"]:
            log(f"CAL found no gain of the loop's sign at b = {codes['b_reset']}: d = 0 is kept")
        level, f_code = preset(codes, pool)

        # standby, wake and running side by side
        standby_job = pool.submit(standby_run, vdd, probe, b, d)
        wake_job = pool.submit(wake_run, vdd, b, d, f_code, probe)
        running_job = pool.submit(running_run, vdd, b, d, f_code)
        starts = wake_job.result()
        running = running_job.result()
        standby, clock = standby_job.result()
        bias_mw, bias_start, obuf_mw, obuf_duty = alone.result()
    preset_level = float(codes["levels"][f_code])

    # figures
    print(f"codes by the logic's rules: BAND at d 0 gives b {codes['b_reset']}, CAL gives d {d}, "
          f"REBAND gives b {b}, FINE gives f {f_code} (preset {preset_level:.4f} V), g "
          f"{CODE_G}; lock level {level:.4f} V; the running chip at "
          f"{running['carrier'] / 1e6:.2f} MHz, vctrl {running['vctrl']:.4f} V", flush=True)
    spice.figure("total_mw", running["total_mw"], "{:.3f}")
    spice.figure("obuf_mw", obuf_mw, "{:.3f}")
    spice.figure("obuf_duty_pct", obuf_duty, "{:.2f}")
    spice.figure("chip_duty_pct", running["duty"], "{:.2f}")
    spice.figure("bias_mw", bias_mw, "{:.4f}")
    standby_code, standby_mw = worst(standby)
    spice.figure("standby_mw", standby_mw, "{:.4f}")
    spice.figure("standby_f_code", standby_code, "{:.0f}")
    spice.figure("standby_clock_v", clock[standby_code], "{:.3f}")
    spice.figure("bias_start_ns", bias_start, "{:.1f}")
    for block in ("osc", "inj", "div", "out"):
        spice.figure(f"{block}_start_ns", starts[block] * 1e9, "{:.3f}")
    spice.figure("b_reset_code", int(codes["b_reset"]), "{:d}")
    spice.figure("bank_code", b, "{:d}")
    spice.figure("cal_code", d, "{:d}")
    spice.figure("fine_code", f_code, "{:d}")
    spice.figure("lock_level_v", level, "{:.4f}")
    spice.figure("preset_level_v", preset_level, "{:.4f}")
    spice.figure("carrier_mhz", running["carrier"] / 1e6, "{:.2f}")
    spice.figure("chip_amplitude_v", running["amplitude"], "{:.3f}")

    # run time
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    log(f"{time.time() - wall:.0f} s wall, {children.ru_utime + children.ru_stime:.0f} s CPU "
        f"in ngspice, {own.ru_utime + own.ru_stime:.0f} s in Python")


if __name__ == "__main__":
    spice.main_guard(main)
