"""Tests of the routed logic's picture (scripts/plot_layout.py): the hash of the layout's sources
that the PNG records, the committed picture against today's sources (it must be made again when
they change: `make logic`, then `make plot-layout`), a drawing of a small GDS of known size through
KLayout ($PYTHON_EXE), and a missing input, which must fail and leave no picture."""

import os
import struct
import subprocess
import sys
import zlib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "plot_layout.py"
sys.path.insert(0, str(ROOT / "scripts"))
import plot_layout  # noqa: E402

KLAYOUT_PY = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")


def png_text(path):
    """The PNG's tEXt chunks as a dict, and its size."""
    data = Path(path).read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n", f"{path} is not a PNG"
    pos, text, size = 8, {}, None
    while pos < len(data):
        n, kind = struct.unpack(">I4s", data[pos:pos + 8])
        body = data[pos + 8:pos + 8 + n]
        if kind == b"IHDR":
            size = struct.unpack(">II", body[:8])
        elif kind == b"tEXt":
            key, _, value = body.partition(b"\0")
            text[key.decode("latin-1")] = value.decode("latin-1")
        elif kind == b"zTXt":
            key, _, rest = body.partition(b"\0")
            text[key.decode("latin-1")] = zlib.decompress(rest[1:]).decode("latin-1")
        pos += 12 + n
    return text, size


def small_root(tmp_path):
    root = tmp_path / "proj"
    (root / "rtl").mkdir(parents=True)
    (root / "flow").mkdir()
    (root / "rtl" / "a.sv").write_text("module a; endmodule\n")
    (root / "rtl" / "ctrl_cosim.sv").write_text("module ctrl_cosim; endmodule\n")
    (root / "rtl" / "loop_cosim.sv").write_text("module loop_cosim; endmodule\n")
    (root / "rtl" / "t.svh").write_text("localparam int X = 1;\n")
    for name in ("config.mk", "deltatile_ctrl.sdc", "post_cts.tcl"):
        (root / "flow" / name).write_text(f"# {name}\n")
    return root


def test_sources_leave_out_the_cosim_wrappers(tmp_path):
    root = small_root(tmp_path)
    names = [str(p.relative_to(root)) for p in plot_layout.layout_sources(root)]
    assert names == ["rtl/a.sv", "rtl/t.svh", "flow/config.mk", "flow/deltatile_ctrl.sdc", "flow/post_cts.tcl"]


def test_hash_follows_a_source_and_not_a_wrapper(tmp_path):
    root = small_root(tmp_path)
    h0 = plot_layout.design_hash(root)
    assert len(h0) == 64
    (root / "rtl" / "ctrl_cosim.sv").write_text("module ctrl_cosim; wire w; endmodule\n")
    assert plot_layout.design_hash(root) == h0
    (root / "flow" / "deltatile_ctrl.sdc").write_text("# changed\n")
    assert plot_layout.design_hash(root) != h0


def test_hash_of_a_missing_source_fails(tmp_path):
    root = small_root(tmp_path)
    (root / "flow" / "post_cts.tcl").unlink()
    with pytest.raises(FileNotFoundError):
        plot_layout.design_hash(root)


def test_committed_picture_is_of_todays_design():
    png = ROOT / "docs" / "plots" / "logic_layout.png"
    assert png.is_file(), "docs/plots/logic_layout.png is missing: make logic, then make plot-layout"
    text, _ = png_text(png)
    assert "Design" in text, "the picture records no design hash"
    assert text["Design"] == plot_layout.design_hash(), (
        "the layout's sources changed since docs/plots/logic_layout.png was made: make logic, then make plot-layout")


def tiny_gds(tmp_path, w_um, h_um):
    """A GDS of one top cell holding one box of w x h um on layer 10/0, written by KLayout."""
    gds = tmp_path / "tiny.gds"
    code = ("import sys, klayout.db as db\n"
            "ly = db.Layout(); ly.dbu = 0.001; top = ly.create_cell('TOP')\n"
            f"top.shapes(ly.layer(10, 0)).insert(db.DBox(0, 0, {w_um}, {h_um}))\n"
            "ly.write(sys.argv[1])\n")
    done = subprocess.run([KLAYOUT_PY, "-c", code, str(gds)], capture_output=True, text=True)
    assert done.returncode == 0, f"KLayout's Python ({KLAYOUT_PY}) could not write a GDS: {done.stderr}"
    lyp = tmp_path / "tiny.lyp"
    lyp.write_text('<?xml version="1.0" encoding="utf-8"?>\n<layer-properties>\n <properties>\n'
                   '  <frame-color>#0000ff</frame-color><fill-color>#0000ff</fill-color>\n'
                   '  <visible>true</visible><source>10/0@1</source>\n </properties>\n</layer-properties>\n')
    return gds, lyp


def test_drawing_of_a_small_layout(tmp_path):
    gds, lyp = tiny_gds(tmp_path, 12.5, 4.0)
    out = tmp_path / "layout.png"
    done = subprocess.run([sys.executable, str(SCRIPT), str(gds), str(lyp), str(out), "--title", "test run"],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    text, size = png_text(out)
    assert size == (640, 700)
    assert text["Design"] == plot_layout.design_hash()
    assert text["Title"] == "test run"
    assert not list(tmp_path.glob("layout.png.*")), "a temporary file was left"


@pytest.mark.parametrize("missing", ["gds", "lyp"])
def test_missing_input_fails(tmp_path, missing):
    gds, lyp = tiny_gds(tmp_path, 2.0, 2.0)
    (gds if missing == "gds" else lyp).unlink()
    out = tmp_path / "layout.png"
    done = subprocess.run([sys.executable, str(SCRIPT), str(gds), str(lyp), str(out), "--title", "t"],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "no file" in done.stderr
    assert not out.exists()


def test_empty_layout_fails(tmp_path):
    gds = tmp_path / "empty.gds"
    code = ("import sys, klayout.db as db\nly = db.Layout(); ly.create_cell('TOP'); ly.write(sys.argv[1])\n")
    assert subprocess.run([KLAYOUT_PY, "-c", code, str(gds)]).returncode == 0
    _, lyp = tiny_gds(tmp_path, 1.0, 1.0)
    out = tmp_path / "layout.png"
    done = subprocess.run([sys.executable, str(SCRIPT), str(gds), str(lyp), str(out), "--title", "t"],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "no top cell with shapes" in done.stderr
    assert not out.exists()
