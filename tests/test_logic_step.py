"""Tests of benches/logic/step_check.py, the comparison of the logic bench's loop model with the
phase-domain model after a reference phase step: known differences in % of the step (equal
responses, a scaled one, one a period late, a constant offset and a periodic pattern that the
baseline removes), and inputs that must fail (a missing comparison, a garbled line, a zero step,
a baseline that is not a whole number of patterns, a missing file)."""

import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "logic"))
import step_check as sc  # noqa: E402

STEP = 20e-12
SETTLE = 150
PERIODS = 40


def response(j):
    """A made-up step response: 1 - exp(-j / 10), times the step."""
    return STEP * (1 - math.exp(-j / 10.0))


def record(resp, offset=0.0, scale=1.0, settle=SETTLE, pattern=None):
    """A whole record: offset before the step, then offset + scale x the response; a pattern
    (a list, repeating with n) on top of both."""
    rec = {n: offset for n in range(settle)}
    for j, t in enumerate(resp):
        rec[settle + j] = offset + scale * t
    if pattern:
        for n in rec:
            rec[n] += pattern[n % len(pattern)]
    return rec


RESP = [response(j) for j in range(PERIODS)]
PY = record(RESP)


def test_equal_responses_differ_by_zero():
    big, rms = sc.compare(record(RESP), PY, SETTLE, STEP, PERIODS)
    assert big == pytest.approx(0.0, abs=1e-9) and rms == pytest.approx(0.0, abs=1e-9)


def test_constant_offset_is_taken_off():
    big, _ = sc.compare(record(RESP, offset=3e-12), PY, SETTLE, STEP, PERIODS)
    assert big == pytest.approx(0.0, abs=1e-9)


def test_scaled_response_gives_its_scale():
    # 1.1 x the response: the largest difference is 0.1 x its largest value, 0.1 x (1 - e^-3.9)
    big, rms = sc.compare(record(RESP, scale=1.1), PY, SETTLE, STEP, PERIODS)
    assert big == pytest.approx(10 * (1 - math.exp(-3.9)), rel=1e-9)
    # and in the other order the same size
    big2, _ = sc.compare(record(RESP), record(RESP, scale=1.1), SETTLE, STEP, PERIODS)
    assert big2 == pytest.approx(big, rel=1e-9)
    assert 0 < rms < big


def test_pattern_is_taken_off():
    pat = [1e-12, -2e-12, 0.5e-12, 0.5e-12]
    big, _ = sc.compare(record(RESP, pattern=pat), PY, SETTLE, STEP, PERIODS, pattern=4)
    assert big == pytest.approx(0.0, abs=1e-9)
    # without taking it off, the pattern's largest excursion from its mean shows: 2 ps of 20
    big1, _ = sc.compare(record(RESP, pattern=pat), PY, SETTLE, STEP, PERIODS, pattern=1)
    assert big1 == pytest.approx(10.0, rel=1e-6)


def test_one_period_late_is_seen():
    late = [0.0] + RESP[:-1]
    big, _ = sc.compare(record(late), PY, SETTLE, STEP, PERIODS)
    # the largest step of the response between neighbours: at j = 0, (1 - e^-0.1) x 100
    assert big == pytest.approx(100 * (1 - math.exp(-0.1)), rel=1e-9)


def test_missing_comparison_fails():
    sv = record(RESP)
    del sv[SETTLE + 5]
    with pytest.raises(ValueError, match="SystemVerilog record lacks"):
        sc.compare(sv, PY, SETTLE, STEP, PERIODS)


def test_short_python_response_fails():
    short = {n: t for n, t in PY.items() if n < SETTLE + 10}
    with pytest.raises(ValueError, match="Python record lacks"):
        sc.compare(record(RESP), short, SETTLE, STEP, PERIODS)


def test_baseline_of_part_patterns_fails():
    with pytest.raises(ValueError, match="whole number"):
        sc.compare(record(RESP), PY, SETTLE, STEP, PERIODS, pattern=5)


def test_zero_step_fails():
    with pytest.raises(ValueError, match="zero"):
        sc.compare(record(RESP), PY, SETTLE, 0.0, PERIODS)


def test_garbled_inputs_fail(tmp_path):
    bad = tmp_path / "sv.txt"
    bad.write_text("0 1e-12\n1 2e-12 3\n")
    with pytest.raises(ValueError, match="expected"):
        sc.read_sv(bad)
    nan = tmp_path / "py.txt"
    nan.write_text("0 1e-12\n1 nan\n")
    with pytest.raises(ValueError, match="not a number"):
        sc.read_sv(nan)
    svh = tmp_path / "p.svh"
    svh.write_text("    S_SETTLE = 300;\n    S_STEP = 2e-11;\n    S_PERIODS = 160;\n")
    with pytest.raises(ValueError, match="S_PATTERN"):
        sc.read_svh(svh)


def test_command_line_passes_fails_and_refuses(tmp_path):
    svh = tmp_path / "p.svh"
    svh.write_text(f"    S_SETTLE = {SETTLE};\n    S_STEP = {STEP!r};\n    S_PERIODS = {PERIODS};\n"
                   "    S_PATTERN = 1;\n")
    py = tmp_path / "py.txt"
    py.write_text("".join(f"{n} {t!r}\n" for n, t in sorted(PY.items())))
    good = tmp_path / "good.txt"
    good.write_text("".join(f"{n} {t!r}\n" for n, t in sorted(record(RESP).items())))
    far = tmp_path / "far.txt"
    far.write_text("".join(f"{n} {t!r}\n" for n, t in sorted(record(RESP, scale=1.2).items())))
    run = lambda sv: subprocess.run([sys.executable, str(ROOT / "benches/logic/step_check.py"),
                                     str(sv), str(py), str(svh)], capture_output=True, text=True)
    r = run(good)
    assert r.returncode == 0 and "step_diff_pct = 0.000" in r.stdout
    r = run(far)
    assert r.returncode == 1 and "step_diff_pct = " in r.stdout
    r = run(tmp_path / "missing.txt")
    assert r.returncode == 2 and "step_diff_pct" not in r.stdout
