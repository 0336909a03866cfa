"""Tests of model/pll.py, the phase-domain model: known answers worked by hand (a type-II loop's
bandwidth and peaking, a phase step's final value and sign, the charge box at k = 0 and 16, the
filter's exact step, a spur of known amplitude), and inputs that must fail."""

import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import pll  # noqa: E402


def params(**over):
    """A loop of round numbers: every band a straight line of 8 GHz/V about 0.35 V, 4 uA units,
    a filter with C2 small enough that the loop is near the textbook type II."""
    bands = []
    for b in range(8):
        f0 = 3.0e9 + 0.5e9 * b
        v = [0.15, 0.25, 0.35, 0.45, 0.55]
        bands.append({"band": b, "vctrl": v, "f_hz": [f0 + 8e9 * (x - 0.35) for x in v]})
    base = dict(corner="tt", source="test", bands=bands, vc_lo=0.15, vc_hi=0.55,
                iu_a=[0.5e-6 * (i + 1) for i in range(16)], iup_ratio=1.0, lock_s=500e-12,
                tup_s=500e-12, dac_gain=1.0, bend_k=[0, 16], bend_units=[0.0, 0.0],
                bb_offset_s=0.0, r1_ohm=1000.0, c1_f=400e-12, c2_f=10e-12)
    base.update(over)
    return pll.Params(**base)


def hand_type2(K, a, f):
    """The textbook type-II loop L = K (1 + s a) / s^2: wn = sqrt(K), zeta = a sqrt(K) / 2."""
    wn = math.sqrt(K)
    zeta = a * wn / 2
    w3 = wn * math.sqrt(1 + 2 * zeta ** 2 + math.sqrt((1 + 2 * zeta ** 2) ** 2 + 1))
    c = 4 * zeta ** 2
    u = (math.sqrt(1 + 2 * c) - 1) / c          # (w_peak / wn)^2, from d|H|^2/du = 0
    peak = (1 + c * u) / ((1 - u) ** 2 + c * u)
    return w3 / (2 * math.pi), 10 * math.log10(peak)


def test_bandwidth_and_peaking_of_a_type2_loop():
    # C2 tiny and fref high: the sampled loop with the filter's pole far out is the textbook one.
    p = params(c2_f=1e-15, fref_hz=250e6)
    c = pll.loop_constants(p, 16, 0.0, 2, 7)
    # 4 GHz needs band 2 at 0.35 V in this table: f0 = 4 GHz
    assert c["v0"] == pytest.approx(0.35, abs=1e-6)
    assert c["kv"] == pytest.approx(8e9, rel=1e-6)
    # the sampling far above the loop (the continuous limit) at the same mean pump gain
    c["T"] = 1 / 250e9
    c["icp"] *= 250e6 / 250e9
    K = c["icp"] / c["T"] * c["kv"] / (c["fc"] * (c["c1"] + c["c2"]))
    a = c["r1"] * c["c1"]
    f3, pk = pll._bandwidth_peaking(c, 250e9)
    hf3, hpk = hand_type2(K, a, None)
    assert f3 == pytest.approx(hf3, rel=2e-3)
    assert pk == pytest.approx(hpk, abs=0.01)
    # by hand: Icp 64 uA x 250 MHz, Kv 8 GHz/V, fc 4 GHz, Ct 400 pF: K = 8e13 s^-2, a = 400 ns,
    # wn = 8.944e6 rad/s, zeta = 1.789, w3 = 3.449e7 rad/s = 5.49 MHz; u = 0.3248, peak 0.484 dB
    assert K == pytest.approx(8e13, rel=1e-3)
    assert hf3 == pytest.approx(5.49e6, rel=0.002)
    assert hpk == pytest.approx(0.484, abs=0.002)


def test_sampled_open_loop_is_the_sum_of_its_samples():
    # the closed form of L(z) against a direct sum of 16 Iu p(nT) z^-n, and the continuous-time
    # limit far below the reference
    p = params()
    c = pll.loop_constants(p, 16, 0.0, 2, 7)
    T, r1, c1, c2 = c["T"], c["r1"], c["c1"], c["c2"]
    ct = c1 + c2
    a, tau = r1 * c1, r1 * c1 * c2 / ct
    f = np.array([1e6, 20e6, 100e6])
    n = np.arange(1, 400001)
    pn = c["kv"] / (c["fc"] * ct) * (n * T + (a - tau) * (1 - np.exp(-n * T / tau)))
    # a slowly vanishing weight makes the sum of the ramp converge: exp(-n eps)
    eps = 1e-4
    direct = [c["icp"] * np.sum(pn * np.exp(-n * (2j * np.pi * x * T + eps))) for x in f]
    L = pll._transfers(c, f)["L"]
    zi = np.exp(-(2j * np.pi * f * T + eps))
    ramp = T * zi / (1 - zi) ** 2
    step = zi / (1 - zi)
    q = np.exp(-T / tau)
    closed = c["icp"] * c["kv"] / (c["fc"] * ct) * (ramp + (a - tau) * (step - q * zi / (1 - q * zi)))
    assert np.allclose(direct, closed, rtol=1e-6)
    assert np.allclose(L[0], closed[0], rtol=0.05)
    s = 2j * np.pi * 1e5
    lct = c["icp"] / T * c["kv"] * (1 + s * a) / (s * ct * (1 + s * tau)) / (c["fc"] * s)
    assert pll._transfers(c, np.array([1e5]))["L"][0] == pytest.approx(lct, rel=2e-3)


def test_transfers_limits():
    p = params()
    f = np.array([1e4, 1e5, 100e6])
    t = pll.transfers(p, 16, 0.0, 2, 7, f)
    assert abs(t["H"][0]) == pytest.approx(1.0, abs=1e-3)
    assert abs(t["E"][0]) < 1e-2
    assert abs(t["E"][2]) == pytest.approx(1.0, abs=0.1)
    assert np.allclose(t["H"] + t["E"], 1.0)
    with pytest.raises(ValueError):
        pll.transfers(p, 16, 0.0, 2, 7, [200e6])


def test_icp_doubles_bandwidth_by_about_sqrt2_or_more():
    p = params()
    bw7, _ = pll.bandwidth_peaking(p, 16, 0.0, 2, 7)
    bw15, _ = pll.bandwidth_peaking(p, 16, 0.0, 2, 15)
    assert 1.3 < bw15 / bw7 < 2.1


def test_charge_box_k0_and_k16():
    iu = np.full(16, 4e-6)
    tv = 250e-12
    # k = 0: Q = Iup Tup' - 16 Iu te = 64 uA * 500 ps - 64 uA * 600 ps = -6.4 fC
    segs, q = pll.charge_box(iu, np.zeros(16, bool), 600e-12, tv, 1.0, 0.0, 64e-6, 500e-12)
    assert q == pytest.approx(-6.4e-15, rel=1e-9)
    assert segs[0][0] == pytest.approx(-600e-12) and segs[-1] == (0.0, 500e-12, 64e-6)
    # k = 16: the down charge falls by 16 Iu Tv = 16 fC: Q = +9.6 fC
    _, q16 = pll.charge_box(iu, np.ones(16, bool), 600e-12, tv, 1.0, 0.0, 64e-6, 500e-12)
    assert q16 == pytest.approx(9.6e-15, rel=1e-9)
    assert q16 - q == pytest.approx(16 * 4e-6 * tv, rel=1e-9)
    # gain 0.9 and a bend of +0.5 unit at k = 16: the step is 0.9 * 16 + 0.5 = 14.9 units of Iu Tv
    _, q16g = pll.charge_box(iu, np.ones(16, bool), 600e-12, tv, 0.9, 0.5, 64e-6, 500e-12)
    assert q16g - q == pytest.approx(14.9 * 4e-6 * tv, rel=1e-9)
    # one unit at twice the current on phi1 removes twice its share
    iu2 = iu.copy(); iu2[0] = 8e-6
    m = np.zeros(16, bool); m[0] = True
    _, qa = pll.charge_box(iu2, m, 600e-12, tv, 1.0, 0.0, 64e-6, 500e-12)
    _, qb = pll.charge_box(iu2, np.zeros(16, bool), 600e-12, tv, 1.0, 0.0, 64e-6, 500e-12)
    assert qa - qb == pytest.approx(8e-6 * tv, rel=1e-9)


# The three cases of the charge box (the pfd cell: the reset waits for up and q1). Sixteen units
# of 4 uA (64 uA), Iup 64 uA, Tup' 500 ps, Tv 250 ps, 4 units on phi1 (16 uA late, 48 uA early).
IU4, IUP, TUP, TV = np.full(16, 4e-6), 64e-6, 500e-12, 250e-12
K4 = np.arange(16) < 4


def box(te, gain=1.0, bend=0.0, tv=TV, on=K4):
    return pll.charge_box(IU4, on, te, tv, gain, bend, IUP, TUP)


def ends(segs):
    return [(round(a * 1e12, 6), round(b * 1e12, 6), round(i * 1e6, 6)) for a, b, i in segs]


def test_charge_box_phi1_before_reference():
    # te 600 ps: the 12 units on phi0 from -600 to -350 ps, all 16 from -350 to 0, up 0 to 500 ps:
    # Q = 64 uA 500 ps - 48 uA 250 ps - 64 uA 350 ps = 32 - 12 - 22.4 = -2.4 fC
    segs, q = box(600e-12)
    assert ends(segs) == [(-600, -350, -48), (-350, 0, -64), (0, 500, 64)]
    assert q == pytest.approx(-2.4e-15, rel=1e-9)
    # gain 1.04 and a bend of 0.5 unit: phi1 at 260 ps after phi0, the early current less
    # 0.5 x 4 uA / 1.04; Q = 32 fC - 64 uA 600 ps + 1.04 x 16 uA 250 ps + 0.5 x 4 uA 250 ps
    segs, q = box(600e-12, gain=1.04, bend=0.5)
    assert ends(segs)[0][:2] == (-600, -340) and ends(segs)[1] == (-340, 0, -64)
    assert segs[0][2] == pytest.approx(-(48e-6 - 0.5 * 4e-6 / 1.04), rel=1e-12)
    assert q == pytest.approx(32e-15 - 38.4e-15 + 4.16e-15 + 0.5e-15, rel=1e-9)


def test_charge_box_phi1_after_reference():
    # te 100 ps: phi0 100 ps before the reference, phi1 150 ps after it. The 12 units on phi0 from
    # -100 ps to 0, those on phi1 nothing; up from 0 to phi1 + Tup' = 650 ps:
    # Q = 64 uA 650 ps - 48 uA 100 ps = 41.6 - 4.8 = 36.8 fC (Tup' alone would give 27.2 fC)
    segs, q = box(100e-12)
    assert ends(segs) == [(-100, 0, -48), (0, 650, 64)]
    assert q == pytest.approx(36.8e-15, rel=1e-9)
    # k = 16: no unit conducts before the reference; only up, to 650 ps: 41.6 fC
    segs, q = box(100e-12, on=np.ones(16, bool))
    assert ends(segs) == [(-100, 0, 0), (0, 650, 64)]
    assert q == pytest.approx(41.6e-15, rel=1e-9)
    # gain 1.04 (the units' phi1 at 260 ps after phi0), te 255 ps: the units' phi1 after the
    # reference, the VCO's (250 ps) before it: up for Tup' alone; Q = 32 fC - 48 uA 255 ps
    segs, q = box(255e-12, gain=1.04)
    assert ends(segs) == [(-255, 0, -48), (0, 500, 64)]
    assert q == pytest.approx(32e-15 - 12.24e-15, rel=1e-9)


def test_charge_box_reference_first():
    # the reference 100 ps before phi0: no down unit; up from it to phi1 + Tup' = 100 + 250 + 500 ps
    segs, q = box(-100e-12)
    assert ends(segs) == [(0, 850, 64)]
    assert q == pytest.approx(64e-6 * 850e-12, rel=1e-9)


@pytest.mark.parametrize("gain,bend", [(1.0, 0.0), (1.04, 0.5), (0.95, -0.3)])
def test_charge_box_continuous_at_the_boundaries(gain, bend):
    # at te = g Tv (phi1 at the reference for the units) and at te = 0 (phi0 at it), and at
    # te = Tv (the VCO's phi1 at it): no step in the charge from one side to the other
    eps = 1e-18
    for edge in (gain * TV, TV, 0.0):
        _, qa = box(edge - eps, gain, bend)
        _, qb = box(edge + eps, gain, bend)
        assert abs(qa - qb) < 1e-21, (edge, qa, qb)
    # and over a sweep through all three cases, no step larger than the steepest slope allows
    te = np.arange(-300e-12, 700e-12, 0.5e-12)
    q = np.array([box(t, gain, bend)[1] for t in te])
    assert np.max(np.abs(np.diff(q))) <= (IUP + 64e-6) * 0.5e-12 * 1.0001
    # the charge falls from the reference-first case to the between case to phi1 before the reference
    assert q[te < 0][0] > q[(te > 0) & (te < gain * TV)][0] > q[te > gain * TV + 1e-12][-1]


def test_charge_box_segments_in_time_order():
    for te in (-100e-12, 0.0, 100e-12, 255e-12, 600e-12):
        segs, _ = box(te, 1.04, 0.5)
        for (a, b, _), (c, _, _) in zip(segs, segs[1:]):
            assert a <= b == c


def test_charge_box_garbled_inputs_fail():
    with pytest.raises(ValueError):
        box(float("nan"))
    with pytest.raises(ValueError):
        box(100e-12, tv=0.0)
    with pytest.raises(ValueError):
        box(100e-12, gain=0.0)
    with pytest.raises(ValueError):
        pll.charge_box(IU4, K4[:15], 100e-12, TV, 1.0, 0.0, IUP, TUP)
    with pytest.raises(ValueError):
        pll.charge_box(IU4, K4, 100e-12, TV, 1.0, 0.0, -IUP, TUP)
    with pytest.raises(TypeError):
        pll.charge_box(IU4, K4, 100e-12, TV, 1.0, 0.0, IUP)


def test_filter_exact_step():
    # C2 alone at first: a current I into cp moves v2 by I t / C2 at first, by I t / Ct at last
    flt = pll.Filter(1000.0, 400e-12, 10e-12, 0.35)
    assert flt.v == pytest.approx(0.35)
    flt.step(1e-6, 1e-12)
    assert flt.v - 0.35 == pytest.approx(1e-6 * 1e-12 / 10e-12, rel=1e-2)
    flt = pll.Filter(1000.0, 400e-12, 10e-12, 0.35)
    integ = flt.step(1e-6, 1e-6)            # many time constants (lambda^-1 = 9.76 ns)
    # v2 = Qt / Ct + C1 u / Ct, u -> I R1 C1 / Ct: It / Ct + I R1 (C1 / Ct)^2
    assert flt.v - 0.35 == pytest.approx(1e-6 * 1e-6 / 410e-12 + 1e-6 * 1000 * (400 / 410) ** 2, rel=1e-6)
    assert integ / 1e-6 == pytest.approx(0.35 + 0.5 * 1e-12 / 410e-12, rel=1e-2)
    # the charge is conserved when no current flows
    qt = flt.qt
    flt.step(0.0, 5e-9)
    assert flt.qt == qt


def test_phase_step_final_value_and_sign():
    p = params()
    for step in (+20e-12, -20e-12):
        th = pll.phase_step(p, 16, 0.0, step, 400, 2, 7)
        assert abs(th[0]) < 0.05 * abs(step)            # the output has not moved at the first edge
        assert th[-1] == pytest.approx(step, rel=0.02)  # and ends where the reference went
        assert np.sign(th[5]) == np.sign(step)          # moving the same way


def test_phase_step_fractional_channel_is_quiet():
    # at 16+1/8 with an ideal DAC the residue is cancelled: theta ripples far below a ps
    p = params()
    th = pll.phase_step(p, 16, 0.125, 20e-12, 300, 2, 7)
    assert th[-1] == pytest.approx(20e-12, rel=0.03)
    res = pll.simulate(p, 16, 0.125, 2, 7, 256)
    # what is left is the shape mismatch (Meninger 4.2.5): the error is 16 units for r Tv, its
    # cancellation k units for Tv, the same charge at another time in the period
    assert np.ptp(res["theta"][64:]) < 0.5e-12
    # with the share held at zero the residue is not cancelled: ripple of several ps
    res0 = pll.simulate(p, 16, 0.125, 2, 7, 256, share=False)
    assert np.ptp(res0["theta"][64:]) > 2e-12


def test_spur_known_amplitude():
    fref, fc = 250e6, 4e9
    n = np.arange(1024)
    A = 1e-12
    th = A * np.sin(2 * np.pi * (fref / 64) / fref * n) + 3e-15 * n     # plus a frequency offset
    want = 20 * math.log10(2 * math.pi * fc * A / 2)
    assert pll.spur_dbc(th, fref, fref / 64, fc) == pytest.approx(want, abs=0.01)
    # twice the amplitude: 6.02 dB more
    assert pll.spur_dbc(2 * th, fref, fref / 64, fc) == pytest.approx(want + 6.02, abs=0.02)
    with pytest.raises(ValueError):
        pll.spur_dbc(th[:1000], fref, fref / 64, fc)
    bad = th.copy(); bad[3] = np.nan
    with pytest.raises(ValueError):
        pll.spur_dbc(bad, fref, fref / 64, fc)


def test_unit_mismatch_makes_a_fractional_spur_and_dwa_lowers_it():
    p = params()
    rng = np.random.default_rng(1)
    units = 1 + 0.1 * rng.standard_normal(16)
    per = 64 * 16
    clean = pll.simulate(p, 16, 1 / 64, 2, 7, 512 + per, record_from=512)
    mism = pll.simulate(p, 16, 1 / 64, 2, 7, 512 + per, units=units, record_from=512)
    dwa = pll.simulate(p, 16, 1 / 64, 2, 7, 512 + per, units=units, dwa=True, record_from=512)
    s = [pll.spur_dbc(r["theta"], 250e6, 250e6 / 64, 16 * 250e6) for r in (clean, mism, dwa)]
    assert s[1] > s[0] + 10
    assert s[2] < s[1] - 3


def test_settle_of_a_step_within_a_band():
    p = params()
    # 16 -> 16.8 (5 %): the pump slews C1 (10 pC at 64 uA), then the zero's slow tail
    t = pll.settle_time(p, 16, 0.0, 16, 0.8, 2, 7, periods=1500)
    assert 0.6e-6 < t < 3e-6
    # a step of 0.1 % settles sooner
    t_small = pll.settle_time(p, 16, 0.0, 16, 0.016, 2, 7, periods=1500)
    assert t_small < t
    # a run too short to settle fails
    with pytest.raises(ValueError):
        pll.settle_time(p, 16, 0.0, 16, 0.8, 2, 7, periods=150)


def test_band_search_and_window():
    p = params()
    q = params()
    q.bands[3] = None
    with pytest.raises(ValueError):
        pll.band_search(q, 4.0e9)
    assert pll.loop_constants(q, 16, 0.0, 2, 7)["kv"] == pytest.approx(8e9, rel=1e-6)
    assert pll.band_search(p, 4.0e9) == 2
    assert pll.band_search(p, 3.1e9) == 0
    with pytest.raises(ValueError):
        pll.operating_point(p, 0, 6.0e9)


def test_icode_table_read(tmp_path):
    codes = pll.read_icode_table()
    assert len(codes) == 8 and all(0 <= c <= 15 for c in codes)
    bad = tmp_path / "t.svh"
    bad.write_text("localparam logic [3:0] ICODE_TABLE [0:7] = '{4'd7, 4'd7};\n")
    with pytest.raises(ValueError):
        pll.read_icode_table(bad)
    bad.write_text("// nothing here\n")
    with pytest.raises(ValueError):
        pll.read_icode_table(bad)


def test_params_json_round_trip_and_garbled(tmp_path):
    p = params()
    path = tmp_path / "p.json"
    p.to_json(path, generated="by the test")
    q = pll.Params.from_json(path)
    assert q.r1_ohm == p.r1_ohm and q.bands == p.bands
    data = json.loads(path.read_text())
    data["r1_ohm"] = -1
    path.write_text(json.dumps(data))
    with pytest.raises(ValueError):
        pll.Params.from_json(path)
    data["r1_ohm"] = 1000.0
    data["bands"] = data["bands"][:7]
    path.write_text(json.dumps(data))
    with pytest.raises(ValueError):
        pll.Params.from_json(path)
    path.write_text("{not json")
    with pytest.raises(json.JSONDecodeError):
        pll.Params.from_json(path)


def test_committed_params_load():
    p = pll.Params.from_json(ROOT / "model" / "params_tt.json")
    assert p.corner == "tt"


# ----------------------------------------------------------------------------- the step comparison

import stepcmp  # noqa: E402


def test_step_compare_known_answer():
    step = 20e-12
    model = [0.0, 5e-12, 12e-12, 18e-12, 20e-12]
    tr = [0.0, 6e-12, 12e-12, 17e-12, 20e-12]     # 1 ps off at periods 1 and 3: 5 %
    err, i = stepcmp.compare(tr, model, step)
    assert err == pytest.approx(5.0, rel=1e-9) and i in (1, 3)
    # the model swapped in sign is 100 % and more off, whichever way round
    err, _ = stepcmp.compare(tr, [-x for x in model], step)
    assert err == pytest.approx(200.0, rel=1e-9)
    err2, _ = stepcmp.compare([-x for x in model], tr, step)
    assert err2 == err
    # twice the response: 50 % at the end
    err, i = stepcmp.compare([2 * x for x in model], model, step)
    assert err == pytest.approx(100.0) and i == 4
    # a negative step is a share of its size
    err, _ = stepcmp.compare([-x for x in tr], [-x for x in model], -step)
    assert err == pytest.approx(5.0)


def test_step_compare_bad_input():
    with pytest.raises(ValueError):
        stepcmp.compare([0.0, 1e-12], [0.0], 20e-12)
    with pytest.raises(ValueError):
        stepcmp.compare([0.0, float("nan")], [0.0, 1e-12], 20e-12)
    with pytest.raises(ValueError):
        stepcmp.compare([0.0, 1e-12], [0.0, 1e-12], 0.0)
    with pytest.raises(ValueError):
        stepcmp.compare([0.0], [0.0], 20e-12)


def test_model_step_against_itself_is_zero():
    p = params()
    th = pll.phase_step(p, 16, 0.125, 20e-12, 40, 2, 7)
    err, _ = stepcmp.compare(th, th, 20e-12)
    assert err == 0.0
    # the same loop at 3/4 of the pump current is several per cent off
    p2 = params(iu_a=[0.375e-6 * (i + 1) for i in range(16)])
    th2 = pll.phase_step(p2, 16, 0.125, 20e-12, 40, 2, 7)
    err, _ = stepcmp.compare(th, th2, 20e-12)
    assert err > 3.0


def test_model_response_aligned_to_the_transistors_splits():
    p = params()
    free = pll.simulate(p, 16, 0.125, 2, 7, 120)
    q = [int(x) for x in free["q"]]
    # the transistors' splits as the model gives them from its comparison 45 on: the first
    # comparison from 40 on with that pattern is 45 (the split repeats every 8 at 16+1/8)
    th, settle = stepcmp.model_response(p, 16, 0.125, 20e-12, q[45:75], q[43:45], 2, 7)
    assert settle == 45 and len(th) == 30
    # by hand: the run stepped at 45 less the run without the step, each less its mean at
    # comparisons 43 and 44
    res = pll.simulate(p, 16, 0.125, 2, 7, 75, ref_delay=lambda n: 20e-12 if n >= 45 else 0.0)
    res0 = pll.simulate(p, 16, 0.125, 2, 7, 75)
    want = (res["theta"][45:] - 0.5 * (res["theta"][43] + res["theta"][44])) - \
        (res0["theta"][45:] - 0.5 * (res0["theta"][43] + res0["theta"][44]))
    assert np.allclose(th, want, rtol=0, atol=1e-18)
    # the difference is the step's alone: at the first delayed edge the output has hardly moved
    # (within 2 % of the step)
    assert abs(th[0]) < 0.4e-12
    # the output follows the step: at its size and sign after 30 periods, twice as far for twice the step
    assert th[-1] == pytest.approx(20e-12, rel=0.1)
    th_neg, _ = stepcmp.model_response(p, 16, 0.125, -20e-12, q[45:75], q[43:45], 2, 7)
    assert th_neg[-1] == pytest.approx(-20e-12, rel=0.1)
    th2, _ = stepcmp.model_response(p, 16, 0.125, 40e-12, q[45:75], q[43:45], 2, 7)
    assert np.allclose(th2, 2 * th, rtol=0.02, atol=0.05e-12)
    # another phase of the pattern moves the step's comparison
    _, s2 = stepcmp.model_response(p, 16, 0.125, 20e-12, q[42:72], q[40:42], 2, 7)
    assert s2 == 42


def test_model_response_fails_on_splits_the_model_never_gives():
    p = params()
    with pytest.raises(ValueError):
        stepcmp.model_response(p, 16, 0.125, 20e-12, [3] * 20, [3, 3], 2, 7)
    with pytest.raises(ValueError):
        stepcmp.model_response(p, 16, 0.125, 20e-12, [2, 4, 6], [0], 2, 7)


def test_stepcmp_main_known_answer_and_missing_key(tmp_path, capsys):
    p = params()
    pf = tmp_path / "p.json"
    p.to_json(pf)
    q = [int(x) for x in pll.simulate(p, 16, 0.125, 2, 7, 100)["q"]]
    th, _ = stepcmp.model_response(p, 16, 0.125, 20e-12, q[48:68], q[46:48], 2, 7)
    # the transistors 2 ps above the model at period 5: 10 %
    tr = list(th)
    tr[5] += 2e-12
    step = {"t": [4e-9 * n for n in range(20)], "theta": tr, "k": q[48:68], "k_before": q[46:48],
            "step_s": 20e-12, "band": 2, "icode": 7, "frac": 16.125}
    sf = tmp_path / "s.json"
    sf.write_text(json.dumps(step))
    assert stepcmp.main([str(pf), str(sf), "--out", str(tmp_path)]) == 0
    assert "model_err_pct = 10.000" in capsys.readouterr().out
    rows = (tmp_path / "step_compare.csv").read_text().splitlines()
    assert rows[0] == "n,t_ns,theta_transistors_ps,theta_model_ps" and len(rows) == 21
    n, t_ns, a, b = rows[6].split(",")
    assert n == "5" and float(a) - float(b) == pytest.approx(2.0, abs=1e-3)
    del step["k"]
    sf.write_text(json.dumps(step))
    with pytest.raises(SystemExit):
        stepcmp.main([str(pf), str(sf), "--out", str(tmp_path)])


# ----------------------------------------------------------------------------- the trim's hook

class FixedDither:
    """A trim object for simulate's hook: a fixed word, and a dither phase from a fixed sequence;
    it records the residues, the remainders and the phases handed back beside the residues."""

    def __init__(self, seq):
        self.seq, self.i, self.seen = list(seq), 0, []

    def phase(self):
        d = self.seq[self.i % len(self.seq)]
        self.i += 1
        return d

    def update(self, bb, q, r, phi):
        self.seen.append((r, self.split_e, phi))
        return 0.9


def test_simulate_adds_the_trims_dither_to_the_accumulator():
    # a dither phase of 1/4, 0, 1/4, 0 ... of a period at 16+1/8, which the accumulator takes a
    # cycle late (the crossing's two phi0 registers: 0 at the first cycle) and whose differences
    # it adds, +1/4 then -1/4, so the residues run 1/8, 2/8 + 1/4, 3/8, 4/8 + 1/4 ..., each with
    # the phase that the accumulator took beside it; the split's remainder (at the word 0.9 that
    # the trim returns, not a whole unit) reaches the trim
    p = pll.Params.from_json(ROOT / "model" / "params_tt.json")
    fc = 16.125 * p.fref_hz
    band = pll.band_search(p, fc)
    t = FixedDither([16384, 0])
    res = pll.simulate(p, 16, 0.125, band, 6, 64, trim=t)
    r = [x for x, _, _ in t.seen]
    assert r[:4] == [0.125, 0.25 + 0.25, 0.375, 0.5 + 0.25]
    assert [ph for _, _, ph in t.seen[:4]] == [0, 16384, 0, 16384]
    assert all(0.0 <= e < 1.0 for _, e, _ in t.seen) and any(e > 0 for _, e, _ in t.seen)
    assert np.allclose(res["r"], r)
    ref = pll.simulate(p, 16, 0.125, band, 6, 64, gain_word=0.9)
    # the divider's edges are those of the channel (the dither moved whole periods only, and
    # they are cancelled by the residue's change): theta differs by less than a VCO period
    assert np.max(np.abs(res["theta"] - ref["theta"])) < 1 / fc

def test_quantization_noise_suppression_known_answer():
    # a white uniform residue: held at zero its error is r Tv (variance Tv^2 / 12); with the share,
    # the 17-level first-order split leaves (e_n - e_n-1) Tv / 16. Both pass the same loop, so at
    # 10 MHz the ratio is 20 log10(16) - 20 log10(2 sin(pi 10 / 250)) = 24.08 + 12.02 = 36.1 dB
    import figures
    p = params(dac_gain=1.0)
    qn, band, icode = figures.qn_suppression(p, [7] * 8, periods=8192)
    # (within 1.5 dB: the Welch estimate over 8 segments, and the error's and the cancellation's
    # charges are not the same shape in time)
    assert qn == pytest.approx(36.1, abs=1.5)


def test_filter_with_third_pole_against_the_matrix_exponential():
    # R1 965, C1 800 pF, C2 10.4 pF, R2 1 kohm, C3 1.6 pF: a current of 50 uA for 0.5 ns, then
    # none for 3.5 ns; the voltage on C3 and its integral against expm of the augmented system
    from scipy.linalg import expm
    r1, c1, c2, r2, c3 = 965.0, 800e-12, 10.4e-12, 1000.0, 1.6e-12
    flt = pll.Filter(r1, c1, c2, 0.35, r2, c3)
    assert isinstance(flt, pll.Filter3)
    g1, g2 = 1 / r1, 1 / r2
    A = np.array([[-g1 / c1, g1 / c1, 0], [g1 / c2, -(g1 + g2) / c2, g2 / c2], [0, g2 / c3, -g2 / c3]])
    M = np.zeros((5, 5))
    M[:3, :3] = A
    M[1, 4] = 1 / c2          # the current, a constant state
    M[3, 2] = 1.0             # the integral of v3
    x = np.array([0.35, 0.35, 0.35, 0.0, 50e-6])
    i1 = flt.step(50e-6, 0.5e-9)
    x = expm(M * 0.5e-9) @ x
    assert flt.v == pytest.approx(x[2], abs=1e-9)
    assert i1 == pytest.approx(x[3], rel=1e-6)
    x[3] = 0.0
    x[4] = 0.0
    i2 = flt.step(0.0, 3.5e-9)
    x = expm(M * 3.5e-9) @ x
    assert flt.v == pytest.approx(x[2], abs=1e-9)
    assert i2 == pytest.approx(x[3], rel=1e-6)
    # the charge is conserved: all three nodes end at 0.35 V + 25 fC / 812 pF
    flt.step(0.0, 1e-3)
    assert flt.v == pytest.approx(0.35 + 25e-15 / 812e-12, rel=1e-6)


def test_third_pole_transfer_matches_the_two_pole_one_when_small():
    p = params()
    c = pll.loop_constants(p, 16, 0.0, 2, 7)
    f = np.logspace(5, 8, 7)
    c3 = dict(c, r2=1.0, c3=1e-16)            # a pole at 1.6 THz
    assert np.allclose(pll._transfers(c, f)["H"], pll._transfers(c3, f)["H"], rtol=1e-4)
    # a pole at 10 MHz adds peaking
    c10 = dict(c, r2=1000.0, c3=15.9e-12)
    assert pll._bandwidth_peaking(c10, 250e6)[1] > pll._bandwidth_peaking(c, 250e6)[1] + 0.3


# ----------------------------------------------------------------------------- a die's mismatch

def die_entry(**kw):
    d = dict(seed=4, units_rel=[1.0] * 16, iup_ratio=1.01, lock_s=5.5e-10, tup_s=5.1e-10,
             bb_offset_s=4.0e-11, dac_gain=1.04)
    d.update(kw)
    return d


def params_with_die(die):
    data = json.loads((ROOT / "model" / "params_tt.json").read_text())
    data.pop("generated", None)
    data["die"] = die
    return pll.Params(**data)


def test_params_take_a_die_list_and_check_it():
    assert params_with_die([die_entry(), die_entry(seed=5, bb_offset_s=-3e-10)]).die[1]["seed"] == 5
    # the committed parameters (a model bench run with its die table) load, their die list checked
    # entry by entry as above, one entry a seed
    committed = pll.Params(**{k: v for k, v in json.loads((ROOT / "model" / "params_tt.json").read_text()).items()
                              if k != "generated"}).die
    seeds = [d["seed"] for d in committed]
    assert len(seeds) == len(set(seeds))
    assert params_with_die([]).die == []
    bad = [dict(die_entry(), extra=1), {k: v for k, v in die_entry().items() if k != "tup_s"},
           die_entry(units_rel=[1.0] * 15), die_entry(units_rel=[1.0] * 15 + [-0.1]),
           die_entry(dac_gain=-1.0), die_entry(lock_s=float("nan")), die_entry(seed=True),
           die_entry(seed=4.0), die_entry(bb_offset_s="40 ps"), "seed 4"]
    for d in bad:
        with pytest.raises(ValueError):
            params_with_die([d])
    with pytest.raises(ValueError):
        params_with_die({"seed": 4})


def test_frac_spur_die_without_a_die_list_fails(tmp_path):
    import figures
    p = params_with_die([])
    with pytest.raises(ValueError, match="no \"die\" list"):
        figures.frac_spur_die(p, pll.read_icode_table(), tmp_path)
    assert not (tmp_path / "frac_spur_die.csv").exists()


def test_worst_picks_the_highest_in_either_order():
    import figures
    a, b = (1, -40.0, "a"), (2, -36.5, "b")
    assert figures.worst([a, b], 1) is b and figures.worst([b, a], 1) is b
    with pytest.raises(ValueError):
        figures.worst([], 1)


def test_frac_spur_die_writes_a_row_a_seed(tmp_path):
    # two seeds of a short cold start (the schedule cut to 6000 comparisons): a row each, in the
    # list's order, with the seed's exact word 512 / dac_gain
    import dac_trim
    import figures
    prm = dac_trim.read_parameters()
    prm.update(U0=64, U1=128, N_COLD=6000, WARM=500, TRIM_MARGIN=16)
    p = params_with_die([die_entry(seed=7), die_entry(seed=3, dac_gain=1.10, bb_offset_s=8e-11)])
    rows = figures.frac_spur_die(p, pll.read_icode_table(), tmp_path, params=prm)
    lines = (tmp_path / "frac_spur_die.csv").read_text().splitlines()
    assert lines[0].startswith("seed,word,exact_word,error_pct,convergence_us,spur_dbc")
    assert [ln.split(",")[0] for ln in lines[1:]] == ["7", "3"] and len(rows) == 2
    assert float(lines[2].split(",")[2]) == pytest.approx(512 / 1.10, abs=0.01)
    for r in rows:
        assert r[3] == pytest.approx((r[1] / r[2] - 1) * 100) and -80 < r[5] < 0
