#!/usr/bin/env python3
"""Writes the model's parameters at a corner, model/params_CORNER.json: at the typical corner for
the logic's bench (which closes its loops around a real-number model with these numbers); at
every corner for the per-band code table (model/icode_table.py).

Two sources:

  python3 model/make_params.py RUN_DIR [--corner tt] [--out model/params_tt.json]
      from a run of the model bench at that corner (`signoff sim signoff/deltatile.toml model
      --corner tt --out DIR`): the bench writes every parameter it measured in the same run to
      DIR/.../model_params.json, and this copies them, naming the run.

  python3 model/make_params.py --first RING_CSV --charge CHARGE_OUT [--out model/params_tt.json]
      the first version, before the model bench existed: the tuning curves of a ring bench run at
      tt (its ring_curves.csv), the printout of a pfddac charge bench run at tt
      (benches/dev/pfddac_charge.tcl), and the figures written in the cells' comments (typed
      below, each with the comment it comes from). It says so in its `generated` and `source` keys.

Either way the file says that it is generated, by this script, and from what.
"""

import argparse
import csv
import json
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import pll  # noqa: E402

# The first version's figures at tt that no run named on the command line gives, from the cells'
# comments (pre-layout, wire load on every net):
FIRST = {
    # bias: Iu = I0 (icode + 1), the step falling by about 7 % from code 0 to 15 (scaled below to
    # the charge bench's unit current at icode 7)
    "iu_law": [(i + 1) * (1 - 0.07 * i / 15) for i in range(16)],
    # up_src: up matches sixteen down units at mid-window within 0.3 % at tt (pump window bench)
    "iup_ratio": 1.003,
    # lpf: R1 965 ohm, C1 400 pF, C2 10.4 pF (tt: rfac = cfac = 1)
    "r1_ohm": 965.0, "c1_f": 400e-12, "c2_f": 10.4e-12,
    # the notes of the kit's mismatch: one 2-fin unit source at its bias 22 %, the up source 36 %
    "unit_sigma": 0.22, "iup_sigma": 0.36,
}


def read_charge(path):
    """The figures of a pfddac charge bench run (benches/dev/pfddac_charge.tcl's printout):
    q_K_650 (fC), iu16_ua_K, lock_0 (ps), tup_ps, bb_sweep and bb_edge_ps."""
    text = Path(path).read_text()
    def num(name):
        import re
        m = re.search(rf"^{name}\s*=\s*(\S+)", text, re.M)
        if not m:
            raise ValueError(f"{path}: no {name}")
        return float(m.group(1))
    ks = [0, 4, 8, 12, 16]
    q = [num(f"q_{k}_650") for k in ks]
    iu = -num("iu16_ua_0") / 16 * 1e-6
    return dict(ks=ks, q=q, iu=iu, lock=num("lock_0") * 1e-12, tup=num("tup_ps") * 1e-12,
                bb_edge=num("bb_edge_ps") * 1e-12)


def read_ring_csv(path):
    bands = {b: ([], []) for b in range(8)}
    with open(path) as h:
        rows = list(csv.DictReader(h))
    if not rows or set(rows[0]) != {"band", "vctrl", "f_ghz"}:
        raise ValueError(f"{path}: not a ring bench's ring_curves.csv (band,vctrl,f_ghz)")
    for row in rows:
        b = int(row["band"])
        bands[b][0].append(float(row["vctrl"]))
        bands[b][1].append(float(row["f_ghz"]) * 1e9)
    out = []
    for b in range(8):
        if len(bands[b][0]) < 3:
            raise ValueError(f"{path}: band {b} has {len(bands[b][0])} points")
        out.append({"band": b, "vctrl": bands[b][0], "f_hz": bands[b][1]})
    return out


def commit():
    try:
        return subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"], capture_output=True,
                              text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"


def main(argv=None):
    a = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    a.add_argument("source", help="a model bench run folder, or with --first a ring_curves.csv")
    a.add_argument("--first", action="store_true", help="the first version, from a ring run and the cells' comments")
    a.add_argument("--charge", help="with --first: the printout of a pfddac charge bench run at tt")
    a.add_argument("--charge-name", default="", help="how that charge bench run is named")
    a.add_argument("--run-name", default="", help="how the run is named (command, date, commit)")
    a.add_argument("--corner", default="tt", help="the corner of the run (tt, ss, ff)")
    a.add_argument("--out", help="default model/params_CORNER.json")
    args = a.parse_args(argv)
    if args.out is None:
        args.out = str(ROOT / "model" / f"params_{args.corner}.json")
    src = Path(args.source)
    if args.first:
        if not args.charge:
            raise SystemExit("make_params: --first needs --charge (a pfddac charge bench printout)")
        import numpy as np
        bands = read_ring_csv(src)
        vs = bands[0]["vctrl"]
        ch = read_charge(args.charge)
        tv = 250e-12                   # the charge bench's phi1 - phi0
        ks, q = np.array(ch["ks"], float), np.array(ch["q"]) * 1e-15
        slope, icpt = np.polyfit(ks, q, 1)
        unit = ch["iu"] * tv
        first = dict(FIRST)
        law = first.pop("iu_law")
        iu = [ch["iu"] * c / law[7] for c in law]
        # bb decides between the last sweep point that read 1 and the first that read 0 (20 ps on)
        data = dict(corner="tt", bands=bands, vc_lo=min(vs), vc_hi=max(vs), iu_a=iu,
                    lock_s=ch["lock"], tup_s=ch["tup"], dac_gain=float(slope / unit),
                    bend_k=[int(k) for k in ks], bend_units=[float(x) for x in (q - (icpt + slope * ks)) / unit],
                    bb_offset_s=ch["bb_edge"] - 10e-12 - ch["lock"], **first,
                    source=f"first version: tuning curves of the ring bench ({args.run_name or src}); "
                           f"unit current, lock point, up pulse, DAC gain and bend, bb from the pfddac charge "
                           f"bench ({args.charge_name or args.charge}); icode law, up match, filter and mismatch spread from the "
                           "cells' comments and the kit's notes; not fitted in one model bench run")
        generated = (f"generated by model/make_params.py --first from {args.run_name or src}, the charge "
                     f"bench run {args.charge_name or args.charge} and the cells' comments, at commit {commit()}: a first "
                     "version, not from a model bench run")
    else:
        found = sorted(src.rglob("model_params.json"))
        if len(found) != 1:
            raise SystemExit(f"make_params: {src} holds {len(found)} model_params.json files, not one")
        data = json.loads(found[0].read_text())
        data.pop("generated", None)
        if data.get("corner") != args.corner:
            raise SystemExit(f"make_params: {found[0]} is of corner {data.get('corner')}, not {args.corner}")
        generated = (f"generated by model/make_params.py from the model bench run {args.run_name or src} "
                     f"(file {found[0].relative_to(src)})")
    p = pll.Params(**data)          # checks every field
    p.to_json(args.out, generated=generated)
    print(f"make_params: wrote {args.out}: {generated}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
