"""Tests of the plot scripts (scripts/plot_tuning.py, scripts/plot_lock.py): a small table of
known content makes a PNG of the stated size; a missing, empty or garbled table fails with a
message and writes nothing."""

import struct
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
TUNING = ROOT / "scripts" / "plot_tuning.py"
LOCK = ROOT / "scripts" / "plot_lock.py"


def run(script, *args):
    return subprocess.run([sys.executable, str(script), *map(str, args)], capture_output=True, text=True)


def png_size(path):
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", data[16:24])


def plot_of(tmp_path, script, rows):
    """Runs SCRIPT on a table of ROWS; returns the PNG's size."""
    table = tmp_path / "table.csv"
    table.write_text("\n".join(rows) + "\n")
    out = tmp_path / "plot.png"
    done = run(script, table, out)
    assert done.returncode == 0, done.stderr
    return png_size(out)


def test_tuning_plot_of_eight_bands(tmp_path):
    rows = ["band,vctrl,f_ghz"] + [f"{band},{0.2 + 0.15 * i:.2f},{2.5 + 0.6 * band + 0.5 * i:.3f}"
                                   for band in range(8) for i in range(3)]
    assert plot_of(tmp_path, TUNING, rows) == (800, 600)


def test_lock_plot(tmp_path):
    rows = ["t_ns,vctrl,phase_ps,k,ratio"] + [
        f"{4 * n:.1f},{0.40 + 0.001 * n:.4f},{50 * 0.8 ** n:.2f},{(2 * n) % 16},{16 + (n % 8 == 7)}"
        for n in range(16)]
    assert plot_of(tmp_path, LOCK, rows) == (800, 600)


BAD_TABLES = [
    (TUNING, None, "cannot read"),
    (TUNING, "", "empty"),
    (TUNING, "band,vctrl\n0,0.2\n", "no column f_ghz"),
    (TUNING, "band,vctrl,f_ghz\n0,0.2,fast\n", "not a number"),
    (TUNING, "band,vctrl,f_ghz\n9,0.2,3.0\n", "not an integer 0..7"),
    (TUNING, "band,vctrl,f_ghz\n0,0.2\n", "fields"),
    (LOCK, None, "cannot read"),
    (LOCK, "t_ns,vctrl,phase_ps,k\n0,0.4,1,3\n", "no column ratio"),
    (LOCK, "t_ns,vctrl,phase_ps,k,ratio\n0,0.4,1,17,16\n", "not an integer 0..16"),
    (LOCK, "t_ns,vctrl,phase_ps,k,ratio\n0,0.4,1,3.5,16\n", "not an integer 0..16"),
    (LOCK, "t_ns,vctrl,phase_ps,k,ratio\n4,0.4,1,3,16\n0,0.4,1,3,16\n", "is not after"),
    (LOCK, "t_ns,vctrl,phase_ps,k,ratio\n0,0.4,nan,3,16\n", "not a finite number"),
]


@pytest.mark.parametrize("script, text, said", BAD_TABLES)
def test_bad_tables_fail(tmp_path, script, text, said):
    table = tmp_path / "bad.csv"
    if text is not None:
        table.write_text(text)
    out = tmp_path / "bad.png"
    done = run(script, table, out)
    assert done.returncode != 0
    assert said in done.stderr
    assert not out.exists()


def test_tuning_plot_of_two_labelled_runs(tmp_path):
    paths = []
    for label, shift in (("cold", 0.0), ("hot", -0.3)):
        rows = ["band,vctrl,f_ghz"] + [f"{b},{v:.2f},{2.5 + 0.6 * b + shift + v:.3f}"
                                       for b in range(8) for v in (0.2, 0.4, 0.6)]
        path = tmp_path / f"{label}.csv"
        path.write_text("\n".join(rows) + "\n")
        paths.append(f"{label}={path}")
    out = tmp_path / "two.png"
    done = run(TUNING, *paths, out)
    assert done.returncode == 0, done.stderr
    assert png_size(out) == (800, 600)


def test_tuning_same_label_twice_fails(tmp_path):
    path = tmp_path / "a.csv"
    path.write_text("band,vctrl,f_ghz\n0,0.2,2.5\n0,0.4,2.8\n")
    out = tmp_path / "x.png"
    done = run(TUNING, f"hot={path}", f"hot={path}", out)
    assert done.returncode != 0
    assert "given twice" in done.stderr
    assert not out.exists()
