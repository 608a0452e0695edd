# ==============================================================================
# spice.py            ngspice runs, corner header, raw files
# ==============================================================================
import os
import re
import subprocess
import sys
import threading
import tomllib
from pathlib import Path

import numpy as np

ROOT   = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "apasilo.limits.toml"
KIT    = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
OSDI   = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
COIL   = ROOT / "models" / "coil.spice"
TOP    = ROOT / "top" / "apasilo.spice"
CELLS  = ["osc_core", "bank", "lbuf", "dly", "inj", "sspd", "lpf", "div2", "div16",
          "cgm_bias", "obuf"]

# simulator options of every bench
# The whole chip's operating point converges only with rshunt (10 GOhm from each node
# to ground, 0.12 nA at 1.2 V) and a longer first iteration limit, because gmin and
# source stepping fail on the dividers' dynamic nodes. KLU solves the transient's
# matrix faster (not for .noise).
OPTIONS = ".option method=trap rshunt=1e10 itl1=500 klu"


# ==============================================================================
# Corner and run folder
# ==============================================================================

class BenchError(RuntimeError):
    """A bench that cannot produce its figure."""


def corner():
    """The corner's name, supply and temperature."""
    name = os.environ.get("SIGNOFF_CORNER") or os.environ.get("CORNER", "tt")
    table = {c["name"]: c for c in tomllib.loads(LIMITS.read_text())["corner"]}
    if name not in table:
        raise BenchError(f"unknown corner {name!r}; the limits file has {sorted(table)}")
    c = table[name]
    return {"name": name, "vdd": float(os.environ.get("SIGNOFF_VDD", c["vdd"])),
            "temp": float(os.environ.get("SIGNOFF_TEMP", c["temp"])), "row": c}


def run_dir(bench):
    d = os.environ.get("SIGNOFF_DIR")
    p = Path(d).resolve() if d else ROOT / "build" / bench / corner()["name"]
    p.mkdir(parents=True, exist_ok=True)
    return p


# ==============================================================================
# Includes
# ==============================================================================

def _own_header(path):
    """Model header for a run outside signoff, from the limits file's corner row."""
    c = corner()["row"]
    # The crossings run outside signoff. APASILO_PROCESS (tt, ss, ff) and
    # APASILO_PASSIVES (typ, bcs, wcs) then replace the corner's process and passives,
    # and SIGNOFF_VDD and SIGNOFF_TEMP its supply and temperature.
    proc = os.environ.get("APASILO_PROCESS", c["process"])
    rc = {k: os.environ.get("APASILO_PASSIVES", c.get(k, "typ")) for k in ("res", "cap", "hbt")}
    m = KIT / "models"
    lines = [f"* {c['name']} {proc} {rc['res']} (made by benches/spice.py for a run outside signoff)",
             f".lib {m}/cornerMOSlv.lib mos_{proc}",
             f".lib {m}/cornerMOShv.lib mos_{proc}",
             f".lib {m}/cornerRES.lib res_{rc['res']}",
             f".lib {m}/cornerCAP.lib cap_{rc['cap']}",
             f".lib {m}/cornerHBT.lib hbt_{rc['hbt']}",
             f".lib {m}/cornerDIO.lib dio_{proc}",
             ".option seed=1",
             f".temp {corner()['temp']}",
             f".param vdd={corner()['vdd']}"]
    write_once(path, "\n".join(lines) + "\n")


def _own_cells(path, cells=None):
    """Leaf cells for a run outside signoff. Every committed xschem netlist is
    included whatever the deck uses, so that the decks of one folder share one file."""
    text = []
    for cell in CELLS:
        f = ROOT / "cells" / f"{cell}.spice"
        if not f.exists():
            raise BenchError(f"missing netlist {f.relative_to(ROOT)} (run 'make netlists')")
        text.append(f.read_text())
    write_once(path, "\n".join(text))


def write_once(path, text):
    """Write text to path unless it holds it already, by a rename, so that a run
    started beside another never reads a half-written include or init file."""
    path = Path(path)
    if path.exists() and path.read_text() == text:
        return
    tmp = path.with_name(f".{path.name}.{os.getpid()}.{threading.get_ident()}")
    tmp.write_text(text)
    os.replace(tmp, path)


def core_pins():
    """Pins of apasilo_core in the top netlist, in order."""
    m = re.search(r"^\.subckt\s+apasilo_core\s+(.*?)\n(?!\+)", TOP.read_text(), re.S | re.M)
    if not m:
        raise BenchError("top netlist has no apasilo_core")
    return m.group(1).replace("\n+", " ").split()


def includes(bench, cells):
    """The .include lines that a deck of this bench starts with."""
    d = run_dir(bench)
    hdr = os.environ.get("SIGNOFF_HEADER")
    net = os.environ.get("SIGNOFF_NETLIST")
    if not hdr:
        hdr, net = d / "header.spice", d / "cells.spice"
        _own_header(hdr)
        _own_cells(net, cells)
    for f in (Path(hdr), Path(net), COIL, TOP):
        if not f.exists():
            raise BenchError(f"missing file {f}")
    return ("\n".join(f".include {f}" for f in (hdr, net, COIL, TOP)) + "\n"
            + OPTIONS + "\n")


# ==============================================================================
# Runs
# ==============================================================================

def _spiceinit(d):
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"]
    lines += [f"osdi {KIT / 'osdi' / o}" for o in OSDI]
    write_once(d / ".spiceinit", "\n".join(lines) + "\n")


def run(bench, name, deck):
    """Write deck `name`.sp in the bench's run folder, with its init file, and run it."""
    d = run_dir(bench)
    _spiceinit(d)
    return run_in(d, name, deck)


def run_in(folder, name, deck):
    """ngspice on deck `name` in `folder`, whose init file is already there. Returns
    the folder."""
    folder = Path(folder)
    _run_ngspice(folder, name, deck)
    return folder


def _run_ngspice(folder, name, deck):
    """ngspice in batch, one thread. Raises BenchError on a non-zero exit, an
    ngspice error line, or a run that did not reach the end of its control block (it
    prints 'APASILO_DONE' as its last command)."""
    sp = folder / f"{name}.sp"
    sp.write_text(deck)
    log = folder / f"{name}.log"
    with open(log, "w") as fh:
        rc = subprocess.run(["ngspice", "-b", sp.name], cwd=folder, stdout=fh,
                            stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL).returncode
    text = log.read_text(errors="replace")
    bad = [l for l in text.splitlines()
           if l.lower().startswith(("error", "fatal")) or "simulation interrupted" in l.lower()
           or "timestep too small" in l.lower() or "doanalyses" in l.lower()]
    if rc != 0 or bad or "APASILO_DONE" not in text:
        tail = "\n".join(text.splitlines()[-15:])
        raise BenchError(f"ngspice run {sp} failed (exit {rc}): {bad[:3]}\n{tail}")


# ==============================================================================
# Results
# ==============================================================================

def read_wrdata(path):
    """Columns of an ngspice wrdata file (x and y in pairs, or one x column and then
    the y columns where wr_singlescale is set)."""
    p = Path(path)
    if not p.exists() or p.stat().st_size == 0:
        raise BenchError(f"ngspice wrote no data to {p}")
    a = np.loadtxt(p, ndmin=2)
    return a


def figure(name, value, fmt="{:.4g}"):
    """Print a figure as signoff reads it: 'name = number'."""
    if value is None or not np.isfinite(value):
        raise BenchError(f"figure {name} has no finite value ({value})")
    print(f"{name} = {fmt.format(value)}", flush=True)


def main_guard(fn):
    """Run a bench's main. A BenchError ends it with a message and exit 1."""
    try:
        fn()
    except BenchError as e:
        print(f"BENCH FAILED: {e}", file=sys.stderr, flush=True)
        sys.exit(1)


def read_raw(path):
    """Vectors of an ngspice binary raw file (one plot, real data): {name: array}."""
    p = Path(path)
    if not p.exists() or p.stat().st_size == 0:
        raise BenchError(f"ngspice wrote no raw file {p}")
    data = p.read_bytes()
    marker = b"Binary:\n"
    at = data.find(marker)
    if at < 0:
        raise BenchError(f"{p} is not a binary raw file")
    head = data[:at].decode("latin-1").splitlines()
    nvar = npts = None
    names = []
    for i, line in enumerate(head):
        if line.startswith("No. Variables:"):
            nvar = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            npts = int(line.split(":")[1])
        elif line.startswith("Flags:") and "complex" in line:
            raise BenchError(f"{p}: complex data not expected")
        elif line.startswith("Variables:"):
            for v in head[i + 1:i + 1 + nvar]:
                names.append(v.split()[1].lower())
    if nvar is None or npts is None or len(names) != nvar:
        raise BenchError(f"{p}: unreadable raw header")
    arr = np.frombuffer(data[at + len(marker):], dtype="<f8")
    if arr.size < nvar * npts:
        raise BenchError(f"{p}: raw data cut short ({arr.size} of {nvar * npts} values)")
    arr = arr[:nvar * npts].reshape(npts, nvar)
    return {n: arr[:, k] for k, n in enumerate(names)}
