"""model/figures.py's settling over every 5 % hop within one band (settle_hops_ns): the hops that
hop_list makes of a band with a known reach (both directions, both channels inside the band and
inside 3.0 to 6.0 GHz), the bands whose curves it needs (hop_bands), the worst picked whatever the
order, a hop that does not settle leaving the row with no figure, and a band it needs measured at
mid-window only, or not at all, failing."""

import json
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import figures  # noqa: E402
import pll  # noqa: E402

GHZ = 1e9


def params(reach=(3.99e9, 5.01e9), mids=(1.0e9, 1.2e9, 1.4e9, 1.6e9, None, 11e9, 12e9, 13e9)):
    """The typical corner's parameters with band 4 a curve over the window from reach[0] to reach[1]
    (five points, rising), every other band a mid-window point at mids[b]."""
    d = json.loads((ROOT / "model" / "params_tt.json").read_text())
    d.pop("generated", None)
    lo, hi = d["vc_lo"], d["vc_hi"]
    mid = 0.5 * (lo + hi)
    bands = []
    for b in range(8):
        if b == 4:
            vs = [lo + (hi - lo) * i / 4 for i in range(5)]
            fs = [reach[0] + (reach[1] - reach[0]) * i / 4 for i in range(5)]
            bands.append({"band": 4, "vctrl": vs, "f_hz": fs})
        else:
            bands.append({"band": b, "vctrl": [mid], "f_hz": [mids[b]]})
    d["bands"] = bands
    return pll.Params(**d)


def ghz(n, f):
    return round((n + f) * 250e6 / GHZ, 4)


def test_hop_channel_known_answers():
    assert figures.hop_channel(3.0e9, 250e6) == (12, 0.0)
    assert figures.hop_channel(6.0e9, 250e6) == (24, 0.0)
    assert figures.hop_channel(3.15e9, 250e6) == (12, round(0.6 * 65536) / 65536)
    # a fraction that rounds up to the next integer
    assert figures.hop_channel(13 * 250e6 - 1.0, 250e6) == (13, 0.0)


def test_the_hops_of_a_band_with_a_known_reach():
    # band 4 from 3.99 to 5.01 GHz: up from 4.0 .. 4.7 GHz (8 hops), down from 4.2 .. 5.0 GHz (9)
    hops = figures.hop_list(params())
    assert all(h[4] == 4 for h in hops)
    up = [(ghz(*h[:2]), ghz(*h[2:4])) for h in hops if ghz(*h[2:4]) > ghz(*h[:2])]
    down = [(ghz(*h[:2]), ghz(*h[2:4])) for h in hops if ghz(*h[2:4]) < ghz(*h[:2])]
    assert [a for a, _ in up] == [4.0, 4.1, 4.2, 4.3, 4.4, 4.5, 4.6, 4.7]
    assert [a for a, _ in down] == [4.2, 4.3, 4.4, 4.5, 4.6, 4.7, 4.8, 4.9, 5.0]
    for a, b in up:
        assert b == pytest.approx(a * 1.05, abs=1e-4)
    for a, b in down:
        assert b == pytest.approx(a / 1.05, abs=1e-4)
    assert len(hops) == 17


def test_a_band_reaching_past_the_range_keeps_only_hops_inside_it():
    # band 4 from 5.5 to 6.6 GHz: no channel above 6.0 GHz; 6.0 -> 5.714 down only
    hops = figures.hop_list(params(reach=(5.5e9, 6.6e9), mids=(1.0e9, 1.2e9, 1.4e9, 1.6e9, None, 11e9, 12e9, 13e9)))
    pairs = [(ghz(*h[:2]), ghz(*h[2:4])) for h in hops]
    assert all(max(a, b) <= 6.0 and min(a, b) >= 5.5 for a, b in pairs)
    assert (6.0, round(6.0 / 1.05, 4)) in pairs
    assert all(b < a for a, b in pairs if a >= 5.8)


def test_hop_bands_of_known_frequencies():
    fmids = [1.8e9, 1.9e9, 3.0e9, 5.0e9, 9.9e9, 10.1e9, 2.0e9, 12e9]
    assert figures.hop_bands(fmids) == [1, 2, 3, 4, 6]
    assert figures.hop_bands(list(reversed(fmids))) == [1, 3, 4, 5, 6]


def test_a_band_that_may_hold_a_hop_measured_at_mid_window_only_fails():
    with pytest.raises(ValueError, match="band 3 was measured at mid-window only"):
        figures.hop_list(params(mids=(1.0e9, 1.2e9, 1.4e9, 2.5e9, None, 11e9, 12e9, 13e9)))
    with pytest.raises(ValueError, match="band 5 was measured at mid-window only"):
        figures.hop_list(params(mids=(1.0e9, 1.2e9, 1.4e9, 1.6e9, None, 9.0e9, 12e9, 13e9)))


def test_a_band_not_measured_fails():
    p = params()
    p.bands[6] = None
    with pytest.raises(ValueError, match="band 6 was not measured"):
        figures.hop_list(p)


def test_a_curve_whose_ends_lie_past_the_reach_factors_fails():
    # 2.0 to 9.0 GHz about a mid-window 5.5 GHz: 0.36 and 1.64 of it
    with pytest.raises(ValueError, match="band 4: its reach"):
        figures.hop_list(params(reach=(2.0e9, 9.0e9)))


def rows(*times):
    return [(16, 0.0, 16, 0.8, 4, 5, t) for t in times]


def test_the_worst_hop_in_both_orders():
    for order in ((300e-9, 1200e-9, 900e-9), (1200e-9, 900e-9, 300e-9)):
        worst, over, unsettled = figures.hops_worst(rows(*order))
        assert worst[6] == 1200e-9 and over == 1 and unsettled == 0
    worst, over, unsettled = figures.hops_worst(rows(300e-9, None, 1500e-9))
    assert worst[6] is None and over == 2 and unsettled == 1
    assert figures.hops_worst([]) == (None, 0, 0)


def fake_settle(times):
    """pll.settle_time replaced: each hop's time from `times` by its target channel, None raising
    as a hop still off at the run's end does."""
    def settle_time(p, n0, f0, n1, f1, band, icode, **kw):
        t = times.get(ghz(n1, f1), 500e-9)
        if t is None:
            raise ValueError("the frequency is still 150 ppm off after 2000 periods")
        return t
    return settle_time


def test_print_settle_hops_names_the_worst_and_writes_every_hop(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(figures.pll, "settle_time", fake_settle({4.725: 1250e-9, 4.2: 990e-9}))
    assert figures.print_settle_hops(params(), [5] * 8, None, 1.0, "no fast-lock mode", tmp_path)
    out = capsys.readouterr().out
    got = dict(re.findall(r"^(\w+) = (\S+)$", out, re.M))
    assert float(got["settle_hops_ns"]) == pytest.approx(1250.0)
    assert got["settle_hops_count"] == "17" and got["settle_hops_over"] == "1" and got["settle_hops_unsettled"] == "0"
    assert re.search(r"# hop over 1000 ns: band 4 .*4\.5000 -> 4\.7250 GHz: 1250 ns", out)
    lines = (tmp_path / "settle_hops.csv").read_text().splitlines()
    assert lines[0] == "band,icode,from_ghz,to_ghz,reach_lo_ghz,reach_hi_ghz,settle_ns"
    assert len(lines) == 18


def test_a_hop_that_does_not_settle_leaves_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(figures.pll, "settle_time", fake_settle({4.41: None}))
    assert not figures.print_settle_hops(params(), [5] * 8, None, 1.0, "no fast-lock mode", tmp_path)
    out = capsys.readouterr().out
    assert "settle_hops_ns" not in out
    assert re.search(r"^settle_hops_unsettled = 1$", out, re.M)
    assert "not settled in 2000 periods" in out and "no figure" in out
    # the hop that did not settle stands in the file with no time
    cells = [ln.split(",") for ln in (tmp_path / "settle_hops.csv").read_text().splitlines()[1:]]
    blank = [c for c in cells if c[6] == ""]
    assert len(blank) == 1 and float(blank[0][2]) == pytest.approx(4.2, abs=1e-5) and float(blank[0][3]) == pytest.approx(4.41, abs=1e-5)


def test_parameters_that_cannot_list_the_hops_leave_no_figure(tmp_path, capsys):
    p = params()
    p.bands[6] = None
    assert not figures.print_settle_hops(p, [5] * 8, None, 1.0, "no fast-lock mode", tmp_path)
    assert "no figure: band 6 was not measured" in capsys.readouterr().out


def test_a_hop_settles_as_settle_time_gives_it():
    # the real model on one hop of the committed typical parameters' band 5, both ways of asking
    p = pll.Params.from_json(ROOT / "model" / "params_tt.json")
    fast = pll.fast_lock(p)
    table = pll.read_icode_table()
    n0, f0 = figures.hop_channel(4.4e9, p.fref_hz)
    n1, f1 = figures.hop_channel(4.4e9 * 1.05, p.fref_hz)
    t = pll.settle_time(p, n0, f0, n1, f1, 5, table[5], periods=figures.HOP_PERIODS, fast=fast,
                        gain_word=1 / p.dac_gain)
    assert 100e-9 < t < 3e-6
