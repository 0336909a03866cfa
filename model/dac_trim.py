#!/usr/bin/env python3
"""The DAC-gain trim of the logic (rtl/dac_trim.sv), the same algorithm in Python for the model's
fractional spur. Its parameters are the module's parameter defaults, read from that file's
`parameter int NAME = VALUE` lines (none is copied here); its steps are the file's header and
its registers, in integers as the logic keeps them:

  While the trim runs (cal_f = 1) the accumulator takes the calibration fraction F_CAL with the
  channel's N. bb and the residue r of each comparison are paired.
  0. Reach: the gain word at gain_init, 4 TRIM_SETTLE cycles (the loop moves to F_CAL), one block
     of TRIM_BLOCK comparisons counts n = sum of bb. n < TRIM_MARGIN or n > TRIM_BLOCK -
     TRIM_MARGIN: dp_fail, gain = gain_init, done.
  1. Newton's iteration, a = gain_init first, the block just counted as n_hi: the word a_lo =
     a - (a >> TRIM_DSH), TRIM_SETTLE cycles, a block counts n_lo and S (the residue sum in whole
     cycles); drop = n_lo - n_hi, corr = (S >> TRIM_DSH) - drop, and
        a_new = a - (a >> 2)                              when n_hi < TRIM_MARGIN,
                a + (a corr >> (LB - TRIM_DSH - 1))       when corr >= 0 (under-cancelled),
                a + (a corr >> (LB - TRIM_DSH))           when corr < 0 (over: half a step),
     (LB = log2 TRIM_BLOCK, >> arithmetic; from iteration TRIM_FINE on, counted from 0, each
     shift one more: the fine steps, half of these), limited to a +- (a >> 2), then clamped to
     0 .. 2^GAIN_W - 1 (a clamp saturates and ends). After TRIM_ITERS iterations, or a clamp, the
     trim ends; sat also when the result is all ones, below TRIM_MIN or above TRIM_MAX. Otherwise the next
     iteration: TRIM_SETTLE cycles at the new a, a block counts n_hi.
  2. The gain stays; cal_f falls and the accumulator takes F again.

update(bb, q, r) is called once a comparison and returns the gain (1.0 = unity) of the next one;
cal_f says whether the accumulator takes word() (F_CAL) at the next divider edge. As in the logic,
bb and r reach the counts one comparison late (the module's registers bb_s and r_s), and a new
word reaches the residue modulator one comparison after the trim sets it (deltatile_ctrl's
falling-edge register gain_q): update() takes the previous call's pair and returns the word that
the previous call set.
"""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "dac_trim.sv"
NAMES = ("GAIN_W", "GAIN_FRAC", "TRIM_SETTLE", "TRIM_BLOCK", "TRIM_MARGIN", "TRIM_DSH", "TRIM_ITERS",
         "TRIM_FINE", "TRIM_MIN", "TRIM_MAX", "F_CAL")


def read_parameters(path=RTL):
    """The module's parameter defaults, from its `parameter int NAME = VALUE` lines."""
    text = Path(path).read_text()
    found = {name: int(value) for name, value in re.findall(r"parameter\s+int\s+(\w+)\s*=\s*(\d+)", text)}
    missing = [n for n in NAMES if n not in found]
    if missing:
        raise ValueError(f"{path}: no default for {', '.join(missing)}")
    out = {n: found[n] for n in NAMES}
    block = out["TRIM_BLOCK"]
    if block < 2 or block & (block - 1):
        raise ValueError(f"{path}: TRIM_BLOCK {block} is not a power of two")
    return out


class DacTrim:
    def __init__(self, params=None, gain_init=None):
        self.p = read_parameters() if params is None else dict(params)
        p = self.p
        self.unity = 1 << p["GAIN_FRAC"]
        self.gain_init = self.unity if gain_init is None else int(gain_init)
        self.lb = p["TRIM_BLOCK"].bit_length() - 1
        self.top = (1 << p["GAIN_W"]) - 1
        self.a = self.gain_init
        self.word_ = self.gain_init          # the gain word applied
        self.cal_f = True
        self.state, self.cyc = "p_settle", 0
        self.n_bb = 0
        self.s_res = 0                        # the residue sum, 16 fraction bits
        self.n_hi = 0
        self.iters = 0
        self.done = self.sat = self.dp_fail = False
        self.result = None
        self.late = (0, 0.0)                  # bb_s, r_s: the previous comparison's pair
        self.applied = self.gain()            # gain_q: the word of the previous update

    def update(self, bb, q, r):
        """One comparison: the trim's step on the previous comparison's pair; the gain that the
        residue modulator applies next (the word set one update before)."""
        (bb_s, r_s), self.late = self.late, (bb, r)
        applied, self.applied = self.applied, self._update(bb_s, q, r_s)
        return applied

    def gain(self):
        return self.word_ / self.unity

    def word(self):
        """The calibration fraction, for the accumulator while cal_f."""
        return self.p["F_CAL"]

    def _update(self, bb, q, r):
        p = self.p
        if self.done:
            return self.gain()
        if self.state.endswith("settle"):
            need = 4 * p["TRIM_SETTLE"] if self.state == "p_settle" else p["TRIM_SETTLE"]
            self.n_bb, self.s_res = 0, 0
            self.cyc += 1
            if self.cyc >= need:
                self.cyc = 0
                self.state = self.state[0] + "_count"
            return self.gain()
        self.n_bb += int(bb)
        self.s_res += int(r * 65536)
        self.cyc += 1
        if self.cyc < p["TRIM_BLOCK"]:
            return self.gain()
        self.cyc = 0
        n = self.n_bb
        if self.state == "p_count":
            if n < p["TRIM_MARGIN"] or n > p["TRIM_BLOCK"] - p["TRIM_MARGIN"]:
                self.dp_fail = True
                self.word_ = self.gain_init
                return self._finish()
            self.n_hi = n
            return self._low()
        if self.state == "h_count":
            self.n_hi = n
            return self._low()
        # the block at a_lo: Newton's step
        a, dsh = self.a, p["TRIM_DSH"]
        drop = n - self.n_hi
        corr = ((self.s_res >> 16) >> dsh) - drop
        fine = 1 if self.iters >= p["TRIM_FINE"] else 0
        if self.n_hi < p["TRIM_MARGIN"]:
            a_new = a - (a >> 2)
        elif corr >= 0:
            a_new = a + ((a * corr) >> (self.lb - dsh - 1 + fine))
        else:
            a_new = a + ((a * corr) >> (self.lb - dsh + fine))
        a_mv = min(max(a_new, a - (a >> 2)), a + (a >> 2))
        clamp = a_mv < 0 or a_mv > self.top
        a_next = 0 if a_mv < 0 else self.top if clamp else a_mv
        self.a = a_next
        self.word_ = a_next
        if clamp:
            self.sat = True
        self.iters += 1
        if self.iters == p["TRIM_ITERS"] or clamp:
            if a_next == self.top or a_next < p["TRIM_MIN"] or a_next > p["TRIM_MAX"]:
                self.sat = True
            return self._finish()
        self.state = "h_settle"
        return self.gain()

    def _low(self):
        self.word_ = self.a - (self.a >> self.p["TRIM_DSH"])
        self.state = "l_settle"
        return self.gain()

    def _finish(self):
        self.result = self.word_
        self.done = True
        self.cal_f = False
        return self.gain()

    def length(self):
        """The trim's length in comparisons (TRIM_ITERS iterations), and a few more."""
        p = self.p
        return 4 * p["TRIM_SETTLE"] + p["TRIM_BLOCK"] + (2 * p["TRIM_ITERS"] - 1) * (p["TRIM_SETTLE"] + p["TRIM_BLOCK"]) + 8
