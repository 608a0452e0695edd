# ==============================================================================
# test_spice_memo.py  run memo: keys and kept outputs
# ==============================================================================
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import spice  # noqa: E402

CELLS = """* cells
.subckt core a b vss
XA a b vss leaf
.ends
.subckt leaf a b vss
R1 a b 1k
.ends
.subckt filt a vss
C1 a vss 1p
.ends
"""


def deck(folder, title="* bench", body="x1 n1 n2 0 core\nV1 n1 0 1"):
    return f"{title}\n.include {folder / 'cells.spice'}\n{body}\n.end\n"


@pytest.fixture
def folder(tmp_path):
    (tmp_path / "cells.spice").write_text(CELLS)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    return tmp_path


def test_key_follows_reached_subckts(folder):
    k0 = spice.run_key(folder, deck(folder))
    (folder / "cells.spice").write_text(CELLS.replace("C1 a vss 1p", "C1 a vss 2p"))
    assert spice.run_key(folder, deck(folder)) == k0
    (folder / "cells.spice").write_text(CELLS.replace("R1 a b 1k", "R1 a b 2k"))
    assert spice.run_key(folder, deck(folder)) != k0


def test_key_follows_the_deck_not_its_comments(folder):
    k0 = spice.run_key(folder, deck(folder))
    assert spice.run_key(folder, deck(folder, title="* another title")) == k0
    assert spice.run_key(folder, deck(folder, body="x1 n1 n2 0 core\nV1 n1 0 1.1")) != k0
    assert spice.run_key(folder, deck(folder, body="x1 n1 n2 0 filt\nV1 n1 0 1")) != k0


def test_key_follows_named_files_and_the_init(folder):
    (folder / "wave.txt").write_text("0 0\n1 1\n")
    body = f"a1 %v([n1]) filesrc\n.model filesrc filesource (file=\"{folder / 'wave.txt'}\")"
    k0 = spice.run_key(folder, deck(folder, body=body))
    (folder / "wave.txt").write_text("0 0\n1 2\n")
    assert spice.run_key(folder, deck(folder, body=body)) != k0
    k1 = spice.run_key(folder, deck(folder))
    (folder / ".spiceinit").write_text("set num_threads=2\n")
    assert spice.run_key(folder, deck(folder)) != k1


def test_key_of_a_missing_include_fails(folder):
    with pytest.raises(spice.BenchError):
        spice.run_key(folder, f"* t\n.include {folder / 'none.spice'}\n.end\n")


def test_kept_run_is_copied_not_rerun(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "MEMO", tmp_path / "runs")
    calls = []

    def fake(folder, name, text):
        calls.append(folder)
        (folder / f"{name}.sp").write_text(text)
        (folder / f"{name}.log").write_text("APASILO_DONE\n")
        (folder / "out.dat").write_text(f"{len(calls)}\n")

    monkeypatch.setattr(spice, "_run_ngspice", fake)
    runs = []
    for k in range(2):
        f = tmp_path / f"run{k}"
        f.mkdir()
        (f / "cells.spice").write_text(CELLS)
        (f / "old.txt").write_text("left from before\n")
        spice.run_in(f, "t", deck(f))
        runs.append(f)
    assert calls == [runs[0]]
    assert (runs[1] / "out.dat").read_text() == "1\n"
    assert (runs[1] / "t.log").exists()
    assert not (tmp_path / "runs" / spice.run_key(runs[0], deck(runs[0])) / "old.txt").exists()
    # another deck is run
    f = tmp_path / "run2"
    f.mkdir()
    (f / "cells.spice").write_text(CELLS)
    spice.run_in(f, "t", deck(f, body="x1 n1 n2 0 core\nV1 n1 0 0.5"))
    assert len(calls) == 2
