# ==============================================================================
# bank.py             bank bench: range, steps and margins
# ==============================================================================
import sys
import tomllib
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import meas  # noqa: E402
import osc  # noqa: E402
import spice  # noqa: E402

BENCH  = "bank"
CODES  = list(range(32))
LEVELS = (osc.VCTRL_MIN, osc.VCTRL_MAX)

# carrier cycles a point
# A bank switch turned off leaves its floating plates to pump up through the
# junctions, a tail of several MHz over about four cycles. The injector's current
# also settles more slowly down than up. Each run therefore holds one level and
# only turns bits on. A turned-on bit settles within six cycles (b4 at the least
# current is the slowest), and a short window late after the step reads nearer
# the settled frequency than a long one early.
SETTLE  = 6
MEASURE = 4


# ==============================================================================
# Limits, steps and chains
# ==============================================================================

def band_limits(path=spice.LIMITS):
    """Lower and upper edge of the band (MHz), from the locked rows bank_low and
    bank_high."""
    rows = {r["name"]: r for r in tomllib.loads(Path(path).read_text()).get("spec", [])}
    try:
        return float(rows["bank_low"]["max"]), float(rows["bank_high"]["min"])
    except KeyError as e:
        raise spice.BenchError(f"{path}: no limit for {e} among the bank rows")


def steps(freqs):
    """Step between adjacent codes in MHz and in percent of the lower frequency.

    Code up is frequency down, so a step is f(b) - f(b + 1) and a code that moves the
    wrong way gives a negative step."""
    f = np.asarray(freqs, float)
    if f.ndim != 1 or f.size < 2 or not np.all(np.isfinite(f)) or np.any(f <= 0):
        raise ValueError(f"need two positive frequencies or more, got {freqs!r}")
    step = f[:-1] - f[1:]
    return step, 100.0 * step / f[1:]


def chains(bits):
    """The codes of `bits` bits cut into chains along which bits only turn on (a
    symmetric chain decomposition: C(bits, bits // 2) chains, the least possible)."""
    if bits < 1:
        raise ValueError("a bank needs one bit or more")
    out = [[0, 1]]
    for k in range(1, bits):
        grown = []
        for chain in out:
            grown.append(chain + [chain[-1] | 1 << k])
            if len(chain) > 1:
                grown.append([c | 1 << k for c in chain[:-1]])
        out = grown
    return sorted(out, key=len, reverse=True)


def table(points, freqs, codes, levels):
    """Frequencies [code, level] from points and their frequencies in any order.
    Every code must be read once at every level."""
    if len(points) != len(freqs):
        raise ValueError(f"{len(points)} points and {len(freqs)} frequencies")
    out = np.full((len(codes), len(levels)), np.nan)
    for p, f in zip(points, freqs):
        i, j = codes.index(p["b"]), levels.index(p["vctrl"])
        if np.isfinite(out[i, j]):
            raise ValueError(f"code {p['b']} at {p['vctrl']} V read twice")
        out[i, j] = f
    if not np.all(np.isfinite(out)):
        raise ValueError("a code was not read at every level")
    return out


# ==============================================================================
# Bench
# ==============================================================================

def main():
    since = osc.clock_start()

    # one run a chain and level, the longest runs first
    runs = [(v, chain) for chain in chains(5) for v in LEVELS]
    jobs = [lambda k=k, v=v, chain=chain: osc.sweep(
                BENCH, f"bank_{k:02d}", [dict(b=b, d=0, vctrl=v) for b in chain],
                settle=SETTLE, measure=MEASURE, start=osc.KICK_CYCLES)
            for k, (v, chain) in enumerate(runs)]
    freqs = osc.side_by_side(jobs)
    points = [dict(b=b, d=0, vctrl=v) for v, chain in runs for b in chain]
    try:
        f = table(points, np.concatenate(freqs) / 1e6, CODES, list(LEVELS))
    except ValueError as e:
        raise spice.BenchError(f"bank table: {e}")
    least, full = f[:, 0], f[:, 1]

    run = spice.run_dir(BENCH)
    with open(run / "bank_codes.csv", "w") as fh:
        fh.write(f"# bank bench, corner {spice.corner()['name']}, "
                 f"vdd {spice.corner()['vdd']} V, {spice.corner()['temp']} C, d = 0; MHz\n")
        fh.write("b,f_vctrl_0p3_mhz,f_vctrl_0p9_mhz\n")
        for b in CODES:
            fh.write(f"{b},{least[b]:.3f},{full[b]:.3f}\n")

    # range and margins
    band_low, band_high = band_limits()
    f_low = float(f.min())
    f_high = float(f.max())
    span = LEVELS[1] - LEVELS[0]

    # steps at the injector's least current
    try:
        step_mhz, step_pct = steps(least)
    except ValueError as e:
        raise spice.BenchError(f"bank steps: {e}")

    spice.figure("f_low_mhz", f_low, "{:.2f}")
    spice.figure("f_high_mhz", f_high, "{:.2f}")
    spice.figure("overlap_mhz", meas.overlap(list(zip(least, full))), "{:.2f}")
    spice.figure("gain_b0_mhz_per_v", (full[0] - least[0]) / span, "{:.2f}")
    spice.figure("gain_b31_mhz_per_v", (full[31] - least[31]) / span, "{:.2f}")
    spice.figure("margin_low_mhz", band_low - f_low, "{:.2f}")
    spice.figure("margin_high_mhz", f_high - band_high, "{:.2f}")
    spice.figure("step_mhz_min", float(step_mhz.min()), "{:.2f}")
    spice.figure("step_mhz_max", float(step_mhz.max()), "{:.2f}")
    spice.figure("step_pct_min", float(step_pct.min()), "{:.3f}")
    spice.figure("step_pct_max", float(step_pct.max()), "{:.3f}")
    osc.clock(BENCH, since)


if __name__ == "__main__":
    spice.main_guard(main)
