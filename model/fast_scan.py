#!/usr/bin/env python3
"""The fast-lock mode against the settle row: for each count of fast cycles, the 5 % hop's
settling (model/figures.py's settle) at each corner's parameters, with the lpf cell's filter in
place of theirs, R1 with the switch on at each corner as given, the fast code, and the pump's
current scaled by each of --gain (a check of the margin against a loop gain that differs from
the parameters'). Prints one line a count.

Usage: python3 model/fast_scan.py TT.json SS.json FF.json --r1f TT SS FF [--cycles N ...]
           [--icode 15] [--gain 1 0.8 1.2]
  each JSON a model bench's model_params.json or model/params_C.json (its filter is replaced by
  the lpf cell's R1, C1, C2, R2 and C3, read from xschem/cells/lpf.sch, times its rfac and cfac);
  --r1f: R1 with the switch on at each corner (ohm, as the model bench measures it), in the
  order of the JSON files.
"""

import argparse
import dataclasses
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import pll  # noqa: E402
import figures  # noqa: E402

import make_params  # noqa: E402

# the lpf cell's filter at rfac = cfac = 1 (xschem/cells/lpf.sch)
_cell = make_params.cell_filter(1.0, 1.0, ROOT / "xschem" / "cells" / "lpf.sch")
CELL = dict(r1=_cell["r1_ohm"], c1=_cell["c1_f"], c2=_cell["c2_f"], r2=_cell["r2_ohm"], c3=_cell["c3_f"])


def with_cell(p, r1f, gain=1.0):
    rf, cf = p.notes.get("rfac", 1.0), p.notes.get("cfac", 1.0)
    return dataclasses.replace(p, r1_ohm=CELL["r1"] * rf, c1_f=CELL["c1"] * cf, c2_f=CELL["c2"] * cf,
                               r2_ohm=CELL["r2"] * rf, c3_f=CELL["c3"] * cf, r1f_ohm=r1f,
                               iu_a=[x * gain for x in p.iu_a])


def main(argv=None):
    a = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    a.add_argument("params", nargs="+")
    a.add_argument("--r1f", nargs="+", type=float, required=True)
    a.add_argument("--cycles", nargs="+", type=int, default=[150, 170, 180, 185, 190, 200])
    a.add_argument("--icode", type=int, default=15)
    a.add_argument("--gain", nargs="+", type=float, default=[1.0, 0.8, 1.2])
    args = a.parse_args(argv)
    if len(args.r1f) != len(args.params):
        raise SystemExit("fast_scan: one --r1f value a parameter file")
    ps = [pll.Params.from_json(x) for x in args.params]
    table = pll.read_icode_table()
    base = [with_cell(p, r) for p, r in zip(ps, args.r1f)]
    print("no fast-lock mode: " + ", ".join(f"{p.corner} {figures.settle(p, table)[0] * 1e9:.0f} ns" for p in base))
    for n in args.cycles:
        cells = []
        worst = 0.0
        for g in args.gain:
            for p, r in zip(ps, args.r1f):
                q = with_cell(p, r, g)
                t = figures.settle(q, table, fast=pll.FastLock(n, args.icode, q.r1f_ohm))[0] * 1e9
                worst = max(worst, t)
                cells.append(f"{p.corner} x{g:g} {t:.0f}")
        print(f"{n} cycles at icode {args.icode}: " + ", ".join(cells) + f"; worst {worst:.0f} ns")
    return 0


if __name__ == "__main__":
    sys.exit(main())
