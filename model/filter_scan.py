#!/usr/bin/env python3
"""The loop filter against the model's rows at every corner: for each candidate filter (R1, C1,
C2 at rfac = cfac = 1), the per-band codes chosen at tt (model/icode_table.py's rule), then at
each corner's measured parameters (model bench runs) the bandwidth over every channel, the
peaking and the 5 % settling. Prints one line a candidate and corner.

Usage: python3 model/filter_scan.py TT.json SS.json FF.json [--filter R1 C1 C2 ...]
  each JSON a model bench's model_params.json (its filter is replaced by the candidate's times
  that corner's rfac and cfac, read from its notes); default candidates: the lpf cell's, two
  beside it and the 965 ohm, 800 pF filter it replaced.
"""

import argparse
import dataclasses
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import pll  # noqa: E402
import figures  # noqa: E402
import icode_table  # noqa: E402

CANDIDATES = [(1000, 300e-12, 10.4e-12), (1000, 250e-12, 8.5e-12), (1200, 300e-12, 10.4e-12), (965, 800e-12, 10.4e-12)]


def main(argv=None):
    a = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    a.add_argument("params", nargs="+")
    a.add_argument("--filter", nargs=3, type=float, action="append", metavar=("R1", "C1", "C2"))
    args = a.parse_args(argv)
    ps = [pll.Params.from_json(x) for x in args.params]
    tt = [p for p in ps if p.corner == "tt"]
    if not tt:
        raise SystemExit("filter_scan: no parameters of the typical corner")
    for r1, c1, c2 in args.filter or CANDIDATES:
        base = dataclasses.replace(tt[0], r1_ohm=r1 * tt[0].notes.get("rfac", 1.0), c1_f=c1 * tt[0].notes.get("cfac", 1.0),
                                   c2_f=c2 * tt[0].notes.get("cfac", 1.0))
        table, _ = icode_table.choose(base)
        table = [7 if c is None else c for c in table]
        for p in ps:
            rf, cf = p.notes.get("rfac"), p.notes.get("cfac")
            if rf is None or cf is None:
                raise SystemExit(f"filter_scan: the {p.corner} parameters have no rfac and cfac in their notes")
            q = dataclasses.replace(p, r1_ohm=r1 * rf, c1_f=c1 * cf, c2_f=c2 * cf)
            rows = figures.bandwidths(q, table)
            good = [r for r in rows if not r[6]]
            try:
                t, _ = figures.settle(q, table)
                st = f"{t * 1e9:.0f} ns"
            except ValueError as e:
                st = f"none ({e})"
            print(f"R1 {r1:.0f} C1 {c1 * 1e12:.0f}p C2 {c2 * 1e12:.1f}p table {''.join(map(str, table))} {p.corner}: "
                  f"bw {min(r[4] for r in rows) / 1e6:.2f} to {max(r[4] for r in rows) / 1e6:.2f} MHz, peaking "
                  f"{max(r[5] for r in good):.2f} dB, settle {st}, unreachable {len(rows) - len(good)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
