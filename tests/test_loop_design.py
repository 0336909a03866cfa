"""Tests of model/loop_design.py: a hand-worked answer, tolerances that catch a factor of 2,
and bad input that must fail."""

import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import loop_design as ld  # noqa: E402

# The hand-worked case of the module's comment: Icp 100 uA, Kvco 1 GHz/V, N 10, w_c 1e7 rad/s,
# C1/C2 = 8: Ct 300 pF, C1 266.667 pF, C2 33.333 pF, R 1125 ohm, PM 53.130 deg.
HAND = dict(kvco=1e9, icp=100e-6, n=10.0, fc=1e7 / (2 * math.pi), b=8.0)


def test_hand_case_components():
    r, c1, c2 = ld.components_for_crossover(**HAND)
    assert r == pytest.approx(1125.0, rel=1e-6)
    assert c1 == pytest.approx(266.6667e-12, rel=1e-5)
    assert c2 == pytest.approx(33.33333e-12, rel=1e-5)


def test_hand_case_measured():
    r, c1, c2 = ld.components_for_crossover(**HAND)
    m = ld.measure(HAND["kvco"], HAND["icp"], HAND["n"], r, c1, c2, fref=1e12)
    assert m["fc"] == pytest.approx(HAND["fc"], rel=1e-5)
    assert m["pm"] == pytest.approx(53.1301, abs=1e-3)
    h = ld.closed_loop_db(m["fc"], HAND["kvco"], HAND["icp"], HAND["n"], r, c1, c2)
    assert float(h) == pytest.approx(0.9691, abs=1e-3)


def test_ratio_from_pm():
    # sqrt(1 + b) = tan(45 + PM/2): PM 60 gives tan(75 deg)^2 - 1 = 12.928.
    assert ld.ratio_from_pm(60.0) == pytest.approx(math.tan(math.radians(75)) ** 2 - 1, rel=1e-12)
    assert ld.ratio_from_pm(60.0) == pytest.approx(12.928, abs=1e-3)


def test_design_meets_its_bandwidth():
    b = ld.ratio_from_pm(68.0)
    r, c1, c2 = ld.design(5e9, 64e-6, 16.125, 5e6, b)
    m = ld.measure(5e9, 64e-6, 16.125, r, c1, c2)
    assert m["f3db"] == pytest.approx(5e6, rel=1e-4)
    assert m["pm"] == pytest.approx(68.0, abs=0.01)


def test_factor_of_two_is_caught():
    # Twice the pump current at the same components: the crossover moves by far more than the
    # tolerance the tests use (a factor-2 slip in Icp, Kvco or N cannot pass as the design).
    b = ld.ratio_from_pm(68.0)
    r, c1, c2 = ld.design(5e9, 64e-6, 16.125, 5e6, b)
    m1 = ld.measure(5e9, 64e-6, 16.125, r, c1, c2)
    m2 = ld.measure(5e9, 128e-6, 16.125, r, c1, c2)
    m3 = ld.measure(5e9, 64e-6, 2 * 16.125, r, c1, c2)
    assert m2["f3db"] / m1["f3db"] > 1.3
    assert m3["f3db"] / m1["f3db"] < 0.77
    # The design for twice Icp doubles the capacitors and halves R, exactly.
    r2, c12, c22 = ld.design(5e9, 128e-6, 16.125, 5e6, b)
    assert (r2 / r, c12 / c1, c22 / c2) == pytest.approx((0.5, 2.0, 2.0), rel=1e-6)


def test_radian_not_hertz():
    # A Kvco read as rad/s/V instead of Hz/V would move the crossover by 2 pi.
    r, c1, c2 = ld.components_for_crossover(**HAND)
    m = ld.measure(HAND["kvco"] * 2 * math.pi, HAND["icp"], HAND["n"], r, c1, c2, fref=1e12)
    assert m["fc"] / HAND["fc"] > 3.0


@pytest.mark.parametrize("args", [
    dict(kvco=-5e9, icp=64e-6, n=16.125, bw=5e6, b=20.0),
    dict(kvco=5e9, icp=0.0, n=16.125, bw=5e6, b=20.0),
    dict(kvco=5e9, icp=64e-6, n=float("nan"), bw=5e6, b=20.0),
    dict(kvco=5e9, icp=64e-6, n=16.125, bw=50e6, b=20.0),   # beyond fref/10
    dict(kvco=5e9, icp=64e-6, n=16.125, bw=5e6, b=0.0),
])
def test_bad_input_fails(args):
    with pytest.raises(ValueError):
        ld.design(**args)


@pytest.mark.parametrize("pm", [0.0, 90.0, -10.0, 120.0])
def test_bad_phase_margin_fails(pm):
    with pytest.raises(ValueError):
        ld.ratio_from_pm(pm)


def run(*args):
    return subprocess.run([sys.executable, str(ROOT / "model" / "loop_design.py"), *args],
                          capture_output=True, text=True)


def test_cli_check_passes():
    p = run("--check")
    assert p.returncode == 0 and "check: PASS" in p.stdout


def test_cli_bad_input_exits_non_zero():
    assert run("--kvco", "5e9", "--icp", "-1", "--n", "16.125").returncode != 0
    assert run("--kvco", "5e9", "--n", "16.125").returncode != 0          # missing --icp
    assert run("--kvco", "five", "--icp", "64e-6", "--n", "16.125").returncode != 0


def test_cli_prints_bandwidth():
    p = run("--kvco", "5e9", "--icp", "64e-6", "--n", "16.125", "--bw", "5e6")
    assert p.returncode == 0
    line = next(l for l in p.stdout.splitlines() if l.startswith("closed-loop -3 dB bandwidth"))
    assert float(line.split("=")[1].split()[0]) == pytest.approx(5e6, rel=1e-4)
