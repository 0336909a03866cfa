#!/usr/bin/env python3
"""The per-band pump-current codes: for each band, the icode that keeps the closed-loop bandwidth
nearest 5 MHz over the band's ring gain at the typical corner, from the model's parameters.

For a band that band search picks for some channels (12 to 24, each with its neighbours at +-1/64),
the code is the one whose bandwidths over those channels lie closest to 5 MHz on a log scale (the
least of the largest |ln(bw / 5 MHz)|); for a band that no channel picks at this corner, the code
whose bandwidth at the band's mid-window frequency and gain is nearest 5 MHz.

    python3 model/icode_table.py [PARAMS.json] [--write]

prints each band's code and bandwidths; --write puts the numbers into the one ICODE_TABLE line of
rtl/icode_table.svh (the numbers only: the line's format stays).
"""

import argparse
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import pll  # noqa: E402

TARGET = 5e6


def channels():
    """Every channel of the rows: N = 12..24 and the neighbours N +- 1/64 inside 12..24."""
    out = []
    for n in range(12, 25):
        if n > 12:
            out.append((n - 1, 63 / 64))
        out.append((n, 0.0))
        if n < 24:
            out.append((n, 1 / 64))
    return out


def constants_at(p, fc, band, icode):
    """The loop's constants at an arbitrary frequency fc of a band (not only a channel)."""
    v0, kv = pll.operating_point(p, band, fc)
    iu = pll.unit_current(p, icode)
    return dict(fc=fc, tv=1 / fc, v0=v0, kv=kv, iu=iu, icp=16 * iu, r1=p.r1_ohm, c1=p.c1_f, c2=p.c2_f,
                T=1 / p.fref_hz)


def choose(p):
    picked = {b: [] for b in range(8)}
    for n, f in channels():
        fc = (n + f) * p.fref_hz
        picked[pll.band_search(p, fc)].append(fc)
    vmid = 0.5 * (p.vc_lo + p.vc_hi)
    table, report = [], []
    for b in range(8):
        fcs = picked[b] or [pll.mid_frequency(p, b)]
        best = None
        if len(p.bands[b]["vctrl"]) < 3:
            table.append(None)
            report.append(f"band {b}: measured at mid-window only (no channel picks it): no code chosen")
            continue
        for ic in range(16):
            bws = [pll._bandwidth_peaking(constants_at(p, fc, b, ic), p.fref_hz)[0] for fc in fcs]
            cost = max(abs(math.log(x / TARGET)) for x in bws)
            if best is None or cost < best[0]:
                best = (cost, ic, min(bws), max(bws))
        table.append(best[1])
        how = f"{len(picked[b])} channels" if picked[b] else f"mid-window {fcs[0] / 1e9:.3f} GHz (no channel)"
        report.append(f"band {b}: icode {best[1]}, bandwidth {best[2] / 1e6:.2f} to {best[3] / 1e6:.2f} MHz over {how}")
    return table, report


def write_table(codes, path=pll.ICODE_TABLE):
    text = Path(path).read_text()
    lines = text.splitlines(keepends=True)
    idx = [i for i, ln in enumerate(lines) if "ICODE_TABLE" in ln and not ln.lstrip().startswith("//")]
    if len(idx) != 1:
        raise ValueError(f"{path}: expected one ICODE_TABLE line")
    it = iter(codes)
    new, count = re.subn(r"4'd\d+", lambda m: f"4'd{next(it)}", lines[idx[0]])
    if count != 8:
        raise ValueError(f"{path}: the ICODE_TABLE line holds {count} codes, not 8")
    lines[idx[0]] = new
    Path(path).write_text("".join(lines))
    if pll.read_icode_table(path) != list(codes):
        raise ValueError(f"{path}: the written table does not read back")


def main(argv=None):
    a = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    a.add_argument("params", nargs="?", default=str(ROOT / "model" / "params_tt.json"))
    a.add_argument("--write", action="store_true")
    args = a.parse_args(argv)
    p = pll.Params.from_json(args.params)
    table, report = choose(p)
    print("\n".join(report))
    print("table:", " ".join(str(c) for c in table))
    if args.write:
        write_table(table)
        print(f"wrote {pll.ICODE_TABLE}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
