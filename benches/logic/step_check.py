#!/usr/bin/env python3
"""Compares the logic bench's real-number loop model with the phase-domain model: the output
phase after the same reference phase step, once a reference period.

    python3 benches/logic/step_check.py STEP_SV.TXT STEP_PY.TXT MODEL_PARAMS.SVH

STEP_SV.TXT  the SystemVerilog model's record, "n theta" a line (theta in s at comparison n), from
             reset; the step comes at comparison S_SETTLE.
STEP_PY.TXT  model/pll.py's run of phase_step for the same case, whole, "n theta" a line.
MODEL_PARAMS.SVH  gives S_SETTLE, S_STEP, S_PERIODS and S_PATTERN (benches/logic/model_params.py).

Both records carry the residue's pattern (S_PATTERN periods long) on top of the response. Each is
taken less its own pattern and mean, measured over the REF periods before the step (a whole
number of patterns; the SystemVerilog record starts from reset, so its first periods settle);
the difference of the two responses over the S_PERIODS periods from the step, largest and rms,
in % of the step. Prints step_diff_pct (the largest) and step_rms_pct; exits 1 when
step_diff_pct exceeds TOL_PCT, and 2 on a missing or garbled input.
"""

import math
import re
import sys

TOL_PCT = 5.0
REF = 96


def read_svh(path):
    text = open(path).read()
    out = {}
    for name in ("S_SETTLE", "S_STEP", "S_PERIODS", "S_PATTERN"):
        m = re.search(rf"^\s*{name} = ([^;]+);", text, re.M)
        if not m:
            raise ValueError(f"{path}: no {name}")
        out[name] = float(m.group(1))
    return int(out["S_SETTLE"]), out["S_STEP"], int(out["S_PERIODS"]), int(out["S_PATTERN"])


def read_sv(path):
    """A record of "n theta" lines (the SystemVerilog model's, or the Python run's)."""
    theta = {}
    for i, line in enumerate(open(path)):
        parts = line.split()
        if not parts:
            continue
        if len(parts) != 2:
            raise ValueError(f"{path}:{i + 1}: expected 'n theta', got {line.strip()!r}")
        n, t = int(parts[0]), float(parts[1])
        if not math.isfinite(t):
            raise ValueError(f"{path}:{i + 1}: theta is not a number")
        theta[n] = t
    return theta


def response(rec, settle, periods, pattern, ref, who):
    """rec's response from the step, less its pattern and mean over the ref periods before it."""
    if pattern < 1 or ref % pattern:
        raise ValueError(f"{ref} periods are not a whole number of patterns of {pattern}")
    missing = [n for n in range(settle - ref, settle + periods) if n not in rec]
    if missing:
        raise ValueError(f"the {who} record lacks comparisons {missing[0]} .. ({len(missing)} of them)")
    base = {}
    for p in range(pattern):
        vals = [rec[n] for n in range(settle - ref, settle) if n % pattern == p]
        base[p] = sum(vals) / len(vals)
    return [rec[settle + j] - base[(settle + j) % pattern] for j in range(periods)]


def compare(sv, py, settle, step, periods, pattern=1, ref=REF):
    """(largest, rms) difference in % of the step between the two responses."""
    if step == 0:
        raise ValueError("the step is zero")
    a = response(sv, settle, periods, pattern, ref, "SystemVerilog")
    b = response(py, settle, periods, pattern, ref, "Python")
    d = [x - y for x, y in zip(a, b)]
    big = max(abs(x) for x in d) / abs(step) * 100
    rms = math.sqrt(sum(x * x for x in d) / len(d)) / abs(step) * 100
    return big, rms


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        settle, step, periods, pattern = read_svh(argv[2])
        big, rms = compare(read_sv(argv[0]), read_sv(argv[1]), settle, step, periods, pattern)
    except (OSError, ValueError) as e:
        print(f"step_check: {e}", file=sys.stderr)
        return 2
    print(f"step: {periods} periods after a {step * 1e12:.1f} ps reference step, "
          f"SystemVerilog model against model/pll.py")
    print(f"step_diff_pct = {big:.3f}")
    print(f"step_rms_pct = {rms:.3f}")
    return 0 if big <= TOL_PCT else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
