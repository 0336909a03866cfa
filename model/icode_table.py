#!/usr/bin/env python3
"""The per-band pump-current codes: for each band, the icode that keeps the closed-loop bandwidth
nearest 5 MHz over the band's ring gain, from the model's parameters at the typical corner and at
the other corners (the rows hold the bandwidth to 3 .. 8 MHz at every corner, and which channels
a band serves moves with the corner).

For a band that band search picks for some channels (12 to 24, each with its neighbours at
+-1/64) at any of the corners given, the code is the one whose bandwidths over all those channels
and corners lie closest to 5 MHz on a log scale (the least of the largest |ln(bw / 5 MHz)|); for a
band that no channel picks, the code whose bandwidth at the band's mid-window frequency and gain
at tt is nearest 5 MHz.

    python3 model/icode_table.py [TT.json [OTHER.json ...]] [--write]

The parameters by default: model/params_tt.json, params_ss.json and params_ff.json (each corner's own
point) and every model/params_range/*.json (the crossings of the supply's 0.665 and 0.735 V with
-40 and 125 C at each process corner, where the project's rows bw_low_range, bw_high_range and
peaking_range hold the same bandwidth).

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
    """The loop's constants at an arbitrary frequency fc of a band (not only a channel): those of
    pll.loop_constants, the whole lpf cell among them (R1, C1, C2 and the third pole's R2, C3, as
    the parameters hold them; R2 = C3 = 0 only where the parameters have no third pole)."""
    v0, kv = pll.operating_point(p, band, fc)
    iu = pll.unit_current(p, icode)
    return dict(fc=fc, tv=1 / fc, v0=v0, kv=kv, iu=iu, icp=16 * iu, r1=p.r1_ohm, c1=p.c1_f, c2=p.c2_f,
                r2=p.r2_ohm, c3=p.c3_f, T=1 / p.fref_hz)


def label(q):
    """A parameter set's corner, with its point when it is a crossing's (its notes name vdd and temp)."""
    n = q.notes if isinstance(q.notes, dict) else {}
    return f"{q.corner} {n['vdd']:g} V {n['temp']:g} C" if "vdd" in n and "temp" in n else q.corner


def choose(p, others=()):
    """The codes from the parameters p (the typical corner) and, when given, those of other
    corners: each band's code minimises the largest |ln(bw / 5 MHz)| over the channels that pick
    the band at every corner given."""
    corners = [p] + list(others)
    picked = {b: [] for b in range(8)}
    for q in corners:
        for n, f in channels():
            fc = (n + f) * q.fref_hz
            picked[pll.band_search(q, fc)].append((q, fc))
    table, report = [], []
    for b in range(8):
        pts = picked[b]
        if not pts:
            if len(p.bands[b]["vctrl"]) < 3:
                table.append(None)
                report.append(f"band {b}: measured at mid-window only (no channel picks it): no code chosen")
                continue
            pts = [(p, pll.mid_frequency(p, b))]
        best = None
        for ic in range(16):
            bws = [pll._bandwidth_peaking(constants_at(q, fc, b, ic), q.fref_hz)[0] for q, fc in pts]
            cost = max(abs(math.log(x / TARGET)) for x in bws)
            if best is None or cost < best[0]:
                best = (cost, ic, min(bws), max(bws))
        table.append(best[1])
        how = (f"{len(picked[b])} channels at {', '.join(sorted({label(q) for q, _ in picked[b]}))}" if picked[b]
               else f"mid-window {pts[0][1] / 1e9:.3f} GHz (no channel)")
        report.append(f"band {b}: icode {best[1]}, bandwidth {best[2] / 1e6:.2f} to {best[3] / 1e6:.2f} MHz over {how}")
    return table, report


def default_params():
    """The generator's inputs: the corners' own points, then every crossing (sorted by name)."""
    own = [ROOT / "model" / f"params_{c}.json" for c in ("tt", "ss", "ff")]
    return own + sorted((ROOT / "model" / "params_range").glob("*.json"))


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
    a.add_argument("params", nargs="*", default=[str(x) for x in default_params()],
                   help="the typical corner's parameters first, then other corners' and points' "
                        "(default: model/params_{tt,ss,ff}.json and model/params_range/*.json)")
    a.add_argument("--write", action="store_true")
    args = a.parse_args(argv)
    ps = [pll.Params.from_json(x) for x in args.params]
    if ps[0].corner != "tt":
        raise SystemExit("icode_table: the first parameters must be the typical corner's")
    table, report = choose(ps[0], ps[1:])
    if None in table:
        table = [5 if c is None else c for c in table]
        report.append("(a band no channel picks at any corner given keeps code 5)")
    print("\n".join(report))
    print("table:", " ".join(str(c) for c in table))
    if args.write:
        write_table(table)
        print(f"wrote {pll.ICODE_TABLE}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
