#!/usr/bin/env python3
"""The phase-domain model of the deltatile synthesizer (Meninger, *Low Phase Noise, High
Bandwidth Frequency Synthesis Techniques*, sections 4.1.4 and 5.2), its parameters measured by
the block benches at one corner (benches/model.tcl).

Variables. Every phase is a time in seconds. d(t) is the delay of the VCO's rising edges against
the ideal grid of (N + F) x fref; it is also the delay of the divided clock, so the divider has a
gain of 1 in these units. A reference edge n comes at t_ref = n T + phi_ref(n), T = 1 / fref.

The VCO. In band b the ring runs at f_b(v), the tuning curve measured by the ring bench (a
monotone cubic through its points). Against the channel's frequency fc the delay moves as

    dd/dt = -(f_b(v(t)) - fc) / fc,                       (1)

and in the linear model f_b(v) = fc + Kv (v - v0), Kv = f_b'(v0) at the control voltage v0
where f_b(v0) = fc.

The divider. The accumulator adds F each divider cycle; after update n its content r_n (0..1 of a
VCO period) says how early the divider edge n comes (rtl/frac_acc.sv), so

    t_phi0(n) = n T - L0 - r_n Tv + d(t_phi0(n)),         t_phi1(n) = t_phi0(n) + Tv(t),  (2)

with Tv = 1 / fc and Tv(t) = 1 / f_b(v(t)) the VCO's own period; L0 is the lock point of the
PFD/DAC at k = 0 (t_ref - t_phi0 at which the net charge is zero, from the charge bench).

The charge box (Meninger 4.1.1 and 4.2.2; spice/pfddac.sp). Per comparison the pump drives
piecewise-constant currents into the filter node cp: unit i (current Iu_i) conducts from phi0 to
the reference edge when it is on phi0, from phi1 to the reference edge when it is on phi1; the
up source (Iup) from the reference edge for Tup', where Iup Tup' = 16 Iu L0 (the up pulse and
the switches' fixed charge together, so that the charge is zero at the lock point). The DAC's
gain g and bend b(k) (charge bench) enter as: the units on phi1 start g Tv after phi0, and the
k units remove b(k) Iu Tv more than g k Iu Tv. The net charge into cp at k = 0 and k = 16, all
units equal and phi1 before the reference edge, is therefore

    Q(0)  = Iup Tup' - 16 Iu (t_ref - t_phi0),
    Q(16) = Iup Tup' - 16 Iu (t_ref - t_phi0 - g Tv) + b(16) Iu Tv.       (3)

The pfd's reset comes Tup after both up and q1 are set (the pfd cell), so whenever phi1 comes
after the reference edge the up pulse runs from it to phi1 plus Tup', not for Tup' alone: with
phi0 before the reference and phi1 after it, the units on phi0 conduct from phi0 to the
reference edge, those on phi1 nothing, and up adds Iup (t_phi1 - t_ref); when the reference edge
comes before phi0, no down unit conducts (dn0 = q0 and not up, spice/pfd) and up runs from it
to phi1 plus Tup' (segments gives the three cases and their boundaries). A down pulse starts no
earlier than the end of the previous comparison's up pulse: the tri-state detector saturates
rather than slips.

The sigma-delta split (rtl/residue_mod.sv, Meninger 4.2.1): x = 16 r_n w + c, v = x + e,
q = floor(v) saturated to 0..16, e <- v - floor(v); w is the DAC-gain trim word (1 = unity), c
the shape correction (0 here). The q units on phi1 are units 0..q-1 (thermometer), or with the
dynamic matching (data-weighted averaging, Meninger 4.2.3) the q units that follow the last one
used, cyclically.

The filter (the lpf cell, exact): R1 in series with C1, in parallel with C2, from cp to vss; then
R2 from cp to vctrl with C3 from vctrl to vss, the third pole (R2 = C3 = 0: none, vctrl = cp;
Filter3 solves the three nodes in the eigenvectors of the network). Without it, with the total
charge Qt = C1 v1 + C2 v2 and u = v2 - v1, a constant current I for a time t gives exactly

    Qt(t) = Qt + I t,   u(t) = u_inf + (u - u_inf) exp(-lambda t),
    lambda = (C1 + C2) / (R1 C1 C2),   u_inf = I R1 C1 / (C1 + C2),        (4)

and v2 = (Qt + C1 u) / (C1 + C2), whose integral over the step (closed form) gives the mean
control voltage that (1) integrates.

Linear transfers (Meninger 5.2.1, with the sampling of the detector). The detector turns the
timing error te = phi_ref - d, sampled once a reference period, into a charge 16 Iu te, which the
filter and VCO turn into the delay response p(t) per coulomb:

    P(s) = Kv Z(s) / (fc s),   Z(s) = (1 + s R1 C1) / (s Ct (1 + s tau)),  tau = R1 C1 C2 / Ct,
    p(t) = Kv / (fc Ct) [ t + (a - tau) (1 - exp(-t / tau)) ],  a = R1 C1.

The open loop of the sampled loop is L(z) = 16 Iu sum_{n>=1} p(n T) z^-n (closed form below),
its continuous-time limit L_ct(s) = 16 Iu fref P(s). The output phase d(t) at a frequency f below
fref / 2 follows the reference phase as H = L_ct / (1 + L(e^{sT})) (normalised to 1 at DC), and
the VCO's own phase as E = 1 - H.

The loop in time runs in two forms with the same equations: simulate, one loop in Python numbers
(a comparison about 10 to 30 us of processor time, with every option: a reference phase, a
channel step, a white residue, the fast-lock mode), and Lockstep (simulate_dies), D dies at once
in NumPy arrays of shape (D,), every comparison one pass of array operations over the dies: each
die with its own units, up source, lock point, decision point and DAC gain (its lane), the
charge box's three cases in one chain of times (charge_bounds: minima and maxima in place of the
cases' branches), the filter in its modal form (ModeLanes), the trim's D lanes alongside
(model/dac_trim.py DacTrims). A pass costs about as much for 30 dies as for one (some 100 us: the
operations' own cost, not the numbers'), so the lockstep takes the trim's cold starts of many
dies (model/figures.py frac_spur, frac_spur_die; model/trim_reach.py), and simulate the single
runs. (The model's processor time a comparison, 20000 comparisons at 16+1/64 with the tt
parameters, dynamic matching and the trim, a scratch timing of 2026-12-22 05:44 UTC on the
shared machine at a load of 6.7: simulate 16.2 us; Lockstep 115.3, 106.6 and 116.6 us for 1, 8
and 30 dies.) A lane repeats simulate's operations in its order, so that with math's exp in place of
NumPy's it is simulate bit for bit; with NumPy's, whose exp differs from math's in the last bit
for some 5 % of arguments, its figures differ from simulate's in their last bits
(tests/test_lockstep.py). That holds for the filter with its third pole (Filter3, whose modal
form the lockstep takes); without it (r2_ohm = c3_f = 0) Filter.step's formula is not the modal
form's, and a lane is simulate to rounding only.

Usage: python3 model/pll.py PARAMS.json   prints the loop at the channel 16+1/8 of those parameters.
"""

from __future__ import annotations

import json
import math
import re
import sys
from dataclasses import dataclass, field, asdict
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

ROOT = Path(__file__).resolve().parents[1]
ICODE_TABLE = ROOT / "rtl" / "icode_table.svh"
REGS = ROOT / "rtl" / "regs.sv"
FREF = 250e6


# ----------------------------------------------------------------------------- parameters

@dataclass
class Params:
    """The loop's parameters at one corner, as the model bench measures them.

    bands        eight tuning curves: {"band": b, "vctrl": [V ...], "f_hz": [Hz ...]} (three or more
                 points; or one, at mid-window, for a band that no channel picks), or None for a
                 band not measured (band search then fails)
    vc_lo, vc_hi the pump's control window (V)
    iu_a         the unit current at mid-window for icode 0..15 (A)
    iup_ratio    the up source over sixteen units (1 = matched), at icode 7
    lock_s       the lock point at k = 0: t_ref - t_phi0 where the net charge is zero (s)
    tup_s        the up pulse width (s)
    dac_gain     the charge per unit of k over Iu Tv (1 = ideal)
    bend_k, bend_units  the charge's departure from the straight line in k, at those k, in Iu Tv
    bb_offset_s  bb's decision point less the lock point at k = 0 (s)
    r1_ohm, c1_f, c2_f  the filter, with the corner's rfac and cfac
    r2_ohm, c3_f the filter's third pole: R2 from cp to vctrl (the ring's node), C3 from vctrl to
                 vss (0 and 0: no pole, vctrl = cp)
    r1f_ohm      R1 with the fast-lock switch on (R5 and the gate across R1, measured on the lpf
                 cell by the model bench at mid-window); 0: the cell has no such switch
    unit_sigma   the unit currents' relative spread (one sigma) under mismatch
    units_rel    measured unit currents over their mean, one list of 16 a seed (may be empty)
    iup_sigma    the up source's relative spread over sixteen units
    die          per-seed dicts of a whole die's mismatch (the model bench): seed (int), units_rel
                 (16 unit currents over their mean), iup_ratio, lock_s, tup_s, bb_offset_s (that
                 seed's decision point less its own L0) and dac_gain; empty when not measured
    """
    corner: str
    source: str
    bands: list
    vc_lo: float
    vc_hi: float
    iu_a: list
    iup_ratio: float
    lock_s: float
    tup_s: float
    dac_gain: float
    bend_k: list
    bend_units: list
    bb_offset_s: float
    r1_ohm: float
    c1_f: float
    c2_f: float
    unit_sigma: float = 0.0
    units_rel: list = field(default_factory=list)
    r2_ohm: float = 0.0
    c3_f: float = 0.0
    iup_sigma: float = 0.0
    r1f_ohm: float = 0.0
    die: list = field(default_factory=list)
    fref_hz: float = FREF
    notes: dict = field(default_factory=dict)

    def __post_init__(self):
        if len(self.bands) != 8:
            raise ValueError(f"the parameters hold {len(self.bands)} bands, not 8")
        if all(b is None for b in self.bands):
            raise ValueError("no band is measured")
        for i, b in enumerate(self.bands):
            if b is None:
                continue                 # not measured (the step bench measures its band only)
            v, f = np.asarray(b["vctrl"], float), np.asarray(b["f_hz"], float)
            if int(b["band"]) != i or v.size not in (1,) and v.size < 3 or v.size != f.size:
                raise ValueError(f"band {i}: needs its number and one (mid-window) or three or more (vctrl, f_hz) points")
            if v.size == 1:
                if abs(v[0] - 0.5 * (self.vc_lo + self.vc_hi)) > 1e-3 or not f[0] > 0:
                    raise ValueError(f"band {i}: a single point must be at mid-window")
                continue
            if not (np.all(np.diff(v) > 0) and np.all(np.diff(f) > 0)):
                raise ValueError(f"band {i}: the tuning curve must rise with vctrl")
        if len(self.iu_a) != 16 or min(self.iu_a) <= 0:
            raise ValueError("iu_a must hold 16 positive unit currents (icode 0..15)")
        # A crossing's parameters (the model bench at a crossing of the supply's and the
        # temperature's ends: notes name vdd and temp) come from no charge deck: no lock point, up
        # pulse, DAC gain or bend, all five null together; only the bandwidths read them.
        charge = ("lock_s", "tup_s", "dac_gain", "bend_k", "bend_units")
        unmeasured = [n for n in charge if getattr(self, n) is None]
        if unmeasured and (len(unmeasured) != len(charge) or not self.is_crossing()):
            raise ValueError(f"{', '.join(unmeasured)} may be null only all together in a crossing's parameters "
                             "(notes with vdd and temp)")
        for name in ("r1_ohm", "c1_f", "c2_f", "lock_s", "tup_s", "dac_gain", "iup_ratio", "fref_hz"):
            value = getattr(self, name)
            if value is None and name in unmeasured:
                continue
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise ValueError(f"{name} must be a positive number, not {value!r}")
        if not (isinstance(self.r1f_ohm, (int, float)) and math.isfinite(self.r1f_ohm) and 0 <= self.r1f_ohm < self.r1_ohm):
            raise ValueError(f"r1f_ohm must be 0 (no fast-lock switch) or a positive number below r1_ohm, not {self.r1f_ohm!r}")
        if self.r2_ohm < 0 or self.c3_f < 0 or (self.c3_f > 0) != (self.r2_ohm > 0):
            raise ValueError("r2_ohm and c3_f must both be positive, or both 0 (no third pole)")
        if not self.vc_lo < self.vc_hi:
            raise ValueError("vc_lo must lie below vc_hi")
        if not unmeasured and (len(self.bend_k) != len(self.bend_units) or len(self.bend_k) < 2):
            raise ValueError("bend_k and bend_units must be two equal lists of two or more")
        for row in self.units_rel:
            if len(row) != 16:
                raise ValueError("each row of units_rel must hold 16 unit currents")
        if not isinstance(self.die, list):
            raise ValueError("die must be a list of per-seed dicts")
        for i, d in enumerate(self.die):
            check_die(i, d)

    def is_crossing(self):
        """Parameters measured at a crossing of the supply's and the temperature's ends (the notes
        name the point's vdd and temp), not at a corner's own point."""
        return isinstance(self.notes, dict) and "vdd" in self.notes and "temp" in self.notes

    @classmethod
    def from_json(cls, path):
        with open(path) as h:
            data = json.load(h)
        if not isinstance(data, dict):
            raise ValueError(f"{path}: not a JSON object")
        known = set(cls.__dataclass_fields__)
        unknown = set(data) - known - {"generated"}
        if unknown:
            raise ValueError(f"{path}: unknown keys {sorted(unknown)}")
        data.pop("generated", None)
        return cls(**data)

    def to_json(self, path, generated=""):
        data = {"generated": generated} if generated else {}
        data.update(asdict(self))
        with open(path, "w") as h:
            json.dump(data, h, indent=1)
            h.write("\n")


DIE_KEYS = ("seed", "units_rel", "iup_ratio", "lock_s", "tup_s", "bb_offset_s", "dac_gain")


def check_die(i, d):
    """One entry of Params.die: exactly DIE_KEYS, each of its kind."""
    if not isinstance(d, dict) or set(d) != set(DIE_KEYS):
        got = sorted(d) if isinstance(d, dict) else type(d).__name__
        raise ValueError(f"die[{i}] must hold exactly the keys {', '.join(DIE_KEYS)}, not {got}")
    if not isinstance(d["seed"], int) or isinstance(d["seed"], bool):
        raise ValueError(f"die[{i}]: seed must be an integer, not {d['seed']!r}")
    u = d["units_rel"]
    if (not isinstance(u, list) or len(u) != 16
            or not all(isinstance(x, (int, float)) and math.isfinite(x) and x > 0 for x in u)):
        raise ValueError(f"die[{i}] (seed {d['seed']}): units_rel must hold 16 positive numbers")
    for name in ("iup_ratio", "lock_s", "tup_s", "dac_gain"):
        v = d[name]
        if not (isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v) and v > 0):
            raise ValueError(f"die[{i}] (seed {d['seed']}): {name} must be a positive number, not {v!r}")
    v = d["bb_offset_s"]
    if not (isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v)):
        raise ValueError(f"die[{i}] (seed {d['seed']}): bb_offset_s must be a number, not {v!r}")


def read_icode_table(path=ICODE_TABLE):
    """The per-band pump-current codes, bands 0..7, from the one line of rtl/icode_table.svh."""
    text = Path(path).read_text()
    lines = [ln for ln in text.splitlines() if "ICODE_TABLE" in ln and not ln.lstrip().startswith("//")]
    if len(lines) != 1:
        raise ValueError(f"{path}: expected one ICODE_TABLE line, found {len(lines)}")
    codes = [int(c) for c in re.findall(r"4'd(\d+)", lines[0])]
    if len(codes) != 8 or any(c > 15 for c in codes):
        raise ValueError(f"{path}: the ICODE_TABLE line holds {codes}, not eight codes 0..15")
    return codes


def read_fast_lock(path=REGS):
    """(cycles, icode): the fast-lock mode's reset values, the `parameter int FAST_CYCLES_RST` and
    `FAST_ICODE_RST` defaults of rtl/regs.sv (the FAST register's fields, 8 and 4 bits)."""
    text = Path(path).read_text()
    found = dict(re.findall(r"parameter\s+int\s+(FAST_CYCLES_RST|FAST_ICODE_RST)\s*=\s*(\d+)", text))
    if set(found) != {"FAST_CYCLES_RST", "FAST_ICODE_RST"}:
        raise ValueError(f"{path}: no default for {', '.join(sorted({'FAST_CYCLES_RST', 'FAST_ICODE_RST'} - set(found)))}")
    cycles, icode = int(found["FAST_CYCLES_RST"]), int(found["FAST_ICODE_RST"])
    if cycles > 255 or icode > 15:
        raise ValueError(f"{path}: FAST_CYCLES_RST {cycles} or FAST_ICODE_RST {icode} does not fit its field")
    return cycles, icode


def fast_lock(p, path=REGS):
    """The fast-lock mode that a hop starts, as the product's reset values set it (a FastLock), or
    None when the parameters have no switch (r1f_ohm = 0) or the count is 0."""
    cycles, icode = read_fast_lock(path)
    if p.r1f_ohm <= 0 or cycles == 0:
        return None
    return FastLock(cycles, icode, p.r1f_ohm)


# ----------------------------------------------------------------------------- the blocks

def tuning(p, band):
    """f_b(v) of one band: a monotone cubic through the measured points (linear beyond them)."""
    b = p.bands[band]
    if b is None:
        raise ValueError(f"band {band} was not measured")
    if len(b["vctrl"]) < 3:
        raise ValueError(f"band {band} was measured at mid-window only")
    return PchipInterpolator(np.asarray(b["vctrl"], float), np.asarray(b["f_hz"], float), extrapolate=True)


def band_search(p, fc):
    """The band whose frequency at mid-window is nearest the channel, as band search picks it."""
    return int(np.argmin([abs(mid_frequency(p, b) - fc) for b in range(8)]))


def mid_frequency(p, band):
    """The band's frequency at mid-window: its single point, or its curve there."""
    b = p.bands[band]
    if b is None:
        raise ValueError(f"band {band} was not measured")
    if len(b["vctrl"]) == 1:
        return float(b["f_hz"][0])
    return float(tuning(p, band)(0.5 * (p.vc_lo + p.vc_hi)))


def operating_point(p, band, fc):
    """(v0, Kv): the control voltage at which band runs at fc, and the gain there (Hz/V).
    Fails when the band cannot reach fc inside the control window."""
    f = tuning(p, band)
    lo, hi = p.vc_lo, p.vc_hi
    if not float(f(lo)) <= fc <= float(f(hi)):
        raise ValueError(f"band {band} spans {float(f(lo)) / 1e9:.4f} to {float(f(hi)) / 1e9:.4f} GHz "
                         f"over the window: it cannot reach {fc / 1e9:.4f} GHz")
    v0 = brentq(lambda v: float(f(v)) - fc, lo, hi, xtol=1e-9)
    return v0, float(f.derivative()(v0))


def unit_current(p, icode):
    if not 0 <= int(icode) <= 15:
        raise ValueError(f"icode must be 0..15, not {icode}")
    return float(p.iu_a[int(icode)])


def channel(n_int, frac):
    """The ratio N + F and the fraction word (16 bits) of a channel given as N and F (0 <= F < 1)."""
    if not 12 <= int(n_int) <= 24 or int(n_int) != n_int:
        raise ValueError(f"the integer part must be 12..24, not {n_int}")
    if not 0.0 <= frac < 1.0:
        raise ValueError(f"the fraction must lie in [0, 1), not {frac}")
    word = int(round(frac * 65536))
    if word >= 65536:
        raise ValueError(f"the fraction {frac} rounds to the next integer")
    return int(n_int) + word / 65536.0, word


def loop_constants(p, n_int, frac, band, icode):
    ratio, word = channel(n_int, frac)
    fc = ratio * p.fref_hz
    v0, kv = operating_point(p, band, fc)
    iu = unit_current(p, icode)
    return dict(ratio=ratio, word=word, fc=fc, tv=1.0 / fc, v0=v0, kv=kv, iu=iu, icp=16 * iu,
                r1=p.r1_ohm, c1=p.c1_f, c2=p.c2_f, r2=p.r2_ohm, c3=p.c3_f, T=1.0 / p.fref_hz)


# ----------------------------------------------------------------------------- linear transfers

def transfers(p, n_int, frac, band, icode, f_hz):
    """Complex arrays L (the sampled open loop), H (reference phase to output phase, 1 at DC) and
    E = 1 - H (the VCO's phase to the output phase) at the frequencies f_hz (below fref / 2)."""
    c = loop_constants(p, n_int, frac, band, icode)
    f = np.asarray(f_hz, dtype=float)
    if np.any(f <= 0) or np.any(f >= p.fref_hz / 2):
        raise ValueError("the transfers are defined for 0 < f < fref / 2")
    return _transfers(c, f)


def _transfers(c, f):
    if c.get("c3", 0.0) > 0:
        return _transfers3(c, f)
    T, r1, c1, c2 = c["T"], c["r1"], c["c1"], c["c2"]
    ct = c1 + c2
    a = r1 * c1
    tau = r1 * c1 * c2 / ct
    gain = c["icp"] * c["kv"] / (c["fc"] * ct)          # 16 Iu Kv / (fc Ct), 1/s
    s = 2j * np.pi * f
    zi = np.exp(-s * T)                                   # z^-1
    # sum_{n>=1} p(nT) z^-n with p(t) = t + (a - tau)(1 - exp(-t/tau)), times gain
    ramp = T * zi / (1 - zi) ** 2
    step = zi / (1 - zi)
    q = math.exp(-T / tau)
    decay = q * zi / (1 - q * zi)
    L = gain * (ramp + (a - tau) * (step - decay))
    # continuous-time limit: 16 Iu fref Kv Z(s) / (fc s)
    z = (1 + s * a) / (s * ct * (1 + s * tau))
    Lct = c["icp"] / T * c["kv"] * z / (c["fc"] * s)
    H = Lct / (1 + L)
    return {"L": L, "H": H, "E": 1 - H}


def network3(c):
    """The filter with its third pole as a rational function in s: the voltage at vctrl per ampere
    into cp, Zv(s) = N(s) / D(s) (numpy polynomial coefficients, highest power first). With
    Y = s C2 + s C1 / (1 + s R1 C1) + s C3 / (1 + s R2 C3) at cp and vctrl = v(cp) / (1 + s R2 C3):
        Zv = (1 + s R1 C1) / (s [C2 (1 + a)(1 + b) + C1 (1 + b) + C3 (1 + a)]),  a = s R1 C1, b = s R2 C3."""
    r1, c1, c2, r2, c3 = c["r1"], c["c1"], c["c2"], c["r2"], c["c3"]
    A = np.array([r1 * c1, 1.0])                  # 1 + a
    B = np.array([r2 * c3, 1.0])                  # 1 + b
    den = np.polyadd(np.polyadd(c2 * np.polymul(A, B), c1 * B), c3 * A)
    den = np.polymul(den, [1.0, 0.0])             # times s
    return A, den


def _transfers3(c, f):
    """As _transfers, with the third pole: the sampled sum of the delay's response p(t) per coulomb,
    P(s) = Kv Zv(s) / (fc s), by its partial fractions (a double pole at 0 and the network's two
    real poles), each summed in closed form over n >= 1."""
    from scipy.signal import residue
    T = c["T"]
    num, den = network3(c)
    k = c["kv"] / c["fc"]
    den_p = np.polymul(den, [1.0, 0.0])           # P = k N / (s D)
    r, pz, _ = residue(k * num, den_p)
    s = 2j * np.pi * np.asarray(f, float)
    zi = np.exp(-s * T)
    L = np.zeros_like(zi)
    # group the residues: poles at 0 come as a double pole (residue order: 1/s, then 1/s^2)
    zero = [i for i, x in enumerate(pz) if abs(x) < 1e-3 / T]
    if len(zero) != 2:
        raise ValueError("the filter's response should hold a double pole at s = 0")
    for i, (ri, pi) in enumerate(zip(r, pz)):
        if i in zero:
            continue
        q = np.exp(pi * T)
        L = L + ri * q * zi / (1 - q * zi)
    r_s, r_s2 = r[zero[0]], r[zero[1]]            # A / s and B / s^2 (scipy's order)
    L = L + r_s * zi / (1 - zi) + r_s2 * T * zi / (1 - zi) ** 2
    L = c["icp"] * np.real_if_close(L)
    Lct = c["icp"] / T * k * np.polyval(num, s) / (s * np.polyval(den, s))
    H = Lct / (1 + L)
    return {"L": L, "H": H, "E": 1 - H}


def bandwidth_peaking(p, n_int, frac, band, icode):
    """The -3 dB bandwidth (Hz) of |H| and its peaking (dB, 0 when |H| never rises above 1)."""
    c = loop_constants(p, n_int, frac, band, icode)
    return _bandwidth_peaking(c, p.fref_hz)


def _bandwidth_peaking(c, fref):
    f = np.logspace(4, math.log10(0.49 * fref), 4000)
    h = 20 * np.log10(np.abs(_transfers(c, f)["H"]))
    i = int(np.argmax(h))
    below = np.nonzero(h[i:] < -10 * math.log10(2))[0]
    if below.size == 0:
        raise ValueError("|H| does not fall 3 dB below fref / 2")
    j = i + int(below[0])
    g = lambda x: 20 * math.log10(abs(_transfers(c, np.array([x]))["H"][0])) + 10 * math.log10(2)
    f3 = brentq(g, f[j - 1], f[j], xtol=1.0)
    fine = np.linspace(f[max(i - 1, 0)], f[min(i + 1, f.size - 1)], 201)
    peak = float(np.max(20 * np.log10(np.abs(_transfers(c, fine)["H"]))))
    return f3, max(peak, float(h[i]), 0.0)


# ----------------------------------------------------------------------------- time domain

class Filter:
    """The lpf network, exact under piecewise-constant current (equation 4); with the third pole
    (R2, C3) in its modal form (Filter3). v is the voltage the ring sees (vctrl)."""

    def __new__(cls, r1, c1, c2, v0, r2=0.0, c3=0.0):
        if c3 > 0:
            return Filter3(r1, c1, c2, v0, r2, c3)
        return super().__new__(cls)

    def __init__(self, r1, c1, c2, v0, r2=0.0, c3=0.0):
        self.r1, self.c1, self.c2 = r1, c1, c2
        self.ct = c1 + c2
        self.lam = self.ct / (r1 * c1 * c2)
        self.qt = self.ct * v0
        self.u = 0.0

    @property
    def v(self):
        return (self.qt + self.c1 * self.u) / self.ct

    def shift(self, dv):
        """Every node up by dv (the network's charge moved to another level)."""
        self.qt += self.ct * dv

    def set_r1(self, r1):
        """R1 changed (the fast-lock switch), every node's voltage kept."""
        self.r1 = r1
        self.lam = self.ct / (r1 * self.c1 * self.c2)

    def modes(self):
        """The network in the modal form of Filter3 (for Lockstep): (rates, rates per ampere,
        weights in v, the rate-0 flags, the modes' values). Qt is the mode of rate 0 (dQt/dt = i),
        u the other (du/dt = i / C2 - lambda u), v = Qt / Ct + C1 u / Ct."""
        return [0.0, -self.lam], [1.0, 1 / self.c2], [1 / self.ct, self.c1 / self.ct], [True, False], [self.qt, self.u]

    def step(self, i, t):
        """Drive current i (A, into cp) for t seconds; returns the integral of v over the step."""
        if t <= 0:
            return 0.0
        uinf = i * self.r1 * self.c1 / self.ct
        e = math.exp(-self.lam * t)
        du = self.u - uinf
        integral = (self.qt * t + 0.5 * i * t * t + self.c1 * (uinf * t + du * (1 - e) / self.lam)) / self.ct
        self.qt += i * t
        self.u = uinf + du * e
        return integral


class Filter3:
    """The lpf network with R2 and C3: node voltages x = (v1 on C1, v2 = cp on C2, v3 = vctrl on C3),
    dx/dt = A x + b i, solved exactly in the eigenvectors of A (eigenvalues 0 and two negative
    reals): each mode z_k moves as z' = mu z + beta i, so under a constant current for a time t,
    z <- e^(mu t) z + beta i (e^(mu t) - 1) / mu (beta i t for mu = 0), and the integral of v3 over
    the step follows mode by mode."""

    def __init__(self, r1, c1, c2, v0, r2, c3):
        self.r1, self.c1, self.c2, self.r2, self.c3 = r1, c1, c2, r2, c3
        g1, g2 = 1 / r1, 1 / r2
        A = np.array([[-g1 / c1, g1 / c1, 0.0],
                      [g1 / c2, -(g1 + g2) / c2, g2 / c2],
                      [0.0, g2 / c3, -g2 / c3]])
        b = np.array([0.0, 1 / c2, 0.0])
        mu, V = np.linalg.eig(A)
        mu, V = mu.real, V.real
        self.mu = mu.tolist()
        self.Vi = np.linalg.inv(V)
        self.beta = (self.Vi @ b).tolist()
        self.c3row = V[2].tolist()                # v3 = sum V[2,k] z_k
        self.V = V
        self.z = (self.Vi @ np.full(3, v0)).tolist()
        self.zero = [abs(m) < 1e-6 * max(abs(x) for x in mu) for m in mu]

    @property
    def v(self):
        return sum(a * z for a, z in zip(self.c3row, self.z))

    def shift(self, dv):
        dz = self.Vi @ np.full(3, dv)
        self.z = [z + d for z, d in zip(self.z, dz.tolist())]

    def set_r1(self, r1):
        """R1 changed (the fast-lock switch), the three node voltages kept."""
        x = self.V @ np.asarray(self.z)
        self.__init__(r1, self.c1, self.c2, 0.0, self.r2, self.c3)
        self.z = (self.Vi @ x).tolist()

    def modes(self):
        """(rates mu, rates per ampere beta, weights in v3, the rate-0 flags, the modes' values z)."""
        return list(self.mu), list(self.beta), list(self.c3row), list(self.zero), list(self.z)

    def step(self, i, t):
        if t <= 0:
            return 0.0
        integral = 0.0
        for k in range(3):
            m, z, bi, w = self.mu[k], self.z[k], self.beta[k] * i, self.c3row[k]
            if self.zero[k]:
                integral += w * (z * t + 0.5 * bi * t * t)
                self.z[k] = z + bi * t
            else:
                e = math.exp(m * t)
                g = (e - 1) / m
                integral += w * (z * g + bi * (g - t) / m)
                self.z[k] = e * z + bi * g
        return integral


def segments(total, late, mean, te_abs, tv, gain, bend, iup, tup_eff):
    """The charge box of one comparison as (start, end, current into cp), in time order, times from
    the reference edge, te_abs = t_ref - t_phi0: total, the sixteen units' current; late, that of
    the units on phi1; mean, one unit's mean current (for the bend); tv, the VCO's period; gain,
    the DAC gain g; bend, b(k) of the units on phi1 in mean x tv; iup and tup_eff, Iup and Tup'.

    The pfd cell: dn0 (q0 and not up) is high from phi0 to the reference edge, dn1 (q1) from phi1
    to the reset; a unit on phi0 conducts while dn0 is high, a unit on phi1 while dn0 and dn1 both
    are; the reset comes Tup after both up and q1 are set, and up runs from the reference edge
    until it. phi1 is, for the units' charge, the charge law's: g tv after phi0 (t1 = g tv - te_abs
    from the reference edge); for the reset, the VCO's next edge: tv after phi0, so up ends at
    max(0, tv - te_abs) + Tup' whenever phi0 comes first, and at tv - te_abs + Tup' when the
    reference does. The three cases:

      phi1 before the reference (te_abs > g tv): the units on phi0 from phi0 (-te_abs) to t1, their
          current less b mean / g; all sixteen from t1 to 0; up from 0. With g >= 1 up ends at
          Tup', and the net charge is Iup Tup' - total te_abs + g late tv + b mean tv.
      phi1 after the reference, phi0 before it (0 < te_abs <= g tv): the units on phi0 from phi0 to
          0 at the same current (dn0 falls at the reference edge); the units on phi1 conduct
          nothing (dn0 has fallen before dn1 rises); up from 0 to max(0, tv - te_abs) + Tup'.
      the reference first (te_abs <= 0): no down unit conducts (dn0 stays low while up is set); up
          from 0 to tv - te_abs + Tup'.

    The charge is continuous in te_abs: at te_abs = g tv the first two cases give the same down
    charge (total - late - b mean / g) g tv, at te_abs = 0 the down charge of the second is 0 and
    its up pulse tv + Tup' that of the third, and the up pulse's end has no step at te_abs = tv
    either. The bend is measured with phi1 before the reference edge (the charge bench); between
    the edges it is carried in proportion to the units on phi0's time, which keeps the charge
    continuous at both boundaries (not simulated on the schematic there)."""
    if te_abs > 0:
        t1 = -te_abs + gain * tv
        early = total - late - bend * mean / gain
        up = (0.0, max(0.0, tv - te_abs) + tup_eff, iup)
        if t1 < 0:
            return ((-te_abs, t1, -early), (t1, 0.0, -total), up)
        # phi1 after the reference edge: the units on phi1 conduct nothing, up waits for phi1
        return ((-te_abs, 0.0, -early), up)
    # the reference first: up from it to phi1 plus Tup'; no down unit conducts
    return ((0.0, -te_abs + tv + tup_eff, iup),)


def charge_box(iu_units, on_phi1, te_abs, tv, gain, bend, iup, tup_eff):
    """The pump's current segments of one comparison, as (start, end, current into cp) with times
    from the reference edge; te_abs = t_ref - t_phi0. iu_units: the sixteen unit currents;
    on_phi1: a boolean per unit. Returns (segments, net charge). A time, current or gain that is not
    a finite number, a period or gain that is not positive, a negative Iup or Tup', or a mask
    that does not match the units fails."""
    iu_units = np.asarray(iu_units, float)
    on_phi1 = np.asarray(on_phi1, bool)
    if iu_units.ndim != 1 or iu_units.size == 0 or on_phi1.shape != iu_units.shape:
        raise ValueError(f"{on_phi1.size} phi1 flags for {iu_units.size} units")
    nums = (te_abs, tv, gain, bend, iup, tup_eff)
    if not (np.all(np.isfinite(iu_units)) and all(math.isfinite(float(x)) for x in nums)):
        raise ValueError("the charge box's inputs must be finite numbers")
    if tv <= 0 or gain <= 0 or iup < 0 or tup_eff < 0:
        raise ValueError(f"the charge box needs Tv > 0, gain > 0, Iup >= 0 and Tup' >= 0, not "
                         f"{tv!r}, {gain!r}, {iup!r}, {tup_eff!r}")
    total = float(iu_units.sum())
    segs = segments(total, float(iu_units[on_phi1].sum()), total / iu_units.size, te_abs, tv, gain, bend,
                    iup, tup_eff)
    return list(segs), sum((b - a) * i for a, b, i in segs)


# numbers of the lockstep's operations, as arrays of no dimension (Lockstep.__init__)
_F0, _F1, _F_HALF = np.zeros(()), np.ones(()), np.asarray(0.5)
_I0, _I16 = np.zeros((), np.int64), np.asarray(16, np.int64)


def charge_bounds(nte, tv, gain, tup_eff, out=None):
    """segments for arrays of comparisons, as one chain of boundaries: nte = t_phi0 - t_ref (that
    is, -te_abs), tv, gain and tup_eff arrays or numbers. The segments of the three cases follow
    each other without a gap (phi0's units, then all sixteen, then up), so with every boundary
    taken no later than the reference edge where it belongs before it:

        b0 = min(-te_abs, 0)                  the units on phi0 start (phi0, or the reference)
        b1 = min(t1, 0), t1 = g tv - te_abs   all sixteen start (phi1, or the reference)
        b2 = 0                                up starts (the reference edge)
        b3 = max(0, tv - te_abs) + Tup'       up ends

    and the currents -(total - late - b mean / g) on [b0, b1], -total on [b1, b2], Iup on
    [b2, b3]. Where phi1 comes after the reference, b1 = 0 and [b1, b2] is empty; where the
    reference comes first, b0 = b1 = 0 and up alone remains, to tv - te_abs + Tup'. Each
    non-empty interval is one of segments' to the last bit (tests/test_lockstep.py). Returns the
    four boundaries, an array (4, ...) (written into out when given)."""
    nte = np.asarray(nte, float)
    out = np.empty((4,) + nte.shape) if out is None else out
    np.minimum(nte, _F0, out=out[0])
    np.minimum(nte + gain * tv, _F0, out=out[1])
    out[2] = 0.0
    np.add(np.maximum(tv + nte, _F0), tup_eff, out=out[3])
    return out


class Curve:
    """A tuning curve tabulated finely (0.05 mV) for speed: linear between its samples of the
    monotone cubic, and beyond them along the cubic's end slopes."""

    def __init__(self, pchip, lo, hi, step=5e-5):
        self.lo, self.step = lo - 0.1, step
        n = int((hi - lo + 0.2) / step) + 2
        v = self.lo + step * np.arange(n)
        self.fa = pchip(v)
        self.f = self.fa.tolist()
        self.n = n

    def __call__(self, v):
        x = (v - self.lo) / self.step
        i = int(x)
        if i < 0:
            i = 0
        elif i > self.n - 2:
            i = self.n - 2
        f0 = self.f[i]
        return f0 + (self.f[i + 1] - f0) * (x - i)


def steady_filter(r1, c1, c2, v0, iu_units, iup, tup_eff, L0, T, periods=40, r2=0.0, c3=0.0):
    """The filter in its periodic steady state at lock (k = 0, t_ref - t_phi0 = L0): each
    comparison dips cp and the up pulse restores it, so the mean of v over a period lies below
    its value between comparisons; the state is shifted until that mean is v0, the voltage at
    which the ring runs at the channel, and the loop starts with no frequency error."""
    total = float(np.sum(iu_units))
    steps = [(T - L0 - tup_eff, 0.0), (L0, -total), (tup_eff, iup)]
    flt = Filter(r1, c1, c2, v0, r2, c3)
    for _ in range(3):
        for n in range(periods):
            vint = sum(flt.step(i, t) for t, i in steps)
        flt.shift(v0 - vint / T)
    return flt


def dwa_select(pointer, q, n=16):
    """Data-weighted averaging: the q units from pointer on, cyclically; returns (mask, pointer')."""
    mask = np.zeros(n, bool)
    for j in range(q):
        mask[(pointer + j) % n] = True
    return mask, (pointer + q) % n


def bend_at(p, k):
    return float(np.interp(k, p.bend_k, p.bend_units))


def pump(iu, units, iup_ratio, lock_s):
    """One die's pump at the unit current iu (A): units, sixteen unit currents relative to their
    mean (None: equal), and its up source over sixteen units and lock point. Returns the sixteen
    unit currents, their prefix sums twice round (the current of q units from unit j on,
    cyclically, is pre[j + q] - pre[j]), Iup and Tup' (Iup Tup' = 16 Iu L0). Units that are not
    sixteen positive numbers fail."""
    rel = np.ones(16) if units is None else np.asarray(units, float)
    if rel.shape != (16,) or not np.all(np.isfinite(rel)) or np.any(rel <= 0):
        raise ValueError("units must be sixteen positive relative currents")
    cur = (iu * rel / rel.mean()).tolist()
    pre = [0.0]
    for x in cur + cur:
        pre.append(pre[-1] + x)
    iup = iup_ratio * 16 * iu
    return cur, pre, iup, 16 * iu * lock_s / iup


def simulate(p, n_int, frac, band, icode, periods, *, ref_delay=None, start=None, units=None,
             dwa=False, share=True, gain_word=1.0, trim=None, record_from=0, residues=None, fast=None):
    """The loop in time, one comparison a reference period, from lock at the channel (or from
    start = (n_int0, frac0): locked at that channel, then switched at n = 0 to this one).
    ref_delay(n): the reference's phase in seconds (default 0). units: sixteen unit currents
    relative to their mean (default equal). trim: an object with .update(bb, q, r, phi) returning
    the gain word (the DAC-gain trim; phi the dither's phase that the accumulator handed back
    beside r, 0 without one; its attribute split_e is set to the split's remainder after
    the comparison, 0..1 of a unit, before each call; an attribute charge, when it has one, to the
    comparison's net charge into cp) and, optionally, .phase(), called once a
    divider cycle before the accumulator adds, returning a signed word (1/65536 of a VCO period),
    the trim's dither phase: it reaches the accumulator through the crossing's two phi0 registers
    (rtl/deltatile_ctrl.sv's phase_d and phase_q), so the accumulator adds at cycle n the phase
    returned at cycle n - 1 (0 at the first), besides F the difference between it and the
    phase it took the cycle before, and hands back the one it took (rtl/frac_acc.sv); or None for a
    fixed gain_word. residues: a divider error for each
    cycle (0..1 of a VCO period) in place of the accumulator's: the divider edge n comes r_n Tv
    before the channel's grid (Meninger's model of a white quantization error).
    fast: the fast-lock mode after the step, a FastLock (or None: none): for its first `cycles`
    comparisons from n = 0 the units and the up source run at the pump code `icode` and R1 is
    `r1_ohm` (R1 with the switched branch across it), then both are restored between two
    comparisons (rtl/fast_lock.sv).
    Returns arrays per comparison: t_ref, theta (d at the reference edge), vctrl, q, bb, te
    (t_ref - t_phi0 - L0 - q Tv / 16), r, gain. Lockstep (simulate_dies) runs the same loop for
    many dies at once; this one, a comparison in Python numbers, is some six times faster for one
    loop and has the options that the lockstep leaves out."""
    c = loop_constants(p, n_int, frac, band, icode)
    fc, tv, T = c["fc"], c["tv"], c["T"]
    f = Curve(tuning(p, band), p.vc_lo, p.vc_hi)
    iu = c["iu"]
    cur, pre, iup, tup_eff = pump(iu, units, p.iup_ratio, p.lock_s)
    total = float(sum(cur))
    mean = total / 16
    L0 = p.lock_s
    bends = [0.0] + [bend_at(p, q) for q in range(1, 17)]
    v_init = c["v0"]
    if start is not None:
        v_init = operating_point(p, band, channel(*start)[0] * p.fref_hz)[0]
    flt = steady_filter(c["r1"], c["c1"], c["c2"], v_init, cur, iup, tup_eff, L0, c["T"], r2=c["r2"], c3=c["c3"])
    gain = p.dac_gain
    dpoint = L0 + p.bb_offset_s
    word = c["word"]
    phase = getattr(trim, "phase", None) if residues is None else None
    taken = 0                                # the dither's phase that the accumulator took last
    crossed = 0                              # the phase in the crossing's second stage (phase_q)
    scale, fast_cycles = 1.0, 0
    if fast is not None and fast.cycles > 0:
        fast_cycles = int(fast.cycles)
        scale = unit_current(p, fast.icode) / iu
        flt.set_r1(fast.r1_ohm)
    acc = 0
    e = 0.0
    pointer = 0
    d = 0.0
    t_now = -T / 2
    out = {k: [] for k in ("t_ref", "theta", "vctrl", "q", "bb", "te", "r", "gain")}
    # the VCO cycles the divider has counted at edge n: n (N + F) - r_n for a fixed fraction
    # (rtl/frac_acc.sv: ratio N + carry); with the trim's dither, whatever the words add up to.
    # The divider edge is due when the VCO has run that many of its periods.
    count = -c["ratio"]
    n_int = int(n_int)
    for n in range(periods):
        if residues is not None:
            r = float(residues[n])
            count = n * c["ratio"] - r
        else:
            if phase is not None:
                ph, crossed = crossed, phase()
                acc += word + ph - taken
                taken = ph
            else:
                acc += word
            count += n_int + (acc >> 16)
            acc &= 0xFFFF
            r = acc / 65536.0
        # the split, from the residue (rtl/residue_mod.sv)
        if share:
            v = 16 * r * gain_word + e
            qn = math.floor(v)
            e = v - qn
            qn = min(max(qn, 0), 16)
        else:
            qn = 0
        if dwa:
            late = pre[pointer + qn] - pre[pointer]
            pointer = (pointer + qn) % 16
        else:
            late = pre[qn]
        t_ref = n * T + (ref_delay(n) if ref_delay is not None else 0.0)
        # the divider edge: d runs at the frequency of the moment until then (equation 2). The
        # filter relaxes in the gap, so the edge lies off d's own integral (tt 16+1/64: -2.9 ps
        # mean, 0.1 ps rms with the dither off, 0.5 under it); the charge law's Tv (1 / fnow,
        # below) holds the same frequency, and the two cancel to first order: the edge alone
        # moved to where d puts it took the spur at fref/64 at the exact word from -67.8 to
        # -55.2 dBc, the edge and Tv both -70.9 (the failure note "The LMS trim in the logic
        # bench", its last section). The logic bench's loop model takes both at phi0.
        fnow = f(flt.v)
        slope = -(fnow - fc) / fc
        tphi = (count * tv - L0 + d - slope * t_now) / (1 - slope)
        if tphi < t_now:
            tphi = t_now
        if fast_cycles and n == fast_cycles:
            scale = 1.0
            flt.set_r1(c["r1"])
        segs = segments(total, late, mean, t_ref - tphi, 1.0 / fnow, gain, bends[qn], iup, tup_eff)
        if scale != 1.0:
            segs = tuple((a, b, i * scale) for a, b, i in segs)
        theta = None
        for a, b, i in ((t_now, t_ref + segs[0][0], 0.0),) + tuple((t_ref + a, t_ref + b, i) for a, b, i in segs):
            if a < t_now:
                a = t_now
            if b > a:
                dt = b - a
                vint = flt.step(i, dt)
                d -= (f(vint / dt) - fc) / fc * dt
                t_now = b
            if theta is None and t_now >= t_ref - 1e-18:
                theta = d
        if theta is None:
            theta = d
        # bb: 1 when the reference came before phi0 delayed by the replica (decision point)
        bb = 1 if t_ref - tphi < dpoint else 0
        if trim is not None:
            trim.split_e = e
            if hasattr(trim, "charge"):
                trim.charge = sum((b - a) * i for a, b, i in segs)
            gain_word = trim.update(bb, qn, r, taken)
        if n >= record_from:
            out["t_ref"].append(t_ref)
            out["theta"].append(theta)
            out["vctrl"].append(flt.v)
            out["q"].append(qn)
            out["bb"].append(bb)
            out["te"].append(t_ref - tphi - L0 - qn * tv / 16)
            out["r"].append(r)
            out["gain"].append(gain_word)
    return {k: np.asarray(v) for k, v in out.items()}


# ----------------------------------------------------------------------------- the loop in lockstep

DIE_FIELDS = ("units_rel", "iup_ratio", "lock_s", "tup_s", "bb_offset_s", "dac_gain")
RECORD_KEYS = ("t_ref", "theta", "vctrl", "q", "bb", "te", "r", "gain")


def die_of(p, units=None):
    """A die of Lockstep with the parameters' own up source, lock point, up pulse, decision point
    and DAC gain, and these units (sixteen relative currents; None: equal)."""
    return dict(units_rel=[1.0] * 16 if units is None else units, iup_ratio=p.iup_ratio, lock_s=p.lock_s,
                tup_s=p.tup_s, bb_offset_s=p.bb_offset_s, dac_gain=p.dac_gain)


def check_dies(dies):
    """Lockstep's dies: a list of one or more dicts of DIE_FIELDS (and, as Params.die's entries,
    a seed), each as check_die wants it (units_rel sixteen positive numbers, a list or an array
    of shape (16,)). Fails otherwise."""
    if not isinstance(dies, (list, tuple)) or not dies:
        raise ValueError("the lockstep needs a list of one or more dies")
    for i, d in enumerate(dies):
        if not isinstance(d, dict) or set(d) - {"seed"} != set(DIE_FIELDS):
            got = sorted(d) if isinstance(d, dict) else type(d).__name__
            raise ValueError(f"die {i} must hold the keys {', '.join(DIE_FIELDS)} (and a seed), not {got}")
        u = np.asarray(d["units_rel"], float)
        if u.shape != (16,):
            raise ValueError(f"die {i}: units_rel must hold 16 unit currents, not an array of shape {u.shape}")
        check_die(i, {"seed": d.get("seed", i), **d, "units_rel": u.tolist()})


class ModeLanes:
    """The filter of D dies in its modal form (Filter.modes, Filter3.modes: the network is every
    die's, the modes' values z (M, D) each die's own), driven through a comparison's intervals
    at once: cur, the intervals' currents (intervals, D), of which through(dt, i1) sets row 1 (the
    lockstep's units on phi0, each comparison's own) to i1; it takes the intervals' lengths dt
    (intervals, D), moves z to the end of the last and returns the integral of vctrl over each.
    Per interval of length t and current i, mode k (rate mu, rate per ampere beta, weight w in
    vctrl):

        e = e^(mu t), g = (e - 1) / mu,  z <- e z + beta i g,
        the integral of w z over the interval = w (z g + beta i (g - t) / mu);

    for the mode of rate 0, e = 1 and g = t, its integral w (z t + 0.5 beta i t t). These are
    Filter3.step's operations in its order, on arrays (Lockstep.exp in place of math.exp); an
    interval of length 0 leaves z as it is and integrates to 0."""

    def __init__(self, modes, cur):
        mu, beta, w, zero, _ = modes[0]
        intervals = len(cur)
        if sum(zero) != 1:
            raise ValueError(f"the filter has {sum(zero)} modes of rate 0, not one")
        if any(m[:4] != modes[0][:4] for m in modes):
            raise ValueError("the dies' filters are not the same network")
        self.k0 = zero.index(True)
        self.z = np.asarray([m[4] for m in modes], float).T.copy()       # (M, D)
        shape = (intervals,) + self.z.shape
        col = lambda x: np.broadcast_to(np.asarray(x, float)[:, None], shape).copy()
        self.mu, self.beta, self.w = col(mu), col(beta), np.asarray(w, float)[:, None]
        self.mu_div = col([1.0 if z0 else m for m, z0 in zip(mu, zero)])
        self.t, self.e, self.g, self.kick, self.h, self.part = (np.empty(shape) for _ in range(6))
        self.bi = self.beta * np.asarray(cur, float)[:, None, :]          # beta i
        self.zs = np.empty((intervals + 1,) + self.z.shape)
        # views of the work arrays that each comparison takes (made once: a view costs about as
        # much as an operation on it)
        self.rows = [(self.e[j], self.zs[j], self.kick[j], self.zs[j + 1]) for j in range(intervals)]
        self.z_start, self.beta1, self.bi1 = self.zs[:-1], self.beta[1], self.bi[1]
        self.e0, self.g0, self.kick0, self.h0 = self.e[:, self.k0], self.g[:, self.k0], self.kick[:, self.k0], self.h[:, self.k0]
        self.modes = [self.part[:, k] for k in range(self.z.shape[0])]
        self.vint = np.empty(shape[::2])

    def v(self):
        """vctrl: sum_k w_k z_k, in Filter3.v's order (a reduction over the modes, one by one)."""
        return np.add.reduce(self.w * self.z, axis=0)

    def through(self, dt, i1, exp=np.exp):
        t, e, g, kick, h, part, bi, zs = self.t, self.e, self.g, self.kick, self.h, self.part, self.bi, self.zs
        t[:] = dt[:, None, :]
        np.multiply(self.beta1, i1, out=self.bi1)
        np.multiply(self.mu, t, out=e)
        exp(e, out=e)
        np.divide(np.subtract(e, _F1, out=g), self.mu_div, out=g)
        self.e0[...] = 1.0
        self.g0[...] = dt
        np.multiply(bi, g, out=kick)
        zs[0] = self.z
        for e_j, z_j, kick_j, z_next in self.rows:
            np.add(np.multiply(e_j, z_j, out=z_next), kick_j, out=z_next)
        self.z = zs[-1].copy()
        np.divide(np.multiply(bi, np.subtract(g, t, out=h), out=h), self.mu_div, out=h)
        # the mode of rate 0: w (z t + 0.5 beta i t t), 0.5 beta i t t being half its kick times t
        # (halving is exact, wherever it is done)
        np.multiply(np.multiply(self.kick0, dt, out=self.h0), _F_HALF, out=self.h0)
        np.multiply(self.w, np.add(np.multiply(self.z_start, g, out=part), h, out=part), out=part)
        vint = self.vint
        np.add(self.modes[0], self.modes[1], out=vint)
        for mode in self.modes[2:]:
            np.add(vint, mode, out=vint)
        return vint


class Lockstep:
    """simulate's loop for D dies at once, stepped in lockstep: every per-die state an array of
    shape (D,) (the filter's modes (M, D)), every comparison one pass of NumPy operations over the
    dies. Each die has its own units, up source, lock point, decision point and DAC gain (dies:
    dicts of DIE_FIELDS, check_dies); the channel, band, code, filter and tuning curve are the
    loop's. What simulate does with numbers, a die's lane does with its elements, operation for
    operation (the same expressions in the same order):

      the accumulator and the split   acc, count (single numbers while the trim's dither is the
                                      same in every lane, arrays from when it is not), e, q and
                                      the DWA pointer (as the row of a table of the units'
                                      current on phi0 less the bend, by pointer and q);
      the divider edge (equation 2)   tphi from d, t_now and the ring's frequency at vctrl;
      the charge box                  charge_bounds: segments' three cases as one chain of five
                                      times, t_now (the previous comparison's end), b0 .. b3, and
                                      four intervals between them, each started no earlier than
                                      the one before ended (the running maximum); an interval of
                                      no length does nothing, as simulate skips it;
      the filter (equation 4)         in its modal form (Filter.modes, Filter3.modes): over each
                                      interval z <- e^(mu t) z + beta i (e^(mu t) - 1) / mu
                                      (z + beta i t for the mode of rate 0), the four in turn;
      the VCO (equation 1)            d -= (f(mean v) - fc) / fc t over each interval, the four
                                      means and the next comparison's vctrl in one look-up;
      theta                           d after the first interval that reaches the reference edge.

    Only exp differs: NumPy's (Lockstep.exp) against math's in simulate, in the last bit now and
    then, which the loop carries on (tests/test_lockstep.py: with math's exp put in, every lane
    is simulate bit for bit, with the filter's third pole; without it, Filter.step's two-pole
    formula is not the modal form's operations, and a lane is simulate to rounding). dwa: data-weighted averaging in every lane. gain_word: the residue
    modulators' gain, one for all or one a die, while no trim runs. trim: the D lanes' trim
    (dac_trim.DacTrims(D), or an object with its phase(), update(bb, q, r, phi) on arrays, split_e and
    attribute dies = D), or None. Not here (simulate has them): ref_delay, start, residues,
    share = False, fast and the trim's charge."""

    exp = staticmethod(np.exp)

    def __init__(self, p, dies, n_int, frac, band, icode, *, dwa=False, gain_word=1.0, trim=None):
        check_dies(dies)
        n = self.dies = len(dies)
        c = loop_constants(p, n_int, frac, band, icode)
        # the numbers that each comparison uses, as NumPy arrays of no dimension (an operation
        # of an array with one costs here about half that with a Python number)
        self.fc, self.tv, self.T = (np.asarray(c[k]) for k in ("fc", "tv", "T"))
        curve = Curve(tuning(p, band), p.vc_lo, p.vc_hi)
        self.f_lo, self.f_step, self.f_top = np.asarray(curve.lo), np.asarray(curve.step), np.asarray(curve.n - 2)
        self.f_at, self.f_slope = curve.fa, curve.fa[1:] - curve.fa[:-1]
        self.n_int, self.word = int(n_int), c["word"]
        bends = [0.0] + [bend_at(p, q) for q in range(1, 17)]
        # per die: the current on phi0's units less the bend, -(total - late - b(q) mean / g), by
        # the DWA pointer j and q (late: q units from j on; the thermometer: j stays 0), and the
        # table's row after the comparison (j + q mod 16, or 0); the filter's steady state
        cur0, nxt, total, iup, tup_eff, modes = [], [], [], [], [], []
        for i, d in enumerate(dies):
            cur, pre, i_up, t_up = pump(c["iu"], d["units_rel"], d["iup_ratio"], d["lock_s"])
            tot = float(sum(cur))
            mean, gain = tot / 16, float(d["dac_gain"])
            for j in range(16):
                for q in range(17):
                    late = pre[j + q] - pre[j] if dwa else pre[q]
                    cur0.append(bends[q] * mean / gain - (tot - late))
                    nxt.append(272 * i + 17 * ((j + q) % 16 if dwa else 0))
            total.append(tot)
            iup.append(i_up)
            tup_eff.append(t_up)
            flt = steady_filter(c["r1"], c["c1"], c["c2"], c["v0"], cur, i_up, t_up, d["lock_s"], self.T,
                                r2=c["r2"], c3=c["c3"])
            modes.append(flt.modes())
        self.cur0, self.next = np.asarray(cur0), np.asarray(nxt, np.int64)
        self.row = 272 * np.arange(n, dtype=np.int64)   # each die's row: pointer 0
        self.cols = np.arange(n)
        self.tup_eff = np.asarray(tup_eff)
        self.L0 = np.array([float(d["lock_s"]) for d in dies])
        self.gain = np.array([float(d["dac_gain"]) for d in dies])
        # bb = 1 when t_ref - tphi < L0 + bb_offset_s, that is tphi - t_ref > -(L0 + bb_offset_s)
        self.not_dpoint = -(self.L0 + np.array([float(d["bb_offset_s"]) for d in dies]))
        # the four intervals' currents: none in the gap, phi0's units (each comparison's), all
        # sixteen, up
        cur = np.zeros((4, n))
        cur[2] = -np.asarray(total)
        cur[3] = iup
        self.flt = ModeLanes(modes, cur)
        gw = np.asarray(gain_word, float)
        if gw.ndim > 1 or gw.size not in (1, n) or not np.all(np.isfinite(gw)) or np.any(gw < 0):
            raise ValueError(f"gain_word must be one number of 0 or more or one a die ({n})")
        self.gain_word = np.broadcast_to(gw, (n,)).copy()
        if trim is not None and getattr(trim, "dies", None) != n:
            raise ValueError(f"the trim runs {getattr(trim, 'dies', 'no count of')} dies, the lockstep {n}")
        self.trim = trim
        self.phase = getattr(trim, "phase", None)
        self.n = 0
        self.acc = 0
        self.taken = 0                       # the dither's phase that the accumulator took last
        self.crossed = 0                     # the phase in the crossing's second stage (simulate's)
        self.count = -c["ratio"]             # the VCO cycles counted at divider edge n (simulate's)
        self.e = np.zeros(n)
        self.at = self.row.copy()
        self.d = np.zeros(n)
        self.t_now = np.full(n, -self.T / 2)
        self.vctrl = self.flt.v()
        self.fnow = self.curve(self.vctrl)
        # work arrays and their views: the chain of times and its running maximum (the
        # intervals' ends), the intervals' lengths, the means of v (finite where an interval is
        # empty) and vctrl after them, d after each interval
        self.times, self.ends, self.dt = np.empty((5, n)), np.empty((5, n)), np.empty((4, n))
        self.vs, self.ds = np.zeros((5, n)), np.empty((5, n))
        self.bounds, self.ends_after, self.ends_before = self.times[1:], self.ends[1:], self.ends[:-1]
        self.v_means, self.d_steps = self.vs[:4], self.ds[1:]

    def curve(self, v):
        """Curve.__call__ at an array of voltages."""
        x = (v - self.f_lo) / self.f_step
        i = np.minimum(np.maximum(x.astype(np.int64), _I0), self.f_top)
        return self.f_at[i] + self.f_slope[i] * (x - i)

    def run(self, periods, record=RECORD_KEYS):
        """The next `periods` comparisons of every die; returns {key: array (periods, D)} for the
        keys of RECORD_KEYS in `record` (simulate's arrays, a column a die)."""
        keys = tuple(record)
        bad = [k for k in keys if k not in RECORD_KEYS]
        if bad or int(periods) != periods or periods < 0:
            raise ValueError(f"record must name keys of {', '.join(RECORD_KEYS)} and periods be a count, not {bad}, {periods!r}")
        out = {k: np.empty((int(periods), self.dies), np.int64 if k in ("q", "bb") else float) for k in keys}
        for j in range(int(periods)):
            got = self.step(keys)
            for k in keys:
                out[k][j] = got[k]
        return out

    def step(self, keys=RECORD_KEYS):
        """One comparison of every die (simulate's loop body, lane by lane); returns its figures
        named in keys."""
        fc, tv, T = self.fc, self.tv, self.T
        n = self.n
        self.n = n + 1
        # the accumulator, with the trim's dither: the difference between the phase it takes (the
        # one returned a cycle before, through the crossing's two registers) and the one it took
        # (rtl/frac_acc.sv)
        if self.phase is None:
            self.acc = self.acc + self.word
        else:
            ph, self.crossed = self.crossed, self.phase()
            self.acc = self.acc + (self.word + ph - self.taken)
            self.taken = ph
        self.count = self.count + (self.n_int + (self.acc >> 16))
        self.acc = self.acc & 0xFFFF
        r = self.acc / 65536.0
        # the split, from the residue (rtl/residue_mod.sv); the units on phi1 by the DWA pointer
        v = 16 * r * self.gain_word + self.e
        qf = np.floor(v)
        self.e = v - qf
        q = np.minimum(qf.astype(np.int64), _I16)          # v >= 0: gains of 0 or more
        at = self.at + q
        i1 = self.cur0[at]
        self.at = self.next[at]
        t_ref = n * T
        # the divider edge: d runs at the frequency of the moment until then (equation 2)
        fnow, t_now = self.fnow, self.t_now
        slope = (fc - fnow) / fc
        tphi = np.maximum((self.count * tv - self.L0 + self.d - slope * t_now) / (_F1 - slope), t_now)
        nte = tphi - t_ref
        bb = nte > self.not_dpoint
        # the charge box's chain of times, and the four intervals between them
        self.times[0] = t_now
        np.add(t_ref, charge_bounds(nte, np.reciprocal(fnow), self.gain, self.tup_eff, out=self.bounds), out=self.bounds)
        ends = np.maximum.accumulate(self.times, axis=0, out=self.ends)
        dt = np.subtract(self.ends_after, self.ends_before, out=self.dt)
        # the filter through them (equation 4 in the modes); each interval's mean control
        # voltage and, after the last, vctrl; the ring at each
        vint = self.flt.through(dt, i1, self.exp)
        np.divide(vint, dt, out=self.v_means, where=dt > 0)
        self.vs[4] = self.vctrl = self.flt.v()
        f = self.curve(self.vs)
        self.fnow = f[4]
        # the VCO over each interval (equation 1)
        ds = self.ds
        ds[0] = self.d
        np.multiply((f[:4] - fc) / fc, dt, out=self.d_steps)
        np.subtract.accumulate(ds, axis=0, out=ds)
        self.d = ds[4].copy()
        self.t_now = ends[4].copy()
        if self.trim is not None:
            self.trim.split_e = self.e
            self.gain_word = self.trim.update(bb, q, r, self.taken)
        got = {"q": q, "bb": bb, "r": r, "gain": self.gain_word, "t_ref": t_ref}
        if "theta" in keys:
            # d after the first interval that ends at or after the reference edge (the third,
            # at b2 = 0, at the latest)
            got["theta"] = ds[5 - np.count_nonzero(ends[1:] >= t_ref - 1e-18, axis=0), self.cols]
        if "te" in keys:
            got["te"] = -nte - self.L0 - q * tv / 16
        if "vctrl" in keys:
            got["vctrl"] = self.vctrl
        return got


def simulate_dies(p, dies, n_int, frac, band, icode, periods, *, dwa=False, gain_word=1.0, trim=None,
                  record_from=0, record=RECORD_KEYS):
    """simulate for D dies in lockstep (Lockstep): returns {key: array (periods - record_from, D)}
    for the keys in record, from comparison record_from on."""
    if int(record_from) != record_from or not 0 <= record_from <= periods:
        raise ValueError(f"record_from must lie within 0 .. {periods}, not {record_from!r}")
    ls = Lockstep(p, dies, n_int, frac, band, icode, dwa=dwa, gain_word=gain_word, trim=trim)
    ls.run(record_from, record=())
    return ls.run(periods - record_from, record=record)


@dataclass(frozen=True)
class FastLock:
    """The fast-lock mode of a channel hop (rtl/fast_lock.sv, the lpf cell's switched R1 branch):
    for `cycles` reference periods after the channel word changes, the pump runs at code `icode`
    and R1 is `r1_ohm`; then the band's code and R1 come back."""
    cycles: int
    icode: int
    r1_ohm: float

    def __post_init__(self):
        if int(self.cycles) != self.cycles or self.cycles < 0:
            raise ValueError(f"fast-lock cycles must be a count of 0 or more, not {self.cycles!r}")
        if not 0 <= int(self.icode) <= 15 or int(self.icode) != self.icode:
            raise ValueError(f"fast-lock icode must be 0..15, not {self.icode!r}")
        if not (isinstance(self.r1_ohm, (int, float)) and math.isfinite(self.r1_ohm) and self.r1_ohm > 0):
            raise ValueError(f"fast-lock r1_ohm must be a positive number, not {self.r1_ohm!r}")


def phase_step(p, n_int, frac, step_s, periods, band, icode, settle=40):
    """theta per reference period after a reference phase step of step_s seconds: the delay of the
    output against the ideal grid at each delayed reference edge (the first is edge 0), less its
    mean over the `settle` periods before the step."""
    res = simulate(p, n_int, frac, band, icode, settle + periods,
                   ref_delay=lambda n: step_s if n >= settle else 0.0)
    before = float(np.mean(res["theta"][:settle]))
    return res["theta"][settle:] - before


def settle_time(p, n_int0, frac0, n_int1, frac1, band, icode, ppm=100.0, periods=1000, avg=16, fast=None,
                gain_word=1.0):
    """A channel step within one band (no band search): the time (s) from the step after which the
    output frequency, averaged over avg reference periods (the window ending at each reference
    edge), stays within ppm of the new channel. fast: the fast-lock mode that the step starts
    (a FastLock, or None); gain_word: the DAC-gain word that the split runs at (1 = untrimmed).
    A step still off after `periods` fails."""
    res = simulate(p, n_int1, frac1, band, icode, periods, start=(n_int0, frac0), fast=fast, gain_word=gain_word)
    T = 1.0 / p.fref_hz
    # the frequency over each run of `avg` reference periods (the split's quantization moves the
    # phase by a fraction of a ps from one period to the next, 100 ppm of a single period)
    th = res["theta"]
    err = -(th[avg:] - th[:-avg]) / (avg * T) * 1e6   # ppm of the new channel
    bad = np.nonzero(np.abs(err) > ppm)[0]
    if bad.size == 0:
        return 0.0
    if bad[-1] >= err.size - 20:
        raise ValueError(f"the frequency is still {err[-1]:.0f} ppm off after {periods} periods")
    return float(res["t_ref"][bad[-1] + avg + 1] - res["t_ref"][0])


def spur_dbc(theta, fref, f_off, fc):
    """The sideband at f_off (dBc) of an output whose delay against its grid, sampled once a
    reference period, is theta (s). theta must hold a whole number of cycles of f_off; a linear
    trend (a frequency offset) is removed first. A tone of amplitude A seconds is a phase
    modulation of beta = 2 pi fc A radians, whose sideband is beta / 2."""
    th = np.asarray(theta, dtype=float)
    n = th.size
    cycles = n * f_off / fref
    if n < 8 or abs(cycles - round(cycles)) > 1e-6 or round(cycles) < 1:
        raise ValueError(f"{n} samples hold {cycles:.4f} cycles of {f_off:g} Hz: need a whole number")
    if not np.all(np.isfinite(th)):
        raise ValueError("theta holds a value that is not a number")
    # a least-squares fit of a line and of every harmonic of f_off below fref / 2 together: the
    # line alone, fitted first, would take part of the tone with it
    x = np.arange(n)
    w = 2 * math.pi * f_off / fref
    cols = [np.ones(n), x - x.mean()]
    for h in range(1, int(round(fref / f_off)) // 2 + 1):
        if h * w < math.pi - 1e-9:
            cols += [np.cos(h * w * x), np.sin(h * w * x)]
    coef, *_ = np.linalg.lstsq(np.column_stack(cols), th, rcond=None)
    amp = math.hypot(coef[2], coef[3])
    beta = 2 * math.pi * fc * amp
    return 20 * math.log10(max(beta / 2, 1e-300))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 model/pll.py PARAMS.json", file=sys.stderr)
        return 2
    p = Params.from_json(argv[0])
    table = read_icode_table()
    fc = 16.125 * p.fref_hz
    band = band_search(p, fc)
    c = loop_constants(p, 16, 0.125, band, table[band])
    bw, pk = bandwidth_peaking(p, 16, 0.125, band, table[band])
    print(f"channel 16+1/8: band {band}, icode {table[band]}, v0 {c['v0']:.4f} V, Kv {c['kv'] / 1e9:.3f} GHz/V, "
          f"Icp {c['icp'] * 1e6:.2f} uA: bandwidth {bw / 1e6:.3f} MHz, peaking {pk:.3f} dB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
