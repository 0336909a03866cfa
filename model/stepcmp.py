#!/usr/bin/env python3
"""The step bench's comparison (the specification's row model_step): the output-phase response of
the transistor loop to a reference phase step against the model's, both sampled once a reference
period, and the largest difference as a share of the step.

    model_err_pct = 100 max_n |theta_tr(n) - theta_model(n)| / |step|

over every reference edge n that the transistor run gives after the step (the first is the
first delayed edge, n = 0). theta is the delay of the output against the ideal grid, less its
mean at the two reference edges before the step (benches/lib/loopdeck.tcl, loopdeck::phase_step):
a step of +S sends both to +S.

The transistors' response is the difference of two runs of the same deck, with the step and
without it (benches/model.tcl step), so that what is left of the deck's start cancels. The
model's (model_response) is the same difference in the model's terms: two runs of the loop from
lock at the channel (model/pll.py simulate), one with the reference late by the step from the
comparison whose split sequence is the transistors' (at 16+1/8 the split runs 2, 4, ... 14, 0 and
the output phase ripples with it by a fraction of a ps), each taken less its mean at the same two
edges before the step. So the base, the ripple and its cancellation stand alike in both.

Usage: python3 model/stepcmp.py PARAMS.json STEP.json [--out DIR]
  STEP.json: {"t": [s ...], "theta": [s ...], "k": [split ...], "k_before": [split, split],
  "step_s": S, "band": B, "icode": I, "frac": N+F}, the transistor run's response. Prints
  model_err_pct, the worst period and its two values, and writes DIR/step_compare.csv (n, t_ns,
  theta_transistors_ps, theta_model_ps).
"""

import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import pll  # noqa: E402


def compare(theta_tr, theta_model, step):
    """(error in % of the step, the index of the largest difference). Both responses are lists
    of seconds, one a reference period, of equal length (two or more)."""
    a = np.asarray(theta_tr, dtype=float)
    b = np.asarray(theta_model, dtype=float)
    if a.ndim != 1 or a.shape != b.shape or a.size < 2:
        raise ValueError(f"the responses hold {a.size} and {b.size} samples: need two equal lists of two or more")
    if not (np.all(np.isfinite(a)) and np.all(np.isfinite(b))):
        raise ValueError("a response holds a value that is not a number")
    if not (isinstance(step, (int, float)) and math.isfinite(step) and step != 0):
        raise ValueError(f"the step must be a non-zero number of seconds, not {step!r}")
    diff = np.abs(a - b)
    i = int(np.argmax(diff))
    return 100.0 * float(diff[i]) / abs(step), i


def model_response(p, n_int, frac, step, k_after, k_before, band, icode, settle_min=40, search=64):
    """The model's response (s) at len(k_after) reference edges after a reference step of `step`
    seconds: theta of a run with the step less theta of the same run without it, each less its
    mean at the two comparisons before the step, the runs aligned to the transistors' splits (the
    step comes at the first comparison n >= settle_min whose two splits before and len(k_after)
    splits from it on are k_before and k_after; the split does not depend on the step). Returns
    (response array, the step's comparison). Fails when no comparison within `search` of
    settle_min gives the transistors' splits."""
    k_after = [int(k) for k in k_after]
    k_before = [int(k) for k in k_before]
    periods = len(k_after)
    if periods < 2 or len(k_before) != 2:
        raise ValueError(f"need two splits before the step and two or more after, not {len(k_before)} and {periods}")
    free = pll.simulate(p, n_int, frac, band, icode, settle_min + search + periods)
    q = [int(x) for x in free["q"]]
    want = k_before + k_after
    for settle in range(settle_min, settle_min + search):
        if q[settle - 2:settle + periods] == want:
            break
    else:
        raise ValueError(f"the model's splits ({' '.join(map(str, q[settle_min - 2:settle_min + 14]))} ...) never run as "
                         f"the transistors' ({' '.join(map(str, want[:16]))} ...)")
    res = pll.simulate(p, n_int, frac, band, icode, settle + periods,
                       ref_delay=lambda n: step if n >= settle else 0.0)
    if [int(x) for x in res["q"][settle - 2:]] != want:
        raise ValueError("the model's splits moved with the step")
    th = res["theta"][:settle + periods]
    th0 = free["theta"][:settle + periods]
    rel = (th[settle:] - 0.5 * (th[settle - 2] + th[settle - 1])) - (th0[settle:] - 0.5 * (th0[settle - 2] + th0[settle - 1]))
    return rel, settle


def main(argv=None):
    a = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    a.add_argument("params")
    a.add_argument("step")
    a.add_argument("--out", default=".")
    args = a.parse_args(argv)
    p = pll.Params.from_json(args.params)
    s = json.loads(Path(args.step).read_text())
    for key in ("t", "theta", "k", "k_before", "step_s", "band", "icode", "frac"):
        if key not in s:
            raise SystemExit(f"stepcmp: {args.step} has no {key}")
    t, th, step = s["t"], s["theta"], float(s["step_s"])
    if len(t) != len(th) or len(t) != len(s["k"]) or len(t) < 2:
        raise SystemExit(f"stepcmp: {args.step}: {len(t)} times, {len(th)} phases and {len(s['k'])} splits")
    frac = float(s["frac"])
    n_int = int(math.floor(frac))
    try:
        model, settle = model_response(p, n_int, frac - n_int, step, s["k"], s["k_before"], int(s["band"]), int(s["icode"]))
    except ValueError as e:
        raise SystemExit(f"stepcmp: {e}")
    err, i = compare(th, model, step)
    with open(Path(args.out) / "step_compare.csv", "w") as h:
        h.write("n,t_ns,theta_transistors_ps,theta_model_ps\n")
        for n, (tt, x, y) in enumerate(zip(t, th, model)):
            h.write(f"{n},{tt * 1e9:.4f},{x * 1e12:.4f},{y * 1e12:.4f}\n")
    print(f"# step {step * 1e12:.2f} ps over {len(th)} reference periods: largest difference at period {i} "
          f"(transistors {th[i] * 1e12:.3f} ps, model {model[i] * 1e12:.3f} ps); final values "
          f"{th[-1] * 1e12:.3f} and {model[-1] * 1e12:.3f} ps")
    print(f"# the model's run: the step at its comparison {settle} from lock, splits {' '.join(str(int(k)) for k in s['k'][:8])} ... "
          "as the transistors'")
    print(f"model_err_pct = {err:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
