# ==============================================================================
# flow.py             logic bench: stock flow, slack, route, DRC, antennas
# ==============================================================================
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from collections import Counter
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from spice import BenchError, figure, main_guard  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
CONFIG = ROOT / "flow" / "config.mk"
REPORT = ROOT / "flow" / "report.tcl"
KIT_DRC = (Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
           / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc" / "run_drc.py")
TOP = "ctrl"
CORES = int(os.environ.get("APASILO_FLOW_CORES", "2"))
SETTINGS = ["RESULTS_DIR", "LOG_DIR", "SLOW_LIB_FILES", "FAST_LIB_FILES", "OPENROAD_EXE"]

# ==============================================================================
# Readers
# ==============================================================================

def settings(text, names=SETTINGS):
    """The flow's variables as `make print-NAME` writes them: {name: value}."""
    found = dict(re.findall(r"^(\w+): (.*?)\s*$", text, re.MULTILINE))
    missing = [name for name in names if not found.get(name)]
    if missing:
        raise BenchError(f"the flow gave no value for {', '.join(missing)}")
    return {name: found[name] for name in names}


def slacks(text):
    """Worst slack by check and corner from report.tcl: {(check, corner): ns}."""
    found = {}
    for check in ("setup", "hold"):
        for corner in ("slow", "fast"):
            lines = re.findall(rf"^slack {check} {corner} (\S+)\s*$", text, re.MULTILINE)
            if len(lines) != 1:
                raise BenchError(f"expected one {check} slack at {corner}, found {len(lines)}")
            try:
                value = float(lines[0])
            except ValueError:
                raise BenchError(f"{check} slack at {corner} reads {lines[0]!r}") from None
            # an unconstrained design reads as a huge slack
            if not abs(value) < 1e3:
                raise BenchError(f"{check} slack at {corner} is {lines[0]}: nothing was timed")
            found[check, corner] = value
    return found


def worst(slack, check):
    """The least slack of a check over the corners."""
    return min(value for (kind, _), value in slack.items() if kind == check)


def route_violations(log):
    """The detailed router's last count of violations in its log."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log)
    if not counts:
        raise BenchError("the detailed router's log holds no count of violations")
    return int(counts[-1])


def antenna_violations(text):
    """Nets that break the antenna rules, from check_antennas."""
    counts = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", text)
    if len(counts) != 1:
        raise BenchError(f"expected one antenna count, found {len(counts)}")
    return int(counts[0])


def drc_markers(text, top=TOP):
    """The rule of each marker in a KLayout report database of the top cell."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise BenchError(f"the DRC report is not readable: {error}") from None
    items = root.find("items")
    if root.tag != "report-database" or root.findtext("top-cell") != top or items is None:
        raise BenchError(f"the DRC report is no report on {top}")
    return [item.findtext("category", "").strip("'") for item in items.findall("item")]


# ==============================================================================
# Steps
# ==============================================================================

def read(path):
    if not path.is_file():
        raise BenchError(f"the flow left no {path}")
    return path.read_text(errors="replace")


def run(command, folder, log, env=None):
    with open(folder / log, "w") as out:
        result = subprocess.run(command, cwd=folder, stdout=out, stderr=subprocess.STDOUT,
                                env=env)
    text = (folder / log).read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"{Path(command[0]).name} exited {result.returncode} "
                         f"(log {folder / log}):\n{text[-2000:]}")
    return text


def make(folder, *targets, log="make.log"):
    # Yosys's ABC can hang where TERM is unset and TMPDIR is long.
    env = os.environ | {"TMPDIR": "/tmp"}
    return run(["make", "-f", str(FLOW_HOME / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
                f"NUM_CORES={CORES}", *targets], folder, log, env)


def drc(folder, gds):
    """The kit's DRC deck on the flow's GDS, whose pins lie on drawn metal here
    (datatype 2 over 0), so the deck reads it as written."""
    run_dir = folder / "drc"
    shutil.rmtree(run_dir, ignore_errors=True)
    run_dir.mkdir()

    # run_drc.py exits 1 for violations as for a failure, and on several cores it
    # skips a rule table that fails, so it runs on one and the report is read.
    with open(folder / "drc.log", "w") as log:
        subprocess.run([sys.executable, str(KIT_DRC), f"--path={gds}", f"--topcell={TOP}",
                        f"--run_dir={run_dir}", "--mp=1", f"--density_thr={CORES}"],
                       cwd=run_dir, stdout=log, stderr=subprocess.STDOUT)
    reports = list(run_dir.glob("*_full.lyrdb"))
    if len(reports) != 1:
        raise BenchError(f"the kit's DRC left no merged report (log {folder / 'drc.log'})")
    markers = drc_markers(read(reports[0]))
    for rule, count in sorted(Counter(markers).items()):
        print(f"drc: {count} x {rule}", file=sys.stderr)
    return len(markers)


# ==============================================================================
# Bench
# ==============================================================================

def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for work in ("logs", "objects", "reports", "results"):
        shutil.rmtree(folder / work, ignore_errors=True)

    make(folder)
    flow = settings(make(folder, *(f"print-{name}" for name in SETTINGS), log="settings.log"))
    results, logs = folder / flow["RESULTS_DIR"], folder / flow["LOG_DIR"]

    env = os.environ | {"FLOW_RESULTS": str(results), "SLOW_LIB": flow["SLOW_LIB_FILES"],
                        "FAST_LIB": flow["FAST_LIB_FILES"],
                        "ANTENNA_REPORT": str(folder / "antennas.rpt")}
    text = run([flow["OPENROAD_EXE"], "-exit", "-no_init", "-threads", str(CORES), str(REPORT)],
               folder, "report.log", env)
    slack = slacks(text)
    route = route_violations(read(logs / "5_2_route.log"))
    antennas = antenna_violations(text)
    errors = drc(folder, results / "6_final.gds")

    # The flow stops short of LVS: its `make lvs` fails as installed, so the
    # routed netlist is not compared with the GDS here.
    for check in ("setup", "hold"):
        for corner in ("slow", "fast"):
            figure(f"{check}_slack_{corner}_ns", slack[check, corner], "{:.4f}")
        figure(f"{check}_slack_ns", worst(slack, check), "{:.4f}")
    figure("route_violations", route, "{:d}")
    figure("drc_errors", errors, "{:d}")
    figure("antenna_violations", antennas, "{:d}")


if __name__ == "__main__":
    main_guard(main)
