#!/usr/bin/env python3
"""The DAC-gain trim of the logic (rtl/dac_trim.sv), the same algorithm in Python for the model's
fractional spur. Its parameters are the module's parameter defaults, read from that file's
`parameter int NAME = VALUE` lines (none is copied here); its steps are the file's header:

  1. Decision point: the gain word held at 0 (k = 0), TRIM_SETTLE cycles, then one block of
     TRIM_BLOCK cycles counts n0 = sum of bb and S = sum of the residue r (in cycles, r in 0..1).
     t(s) = n0 - S / 2^s; s = 1 when t(1) >= TRIM_MARGIN, else s = 2 when t(2) >= TRIM_MARGIN,
     else dp_fail; n0 > TRIM_BLOCK - TRIM_MARGIN is dp_fail too. S < TRIM_BLOCK / 16 leaves
     nothing to trim: the trim ends at once keeping gain_init.
  2. Search: successive approximation, MSB first, on the applied word a of GAIN_W - s bits: each
     bit set tentatively, TRIM_SETTLE cycles, one block counts n = sum of bb at the word a, and the
     bit stays when n >= t(s).
  3. Result: gain = a << s; sat when a ends at 0 or at all ones, or gain < TRIM_MIN.

The word reaches the split as gain / 2^GAIN_FRAC (rtl/residue_mod.sv). As in the logic, bb and r
are paired per comparison. Integer counts are kept as the logic keeps them (the residue sum in
whole cycles, its shifts truncating).
"""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "dac_trim.sv"
NAMES = ("GAIN_W", "GAIN_FRAC", "TRIM_SETTLE", "TRIM_BLOCK", "TRIM_MARGIN", "TRIM_MIN")


def read_parameters(path=RTL):
    """The module's parameter defaults, from its `parameter int NAME = VALUE` lines."""
    text = Path(path).read_text()
    found = {}
    for name, value in re.findall(r"parameter\s+int\s+(\w+)\s*=\s*(\d+)", text):
        found[name] = int(value)
    missing = [n for n in NAMES if n not in found]
    if missing:
        raise ValueError(f"{path}: no default for {', '.join(missing)}")
    return {n: found[n] for n in NAMES}


class DacTrim:
    """Steps the trim once a comparison: update(bb, q, r) returns the gain (1.0 = unity) that the
    split uses from the next comparison on."""

    def __init__(self, params=None, gain_init=None):
        self.p = read_parameters() if params is None else dict(params)
        self.unity = 1 << self.p["GAIN_FRAC"]
        self.gain_init = self.unity if gain_init is None else int(gain_init)
        self.state = "cal_settle"
        self.cyc = 0
        self.n_bb = 0
        self.s_res = 0.0
        self.word = 0                # the applied word: 0 during the decision point
        self.done = self.sat = self.dp_fail = False
        self.shift = 0
        self.result = None
        self.cycles = 0

    def gain(self):
        return self.word / self.unity

    def _start_bit(self):
        self.a_try = self.a | (1 << self.bit)
        self.word = self.a_try
        self.state = "s_settle"
        self.cyc = 0

    def update(self, bb, q, r):
        p = self.p
        self.cycles += 1
        if self.done:
            return self.gain()
        if self.state in ("cal_settle", "s_settle"):
            self.cyc += 1
            if self.cyc >= p["TRIM_SETTLE"]:
                self.state = "cal_count" if self.state == "cal_settle" else "s_count"
                self.cyc = 0
                self.n_bb = 0
                self.s_res = 0.0
            return self.gain()
        self.n_bb += int(bb)
        self.s_res += r
        self.cyc += 1
        if self.cyc < p["TRIM_BLOCK"]:
            return self.gain()
        s_cyc = int(self.s_res)                 # the residue sum in whole cycles
        if self.state == "cal_count":
            n0 = self.n_bb
            if s_cyc < p["TRIM_BLOCK"] // 16:
                self.word = self.gain_init
                self._finish(self.gain_init, shift=0)
                return self.gain()
            t1 = n0 - (s_cyc >> 1)
            t2 = n0 - (s_cyc >> 2)
            if n0 > p["TRIM_BLOCK"] - p["TRIM_MARGIN"]:
                return self._fail()
            if t1 >= p["TRIM_MARGIN"]:
                self.shift, self.target = 1, t1
            elif t2 >= p["TRIM_MARGIN"]:
                self.shift, self.target = 2, t2
            else:
                return self._fail()
            self.a = 0
            self.abits = p["GAIN_W"] - self.shift
            self.bit = self.abits - 1
            self._start_bit()
            return self.gain()
        # a search block: keep the bit while still under-cancelled (or exact)
        if self.n_bb < self.target:
            self.a_try &= ~(1 << self.bit)
        self.a = self.a_try
        if self.bit == 0:
            gain = self.a << self.shift
            sat = self.a == 0 or self.a == (1 << self.abits) - 1 or gain < p["TRIM_MIN"]
            self.word = gain
            self._finish(gain, shift=self.shift, sat=sat)
            return self.gain()
        self.bit -= 1
        self._start_bit()
        return self.gain()

    def _finish(self, gain, shift, sat=False):
        self.result = gain
        self.shift = shift
        self.sat = sat
        self.done = True

    def _fail(self):
        self.dp_fail = True
        self.word = self.gain_init
        self._finish(self.gain_init, shift=0, sat=False)
        return self.gain()

    def length(self):
        """The longest the trim can take, in comparisons (s = 1)."""
        p = self.p
        return (p["GAIN_W"] - 1 + 1) * (p["TRIM_SETTLE"] + p["TRIM_BLOCK"]) + 1
