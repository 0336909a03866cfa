"""The routed logic's picture for docs/plots/: deltatile_ctrl's GDS from the OpenROAD flow
(flow/run.tcl), drawn by KLayout with the platform's layer properties, every level of the
hierarchy shown, with a title that names the run.

    python3 scripts/plot_layout.py GDS LYP OUT.png --title "..."

GDS is the flow's 6_final.gds, LYP the asap7 platform's KLayout layer properties. KLayout's
Python module is $PYTHON_EXE's (this script runs itself there with --render to draw the layout);
matplotlib, in the interpreter that runs this script, adds the title. The PNG records in its
text chunk 'Design' the SHA-256 of the files that make the layout (design_hash below), so that a
test can tell when the picture is older than the design. Fails on a missing or unreadable file
and then leaves no OUT.
"""
import argparse
import hashlib
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def layout_sources(root=ROOT):
    """The files that the flow makes the layout from: the logic that it synthesises (every
    rtl/*.sv but the two co-simulation wrappers, and the included tables) and the flow's own
    config, constraints and hook."""
    root = Path(root)
    rtl = [p for p in sorted((root / "rtl").glob("*.sv")) if p.name not in ("ctrl_cosim.sv", "loop_cosim.sv")]
    rtl += sorted((root / "rtl").glob("*.svh"))
    flow = [root / "flow" / n for n in ("config.mk", "deltatile_ctrl.sdc", "post_cts.tcl")]
    return rtl + flow


def design_hash(root=ROOT):
    """SHA-256 over the layout's sources, each as its path from the root and its bytes."""
    h = hashlib.sha256()
    for p in layout_sources(root):
        if not p.is_file():
            raise FileNotFoundError(f"no file {p}")
        h.update(str(p.relative_to(root)).encode() + b"\0" + p.read_bytes() + b"\0")
    return h.hexdigest()


def render(gds, lyp, out, size):
    """In $PYTHON_EXE: KLayout draws the layout into OUT (no title)."""
    import klayout.lay as klay
    view = klay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(lyp)
    # Only the routing metals are drawn, each in one solid colour (the cells' own layers under
    # them would turn a picture of this size into grey texture); a layer file without them, as
    # a test's, is drawn as it is.
    colours = {20: 0x3050ff, 30: 0x20b040, 40: 0xe08000, 50: 0xd02020, 60: 0x9040c0, 70: 0x00a0a0}
    found = False
    it = view.begin_layers()
    while not it.at_end():
        lp = it.current()
        found = found or (lp.source_layer in colours and lp.source_datatype == 0)
        it.next()
    it = view.begin_layers()
    while not it.at_end():
        lp = it.current()
        if found:
            keep = lp.source_layer in colours and lp.source_datatype == 0
            lp.visible = keep
            if keep:
                lp.fill_color = lp.frame_color = colours[lp.source_layer]
                lp.dither_pattern = 0
                lp.transparent = False
            view.set_layer_properties(it, lp)
        it.next()
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    cell = view.active_cellview().cell
    if cell is None or cell.bbox().empty():
        sys.exit(f"plot_layout: {gds} has no top cell with shapes")
    view.zoom_fit()
    view.save_image(out, size, size)
    b = cell.dbbox()
    print(f"{cell.name} {b.width():.3f} {b.height():.3f}")
    return 0


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("gds")
    ap.add_argument("lyp")
    ap.add_argument("out")
    ap.add_argument("--title")
    ap.add_argument("--size", type=int, default=640, help="the layout's square in pixels")
    ap.add_argument("--render", action="store_true", help=argparse.SUPPRESS)
    a = ap.parse_args(argv)
    for path in (a.gds, a.lyp):
        if not os.path.isfile(path):
            sys.exit(f"plot_layout: no file {path}")
    if a.render:
        return render(a.gds, a.lyp, a.out, a.size)
    if not a.title:
        sys.exit("plot_layout: --title is required")
    digest = design_hash()
    klayout_py = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
    raw = a.out + ".raw.png"
    try:
        done = subprocess.run([klayout_py, __file__, a.gds, a.lyp, raw, "--render", "--size", str(a.size)],
                              capture_output=True, text=True)
        if done.returncode != 0 or not os.path.isfile(raw):
            sys.exit(f"plot_layout: KLayout's render failed: {done.stderr.strip() or done.stdout.strip()}")
        try:
            name, w, h = done.stdout.split()[-3:]
            w, h = float(w), float(h)
        except ValueError:
            sys.exit(f"plot_layout: KLayout's render printed no size: {done.stdout!r}")
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.image as mpimg
        import matplotlib.pyplot as plt
        img = mpimg.imread(raw)
        fig = plt.figure(figsize=(6.4, 7.0), dpi=100)
        ax = fig.add_axes([0.0, 0.09, 1.0, 0.91])
        ax.imshow(img)
        ax.set_axis_off()
        fig.text(0.5, 0.055, a.title, ha="center", va="center", fontsize=8, wrap=True)
        fig.text(0.5, 0.02, f"{name}: {w:.1f} x {h:.1f} um (die); routing metals M2 blue, M3 green, M4 orange, "
                 "M5 red, M6 violet, M7 teal", ha="center", va="center", fontsize=8)
        tmp = a.out + ".tmp.png"
        fig.savefig(tmp, metadata={"Design": digest, "Title": a.title})
        plt.close(fig)
        os.replace(tmp, a.out)
    finally:
        for p in (raw, a.out + ".tmp.png"):
            if os.path.exists(p):
                os.remove(p)
    return 0


if __name__ == "__main__":
    sys.exit(main())
