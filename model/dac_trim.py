#!/usr/bin/env python3
"""The DAC-gain trim of the logic (rtl/dac_trim.sv) in Python, bit for bit where the logic is
integer, for the model's fractional spur. Its parameters are the module's parameter defaults, read
from that file's `parameter int NAME = VALUE` lines (none is copied here); the algorithm is the
module's header:

  A sign-error LMS on the gain word. The dither generator (xorshift32 of fixed seed, w_n = the top
  16 bits of its state) gives the phase phi_n = w_n - 2 w_(n-1) + w_(n-2) at N >= ORD2_N, and
  w_n - w_(n-1) below (in 1/65536 of a VCO period; the trim hands the accumulator the phase
  itself, and the accumulator adds to its input the difference between the phase it takes and
  the one it took before, which moves the divider's cycles by -4 .. +5, or -2 .. +3, whole VCO
  periods, and hands back the phase it took beside the residue: rtl/frac_acc.sv), so the residue
  r_n = (r0_n + phi_n) mod 1 is uniform and independent of each single w and of the residues before.
  Per comparison n, from (bb_n, r_n, phi_n, e_n) with e12_n the split's remainder after it (its
  top 12 bits):
      tau_n = r_n - phi_n               the comparison's own timing in VCO periods (r0_n - carry)
      z_n   = r_n - e12_n - 30720       the regressor: the residue, less the split's remainder
                                        that it drives, zero-mean
      gate  = |tau_n - T| < 2^GW        T: the threshold tracker (bb's decision point in tau)
      W    += (bb_n ? Z : -Z) >>> mu    when gated, bb's duty D at the gate within DLO .. DHI
                                        (of 1024: bb not a constant there), after the warm-up
                                        (W: the word, WF fraction bits, clamped to its range)
      D    += ((bb_n << 10) - D + 2^(DS-1)) >>> DS when gated (rounded: a constant bb leaves D
                                        at 32 or 993, outside DLO .. DHI = 48 .. 976)
      T    += 2^TS when bb_n and tau_n > T;  T -= 2^TS when not bb_n and tau_n < T
      Z    <- Z + z_(n-1) - (Z >>> ZL)  (Z sums z over lags 2, 3, ... with weight (1 - 2^-ZL)^k)
  mu = MU0 until the cold start has made U0 updates, MU1 until U1, MU2 after (the gear by the
  count of updates, n_upd before the update); after N_COLD comparisons the cold start is done (done = 1; sat when the word lies outside TRIM_MIN .. TRIM_MAX or W reached
  an end; dp_fail, and the word back to gain_init, when fewer than TRIM_MARGIN updates were made:
  bb was a constant at its threshold), and it tracks on with MU_T; below N = ORD2_N it holds the
  word after the cold start, its dither off.

step(bb, r, phi, e12) is the module's registered update for one comparison's quadruple. In the
loop (model/pll.py simulate), phase() is called once a divider cycle before the accumulator adds
(it returns the module's register phase, which the accumulator takes a cycle later: the crossing's
two phi0 registers, rtl/deltatile_ctrl.sv's phase_d and phase_q), and
update(bb, q, r, phi) once a comparison after the split, phi the phase that the accumulator
handed back beside r (the one it took and added), with split_e (the split's remainder, 0..1 of a unit) set by
simulate: as in the logic, the quadruple reaches the update one comparison late (the module's
registers bb_s, r_s, phi_s, e_s), and a new word reaches the residue modulator one comparison
after the trim sets it (deltatile_ctrl's falling-edge register gain_q): update() takes the
previous call's quadruple and returns the word that the previous call set.

DacTrims(D) is the same twin for D dies side by side, for the loop in lockstep (model/pll.py
Lockstep): its registers int64 arrays of shape (D,), a lane a die, each lane bit for bit the
scalar twin fed that die's quadruples (tests/test_lockstep.py); the scalar DacTrim stays the one
that is checked against the RTL, and the one that model/pll.py simulate's single runs take.
"""

import re
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "dac_trim.sv"
NAMES = ("GAIN_W", "GAIN_FRAC", "WF", "ZL", "TS", "GW", "DS", "DLO", "DHI", "MU0", "MU1", "MU2",
         "MU_T", "U0", "U1", "N_COLD", "WARM", "TRIM_MARGIN", "TRIM_MIN", "TRIM_MAX", "SEED", "ORD2_N")
M32 = 0xFFFFFFFF


def read_parameters(path=RTL):
    """The module's parameter defaults, from its `parameter int NAME = VALUE` lines (decimal)."""
    text = Path(path).read_text()
    found = {name: int(value) for name, value in re.findall(r"parameter\s+int\s+(\w+)\s*=\s*(\d+)", text)}
    missing = [n for n in NAMES if n not in found]
    if missing:
        raise ValueError(f"{path}: no default for {', '.join(missing)}")
    out = {n: found[n] for n in NAMES}
    if not 0 < out["SEED"] <= M32:
        raise ValueError(f"{path}: SEED {out['SEED']} is not a nonzero 32-bit word")
    # k counts to N_COLD in 20 bits, n_upd (the gear's count) to 65535 in 16
    if not (0 < out["WARM"] < out["N_COLD"] < (1 << 20)):
        raise ValueError(f"{path}: the schedule 0 < WARM < N_COLD < 2^20 does not hold")
    if not (0 < out["U0"] <= out["U1"] < (1 << 16) and 0 < out["TRIM_MARGIN"] < (1 << 16)):
        raise ValueError(f"{path}: the gear 0 < U0 <= U1 < 2^16 (and TRIM_MARGIN < 2^16) does not hold")
    if not out["TRIM_MIN"] < out["TRIM_MAX"] < (1 << out["GAIN_W"]):
        raise ValueError(f"{path}: TRIM_MIN {out['TRIM_MIN']} .. TRIM_MAX {out['TRIM_MAX']} is not a range of the word")
    return out


def xorshift32(x):
    """One step of the dither generator (rtl/dac_trim.sv: x ^= x << 13; x ^= x >> 17; x ^= x << 5),
    of a word or of an int64 array of them (a new array: the argument is not changed)."""
    x = x ^ ((x << 13) & M32)
    x = x ^ (x >> 17)
    x = x ^ ((x << 5) & M32)
    return x


class DacTrim:
    def __init__(self, params=None, gain_init=None, n_int=16):
        self._module(params, n_int)
        p = self.p
        self.gain_init = self.unity if gain_init is None else int(gain_init)
        self.W = self.gain_init << p["WF"]
        self.T = 0
        self.D = 512
        self.Z = 0
        self.zp = 0
        self.k = 0
        self.n_upd = 0
        self.hit_end = False
        self.done = self.sat = self.dp_fail = False
        self.frozen = False
        self.result = None
        self.done_at = None
        # the dither generator: state, the last three w, the phase it hands the accumulator
        self.x = p["SEED"]
        self.w = [0, 0, 0]
        self.phi = 0
        self.split_e = 0.0
        self.late = None                      # the previous comparison's quadruple
        self.applied = self.gain()            # gain_q: the word of the previous update

    def _module(self, params, n_int):
        """The module's parameters (read_parameters() when None), the dither's order at N = n_int,
        the word's unity and the top of W."""
        self.p = p = read_parameters() if params is None else dict(params)
        self.order2 = int(n_int) >= p["ORD2_N"]
        self.unity = 1 << p["GAIN_FRAC"]
        self.top = (1 << (p["GAIN_W"] + p["WF"])) - 1

    # --------------------------------------------------------------------- the dither
    def phase(self):
        """The dither's phase for this divider cycle, that the crossing takes (signed, in
        1/65536 of a VCO period; the module's register phase after its edge; the accumulator adds
        it a cycle later, through the crossing's second register): w_n - 2 w_(n-1) +
        w_(n-2) (w_n - w_(n-1) below N = ORD2_N), within +-2 periods (+-1); the words are 0 (and
        the generator stands) once a cold start has ended with dp_fail (frozen), and after the
        cold start below N = ORD2_N."""
        if self.frozen or (self.done and not self.order2):
            wn = 0
        else:
            self.x = xorshift32(self.x)
            wn = self.x >> 16
        w1, w2, _ = self.w
        self.phi = wn - 2 * w1 + w2 if self.order2 else wn - w1
        self.w = [wn, w1, w2]
        return self.phi

    # --------------------------------------------------------------------- the update
    def word(self):
        return self.W >> self.p["WF"]

    def gain(self):
        return self.word() / self.unity

    def quad(self, bb, r, phi):
        """The comparison's quadruple as the module's registers take it: bb, r in 16 bits, the
        dither's phase inside r (as the accumulator handed it back), the split's remainder in 12
        bits."""
        return int(bb), int(round(r * 65536)) & 0xFFFF, int(phi), int(self.split_e * 4096) & 0xFFF

    def update(self, bb, q, r, phi):
        """One comparison in the loop (phi: the phase that the accumulator took and handed back
        beside r): the step on the previous comparison's quadruple; the gain that the residue
        modulator applies next (the word set one update before)."""
        prev, self.late = self.late, self.quad(bb, r, phi)
        if prev is not None:
            self.step(*prev)
        applied, self.applied = self.applied, self.gain()
        return applied

    def step(self, bb, r, phi, e12):
        """The module's update for one comparison: bb (0/1), r (16 bits), phi (signed), e12 (12
        bits). Returns the word."""
        p = self.p
        tau = r - phi
        z = r - e12 - 30720
        Z = self.Z
        gate = abs(tau - self.T) < (1 << p["GW"])
        live = p["DLO"] <= self.D <= p["DHI"]
        k = self.k
        # the gear by the cold start's updates so far (the module's n_upd before this update)
        if self.done:
            mu = p["MU_T"]
        elif self.n_upd < p["U0"]:
            mu = p["MU0"]
        elif self.n_upd < p["U1"]:
            mu = p["MU1"]
        else:
            mu = p["MU2"]
        if gate and live and k >= p["WARM"] and not self.frozen and (self.order2 or not self.done):
            W = self.W + ((Z if bb else -Z) >> mu)
            if W < 0:
                W, self.hit_end = 0, True
            elif W > self.top:
                W, self.hit_end = self.top, True
            self.W = W
            if not self.done:
                self.n_upd = min(self.n_upd + 1, 0xFFFF)
        if gate:
            self.D += ((bb << 10) - self.D + (1 << (p["DS"] - 1))) >> p["DS"]
        if bb and tau > self.T:
            self.T += 1 << p["TS"]
        elif not bb and tau < self.T:
            self.T -= 1 << p["TS"]
        self.Z = Z + self.zp - (Z >> p["ZL"])
        self.zp = z
        self.k = k + 1 if k < p["N_COLD"] else k
        if not self.done and self.k == p["N_COLD"]:
            self._finish()
        return self.word()

    def _finish(self):
        p = self.p
        self.done = True
        self.done_at = self.k
        if self.n_upd < p["TRIM_MARGIN"]:
            self.dp_fail = True
            self.frozen = True
            self.W = self.gain_init << p["WF"]
        else:
            w = self.word()
            self.sat = self.hit_end or w < p["TRIM_MIN"] or w > p["TRIM_MAX"]
        self.result = self.word()

    def length(self):
        """The cold start's length in comparisons, and a few more (the quadruple's and the word's
        registers)."""
        return self.p["N_COLD"] + 4


class DacTrims(DacTrim):
    """D twins of the trim side by side, for the loop in lockstep over D dies (model/pll.py
    Lockstep): each register of DacTrim an int64 array of shape (D,) (the flags boolean arrays),
    each die's lane bit for bit the scalar twin fed that die's quadruples (tests/test_lockstep.py
    checks the two against each other; lane(i) gives lane i's registers under the scalar twin's
    names). phase() returns the dies' phases, update(bb, q, r, phi) takes the dies' comparisons
    (split_e their remainders; phi the phases that their accumulators handed back) and returns the gains that their residue modulators apply next.

    The lanes step together, so the comparisons' count k and the cold start's end (done) are one
    for all of them. With the module's seed in every lane (seeds None) the generator's sequence is
    the same in every lane until a lane stands (frozen by dp_fail, or done below ORD2_N): until
    then the generator, its words, the phase it hands out (and so the accumulator of model/pll.py's
    lockstep) are single numbers, common to the lanes; from then on arrays, each lane's own.
    seeds: one generator seed a die (nonzero 32-bit words), each lane then the scalar twin whose
    SEED is its seed, its generator, words and phase arrays from the start (the dither's
    realisations side by side: model/trim_reach.py --seeds). gain_init: one word for every die, or
    one a die. result: the word at the end of the cold start once done, -1 before."""

    def __init__(self, dies, params=None, gain_init=None, n_int=16, seeds=None):
        if isinstance(dies, bool) or not isinstance(dies, (int, np.integer)) or dies < 1:
            raise ValueError(f"the twins need a count of one or more dies, not {dies!r}")
        self._module(params, n_int)
        p = self.p
        n = self.dies = int(dies)
        g = np.asarray(self.unity if gain_init is None else gain_init)
        if g.ndim > 1 or g.size not in (1, n) or not np.issubdtype(g.dtype, np.integer):
            raise ValueError(f"gain_init must be one word or one a die ({n}), not {gain_init!r}")
        self.gain_init = np.broadcast_to(g.astype(np.int64), (n,)).copy()
        no = np.zeros(n, bool)
        self.W = self.gain_init << p["WF"]
        self.T, self.Z, self.zp, self.n_upd = (np.zeros(n, np.int64) for _ in range(4))
        self.D = np.full(n, 512, np.int64)
        self.hit_end, self.sat, self.dp_fail, self.frozen = no, no, no, no
        self.result = np.full(n, -1, np.int64)
        self.k, self.done, self.done_at = 0, False, None
        self.x, self.w, self.phi = p["SEED"], [0, 0, 0], 0
        if seeds is not None:
            x = np.asarray(seeds)
            if (x.shape != (n,) or not np.issubdtype(x.dtype, np.integer) or np.any(x <= 0) or np.any(x > M32)):
                raise ValueError(f"seeds must be one nonzero 32-bit word a die ({n}), not {seeds!r}")
            zero = np.zeros(n, np.int64)
            self.x, self.w, self.phi = x.astype(np.int64), [zero, zero, zero], zero
        self.split_e = np.zeros(n)
        self.late = None
        # the lanes that stand (None: none) and those that may update (None: all)
        self.standing = None
        self.running = None
        # tables over the registers' small ranges (the gear by the count of updates; bb's duty
        # 0 .. 1024 live within DLO .. DHI; the duty's step ((bb << 10) - D + 2^(DS-1)) >> DS at
        # bb 1025 + D; bb as a sign and as the tracker's step), and the module's constants
        count = np.arange(1 << 16)
        self.mu_of = np.where(count < p["U0"], p["MU0"], np.where(count < p["U1"], p["MU1"], p["MU2"])).astype(np.int64)
        duty = np.arange(1025)
        self.live_of = (p["DLO"] <= duty) & (duty <= p["DHI"])
        self.duty_step = np.concatenate([((b << 10) - duty + (1 << (p["DS"] - 1))) >> p["DS"] for b in (0, 1)])
        self.sign_of = np.array([-1, 1], np.int64)
        self.move_of = self.sign_of << p["TS"]
        self.at_of = np.array([0, 1025], np.int64)
        self.warm, self.n_cold = p["WARM"], p["N_COLD"]
        # the numbers that each comparison uses, as NumPy arrays of no dimension (an operation
        # of an array with one costs here about half that with a Python number)
        self.gw, self.zl, self.mu_t, self.wf, self.top, self.one = (
            np.asarray(x, np.int64) for x in (1 << p["GW"], p["ZL"], p["MU_T"], p["WF"], self.top, 1))
        self.top_u = np.asarray(self.top, np.uint64)
        self.e_scale, self.e_mask = np.asarray(4096.0), np.asarray(0xFFF)
        self.gain_of = np.arange(1 << p["GAIN_W"]) / self.unity      # word / unity, by word
        self.applied = self.gain()

    def word(self):
        return self.W >> self.wf

    def gain(self):
        return self.gain_of[self.word()]

    def lane(self, i):
        """Lane i's registers, under the names of the scalar twin's attributes."""
        pick = lambda x: x if np.ndim(x) == 0 else x[i]
        out = {name: pick(getattr(self, name)) for name in
               ("W", "T", "D", "Z", "zp", "k", "n_upd", "hit_end", "done", "sat", "dp_fail", "frozen", "x", "phi")}
        out["w"] = [pick(x) for x in self.w]
        out["result"] = pick(self.result) if self.done else None
        out["done_at"] = self.done_at
        return {k: (v.item() if isinstance(v, np.generic) else v) for k, v in out.items()}

    def phase(self):
        """DacTrim.phase in every lane: a lane that stands takes words of 0 and keeps its
        generator's state."""
        if self.standing is None:
            self.x = xorshift32(self.x)
            wn = self.x >> 16
        else:
            self.x = np.where(self.standing, self.x, xorshift32(self.x))
            wn = np.where(self.standing, 0, self.x >> 16)
        w1, w2, _ = self.w
        self.phi = wn - 2 * w1 + w2 if self.order2 else wn - w1
        self.w = [wn, w1, w2]
        return self.phi

    def quad(self, bb, r, phi):
        """DacTrim.quad in every lane (update is DacTrim's): bb one a die, r and phi one a die
        or one for all."""
        r16 = (int(round(r * 65536)) if isinstance(r, (float, np.floating)) else np.rint(r * 65536).astype(np.int64)) & 0xFFFF
        return np.asarray(bb).astype(np.int64), r16, phi, (self.split_e * self.e_scale).astype(np.int64) & self.e_mask

    def step(self, bb, r, phi, e12):
        """DacTrim.step in every lane: bb (0 or 1) and e12 int64 arrays, one a die; r and phi one
        a die or one for all. The registers that a lane moves only when gated (W, n_upd, D) and T
        are added to in place where their condition holds."""
        sign = self.sign_of[bb]                       # +1 where bb, -1 where not
        T, D = self.T, self.D
        off = (r - phi) - T                           # tau - T
        gate = np.abs(off) < self.gw
        if self.k >= self.warm and (self.order2 or not self.done):
            upd = gate & self.live_of[D]
            if self.running is not None:
                upd &= self.running
            mu = self.mu_t if self.done else self.mu_of[self.n_upd]
            np.add(self.W, (self.Z * sign) >> mu, out=self.W, where=upd)
            out = self.W.view(np.uint64) > self.top_u      # below 0 or above the top
            if np.count_nonzero(out):
                self.hit_end = self.hit_end | out
                self.W = np.minimum(np.maximum(self.W, 0), self.top)
            if not self.done:
                np.add(self.n_upd, self.one, out=self.n_upd, where=upd)
                if self.k >= 0xFFFF:                      # n_upd <= k: its 16 bits saturate from here
                    np.minimum(self.n_upd, 0xFFFF, out=self.n_upd)
        np.add(D, self.duty_step[self.at_of[bb] + D], out=D, where=gate)
        # T steps toward tau when bb says that tau lies on T's other side
        np.add(T, self.move_of[bb], out=T, where=np.sign(off) == sign)
        self.Z = self.Z + self.zp - (self.Z >> self.zl)
        self.zp = (r - 30720) - e12
        if self.k < self.n_cold:
            self.k += 1
        if not self.done and self.k == self.n_cold:
            self._finish()
        return self.word()

    def _finish(self):
        """DacTrim._finish in every lane: dp_fail and the word back to gain_init where fewer than
        TRIM_MARGIN updates were made, sat where the word ended at or beyond an end."""
        p = self.p
        self.done = True
        self.done_at = self.k
        fail = self.n_upd < p["TRIM_MARGIN"]
        self.dp_fail = fail
        self.frozen = fail
        self.W = np.where(fail, self.gain_init << p["WF"], self.W)
        w = self.word()
        self.sat = ~fail & (self.hit_end | (w < p["TRIM_MIN"]) | (w > p["TRIM_MAX"]))
        self.result = w
        if fail.any():
            self.running = ~fail
        stand = fail | (not self.order2)
        self.standing = stand if stand.any() else None
