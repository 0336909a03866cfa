"""The DAC-gain trim's dither in the noise estimate (model/noise.py dither_state, dither_psd and the
"dither" row of sources): its phase from the logic's twin (model/dac_trim.py) against the closed
form, its level, its integral against a hand figure, and the states in which the logic turns it off."""

import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "tests"))
import dac_trim  # noqa: E402
import noise  # noqa: E402
from test_noise import synthetic_measurements  # noqa: E402

FREF = 250e6
TV = 1 / 4.00390625e9


def twin_phase(n_int, cycles=65536):
    t = dac_trim.DacTrim(n_int=n_int)
    t.done = True
    out = np.empty(cycles)
    for i in range(cycles):
        t.phase()
        out[i] = t.phi / 65536.0
    return out


def test_the_phase_rms_is_the_closed_form():
    # phi = w_n - 2 w_n-1 + w_n-2 (N >= ORD2_N), w uniform on [0, 1): variance (1 + 4 + 1) / 12 of
    # a period^2
    phi = twin_phase(22)
    assert np.std(phi) == pytest.approx(math.sqrt(6 / 12), rel=0.01)
    st = noise.dither_state(22)
    assert st["on"] and st["order"] == 2
    assert st["var_w"] == pytest.approx(1 / 12, rel=0.01)


def test_the_phase_psd_level_at_a_quarter_of_fref():
    # averaged periodogram of the twin's phase (1024-point segments, no window: the spectrum is
    # smooth) over 129 bins about fref / 4, against the closed form there; at fref / 4 itself
    # 2 var_w / fref |2 sin(pi / 4)|^4 = 4 * 2 / (12 fref)
    phi = twin_phase(22)
    seg = 1024
    x = phi[: (phi.size // seg) * seg].reshape(-1, seg)
    p = np.mean(np.abs(np.fft.rfft(x - x.mean(axis=1, keepdims=True), axis=1)) ** 2, axis=0) * 2 / (seg * FREF)
    band = slice(seg // 4 - 64, seg // 4 + 65)
    level = float(np.mean(p[band]))
    closed = 4 * 2 / (12 * FREF)
    fb = np.fft.rfftfreq(seg, 1 / FREF)[band]
    assert level == pytest.approx(float(np.mean(noise.dither_psd(fb, 1.0, 2, 1 / 12, FREF))), rel=0.03)
    f = np.array([FREF / 8, FREF / 4])
    s = noise.dither_psd(f, 1.0, 2, 1 / 12, FREF)
    assert s[1] == pytest.approx(closed, rel=1e-12)
    assert s[0] == pytest.approx(2 / (12 * FREF) * (2 * math.sin(math.pi / 8)) ** 4, rel=1e-12)


def test_the_row_integrates_to_the_hand_figure():
    # with H = 1 over 100 kHz .. 100 MHz: Tv^2 2 var / fref times the integral of
    # 16 sin^4(pi f / fref) = 6 - 8 cos(2 pi f / fref) + 2 cos(4 pi f / fref), in closed form
    a, b = 1e5, 1e8
    x = lambda f, k: math.sin(k * math.pi * f / FREF) * FREF / (k * math.pi)
    integral = 6 * (b - a) - 8 * (x(b, 2) - x(a, 2)) + 2 * (x(b, 4) - x(a, 4))
    hand = math.sqrt(TV ** 2 * 2 / (12 * FREF) * integral) * 1e12
    f = np.logspace(4, math.log10(0.48 * FREF), 4001)
    s = noise.dither_psd(f, TV, 2, 1 / 12, FREF)
    r = noise.integrate_jitter(f, 1 / TV, np.ones(f.size, complex), np.zeros(f.size, complex), ref_sources={"dither": s})
    assert r["jitter_ps"]["dither"] == pytest.approx(hand, rel=2e-3)
    # a factor of 2 in the level, or the first-order shape, would not pass
    assert 1.3 < math.sqrt(2) * hand / r["jitter_ps"]["dither"] < 1.5
    first = noise.dither_psd(f, TV, 1, 1 / 12, FREF)
    r1 = noise.integrate_jitter(f, 1 / TV, np.ones(f.size, complex), np.zeros(f.size, complex), ref_sources={"d": first})
    assert abs(r1["jitter_ps"]["d"] / hand - 1) > 0.2


def test_sources_hold_the_row_where_the_trim_tracks():
    # at the bench channel (16+1/64, below ORD2_N) the trim holds its word in lock with the dither
    # off: no row; at 22+1/64 it tracks with the second-order dither: the row, at that channel's Tv
    f = noise.default_grid()
    m = synthetic_measurements()
    ref, _, info = noise.sources(m, f)
    assert "dither" not in ref and not info["dither"]["on"]
    assert "ORD2_N" in info["dither"]["why"]
    m["f_target"] = 22.015625 * FREF
    ref, _, info = noise.sources(m, f)
    st = info["dither"]
    assert st["on"] and st["order"] == 2
    assert np.allclose(ref["dither"], noise.dither_psd(f, 1 / (22.015625 * FREF), 2, st["var_w"]), rtol=1e-12, atol=0)
    # the words' variance is the twin's, within 1 % of 1/12
    assert st["var_w"] == pytest.approx(1 / 12, rel=0.01)


@pytest.mark.parametrize("f_target, trim, on", [
    (23.984375 * FREF, "locked", True),
    (21.015625 * FREF, "locked", True),
    (20.984375 * FREF, "locked", False),      # below ORD2_N: the word held, the dither off
    (16.015625 * FREF, "locked", False),
    (14.015625 * FREF, "locked", False),
    (12.015625 * FREF, "locked", False),
    (22.015625 * FREF, "dp_fail", False),     # the generator stands
    (22.015625 * FREF, "off", False),         # TRIM_EN = 0
])
def test_the_row_is_there_only_while_the_logic_runs_the_dither(f_target, trim, on):
    m = synthetic_measurements()
    m["f_target"] = f_target
    ref, _, info = noise.sources(m, noise.default_grid(), trim=trim)
    assert ("dither" in ref) is on
    assert info["dither"]["on"] is on


def test_the_order_and_the_threshold_come_from_the_logic():
    p = dac_trim.read_parameters()
    assert p["ORD2_N"] == 21
    assert noise.dither_state(p["ORD2_N"])["on"]
    assert not noise.dither_state(p["ORD2_N"] - 1)["on"]
    moved = dict(p, ORD2_N=17)
    assert not noise.dither_state(16, params=moved)["on"]
    assert noise.dither_state(17, params=moved)["order"] == 2


@pytest.mark.parametrize("call, said", [
    (lambda: noise.dither_state(16, "maybe"), "trim state"),
    (lambda: noise.dither_state(16.5), "integer part"),
    (lambda: noise.dither_psd(np.array([1e6, 2e6]), TV, 5), "order"),
    (lambda: noise.dither_psd(np.array([1e6, 2e6]), -TV, 2), "VCO period"),
    (lambda: noise.dither_psd(np.array([2e6, 1e6]), TV, 2), "frequency grid"),
    (lambda: noise.dither_state(16, params={"ORD2_N": 14}), "twin"),
])
def test_bad_inputs_fail(call, said):
    with pytest.raises(noise.NoiseInputError, match=said):
        call()


def test_cli_row_and_its_off_switch(tmp_path):
    # at 22+1/64, where the trim tracks in lock with its dither (N >= ORD2_N)
    path = tmp_path / "m.json"
    path.write_text(json.dumps(dict(synthetic_measurements(), f_target=22.015625 * FREF)))
    heads = {}
    for trim in ("locked", "off"):
        out = tmp_path / trim
        done = subprocess.run([sys.executable, str(ROOT / "model" / "noise.py"), str(path), "--out", str(out),
                               "--trim", trim], capture_output=True, text=True)
        assert done.returncode == 0, done.stderr
        heads[trim] = (out / "noise_by_source.csv").read_text().splitlines()[1].split(",")
        assert f"# the trim's dither: {'on' if trim == 'locked' else 'off'}" in done.stdout
        assert ("jitter_dither_ps = " in done.stdout) is (trim == "locked")
    assert "dither" in heads["locked"] and "dither" not in heads["off"]
    bad = subprocess.run([sys.executable, str(ROOT / "model" / "noise.py"), str(path), "--out", str(tmp_path / "x"),
                          "--trim", "sometimes"], capture_output=True, text=True)
    assert bad.returncode != 0


def row_and_time_domain(p, n, fr, skip=4000, count=32768):
    """At channel n + fr: the row's dither jitter through the model's transfers (dither_psd, the
    linear source, no factor on it) and theta's jitter in model/pll.py simulate with the twin's
    dither off and on, the word held at 1 / dac_gain (comparisons skip .. skip + count), in s."""
    import pll
    fc = (n + fr) * p.fref_hz
    band = pll.band_search(p, fc)
    icode = pll.read_icode_table()[band]
    off, on = noise.dither_time_jitter(p, n, fr, band, icode, skip=skip, count=count)
    f = np.logspace(4, math.log10(0.48 * p.fref_hz), 2001)
    t = pll.transfers(p, n, fr, band, icode, f)
    st = noise.dither_state(n)
    psd = noise.dither_psd(f, 1 / fc, st["order"], st["var_w"])
    row = noise.integrate_jitter(f, fc, t["H"], t["E"], ref_sources={"dither": psd})["jitter_ps"]["dither"] * 1e-12
    return {"row": row, "off": off, "on": on, "band": band, "icode": icode, "f": f, "t": t, "psd": psd, "fc": fc}


def the_row_meets_the_time_domain(row, off, on):
    """The comparison: the row with the undithered run's jitter added in power within 10 % of the
    dithered run's (the tolerance of the comparison before the row took a factor from the time
    domain). Returns the ratio; fails on a miss."""
    assert on > 3 * off, f"the dither adds too little in the time domain: {on * 1e12:.4f} ps on, {off * 1e12:.4f} off"
    ratio = math.hypot(row, off) / on
    assert ratio == pytest.approx(1.0, abs=0.1), (
        f"the row {row * 1e12:.4f} ps with {off * 1e12:.4f} ps undithered is {ratio:.4f} of the time "
        f"domain's {on * 1e12:.4f} ps")
    return ratio


@pytest.mark.parametrize("n, fr", [(22, 1 / 64), (23, 63 / 64)])
def test_the_row_against_the_time_domain_model(n, fr):
    """The row through the model's transfers at tt (N >= ORD2_N: the dither runs in lock, second
    order), against model/pll.py simulate with the twin's dither and the word held at 1 / dac_gain
    (theta's jitter over 0.1 to 100 MHz, 32768 comparisons after 4000): the row as dither_psd gives
    it, with no factor read from the time domain, and the undithered run's jitter added in power,
    within 10 % of the dithered run. The row leaves out the charge box's response to the dither's
    whole periods, so it falls short of the time domain, but by less than the 10 % (the model's
    figures, this computation on model/params_tt.json, run 2026-12-22 11:11 UTC: the row 0.9555 ps
    against 1.0323 ps dithered and 0.1158 ps undithered at 22+1/64, a ratio of 0.932; 0.8386
    against 0.9053 and 0.1013 ps at 23+63/64, 0.933)."""
    import pll
    p = pll.Params.from_json(ROOT / "model" / "params_tt.json")
    r = row_and_time_domain(p, n, fr)
    ratio = the_row_meets_the_time_domain(r["row"], r["off"], r["on"])
    # the charge box adds to the line: the row alone is short of the time domain
    assert ratio < 0.98
    # the product's factor, read on its own shorter record (3000 on, 16384), against this record:
    # a check of the record's length, not of the row (the factor is the time domain's own)
    off, on = noise.dither_time_jitter(p, n, fr, r["band"], r["icode"])
    scale = noise.dither_time_scale(r["row"], off, on)
    scaled = noise.integrate_jitter(r["f"], r["fc"], r["t"]["H"], r["t"]["E"],
                                    ref_sources={"dither": scale * r["psd"]})["jitter_ps"]["dither"] * 1e-12
    assert math.hypot(scaled, r["off"]) / r["on"] == pytest.approx(1.0, abs=0.02)


def test_the_comparison_fails_on_a_wrong_row():
    """The comparison's known answers: the figures of 22+1/64 pass; a row twice as large (a factor
    of 2 in the PSD's level is sqrt 2 in the jitter: 1.32) or half as large (0.66) fails, and so
    does a time domain in which the dither adds too little."""
    row, off, on = 0.9555e-12, 0.1158e-12, 1.0323e-12
    assert the_row_meets_the_time_domain(row, off, on) == pytest.approx(0.932, abs=1e-3)
    for wrong in (math.sqrt(2) * row, row / math.sqrt(2), 2 * row, 0.5 * row):
        with pytest.raises(AssertionError):
            the_row_meets_the_time_domain(wrong, off, on)
    with pytest.raises(AssertionError, match="adds too little"):
        the_row_meets_the_time_domain(row, off, 2 * off)


def test_theta_jitter_known_answers():
    """A 10 MHz sine of 2 ps amplitude: 2 / sqrt(2) ps rms inside 0.1 to 100 MHz; the same at
    120 MHz lies outside it; a line (a frequency offset) is taken off."""
    k = np.arange(16384)
    fref = 250e6
    inside = 2e-12 * np.sin(2 * math.pi * 10e6 * k / fref) + 1e-12 * k
    outside = 2e-12 * np.sin(2 * math.pi * 120e6 * k / fref)
    assert noise.theta_jitter(inside, fref) == pytest.approx(2e-12 / math.sqrt(2), rel=0.03)
    assert noise.theta_jitter(outside, fref) < 0.02e-12
    with pytest.raises(noise.NoiseInputError, match="1024 or more"):
        noise.theta_jitter(inside[:100], fref)
    bad = inside.copy()
    bad[7] = float("nan")
    with pytest.raises(noise.NoiseInputError, match="finite"):
        noise.theta_jitter(bad, fref)


def test_dither_time_scale_known_answers():
    """(on^2 - off^2) / row^2, in both orders of a larger and a smaller row; a dither that adds
    nothing, a zero or a garbled row fails."""
    assert noise.dither_time_scale(1e-12, 1e-12, 2e-12) == pytest.approx(3.0)
    assert noise.dither_time_scale(2e-12, 1e-12, 2e-12) == pytest.approx(0.75)
    with pytest.raises(noise.NoiseInputError, match="adds no jitter"):
        noise.dither_time_scale(1e-12, 2e-12, 1.5e-12)
    with pytest.raises(noise.NoiseInputError, match="zero"):
        noise.dither_time_scale(0.0, 1e-12, 2e-12)
    with pytest.raises(noise.NoiseInputError, match="not a jitter"):
        noise.dither_time_scale("1", 1e-12, 2e-12)
    m = synthetic_measurements()
    m["f_target"] = 22.015625 * FREF          # the dither runs in lock (N >= ORD2_N)
    f = np.logspace(5, 8, 31)
    with pytest.raises(noise.NoiseInputError, match="dither_scale"):
        noise.sources(m, f, dither_scale=-1.0)
    one, two = noise.sources(m, f)[0], noise.sources(m, f, dither_scale=2.0)[0]
    # the row at scale 1 is the closed form at 22+1/64's VCO period, and at scale 2 twice it
    the_row_is_the_closed_form(one.get("dither"), f, 1 / m["f_target"])
    the_row_is_the_closed_form(two.get("dither"), f, 1 / m["f_target"], scale=2.0)
    assert np.allclose(two["pump_units"], one["pump_units"])


def the_row_is_the_closed_form(row, f, tv, scale=1.0):
    """The dither row (s^2/Hz) is scale Tv^2 2 var_w / fref |2 sin(pi f / fref)|^4 with var_w =
    1/12 (the second order's words, uniform), within 1 % at every frequency; fails otherwise, and
    on a missing row."""
    assert row is not None, "no dither row"
    row = np.asarray(row, dtype=float)
    hand = scale * tv ** 2 * 2 / (12 * FREF) * (2 * np.sin(math.pi * np.asarray(f) / FREF)) ** 4
    assert row.shape == hand.shape and np.all(hand > 0)
    worst = float(np.max(np.abs(row / hand - 1)))
    assert worst < 0.01, f"the dither row departs from the closed form by {worst:.3g} of it"


def test_the_closed_form_check_fails_on_a_wrong_row():
    """The check above passes on the product's row and fails on a wrong figure fed in: the row
    doubled, at 16+1/64's VCO period in place of 22+1/64's, in the first order's shape, or
    missing."""
    m = synthetic_measurements()
    m["f_target"] = 22.015625 * FREF
    f = np.logspace(5, 8, 31)
    row = noise.sources(m, f)[0]["dither"]
    tv = 1 / m["f_target"]
    the_row_is_the_closed_form(row, f, tv)
    wrong = {
        "doubled": 2 * row,
        "the period of 16+1/64": noise.dither_psd(f, 1 / (16.015625 * FREF), 2, 1 / 12, FREF),
        "first order": noise.dither_psd(f, tv, 1, 1 / 12, FREF),
    }
    for why, bad in wrong.items():
        with pytest.raises(AssertionError, match="departs"):
            the_row_is_the_closed_form(bad, f, tv)
    with pytest.raises(AssertionError, match="no dither row"):
        the_row_is_the_closed_form(None, f, tv)
