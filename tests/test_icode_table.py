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
