# ==============================================================================
# plots.py            datasheet plots from bench run folders
# ==============================================================================
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "doc" / "plots"
CORNERS = (("slow", "tab:blue"), ("tt", "tab:green"), ("fast", "tab:red"))
USAGE = ("usage: plots.py RUN_LABEL [BUILD_DIR]   (BUILD_DIR: build/signoff/apasilo or build)\n"
         "       plots.py --whole RUN_LABEL [BUILD_DIR]   (make loop's folders, BUILD_DIR/whole/CORNER)\n"
         "       plots.py --phase-noise RUN_LABEL [BUILD_DIR]   (the loop bench's phase_noise.csv at tt)")
NOISE_SOURCES = (("ref", "reference (assumed)"), ("osc", "tank, core, bank"),
                 ("bias", "bias"), ("inj", "injection path"), ("pump", "sampler, pump"),
                 ("filter", "filter R"), ("sspd", "detector load"), ("obuf", "output buffer"))


def find(build, bench, corner, name):
    for p in (build / "spec" / bench / corner / name, build / bench / corner / name):
        if p.exists():
            return p
    raise SystemExit(f"plots: no {name} for {bench} at {corner} under {build}")


def table(path):
    """Columns of a bench's CSV by name; its '#' lines are notes."""
    lines = [l for l in Path(path).read_text().splitlines() if not l.startswith("#")]
    return np.genfromtxt(lines, delimiter=",", names=True)


def tuning(build, label):
    fig, ax = plt.subplots(1, 2, figsize=(9, 3.6), dpi=80)
    for corner, colour in CORNERS:
        bank = table(find(build, "bank", corner, "bank_codes.csv"))
        ax[0].vlines(bank["b"], bank["f_vctrl_0p3_mhz"], bank["f_vctrl_0p9_mhz"], colour,
                     lw=3, label=corner)
        gains = table(find(build, "inj", corner, "inj_gains.csv"))
        ax[1].plot(gains["d"], gains["gain_mhz"], "o", ms=3, color=colour, label=corner)
    ax[0].axhspan(3136, 3264, color="0.9", zorder=0, label="3.2 GHz ±2 %")
    ax[0].set(xlabel="bank code b (d = 0)", ylabel="MHz", title="bank: vctrl 0.3 to 0.9 V")
    ax[1].axhline(0, color="0.5", lw=0.8)
    ax[1].set(xlabel="delay code d (codes CAL read)", ylabel="MHz",
              title="injection span f(0.9 V) − f(0.3 V)")
    ax[0].legend(fontsize=7)
    ax[1].legend(fontsize=7)
    fig.suptitle(f"apasilo tuning, transistors ({label})", fontsize=9)
    fig.tight_layout()
    fig.savefig(OUT / "tuning.png")


def trace(build, name, title, label, out):
    run = table(find(build, "loop", "tt", name))
    fig, ax = plt.subplots(3, 1, figsize=(7, 6), dpi=80, sharex=True)
    ax[0].plot(run["t_us"], run["phase_error_ps"], lw=0.6)
    ax[0].axhspan(-10, 10, color="0.9", zorder=0)
    ax[0].set(ylabel="phase error, ps", ylim=(-160, 160), title=title)
    ax[1].plot(run["t_us"], run["vctrl_v"], lw=0.8)
    ax[1].set(ylabel="vctrl, V")
    for code, style in (("b", "-"), ("d", "--"), ("f", ":")):
        ax[2].plot(run["t_us"], run[code], style, lw=0.8, label=code)
    ax[2].set(ylabel="code", xlabel="time, µs")
    ax[2].legend(fontsize=7)
    fig.suptitle(f"model with the logic at tt ({label})", fontsize=9)
    fig.tight_layout()
    fig.savefig(OUT / out)


def whole(build, label):
    fig, ax = plt.subplots(2, 1, figsize=(7, 5), dpi=80)
    for corner, colour in CORNERS:
        lock = table(find(build, "whole", corner, "lock_transient.csv"))
        step = table(find(build, "whole", corner, "step_response.csv"))
        ax[0].plot((lock["t_ns"] - lock["t_ns"][0]) / 1e3, lock["phase_error_ps"], lw=0.6,
                   color=colour, label=corner)
        ax[1].plot(step["t_after_step_ns"], step["phase_ps"], lw=0.6, color=colour,
                   label=corner)
    ax[0].axhspan(-10, 10, color="0.9", zorder=0)
    ax[0].set(xlabel="time after the first REF edge, µs", ylabel="phase error, ps",
              title="acquisition from the logic's codes, 20 mV above the lock level")
    ax[1].axhline(30, color="0.5", lw=0.8)
    ax[1].set(xlabel="time after the 30 ps REF step, ns", ylabel="output phase, ps",
              title="30 ps REF step")
    ax[0].legend(fontsize=7)
    fig.suptitle(f"whole transistor loop ({label})", fontsize=9)
    fig.tight_layout()
    fig.savefig(OUT / "whole_loop.png")


def phase_noise(build, label):
    run = table(find(build, "loop", "tt", "phase_noise.csv"))
    fig, ax = plt.subplots(figsize=(7, 3.8), dpi=72)
    ax.semilogx(run["f_hz"], run["free_running_dbc"], "--", color="0.5", lw=1,
                label="oscillator free running")
    for name, text in NOISE_SOURCES:
        ax.semilogx(run["f_hz"], run[f"{name}_dbc"], lw=0.9, label=text)
    ax.semilogx(run["f_hz"], run["total_dbc"], "k", lw=1.6, label="output, every source")
    ax.axvspan(10e3, 40e6, color="0.93", zorder=0)
    ax.set(xlabel="offset, Hz", ylabel="L(f), dBc/Hz", ylim=(-190, -60),
           xlim=(run["f_hz"][0], run["f_hz"][-1]),
           title="phase noise by source, locked (jitter band shaded)")
    ax.grid(True, which="major", color="0.85", lw=0.5)
    ax.legend(fontsize=7, ncol=2, loc="upper right")
    fig.suptitle(f"apasilo at tt, estimate from ISF and .noise ({label})", fontsize=8)
    fig.tight_layout()
    fig.savefig(OUT / "phase_noise.png")


def main(argv):
    options = {"--phase-noise": phase_noise, "--whole": whole}
    if len(argv) > 1 and argv[1] in options:
        if len(argv) < 3:
            raise SystemExit(USAGE)
        OUT.mkdir(parents=True, exist_ok=True)
        options[argv[1]](Path(argv[3]) if len(argv) > 3 else ROOT / "build", argv[2])
        return
    if len(argv) < 2:
        raise SystemExit(USAGE)
    label = argv[1]
    build = Path(argv[2]) if len(argv) > 2 else ROOT / "build"
    OUT.mkdir(parents=True, exist_ok=True)
    tuning(build, label)
    trace(build, "cold_start.csv", "cold start: band search, calibration, fine search, track",
          label, "cold_start.png")
    trace(build, "relock.csv", "relock: wake request at 1 µs", label, "relock.png")


if __name__ == "__main__":
    main(sys.argv)
