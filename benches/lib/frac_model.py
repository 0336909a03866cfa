#!/usr/bin/env python3
"""The phase-domain model's prediction of the loop bench's fractional sideband (benches/loop.tcl).

The loop bench measures, in its own run and at its own corner, what the model (model/pll.py)
needs for the sideband at channel N + F, and writes it as one JSON object (FIT.json):

  corner, source      strings, what was run
  frac                the channel N + F (N 12..24, F not 0)
  band, icode         the band and pump code that the loop ran at
  vc_lo, vc_hi        the pump's control window (V)
  curve_v, curve_f    the band's frequency against vctrl: three or more points, vctrl ascending
                      and 5 mV or more apart (the ring with the loop's loads, the preset's decks)
  i16_a               the sixteen units' current as the loop's comparisons drew it (A), before
                      the reference edge (loopdeck::charge_law)
  iup_a               the up source's current during the up pulse (A)
  tup_s               the up pulse's width (s)
  lock_s              t_ref - t_phi0 at which a comparison at k = 0 leaves no charge (s)
  dac_gain            the charge a unit of k takes over Iu Tv (Iu = i16 / 16, Tv = 1 / fc)
  bend_k, bend_units  each k's departure from that line, in Iu Tv
  r1_ohm c1_f c2_f r2_ohm c3_f   the lpf cell at the corner's rfac and cfac
  splits              the split k at each comparison of the loop's 64-period window, in order

From these it builds the model's parameters (pll.Params; the unit current of the loop's icode
is i16 / 16, and only that entry of iu_a is read; the up source over sixteen units is
iup / i16; bb's decision point is not used, there is no trim) and runs pll.simulate at the
channel from lock, the gain word at unity and the logic's dynamic matching on (the loop bench's
logic: the gain word's reset value, the trim not started), for SETTLE + PERIODS comparisons; the
last PERIODS (a whole number of the fraction's pattern) give the sideband at F x fref by
pll.spur_dbc, from the output's delay at each reference edge. The model's splits over those
periods must be the loop's window's, shifted by a whole number of periods (the same sequence):
otherwise it fails.

Prints `name = number` lines: frac_sideband_model_dbc, model_kv_hz_per_v (the band's gain at the
lock voltage), model_v0 (that voltage), model_cpu_s; '#' lines say what was run. Exits 1 with
'frac_model: FAIL: ...' on any missing, garbled or inconsistent input.

Usage: python3 benches/lib/frac_model.py FIT.json [--periods 64] [--settle 256]
"""

import argparse
import json
import math
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "model"))

import numpy as np  # noqa: E402
import pll  # noqa: E402

NUMBERS = ("frac", "vc_lo", "vc_hi", "i16_a", "iup_a", "tup_s", "lock_s", "dac_gain",
           "r1_ohm", "c1_f", "c2_f", "r2_ohm", "c3_f")
POSITIVE = ("frac", "i16_a", "iup_a", "tup_s", "lock_s", "dac_gain", "r1_ohm", "c1_f", "c2_f")


def fail(message):
    print(f"frac_model: FAIL: {message}")
    sys.exit(1)


def read_fit(path):
    """The loop bench's measurements, checked: a dict."""
    with open(path) as h:
        fit = json.load(h)
    if not isinstance(fit, dict):
        raise ValueError(f"{path}: not a JSON object")
    for name in NUMBERS + ("band", "icode", "curve_v", "curve_f", "bend_k", "bend_units", "splits"):
        if name not in fit:
            raise ValueError(f"{path}: no {name}")
    for name in NUMBERS:
        v = fit[name]
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
            raise ValueError(f"{name} is not a number: {v!r}")
        if name in POSITIVE and not v > 0:
            raise ValueError(f"{name} must be above zero, not {v!r}")
    for name in ("band", "icode"):
        if isinstance(fit[name], bool) or not isinstance(fit[name], int):
            raise ValueError(f"{name} must be a whole number, not {fit[name]!r}")
    if not 0 <= fit["band"] <= 7 or not 0 <= fit["icode"] <= 15:
        raise ValueError(f"band {fit['band']} or icode {fit['icode']} out of range")
    v = np.asarray(fit["curve_v"], float)
    f = np.asarray(fit["curve_f"], float)
    if v.size < 3 or v.size != f.size or not (np.all(np.isfinite(v)) and np.all(np.isfinite(f))):
        raise ValueError("the band's curve needs three or more (curve_v, curve_f) points")
    if not (np.all(np.diff(v) >= 5e-3) and np.all(np.diff(f) > 0)):
        raise ValueError("the band's curve must rise with vctrl at points 5 mV or more apart")
    if len(fit["bend_k"]) != len(fit["bend_units"]) or len(fit["bend_k"]) < 2:
        raise ValueError("bend_k and bend_units must be two equal lists of two or more")
    if list(fit["bend_k"]) != sorted(set(fit["bend_k"])):
        raise ValueError("bend_k must ascend")
    splits = fit["splits"]
    if len(splits) < 8 or any(isinstance(k, bool) or not isinstance(k, int) or not 0 <= k <= 16 for k in splits):
        raise ValueError("splits must be eight or more whole splits of 0 to 16")
    return fit


def params(fit):
    """pll.Params from the loop bench's measurements."""
    bands = [None] * 8
    bands[fit["band"]] = {"band": fit["band"], "vctrl": list(fit["curve_v"]), "f_hz": list(fit["curve_f"])}
    iu = fit["i16_a"] / 16.0
    return pll.Params(
        corner=str(fit.get("corner", "")), source=str(fit.get("source", "")), bands=bands,
        vc_lo=fit["vc_lo"], vc_hi=fit["vc_hi"],
        # the unit current of the loop's icode, as its comparisons drew it; simulate reads
        # only that entry (pll.unit_current)
        iu_a=[iu] * 16, iup_ratio=fit["iup_a"] / fit["i16_a"], lock_s=fit["lock_s"],
        tup_s=fit["tup_s"], dac_gain=fit["dac_gain"], bend_k=list(fit["bend_k"]),
        bend_units=list(fit["bend_units"]), bb_offset_s=0.0, r1_ohm=fit["r1_ohm"],
        c1_f=fit["c1_f"], c2_f=fit["c2_f"], r2_ohm=fit["r2_ohm"], c3_f=fit["c3_f"])


def same_sequence(model, loop):
    """The first shift s at which the model's splits run as the loop's (model[s + i] == loop[i]
    for every i of the loop's list), or None."""
    n = len(loop)
    for s in range(len(model) - n + 1):
        if list(model[s:s + n]) == list(loop):
            return s
    return None


def predict(fit, periods=64, settle=256):
    """(sideband dBc, v0, Kv, the model's splits over the periods) at the loop's channel."""
    p = params(fit)
    frac = fit["frac"]
    n_int = int(math.floor(frac))
    part = frac - n_int
    if not 12 <= n_int <= 24 or part < 1e-9:
        raise ValueError(f"channel {frac}: needs N of 12..24 and a fraction")
    word = int(round(part * 65536))
    f_off = word / 65536.0 * p.fref_hz
    if abs(periods * f_off / p.fref_hz - round(periods * f_off / p.fref_hz)) > 1e-9:
        raise ValueError(f"{periods} periods do not hold a whole number of the fraction's pattern")
    fc = (n_int + word / 65536.0) * p.fref_hz
    v0, kv = pll.operating_point(p, fit["band"], fc)
    # SETTLE periods from lock, then two windows: the last gives the sideband, and the loop's
    # window (which may start anywhere in the pattern) must be found in the splits of both
    res = pll.simulate(p, n_int, word / 65536.0, fit["band"], fit["icode"], settle + 2 * periods,
                       dwa=True, record_from=settle)
    theta = res["theta"][periods:]
    q = [int(x) for x in res["q"]]
    if theta.size != periods or len(q) != 2 * periods:
        raise ValueError(f"the model gave {len(q)} periods, not {2 * periods}")
    if same_sequence(q, fit["splits"]) is None:
        raise ValueError(f"the model's splits ({' '.join(map(str, q[:16]))} ...) do not run as the loop's "
                         f"({' '.join(map(str, fit['splits'][:16]))} ...)")
    q = q[periods:]
    return pll.spur_dbc(theta, p.fref_hz, f_off, fc), v0, kv, q


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("fit")
    ap.add_argument("--periods", type=int, default=64)
    ap.add_argument("--settle", type=int, default=256)
    a = ap.parse_args(argv)
    t0 = time.process_time()
    try:
        fit = read_fit(a.fit)
        spur, v0, kv, q = predict(fit, a.periods, a.settle)
    except (OSError, ValueError, KeyError, TypeError) as e:
        fail(str(e))
    print(f"# model (model/pll.py) at {fit['frac']}: band {fit['band']}, icode {fit['icode']}, DAC gain "
          f"{fit['dac_gain']:.4f}, lock point {fit['lock_s'] * 1e12:.1f} ps, 16 Iu {fit['i16_a'] * 1e6:.2f} uA, "
          f"Kv {kv / 1e9:.3f} GHz/V at {v0:.4f} V; {a.settle} periods from lock, then {a.periods}; "
          f"splits {' '.join(map(str, q[:8]))} ...")
    print(f"frac_sideband_model_dbc = {spur:.4f}")
    print(f"model_kv_hz_per_v = {kv:.6g}")
    print(f"model_v0 = {v0:.5f}")
    print(f"model_cpu_s = {time.process_time() - t0:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
