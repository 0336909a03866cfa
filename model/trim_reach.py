#!/usr/bin/env python3
"""The DAC-gain trim's reach over bb's decision point (model): the word that the trim's cold start
(rtl/dac_trim.sv's algorithm, model/dac_trim.py, its parameters read from that file) ends on,
against the exact word 2^GAIN_FRAC / dac_gain, as bb's decision point less the lock point at k = 0
(Params.bb_offset_s) is moved, every other parameter the corner's own; and the fractional spur at
fref / 64 from the channel with that word held and the dither off (512 comparisons to settle, 1024
measured, dynamic matching on, as model/figures.py fixed_spur).

  python3 model/trim_reach.py PARAMS.json --channel 16+1/64 --from -300 --to 600 --step 25 \
      [--units equal|SEED ...] [--seeds K] [--jobs 1] [--csv OUT.csv]

prints a line per point and the reach window: the widest run of points, containing the one
nearest 0 ps, at which the word lies within 1 % of exact and the spur at most -35 dBc (and -41).
The points' cold starts run in lockstep (model/pll.py Lockstep, a point a die), over the trim's
length (N_COLD + 4 comparisons: 1048579 at the defaults), then a short run for the spurs; --jobs
cuts the points into that many blocks, one process each (model/figures.py block_map).

A cold start's word is one realisation of the dither: where the gated updates are few (a decision
point far from L0 + Tv/2) it scatters over the dither's seed by about the 1 % that the logic bench
asks, and the place in the channel's residue pattern where the cold start begins draws another
realisation from the same seed (the failure note "The LMS trim in the logic bench", its section on
dp_lo). --seeds K runs each point under K dither seeds side by side (model/dac_trim.py DacTrims'
seeds: the module's SEED, then K - 1 more, dither_seeds) and prints, a point, the words' mean,
spread and worst and how many of the K lie within 1 %; the windows stay those of the module's SEED.
"""

import argparse
import sys
from fractions import Fraction
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import dac_trim  # noqa: E402
import figures  # noqa: E402
import pll  # noqa: E402


def parse_channel(text):
    """'16+1/64' -> (16, 1/64); '12' -> (12, 0.0)."""
    n, _, f = text.partition("+")
    return int(n), float(Fraction(f)) if f else 0.0


def dither_seeds(k, params=None):
    """k dither seeds: the module's SEED (rtl/dac_trim.sv's default), then k - 1 drawn from it
    (NumPy's default_rng seeded with SEED, nonzero 32-bit words, none the SEED again)."""
    if isinstance(k, bool) or not isinstance(k, int) or k < 1:
        raise ValueError(f"the count of seeds must be a whole number of 1 or more, not {k!r}")
    base = (dac_trim.read_parameters() if params is None else params)["SEED"]
    out, rng = [base], np.random.default_rng(base)
    while len(out) < k:
        s = int(rng.integers(1, 1 << 32))
        if s not in out:
            out.append(s)
    return out


def seed_summary(rows, err_limit=1.0):
    """The rows of one point under several seeds: {n, mean, sd (0 for one row), worst (the largest
    |error|, signed), within (rows within err_limit % of exact and not dp_fail), dp_fail, n_upd
    (their mean)}."""
    if not rows:
        raise ValueError("no rows to sum up")
    err = np.array([r["err_pct"] for r in rows], float)
    return {"n": len(rows), "mean": float(err.mean()), "sd": float(err.std(ddof=1)) if len(rows) > 1 else 0.0,
            "worst": float(err[np.argmax(np.abs(err))]),
            "within": sum(1 for r in rows if not r["dp_fail"] and abs(r["err_pct"]) <= err_limit),
            "dp_fail": sum(1 for r in rows if r["dp_fail"]), "n_upd": float(np.mean([r["n_upd"] for r in rows]))}


def points(p, n_int, frac, offsets_s, units, params=None, table=None, seeds=None):
    """One cold start for each decision point offsets_s after L0, in lockstep (model/pll.py
    Lockstep, a die a point): a dict of the figures a point, in their order. seeds: one dither
    seed a point (DacTrims' seeds), or None (the module's SEED everywhere)."""
    table = pll.read_icode_table() if table is None else table
    fc = (n_int + frac) * p.fref_hz
    band = pll.band_search(p, fc)
    icode = table[band]
    dies = [{**pll.die_of(p, units), "bb_offset_s": float(o)} for o in offsets_s]
    trims = dac_trim.DacTrims(len(dies), params, n_int=n_int, seeds=seeds)
    pll.Lockstep(p, dies, n_int, frac, band, icode, dwa=True, trim=trims).run(trims.length(), record=())
    if not trims.done:
        raise ValueError("the trim's cold start did not end within its length")
    exact = trims.unity / p.dac_gain
    theta = pll.simulate_dies(p, dies, n_int, frac, band, icode, 512 + 1024, dwa=True, gain_word=trims.result / trims.unity,
                              record_from=512, record=("theta",))["theta"]
    rows = []
    for j, o in enumerate(offsets_s):
        word = int(trims.result[j])
        seed = trims.p["SEED"] if seeds is None else int(seeds[j])
        rows.append({"offset_ps": o * 1e12, "seed": seed, "word": word, "exact": exact, "err_pct": (word / exact - 1) * 100,
                     "dp_fail": bool(trims.dp_fail[j]), "sat": bool(trims.sat[j]), "n_upd": int(trims.n_upd[j]),
                     "T": int(trims.T[j]), "spur_dbc": pll.spur_dbc(theta[:, j], p.fref_hz, p.fref_hz / 64, fc),
                     "band": band, "icode": icode})
    return rows


def point(p, n_int, frac, offset_s, units, params=None, table=None):
    """One cold start with the decision point at offset_s after L0: a dict of the figures."""
    return points(p, n_int, frac, [offset_s], units, params, table)[0]


def _points(block):
    p, n_int, frac, units, params, table = block[0][:6]
    return points(p, n_int, frac, [a[6] for a in block], units, params, table, seeds=[a[7] for a in block])


def window(rows, spur_limit, err_limit=1.0, around=0.0):
    """The run of consecutive rows (in offset order) that meet both limits (the word within
    err_limit % of exact, the spur at most spur_limit dBc, no dp_fail) and holds the row nearest
    `around` ps; (lo, hi) in ps, or None when that row misses."""
    rows = sorted(rows, key=lambda r: r["offset_ps"])
    ok = [(not r["dp_fail"]) and abs(r["err_pct"]) <= err_limit and r["spur_dbc"] <= spur_limit for r in rows]
    i0 = min(range(len(rows)), key=lambda i: abs(rows[i]["offset_ps"] - around))
    if not ok[i0]:
        return None
    lo = hi = i0
    while lo > 0 and ok[lo - 1]:
        lo -= 1
    while hi < len(rows) - 1 and ok[hi + 1]:
        hi += 1
    return rows[lo]["offset_ps"], rows[hi]["offset_ps"]


def widest(rows, spur_limit, err_limit=1.0):
    """The widest run of consecutive rows that meet both limits (as window), anywhere; None when
    no row meets them."""
    rows = sorted(rows, key=lambda r: r["offset_ps"])
    best, start = None, None
    for i, r in enumerate(rows + [None]):
        ok = r is not None and (not r["dp_fail"]) and abs(r["err_pct"]) <= err_limit and r["spur_dbc"] <= spur_limit
        if ok and start is None:
            start = i
        if not ok and start is not None:
            span = (rows[start]["offset_ps"], rows[i - 1]["offset_ps"])
            if best is None or span[1] - span[0] > best[1] - best[0]:
                best = span
            start = None
    return best


def main(argv=None):
    a = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    a.add_argument("params")
    a.add_argument("--channel", default="16+1/64")
    a.add_argument("--from", dest="lo", type=float, default=-300.0, help="ps")
    a.add_argument("--to", dest="hi", type=float, default=600.0, help="ps")
    a.add_argument("--step", type=float, default=25.0, help="ps")
    a.add_argument("--points", type=float, nargs="*", default=None, help="ps: these points in place of the range")
    a.add_argument("--units", default="equal", help="'equal', or the index of a row of the parameters' units_rel")
    a.add_argument("--seeds", type=int, default=1, help="dither seeds a point (the module's SEED first)")
    a.add_argument("--jobs", type=int, default=1)
    a.add_argument("--csv")
    args = a.parse_args(argv)
    if not 1 <= args.jobs <= 8:
        raise SystemExit("--jobs must lie within 1 .. 8")
    p = pll.Params.from_json(args.params)
    n_int, frac = parse_channel(args.channel)
    units = None if args.units == "equal" else p.units_rel[int(args.units)]
    if args.points:
        offs = sorted(args.points)
    else:
        n = int(round((args.hi - args.lo) / args.step))
        offs = [args.lo + i * args.step for i in range(n + 1)]
    params = dac_trim.read_parameters()
    table = pll.read_icode_table()
    seeds = dither_seeds(args.seeds, params)
    items = [(p, n_int, frac, units, params, table, o * 1e-12, s) for o in offs for s in seeds]
    every = figures.block_map(_points, items, jobs=args.jobs)
    rows = [r for r in every if r["seed"] == params["SEED"]]
    tv = 1 / ((n_int + frac) * p.fref_hz)
    print(f"# {p.corner} channel {args.channel} (Tv {tv * 1e12:.1f} ps) units {args.units}: band {rows[0]['band']}, "
          f"icode {rows[0]['icode']}, L0 {p.lock_s * 1e12:.1f} ps, dac_gain {p.dac_gain:.4f}")
    for r in every:
        flag = " DP_FAIL" if r["dp_fail"] else " SAT" if r["sat"] else ""
        tag = f"  seed {r['seed']}" if len(seeds) > 1 else ""
        print(f"{r['offset_ps']:8.1f} ps  word {r['word']:4d} (exact {r['exact']:.2f})  {r['err_pct']:+7.3f} %  "
              f"upd {r['n_upd']:5d}  T {r['T'] / 65536:+.3f}  spur {r['spur_dbc']:7.2f} dBc{flag}{tag}")
    if len(seeds) > 1:
        for i, o in enumerate(offs):
            sm = seed_summary(every[i * len(seeds):(i + 1) * len(seeds)])     # the items' order: a point's seeds together
            print(f"{o:8.1f} ps  over {sm['n']} seeds: error mean {sm['mean']:+.3f} %, sd {sm['sd']:.3f} %, worst "
                  f"{sm['worst']:+.3f} %; within 1 %: {sm['within']} of {sm['n']}; dp_fail {sm['dp_fail']}; "
                  f"updates {sm['n_upd']:.0f} (mean)")
    fmt = lambda w, none: none if w is None else f"[{w[0]:.1f}, {w[1]:.1f}] ps"
    for lim in (-35.0, -41.0):
        print(f"window (1 %, {lim:.0f} dBc): about 0 ps {fmt(window(rows, lim), 'none (0 ps misses)')}; "
              f"widest {fmt(widest(rows, lim), 'none')}")
        print(f"window (spur only, {lim:.0f} dBc): about +125 ps {fmt(window(rows, lim, 1e9, 125.0), 'none')}")
    if args.csv:
        with open(args.csv, "w") as h:
            h.write("corner,channel,units,offset_ps,word,exact,err_pct,dp_fail,sat,n_upd,T,spur_dbc,seed\n")
            for r in every:
                h.write(f"{p.corner},{args.channel},{args.units},{r['offset_ps']:.1f},{r['word']},{r['exact']:.3f},"
                        f"{r['err_pct']:.4f},{int(r['dp_fail'])},{int(r['sat'])},{r['n_upd']},{r['T']},{r['spur_dbc']:.3f},"
                        f"{r['seed']}\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
