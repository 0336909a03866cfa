"""model/icode_table.py constants_at: the loop's constants at a band's frequency hold the whole lpf
cell (R1, C1, C2 and the third pole's R2, C3) as the parameters and the cell have them, and give
the model's own bandwidth at a channel."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import icode_table  # noqa: E402
import make_params as mp  # noqa: E402
import pll  # noqa: E402

CELL = ROOT / "xschem" / "cells" / "lpf.sch"
KEYS = (("r1", "r1_ohm"), ("c1", "c1_f"), ("c2", "c2_f"), ("r2", "r2_ohm"), ("c3", "c3_f"))


def params(corner):
    return pll.Params.from_json(ROOT / "model" / f"params_{corner}.json")


@pytest.mark.parametrize("corner", ("tt", "ss", "ff"))
def test_constants_hold_the_cells_filter(corner):
    p = params(corner)
    fc = 16.015625 * p.fref_hz
    band = pll.band_search(p, fc)
    c = icode_table.constants_at(p, fc, band, 6)
    cell = mp.cell_filter(*mp.corner_factors(corner), CELL)
    for key, cell_key in KEYS:
        assert c[key] == pytest.approx(cell[cell_key], rel=1e-9), key
    assert c["r2"] > 0 and c["c3"] > 0


@pytest.mark.parametrize("n, frac", [(16, 1 / 64), (23, 0.0), (12, 63 / 64)])
def test_constants_are_the_loops_and_give_its_bandwidth(n, frac):
    p = params("tt")
    fc = (n + frac) * p.fref_hz
    band = pll.band_search(p, fc)
    c = icode_table.constants_at(p, fc, band, 6)
    ref = pll.loop_constants(p, n, frac, band, 6)
    for key, _ in KEYS:
        assert c[key] == ref[key], key
    bw = pll._bandwidth_peaking(c, p.fref_hz)[0]
    assert bw == pytest.approx(pll.bandwidth_peaking(p, n, frac, band, 6)[0], rel=1e-9)
    # the third pole moves the bandwidth: without it the figure would differ
    flat = dict(c, r2=0.0, c3=0.0)
    assert abs(pll._bandwidth_peaking(flat, p.fref_hz)[0] / bw - 1) > 1e-3


def test_the_committed_table_is_the_generators():
    """rtl/icode_table.svh holds the codes that model/icode_table.py proposes from the committed
    parameters (the corners' own points and every crossing of the supply's and the temperature's
    ends): a change of the design that moves them asks for the table to be made again."""
    files = icode_table.default_params()
    assert len(files) == 13
    ps = [pll.Params.from_json(f) for f in files]
    table, _ = icode_table.choose(ps[0], ps[1:])
    assert table == pll.read_icode_table()


def test_the_generator_reads_each_crossing_by_its_point():
    files = icode_table.default_params()[3:]
    labels = {icode_table.label(pll.Params.from_json(f)) for f in files}
    assert "tt 0.665 V 125 C" in labels and "ss 0.735 V -40 C" in labels and len(labels) == 10
