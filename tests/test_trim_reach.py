"""The trim's reach over bb's decision point (model/trim_reach.py): the window's rule on known rows,
the channel's spelling, and one short cold start in the model's loop."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import dac_trim  # noqa: E402
import pll  # noqa: E402
import trim_reach  # noqa: E402


def row(off, err, spur=-45.0, dp_fail=False):
    return {"offset_ps": off, "err_pct": err, "spur_dbc": spur, "dp_fail": dp_fail}


def test_the_channel_is_read_as_written():
    assert trim_reach.parse_channel("16+1/64") == (16, 1 / 64)
    assert trim_reach.parse_channel("23+63/64") == (23, 63 / 64)
    assert trim_reach.parse_channel("12") == (12, 0.0)


def test_the_window_is_the_run_that_holds_its_point():
    rows = [row(-50, 2.0), row(-25, 0.5), row(0, -0.9), row(25, 0.2, spur=-34.0), row(50, 0.1),
            row(75, 0.0), row(100, 0.3), row(125, 0.0, dp_fail=True)]
    assert trim_reach.window(rows, -35.0) == (-25, 0)          # the spur at +25 ps ends it
    assert trim_reach.window(rows, -30.0) == (-25, 100)        # the dp_fail row ends it
    assert trim_reach.window(rows, -35.0, around=60) == (50, 100)
    assert trim_reach.widest(rows, -35.0) == (50, 100)
    assert trim_reach.window(rows, -35.0, err_limit=0.1) is None   # 0 ps misses 0.1 %
    assert trim_reach.window(list(reversed(rows)), -35.0) == (-25, 0)   # the rows' order is not the offsets'


def test_one_short_cold_start_in_the_loop():
    # the schedule cut to 6000 comparisons: the figures come back, the exact word is 512 / dac_gain
    p = pll.Params.from_json(ROOT / "model" / "params_tt.json")
    prm = dac_trim.read_parameters()
    prm.update(U0=64, U1=128, N_COLD=6000, WARM=500, TRIM_MARGIN=16)
    r = trim_reach.point(p, 16, 1 / 64, 100e-12, None, prm)
    assert r["exact"] == pytest.approx(512 / p.dac_gain)
    assert r["err_pct"] == pytest.approx((r["word"] / r["exact"] - 1) * 100)
    assert r["offset_ps"] == pytest.approx(100.0) and not r["dp_fail"] and r["n_upd"] >= 16
    assert -80 < r["spur_dbc"] < 0


def test_the_dither_seeds_begin_with_the_modules():
    prm = dac_trim.read_parameters()
    seeds = trim_reach.dither_seeds(5, prm)
    assert seeds[0] == prm["SEED"] and len(set(seeds)) == 5
    assert all(isinstance(s, int) and 0 < s < (1 << 32) for s in seeds)
    assert trim_reach.dither_seeds(3, prm) == seeds[:3] and trim_reach.dither_seeds(1, prm) == [prm["SEED"]]
    for k in (0, -1, 2.0, True):
        with pytest.raises(ValueError):
            trim_reach.dither_seeds(k, prm)


def test_the_seeds_summary_on_known_rows():
    rows = [row(0, 0.5), row(0, -1.5), row(0, 0.9), row(0, 2.0, dp_fail=True)]
    for r, n in zip(rows, (1000, 2000, 3000, 100)):
        r["n_upd"] = n
    sm = trim_reach.seed_summary(rows)
    assert sm["n"] == 4 and sm["mean"] == pytest.approx(0.475) and sm["sd"] == pytest.approx(1.4614491, abs=1e-6)
    assert sm["worst"] == pytest.approx(2.0) and sm["within"] == 2 and sm["dp_fail"] == 1 and sm["n_upd"] == 1525
    rows[1]["err_pct"] = -2.5                       # the worst keeps its sign
    assert trim_reach.seed_summary(rows)["worst"] == pytest.approx(-2.5)
    assert trim_reach.seed_summary(rows[:1])["sd"] == 0.0
    with pytest.raises(ValueError):
        trim_reach.seed_summary([])


def test_points_under_several_seeds():
    # the short cold start at one decision point under three seeds: each row names its seed, and
    # the module's seed's row is the single run's bit for bit
    p = pll.Params.from_json(ROOT / "model" / "params_tt.json")
    prm = dac_trim.read_parameters()
    prm.update(U0=64, U1=128, N_COLD=6000, WARM=500, TRIM_MARGIN=16)
    seeds = trim_reach.dither_seeds(3, prm)
    rows = trim_reach.points(p, 16, 1 / 64, [100e-12] * 3, None, prm, seeds=seeds)
    one = trim_reach.point(p, 16, 1 / 64, 100e-12, None, prm)
    assert [r["seed"] for r in rows] == seeds and one["seed"] == prm["SEED"]
    assert {k: rows[0][k] for k in ("word", "n_upd", "T", "dp_fail")} == {k: one[k] for k in ("word", "n_upd", "T", "dp_fail")}
    assert len({(r["word"], r["n_upd"], r["T"]) for r in rows}) == 3      # three realisations
