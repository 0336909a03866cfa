#!/usr/bin/env python3
"""Loop-filter design of the deltatile synthesizer: the passive second-order RC filter (series R
with C1, in parallel with C2, from the pump node to vss) for a type II charge-pump loop.

The loop, in the continuous-time approximation (phase in radians of the divided clock):

    PFD/DAC gain        Kpd  = Icp / (2 pi)                       [A/rad]
    filter impedance    Z(s) = (1 + s R C1) / (s Ct (1 + s R C1 C2 / Ct)),   Ct = C1 + C2
    VCO                 Kv(s) = 2 pi Kvco / s                     [rad/s/V, Kvco in Hz/V]
    divider             1 / N
    open loop           L(s) = Icp Kvco Z(s) / (N s)
    output-phase transfer  H(s) = N L(s) / (1 + L(s)),  normalised to its value N at DC.

The offset tri-state PFD/DAC delivers Icp times the timing error each reference period (the up
pulse is 16 units for a fixed width, the down pulse 16 units from phi0, less k units over one
VCO period), so its gain is Icp per second of error, Icp/(2 pi) per radian: the tri-state PFD
gain alpha = 1 of the loop-gain equation of Meninger's thesis, section 5.2.1.

With the zero w_z = 1/(R C1), the pole w_p = Ct/(R C1 C2) = w_z (1 + b), b = C1/C2, the phase
margin is largest at the crossover w_c = sqrt(w_z w_p) = w_z sqrt(1 + b), where

    PM = atan(sqrt(1 + b)) - atan(1 / sqrt(1 + b)),   so  sqrt(1 + b) = tan(45 deg + PM/2),

and |L(j w_c)| = 1 gives the capacitance and the resistor:

    Ct = Icp Kvco sqrt(1 + b) / (N w_c^2),   C2 = Ct / (1 + b),   C1 = b C2,
    R  = sqrt(1 + b) / (w_c C1).

The closed-loop -3 dB bandwidth over the crossover depends on b alone (for PM = 60 deg it is
about 1.57), so the crossover is set from the target bandwidth by that ratio, computed from the
transfer itself, and every printed figure (crossover, phase margin, -3 dB bandwidth, peaking)
is measured again from L(s) built from the computed R, C1, C2.

Sampling: the PFD compares once a reference period. Its zero-order-hold view adds about half a
reference period of delay, a phase lag of w_c Tref / 2 at the crossover, which is printed and
taken off the phase margin as an estimate; the continuous-time approximation holds while the
crossover is well below fref / pi (at 5 MHz of bandwidth and 250 MHz of reference it is about
fref / 75).

Known case (--check), worked by hand: Icp = 100 uA, Kvco = 1 GHz/V, N = 10, w_c = 1e7 rad/s,
b = 8 (sqrt(1 + b) = 3):
    Ct = 1e-4 * 1e9 * 3 / (10 * 1e14) = 300 pF, C2 = 300/9 = 33.333 pF, C1 = 266.667 pF,
    R  = 3 / (1e7 * 266.667e-12) = 1125 ohm,
    PM = atan(3) - atan(1/3) = 71.565 - 18.435 = 53.130 deg,
    at w_c: L = 1 at -126.870 deg = -0.6 - 0.8j, |1 + L| = |0.4 - 0.8j| = 0.894427,
    |H(j w_c)| / N = 1.118034, i.e. +0.969 dB.

Usage: python3 model/loop_design.py --kvco 5e9 --icp 64e-6 --n 16.125 --bw 5e6 [--pm 60 | --ratio B]
       python3 model/loop_design.py --check
"""

import argparse
import math
import sys

import numpy as np
from scipy.optimize import brentq

FREF = 250e6          # reference, Hz (the specification)
TUP = 500e-12         # up-pulse width of the offset PFD in lock, s
PM_DEFAULT = 68.0    # deg: keeps peaking under 2 dB with R and C both at x0.8 (see the README of dev)


def ratio_from_pm(pm_deg):
    """C1/C2 that gives the phase margin pm_deg at the optimum crossover."""
    if not 0.0 < pm_deg < 90.0:
        raise ValueError(f"phase margin must lie between 0 and 90 degrees, not {pm_deg}")
    x = math.tan(math.radians(45.0 + pm_deg / 2.0))
    return x * x - 1.0


def check_positive(**values):
    for name, value in values.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise ValueError(f"{name} must be a positive finite number, not {value!r}")


def open_loop(f, kvco, icp, n, r, c1, c2):
    """L(j 2 pi f) of the charge-pump loop with the passive second-order filter."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    ct = c1 + c2
    z = (1 + s * r * c1) / (s * ct * (1 + s * r * c1 * c2 / ct))
    return icp * kvco * z / (n * s)


def closed_loop_db(f, *loop):
    """|H(j 2 pi f)| / N in dB: the output-phase transfer normalised to its DC value."""
    lf = open_loop(f, *loop)
    return 20 * np.log10(np.abs(lf / (1 + lf)))


def components_for_crossover(kvco, icp, n, fc, b):
    """R, C1, C2 that put the optimum crossover at fc with C1/C2 = b."""
    check_positive(kvco=kvco, icp=icp, n=n, fc=fc, b=b)
    wc = 2 * math.pi * fc
    x = math.sqrt(1 + b)
    ct = icp * kvco * x / (n * wc * wc)
    c2 = ct / (1 + b)
    c1 = b * c2
    r = x / (wc * c1)
    return r, c1, c2


def measure(kvco, icp, n, r, c1, c2, fref=FREF):
    """Crossover, phase margin, -3 dB bandwidth and peaking measured from the transfer."""
    check_positive(kvco=kvco, icp=icp, n=n, r=r, c1=c1, c2=c2, fref=fref)
    loop = (kvco, icp, n, r, c1, c2)
    # |L| falls monotonically (two integrators, one zero, one pole above it): one crossing.
    lo, hi = 1.0, fref * 10
    fc = brentq(lambda f: abs(open_loop(f, *loop)) - 1.0, lo, hi, xtol=1e-6, rtol=1e-12)
    pm = 180.0 + math.degrees(np.angle(open_loop(fc, *loop)))
    f = np.logspace(math.log10(fc) - 3, math.log10(fc) + 3, 60001)
    h = closed_loop_db(f, *loop)
    peak_i = int(np.argmax(h))
    above = np.nonzero(h[peak_i:] < -10 * math.log10(2))[0]
    if above.size == 0:
        raise ValueError("the closed-loop response does not fall 3 dB within the swept range")
    j = peak_i + int(above[0])
    f3 = brentq(lambda x: closed_loop_db(x, *loop) + 10 * math.log10(2), f[j - 1], f[j],
                xtol=1e-6, rtol=1e-12)
    lag = math.degrees(2 * math.pi * fc / fref / 2)
    return {"fc": fc, "pm": pm, "f3db": f3, "peaking_db": max(h[peak_i], 0.0),
            "sampling_lag_deg": lag, "fz": 1 / (2 * math.pi * r * c1),
            "fp": (c1 + c2) / (2 * math.pi * r * c1 * c2)}


def design(kvco, icp, n, bw, b, fref=FREF):
    """R, C1, C2 whose closed-loop -3 dB bandwidth is bw, with C1/C2 = b."""
    check_positive(kvco=kvco, icp=icp, n=n, bw=bw, b=b, fref=fref)
    if bw > fref / 10:
        raise ValueError(f"bandwidth {bw:g} Hz is beyond fref/10: the continuous-time "
                         "approximation does not hold there")
    # The -3 dB bandwidth over the crossover depends on b only: measure it once at fc = bw.
    trial = measure(kvco, icp, n, *components_for_crossover(kvco, icp, n, bw, b), fref=1e3 * bw)
    fc = bw * trial["fc"] / trial["f3db"]
    return components_for_crossover(kvco, icp, n, fc, b)


def report(kvco, icp, n, r, c1, c2, fref=FREF, tup=TUP):
    m = measure(kvco, icp, n, r, c1, c2, fref)
    lines = [
        f"R  = {r:.6g} ohm",
        f"C1 = {c1:.6g} F",
        f"C2 = {c2:.6g} F",
        f"C1/C2 = {c1 / c2:.4g}",
        f"zero fz = {m['fz']:.6g} Hz, pole fp = {m['fp']:.6g} Hz",
        f"crossover fc = {m['fc']:.6g} Hz",
        f"phase margin = {m['pm']:.3f} deg (continuous time)",
        f"sampling: PFD lag at fc about {m['sampling_lag_deg']:.2f} deg (half a reference "
        f"period), margin about {m['pm'] - m['sampling_lag_deg']:.2f} deg; fref/fc = {fref / m['fc']:.1f}",
        f"closed-loop -3 dB bandwidth = {m['f3db']:.6g} Hz",
        f"peaking = {m['peaking_db']:.3f} dB",
        f"up-pulse step on C2 = {1e3 * icp * tup / c2:.3f} mV ({icp * tup * 1e15:.1f} fC in {tup * 1e12:.0f} ps)",
    ]
    return m, lines


def run_check():
    """The hand-worked case of the module's comment."""
    r, c1, c2 = components_for_crossover(1e9, 100e-6, 10, 1e7 / (2 * math.pi), 8.0)
    m = measure(1e9, 100e-6, 10, r, c1, c2, fref=1e12)
    h_c = closed_loop_db(m["fc"], 1e9, 100e-6, 10, r, c1, c2)
    expected = {"R": (r, 1125.0), "C1": (c1, 266.6667e-12), "C2": (c2, 33.33333e-12),
                "fc": (m["fc"], 1e7 / (2 * math.pi)), "PM": (m["pm"], 53.1301),
                "|H(fc)| dB": (float(h_c), 0.9691)}
    failed = 0
    for name, (got, want) in expected.items():
        ok = abs(got - want) <= 1e-4 * abs(want)
        failed += not ok
        print(f"check {name}: {got:.6g} (hand {want:.6g}) {'ok' if ok else 'FAIL'}")
    print("check:", "PASS" if failed == 0 else f"FAIL ({failed})")
    return 0 if failed == 0 else 1


def main(argv=None):
    p = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    p.add_argument("--kvco", type=float, help="VCO gain, Hz/V")
    p.add_argument("--icp", type=float, help="pump current (16 units), A")
    p.add_argument("--n", type=float, help="ratio N + F")
    p.add_argument("--bw", type=float, default=5e6, help="closed-loop -3 dB bandwidth, Hz")
    p.add_argument("--fref", type=float, default=FREF, help="reference, Hz")
    p.add_argument("--tup", type=float, default=TUP, help="up-pulse width in lock, s")
    g = p.add_mutually_exclusive_group()
    g.add_argument("--pm", type=float, help="phase margin, deg (default 68)")
    g.add_argument("--ratio", type=float, help="C1/C2")
    p.add_argument("--rc", nargs=2, type=float, metavar=("RFAC", "CFAC"), action="append",
                   help="also measure the same design with R x RFAC and C x CFAC (repeatable)")
    p.add_argument("--check", action="store_true", help="run the hand-worked known case")
    a = p.parse_args(argv)
    if a.check:
        return run_check()
    if a.kvco is None or a.icp is None or a.n is None:
        p.error("--kvco, --icp and --n are required (or --check)")
    try:
        b = a.ratio if a.ratio is not None else ratio_from_pm(PM_DEFAULT if a.pm is None else a.pm)
        r, c1, c2 = design(a.kvco, a.icp, a.n, a.bw, b, a.fref)
        _, lines = report(a.kvco, a.icp, a.n, r, c1, c2, a.fref, a.tup)
        print(f"design: Kvco {a.kvco:g} Hz/V, Icp {a.icp:g} A, N {a.n:g}, fref {a.fref:g} Hz, "
              f"target bandwidth {a.bw:g} Hz")
        print("\n".join(lines))
        for rfac, cfac in a.rc or []:
            m = measure(a.kvco, a.icp, a.n, r * rfac, c1 * cfac, c2 * cfac, a.fref)
            print(f"with R x {rfac:g}, C x {cfac:g}: fc {m['fc']:.4g} Hz, PM {m['pm']:.2f} deg, "
                  f"-3 dB {m['f3db']:.4g} Hz, peaking {m['peaking_db']:.3f} dB")
    except ValueError as e:
        print(f"loop_design: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
