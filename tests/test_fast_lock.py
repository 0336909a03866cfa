"""Tests of the fast-lock mode in the phase-domain model (model/pll.py: FastLock, Filter.set_r1,
Filter3.set_r1, read_fast_lock, fast_lock, simulate's and settle_time's `fast`): known answers
tight enough to catch a factor of 2 in the pump's current or R1 left unswitched, and inputs that
must fail."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "tests"))
import pll  # noqa: E402
from test_pll import params  # noqa: E402


def test_fastlock_rejects_bad_fields():
    for bad in (dict(cycles=-1, icode=15, r1_ohm=200.0), dict(cycles=1.5, icode=15, r1_ohm=200.0),
                dict(cycles=10, icode=16, r1_ohm=200.0), dict(cycles=10, icode=-1, r1_ohm=200.0),
                dict(cycles=10, icode=15, r1_ohm=0.0), dict(cycles=10, icode=15, r1_ohm=float("nan"))):
        with pytest.raises(ValueError):
            pll.FastLock(**bad)


@pytest.mark.parametrize("three", [False, True])
def test_set_r1_keeps_the_nodes_and_takes_the_new_zero(three):
    extra = dict(r2=1000.0, c3=1.6e-12) if three else {}
    a = pll.Filter(1000.0, 400e-12, 10e-12, 0.35, **extra)
    a.step(-64e-6, 0.5e-9)                      # a comparison's dip: C1 and C2 now differ
    v_before = a.v
    a.set_r1(250.0)
    assert a.v == pytest.approx(v_before, abs=1e-12)
    # from here it must move as a filter built with R1 = 250 ohm from the same node voltages
    b = pll.Filter(250.0, 400e-12, 10e-12, 0.35, **extra)
    if three:
        b.z = (b.Vi @ (a.V @ np.asarray(a.z))).tolist()
    else:
        b.qt, b.u = a.qt, a.u
    ia = a.step(30e-6, 2e-9)
    ib = b.step(30e-6, 2e-9)
    assert ia == pytest.approx(ib, rel=1e-9)
    assert a.v == pytest.approx(b.v, abs=1e-12)
    # and not as the 1 kohm filter would (the switch must change something)
    c = pll.Filter(1000.0, 400e-12, 10e-12, 0.35, **extra)
    c.step(-64e-6, 0.5e-9)
    c.step(30e-6, 2e-9)
    assert abs(c.v - a.v) > 5e-5


def test_read_fast_lock_from_the_registers(tmp_path):
    cycles, icode = pll.read_fast_lock()
    assert 0 < cycles <= 255 and 0 <= icode <= 15
    f = tmp_path / "regs.sv"
    f.write_text("parameter int          FAST_CYCLES_RST = 120,\n    parameter int  FAST_ICODE_RST  = 12\n")
    assert pll.read_fast_lock(f) == (120, 12)
    f.write_text("parameter int FAST_CYCLES_RST = 120\n")
    with pytest.raises(ValueError):
        pll.read_fast_lock(f)
    f.write_text("parameter int FAST_CYCLES_RST = 300, parameter int FAST_ICODE_RST = 12\n")
    with pytest.raises(ValueError):
        pll.read_fast_lock(f)


def test_fast_lock_of_parameters(tmp_path):
    f = tmp_path / "regs.sv"
    f.write_text("parameter int FAST_CYCLES_RST = 100, parameter int FAST_ICODE_RST = 15\n")
    assert pll.fast_lock(params(), f) is None                      # no switch measured
    fl = pll.fast_lock(params(r1f_ohm=250.0), f)
    assert (fl.cycles, fl.icode, fl.r1_ohm) == (100, 15, 250.0)
    f.write_text("parameter int FAST_CYCLES_RST = 0, parameter int FAST_ICODE_RST = 15\n")
    assert pll.fast_lock(params(r1f_ohm=250.0), f) is None         # a count of 0: no mode
    for bad in (-1.0, 1000.0, 2000.0, float("inf")):
        with pytest.raises(ValueError):
            params(r1f_ohm=bad)


def test_fast_mode_current_is_the_fast_codes():
    # the whole run in the fast mode at icode 15 with R1 kept: the same loop as icode 15 itself.
    # Compared as responses to a 20 ps reference step (each run less the same run without it):
    # the filter's start, which steady_filter sets from the band's code, is the same in both.
    p = params()
    step = lambda n: 20e-12 if n >= 20 else 0.0
    def resp(icode, fast):
        a = pll.simulate(p, 16, 0.0, 2, icode, 200, ref_delay=step, fast=fast)
        b = pll.simulate(p, 16, 0.0, 2, icode, 200, fast=fast)
        return a["theta"] - b["theta"]
    a = resp(7, pll.FastLock(200, 15, p.r1_ohm))
    b = resp(15, None)
    c = resp(7, None)
    assert np.max(np.abs(a - b)) < 0.01e-12
    # icode 15 is twice icode 7's current here (0.5 uA x (code + 1)): the response must differ
    assert np.max(np.abs(a - c)) > 3e-12


def test_fast_mode_of_zero_length_or_no_change_is_no_mode():
    p = params()
    t0 = pll.settle_time(p, 16, 0.0, 16, 0.8, 2, 7, periods=1500)
    assert pll.settle_time(p, 16, 0.0, 16, 0.8, 2, 7, periods=1500, fast=pll.FastLock(0, 15, 250.0)) == t0
    assert pll.settle_time(p, 16, 0.0, 16, 0.8, 2, 7, periods=1500, fast=pll.FastLock(100, 7, p.r1_ohm)) == t0


def test_fast_mode_speeds_the_hop_and_needs_both_parts():
    p = params()
    slow = pll.settle_time(p, 16, 0.0, 16, 0.8, 2, 7, periods=1500)
    both = pll.settle_time(p, 16, 0.0, 16, 0.8, 2, 7, periods=1500, fast=pll.FastLock(150, 15, 250.0))
    current = pll.settle_time(p, 16, 0.0, 16, 0.8, 2, 7, periods=1500, fast=pll.FastLock(150, 15, p.r1_ohm))
    assert both < 0.7 * slow
    assert both < current
    # the mode ends where its cycles say: the switch back is after 150 periods (600 ns)
    assert both > 150 * 4e-9


def test_fast_scan_puts_the_cells_filter_at_the_corner():
    import fast_scan
    p = params(notes={"rfac": 1.2, "cfac": 0.8})
    q = fast_scan.with_cell(p, 300.0, gain=0.5)
    c = fast_scan.CELL
    assert (q.r1_ohm, q.c1_f, q.c2_f, q.r2_ohm, q.c3_f) == pytest.approx(
        (1.2 * c["r1"], 0.8 * c["c1"], 0.8 * c["c2"], 1.2 * c["r2"], 0.8 * c["c3"]))
    # the lpf cell's own values, read from its schematic
    assert (c["r1"], c["c1"], c["c2"], c["r2"], c["c3"]) == pytest.approx((1000.0, 300e-12, 10.4e-12, 1000.0, 1.6e-12))
    assert q.r1f_ohm == 300.0
    assert q.iu_a[7] == pytest.approx(0.5 * p.iu_a[7])
    # no notes: rfac = cfac = 1
    assert fast_scan.with_cell(params(), 240.0).r1_ohm == fast_scan.CELL["r1"]
    with pytest.raises(SystemExit):
        fast_scan.main([str(ROOT / "model" / "params_tt.json"), "--r1f", "240", "250"])
