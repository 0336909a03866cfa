"""Tests of the noise estimate (model/noise.py): known answers worked by hand, and inputs that
must fail."""

import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import noise  # noqa: E402

F0 = 4.00390625e9
F = np.logspace(4, 9, 251)


def test_white_reference_time_noise_integrates_to_the_hand_figure():
    # S_tau = 1e-30 s^2/Hz, H = 1: sqrt(1e-30 * (1e8 - 1e5)) = 9.99500 ps.
    r = noise.integrate_jitter(F, F0, np.ones(F.size), np.zeros(F.size), {"white": np.full(F.size, 1e-30)})
    assert r["total_ps"] == pytest.approx(9.99500, rel=1e-4)


def test_white_vco_phase_noise_integrates_to_the_hand_figure():
    # L = -120 dBc/Hz flat, E = 1: S_phi = 2e-12; sqrt(2e-12 * 99.9e6) / (2 pi 4.00390625e9)
    # = 0.0141350 / 2.51573e10 = 0.56187 ps.
    r = noise.integrate_jitter(F, F0, np.zeros(F.size), np.ones(F.size), vco_sources={"vco": np.full(F.size, 2e-12)})
    assert r["total_ps"] == pytest.approx(0.56187, rel=1e-3)


def test_one_over_f_squared_through_e_of_a_first_order_loop():
    # S_phi = K / f^2 with L(1 MHz) = -100 dBc/Hz: K = 200. |E|^2 = f^2 / (f^2 + fc^2), fc = 5 MHz:
    # integral = K / fc (atan(1e8 / 5e6) - atan(1e5 / 5e6)) = 4e-5 * 1.500841 = 6.00336e-5 rad^2,
    # 7.74814e-3 rad, over 2 pi f0: 0.30799 ps. Through H instead it would be 1.1 ps.
    h, e = noise.first_order_loop(F, 5e6)
    r = noise.integrate_jitter(F, F0, h, e, vco_sources={"vco": 200.0 / F ** 2})
    assert r["total_ps"] == pytest.approx(0.30799, rel=2e-3)
    swapped = noise.integrate_jitter(F, F0, e, h, vco_sources={"vco": 200.0 / F ** 2})
    assert swapped["total_ps"] > 2 * r["total_ps"]


def test_sources_add_in_power():
    h, e = noise.first_order_loop(F, 5e6)
    r = noise.integrate_jitter(F, F0, h, e, {"a": np.full(F.size, 1e-31), "b": np.full(F.size, 3e-31)})
    assert r["total_ps"] == pytest.approx(math.hypot(r["jitter_ps"]["a"], r["jitter_ps"]["b"]), rel=1e-9)
    assert r["jitter_ps"]["b"] == pytest.approx(math.sqrt(3) * r["jitter_ps"]["a"], rel=1e-9)


def _stage_case(white, flicker_corner=0.0, gate=None):
    nf = np.logspace(3, 9, 61)
    xb = np.arange(36) / 36
    level = np.ones(36) if gate is None else gate(xb)
    psd = np.array([white * lv * (1 + flicker_corner / nf) for lv in level])
    return xb, nf, psd


def test_ring_white_noise_through_a_cosine_isf():
    # Gamma = cos(2 pi x), Gamma_rms^2 = 1/2; S_i = 1e-22 A^2/Hz; q_max = 1e-13 C:
    # S_phi(1 MHz) = 0.5 * 1e-22 / (1e-26 * (2 pi 1e6)^2) = 1.26651e-10 rad^2/Hz a stage.
    q = 1e-13
    x = np.arange(36) / 36
    h = np.cos(2 * math.pi * x) / (2 * math.pi * F0 * q)
    xb, nf, psd = _stage_case(1e-22)
    s, parts = noise.ring_phase_psd(np.array([1e5, 1e6]), F0, x, h, xb, nf, psd, stages=1, q_max=q)
    assert s[1] == pytest.approx(1.26651e-10, rel=1e-4)
    assert s[0] == pytest.approx(100 * 1.26651e-10, rel=1e-4)
    assert parts["gamma_rms"] == pytest.approx(math.sqrt(0.5), rel=1e-6)
    s3, _ = noise.ring_phase_psd(np.array([1e5, 1e6]), F0, x, h, xb, nf, psd, stages=3, q_max=q)
    assert s3[1] == pytest.approx(3 * s[1], rel=1e-9)
    # L(f) by Hajimiri's formula: Gamma_rms^2 S_i / (2 q_max^2 w^2) = S_phi / 2.
    assert noise.hajimiri_white(1e6, math.sqrt(0.5), q, 1e-22) == pytest.approx(s[1] / 2, rel=1e-6)


def test_ring_noise_on_half_the_cycle_gives_half():
    # Noise only while 0 <= x < 1/2: mean(Gamma^2 alpha^2) = 1/4, half of the stationary case.
    q = 1e-13
    x = np.arange(36) / 36
    h = np.cos(2 * math.pi * x) / (2 * math.pi * F0 * q)
    xb, nf, full = _stage_case(1e-22)
    _, _, half = _stage_case(1e-22, gate=lambda xb: (xb < 0.5).astype(float))
    s_full, _ = noise.ring_phase_psd(np.array([1e6, 2e6]), F0, x, h, xb, nf, full, stages=1, q_max=q)
    s_half, _ = noise.ring_phase_psd(np.array([1e6, 2e6]), F0, x, h, xb, nf, half, stages=1, q_max=q)
    assert s_half[0] == pytest.approx(0.5 * s_full[0], rel=1e-6)


def test_ring_flicker_goes_through_the_isf_mean():
    # Gamma = 0.3 + cos(2 pi x): Gamma_dc = 0.3. S_i = S_w (1 + 1e5 / f): at f = 1e4 the flicker
    # part is 10 S_w, so S_phi,flicker / S_phi,white = 0.09 * 10 / (0.09 + 0.5) = 1.52542.
    q = 1e-13
    x = np.arange(36) / 36
    h = (0.3 + np.cos(2 * math.pi * x)) / (2 * math.pi * F0 * q)
    xb, nf, psd = _stage_case(1e-22, flicker_corner=1e5)
    _, parts = noise.ring_phase_psd(np.array([1e4, 1e6]), F0, x, h, xb, nf, psd, stages=1, q_max=q)
    assert parts["flicker"][0] / parts["white"][0] == pytest.approx(1.52542, rel=2e-3)
    assert parts["gamma_dc"] == pytest.approx(0.3, rel=1e-6)


def test_ring_devices_one_device_as_the_lumped_stage():
    # One device, transfer 1, current of one sign: the device-by-device sum is the lumped one.
    q = 1e-13
    x = np.arange(36) / 36
    h = (0.3 + np.cos(2 * math.pi * x)) / (2 * math.pi * F0 * q)
    xb, nf, psd = _stage_case(1e-22, flicker_corner=1e5)
    f = np.array([1e4, 1e6])
    lumped, lp = noise.ring_phase_psd(f, F0, x, h, xb, nf, psd, stages=1, q_max=q)
    dev, dp = noise.ring_phase_psd_devices(f, F0, x, h, xb, nf, np.ones((36, 1)), np.ones((36, 1)),
                                           psd[:, None, :], stages=1)
    assert dev == pytest.approx(lumped, rel=1e-6)
    assert dp["white"] == pytest.approx(lp["white"], rel=1e-6)


def test_ring_devices_flicker_of_two_devices_adds_in_power():
    # Two devices, each conducting on its own half of the cycle, where h has opposite signs
    # (h = cos): lumped, their flicker would cancel in the mean of Gamma; one by one it adds.
    q = 1e-13
    x = np.arange(36) / 36
    h = np.cos(2 * math.pi * x) / (2 * math.pi * F0 * q)
    xb, nf, psd = _stage_case(1e-22, flicker_corner=1e5)
    on = (np.cos(2 * math.pi * xb) > 0).astype(float)
    t = np.stack([on, 1 - on], axis=1)
    ids = np.stack([np.ones(36), -np.ones(36)], axis=1)
    f = np.array([1e4, 1e6])
    _, dp = noise.ring_phase_psd_devices(f, F0, x, h, xb, nf, t, ids, np.stack([psd, psd], axis=1), stages=1)
    one = dp["by_device"][0][0]
    assert dp["by_device"][1][0] == pytest.approx(one, rel=1e-6)
    assert dp["flicker"][0] == pytest.approx(2 * one, rel=1e-6)
    # By hand: mean(Gamma t) over the half where cos > 0 is (1/36)(1 + 2 (cos 10 + ... + cos 80 deg))
    # = (1 + 2 * 5.21503) / 36 = 0.317502 (36 points, 10 deg apart; 90 deg adds nothing); the
    # flicker part at 1e4 Hz is 10 S_w; S_phi = Gamma^2 S / (q^2 w^2).
    g = np.mean(np.cos(2 * math.pi * xb) * on)
    assert g == pytest.approx(0.317502, rel=1e-5)
    want = g ** 2 * 10 * 1e-22 / (q ** 2 * (2 * math.pi * 1e4) ** 2)
    assert one == pytest.approx(want, rel=2e-3)
    _, lp = noise.ring_phase_psd(f, F0, x, h, xb, nf, psd, stages=1, q_max=q)
    assert lp["flicker"][0] < 1e-3 * dp["flicker"][0]


def test_ring_devices_two_parallel_instances_as_one_of_twice_the_fins():
    # One device of 2n fins against the same device drawn as two instances of n fins on the same
    # nodes: each instance carries half the current and half the noise power (white and flicker),
    # with the same transfer into the output. Each instance's noise is its own (uncorrelated):
    # white and flicker add in power, 2 (1/2) = 1, the whole device's. Added as amplitudes (one
    # source) the flicker would come out twice as large.
    q = 1e-13
    x = np.arange(36) / 36
    h = (0.3 + np.cos(2 * math.pi * x)) / (2 * math.pi * F0 * q)
    xb, nf, psd = _stage_case(1e-22, flicker_corner=1e5)
    f = np.array([1e4, 1e6])
    t = (0.6 + 0.4 * np.sin(2 * math.pi * xb))[:, None]
    ids = np.full((36, 1), 2e-5)
    whole, wp = noise.ring_phase_psd_devices(f, F0, x, h, xb, nf, t, ids, psd[:, None, :], stages=1)
    two, tp = noise.ring_phase_psd_devices(f, F0, x, h, xb, nf, np.hstack([t, t]), np.hstack([ids, ids]) / 2,
                                           np.stack([psd, psd], axis=1) / 2, stages=1)
    assert two == pytest.approx(whole, rel=1e-9)
    assert tp["white"] == pytest.approx(wp["white"], rel=1e-9)
    assert tp["flicker"] == pytest.approx(wp["flicker"], rel=1e-9)
    assert tp["by_device"][0] == pytest.approx(wp["flicker"] / 2, rel=1e-9)
    # The cell's device is the set of both: its flicker is the whole device's.
    sets = noise.parallel_sets(["n1", "n1_2"], ["n1", "n1"], tp["by_device"])
    assert list(sets) == ["n1"]
    assert sets["n1"] == pytest.approx(wp["flicker"], rel=1e-9)
    # Four instances of a quarter each: the same again.
    four, _ = noise.ring_phase_psd_devices(f, F0, x, h, xb, nf, np.hstack([t] * 4), np.hstack([ids] * 4) / 4,
                                           np.stack([psd] * 4, axis=1) / 4, stages=1)
    assert four == pytest.approx(whole, rel=1e-9)


def test_parallel_sets_keep_other_devices_apart_in_order():
    by = [np.array([1.0]), np.array([2.0]), np.array([4.0]), np.array([8.0])]
    out = noise.parallel_sets(["n2", "n1", "n1_2", "n2_2"], ["n2", "n1", "n1", "n2"], by)
    assert list(out) == ["n2", "n1"]
    assert out["n2"][0] == 9.0 and out["n1"][0] == 6.0


@pytest.mark.parametrize("names, sets, said", [
    (["n1", "n1_2"], ["n1"], "sets for"),
    (["n1"], ["n1", "n1"], "sets for"),
    (["n1", "n1"], ["n1", "n1"], "named twice"),
    (["n1", "n1_2"], ["n1", "n9"], "names no device"),
    ([], [], "sets for"),
])
def test_parallel_sets_fail_on_a_missing_or_garbled_device(names, sets, said):
    with pytest.raises(noise.NoiseInputError, match=said):
        noise.parallel_sets(names, sets, [np.ones(2)] * len(names))


def test_ring_devices_a_missing_device_fails():
    # The transfers name two devices, the spectra one: the data do not match and the sum fails.
    q = 1e-13
    x = np.arange(36) / 36
    h = np.cos(2 * math.pi * x) / (2 * math.pi * F0 * q)
    xb, nf, psd = _stage_case(1e-22, flicker_corner=1e5)
    with pytest.raises(noise.NoiseInputError, match="expected"):
        noise.ring_phase_psd_devices(F, F0, x, h, xb, nf, np.ones((36, 2)), np.ones((36, 2)), psd[:, None, :])
    with pytest.raises(noise.NoiseInputError, match="expected"):
        noise.ring_phase_psd_devices(F, F0, x, h, xb, nf, np.ones((36, 0)), np.ones((36, 0)), psd[:, None, :][:, :0, :])


def test_line_gain():
    # h = 400 s/C everywhere, g = 5e-5 A/V: 3 f0 h g = 3 * 4e9 * 400 * 5e-5 = 2.4e8 Hz/V.
    x = np.arange(36) / 36
    k = noise.line_gain(4e9, x, np.full(36, 400.0), x, np.full(36, 5e-5))
    assert k == pytest.approx(2.4e8, rel=1e-9)
    # S_phi = (K / f)^2 S_v: (1e10 / 1e6)^2 * 1e-18 = 1e-10 rad^2/Hz
    s = noise.line_phase_psd(np.array([1e6, 2e6]), 1e10, np.array([1e-18, 1e-18]))
    assert s[0] == pytest.approx(1e-10, rel=1e-9) and s[1] == pytest.approx(2.5e-11, rel=1e-9)


def test_pump_time_psd_white_and_flicker():
    # S_i = 1e-22 A^2/Hz over 0.5 ns, gain 64 uA: sigma = sqrt(S/2 T) / I = 2.47053e-12 s a
    # comparison; as a sequence at 250 MHz, S_tau = 2 sigma^2 / fref = 4.88281e-32 s^2/Hz.
    s = noise.pump_time_psd(np.array([1e6, 2e6]), 1e-22, np.zeros(2), 0.5e-9, 64e-6)
    sigma = math.sqrt(1e-22 / 2 * 0.5e-9) / 64e-6
    assert sigma == pytest.approx(2.47053e-12, rel=1e-5)
    assert s[0] == pytest.approx(2 * sigma ** 2 / 250e6, rel=1e-9)
    assert s[0] == pytest.approx(4.88281e-32, rel=1e-5)
    # Flicker held through the window: 1e-20 * (0.5 ns)^2 / (64 uA)^2 = 6.10352e-31.
    s = noise.pump_time_psd(np.array([1e6, 2e6]), 0.0, np.array([1e-20, 0.0]), 0.5e-9, 64e-6)
    assert s[0] == pytest.approx(6.10352e-31, rel=1e-5) and s[1] == 0


def test_reset_delay_of_stages_sums_their_edges():
    # Two stages, white 2e-24 and 3e-24 A^2/Hz at 34 and 42 uA over 40 and 35 ps, ratio 1.25:
    # each as a logic edge, its current over the ratio: S = sum S_k tr_k ratio^2 / (i_k^2 fref).
    nf = list(np.logspace(3, 9, 61))
    pump = {"freq": nf, "delay_stages": [
        {"name": "delay_d1", "freq": nf, "psd": [2e-24] * 61, "i": 34e-6, "tr": 40e-12},
        {"name": "delay_d2", "freq": nf, "psd": [3e-24] * 61, "i": 42e-6, "tr": 35e-12}]}
    f = np.array([1e6, 2e6])
    s = noise.reset_delay_psd(f, pump, 1.25)
    want = 1.25 ** 2 * (2e-24 * 40e-12 / (34e-6 ** 2 * 250e6) + 3e-24 * 35e-12 / (42e-6 ** 2 * 250e6))
    assert s[0] == pytest.approx(want, rel=1e-9) and s[1] == pytest.approx(want, rel=1e-9)
    # A stage's flicker enters with its transition time squared: 1e-20 A^2/Hz at 1 MHz over
    # (40 ps)^2 / (34 uA / 1.25)^2 = 2.16263e-35 s^2/Hz above the white.
    pump["delay_stages"][0]["psd"] = [2e-24 + 1e-20 * 1e6 / x for x in nf]
    s2 = noise.reset_delay_psd(f, pump, 1.25)
    assert s2[0] - s[0] == pytest.approx(1e-20 * 40e-12 ** 2 / (34e-6 / 1.25) ** 2, rel=1e-3)


def test_reset_delay_of_a_starved_stage_as_before():
    # A pump measured on a cell with a starved stage: its device's noise over its charging time.
    nf = list(np.logspace(3, 9, 61))
    pump = {"freq": nf, "psd_delay": [1e-25] * 61, "id": 1.1e-6, "tch": 400e-12}
    s = noise.reset_delay_psd(np.array([1e6, 2e6]), pump, 1.25)
    assert s[0] == pytest.approx(1e-25 * 400e-12 / ((1.1e-6 / 1.25) ** 2 * 250e6), rel=1e-9)
    with pytest.raises(noise.NoiseInputError, match="delay_stages"):
        noise.reset_delay_psd(np.array([1e6, 2e6]), {"freq": nf}, 1.25)
    with pytest.raises(noise.NoiseInputError, match="ratio"):
        noise.reset_delay_psd(np.array([1e6, 2e6]), pump, 0.0)


def test_unit_conduction_mean_and_rms():
    # k = 0 alone would be Tup'; over k the rms exceeds the mean Tup' (500 ps, Tv 250 ps).
    t = noise.unit_conduction_rms(500e-12, 250e-12)
    assert 500e-12 < t < 560e-12


def test_reference_profile():
    # L(100 kHz) = 10^-15.5 + 10^-13.5 / 10 = 3.47851e-15; S_tau = 2 L / (2 pi 250 MHz)^2 = 2.81961e-33.
    assert noise.reference_psd(np.array([1e5, 1e6]))[0] == pytest.approx(2.81961e-33, rel=1e-4)


def test_quantization_psd_holds_the_shaped_variance():
    # (1 - z^-1) e with var(e) = step^2 / 12 has variance 2 step^2 / 12: the PSD's integral to fref/2.
    tv = 250e-12
    f = np.linspace(1.0, 125e6, 200001)
    s = noise.quantization_psd(f, tv)
    total = float(np.sum(0.5 * (s[1:] + s[:-1]) * np.diff(f)))
    assert total == pytest.approx(2 * (tv / 16) ** 2 / 12, rel=1e-3)


def test_split_error_of_the_modulator():
    # F = 1/8: x = 2 j is whole, no error. A busy fraction: variance 2 / 12 / 16^2.
    assert np.all(noise.split_error(1 / 8, 256) == 0)
    e = noise.split_error(0.318309, 65536)
    assert np.all(np.abs(e) < 1 / 16)
    assert np.var(e) == pytest.approx(2 / 12 / 256, rel=0.05)


def test_sequence_jitter_of_a_line():
    n = 4096
    t = np.arange(n)
    seq = 1e-12 * np.sin(2 * math.pi * 64 * t / n)          # 64 / 4096 * 250 MHz = 3.90625 MHz
    assert noise.sequence_jitter(seq, lambda f: np.ones(f.size)) == pytest.approx(1e-12 / math.sqrt(2), rel=1e-9)
    assert noise.sequence_jitter(seq, lambda f: np.ones(f.size), f_lo=5e6) < 1e-20


BAD = [
    ("nan", lambda: noise.integrate_jitter(F, F0, np.ones(F.size), np.zeros(F.size), {"a": np.full(F.size, np.nan)}), "not finite"),
    ("negative", lambda: noise.integrate_jitter(F, F0, np.ones(F.size), np.zeros(F.size), {"a": np.full(F.size, -1e-30)}), "negative"),
    ("short", lambda: noise.integrate_jitter(F, F0, np.ones(F.size), np.zeros(F.size), {"a": np.ones(10)}), "grid of"),
    ("grid", lambda: noise.integrate_jitter(F[::-1], F0, np.ones(F.size), np.zeros(F.size), {"a": np.ones(F.size)}), "ascending"),
    ("band", lambda: noise.integrate_jitter(F[F < 1e7], F0, np.ones(np.sum(F < 1e7)), np.zeros(np.sum(F < 1e7)), {"a": np.ones(np.sum(F < 1e7))}), "does not cover"),
    ("e", lambda: noise.integrate_jitter(F, F0, np.ones(F.size), np.ones(F.size), {"a": np.ones(F.size)}), "1 - H"),
    ("twice", lambda: noise.integrate_jitter(F, F0, np.ones(F.size), np.zeros(F.size), {"a": np.ones(F.size)}, {"a": np.ones(F.size)}), "twice"),
    ("none", lambda: noise.integrate_jitter(F, F0, np.ones(F.size), np.zeros(F.size)), "no source"),
    ("words", lambda: noise.integrate_jitter(F, F0, np.ones(F.size), np.zeros(F.size), {"a": ["x"] * F.size}), "not an array"),
    ("conduction", lambda: noise.pump_time_psd(F, 1e-22, np.zeros(F.size), 5e-9, 64e-6), "longer than"),
    ("isf", lambda: noise.ring_phase_psd(F, F0, np.arange(36) / 36, np.ones(35), np.arange(36) / 36, F, np.ones((36, F.size))), "differ"),
    ("stage", lambda: noise.ring_phase_psd(F, F0, np.arange(36) / 36, np.ones(36), np.arange(36) / 36, F, np.ones((35, F.size))), "expected"),
]


@pytest.mark.parametrize("name, call, said", BAD, ids=[b[0] for b in BAD])
def test_bad_inputs_fail(name, call, said):
    with pytest.raises(noise.NoiseInputError, match=said):
        call()


def synthetic_measurements():
    """A bench result of the shape noise_run.tcl writes, with round numbers."""
    nf = list(np.logspace(3, 9, 61))
    x = [i / 36 for i in range(36)]
    white = [1e-22 * (1 + 1e6 / f) for f in nf]
    spec = lambda level: [level * w / 1e-22 for w in white]
    return {
        "channel": 16.015625, "f_target": 4.00390625e9, "band": 4, "vctrl": 0.4, "icode": 7,
        "kv_hz_per_v": 8e9,
        "isf": {"f0": 4.0e9, "phase": x, "h": [400 * math.cos(2 * math.pi * v) + 40 for v in x],
                "bias": [[v, 0.3, 0.3, 0.4, 0.3] for v in x]},
        "stage": {"freq": nf, "psd": [white for _ in x], "gc": [5e-3] * 36, "gp": [-1e-3] * 36},
        "replica": {"freq": nf, "psd": spec(1e-16), "dvbp_dvc": -1.0},
        "filter": {"freq": nf, "psd": [4e-18] * 61},
        "pump": {"freq": nf, "iu": 3.9e-6, "iup": 62e-6, "tup": 500e-12, "tch": 400e-12,
                 "psd_units": spec(1e-23), "psd_up": spec(2e-23), "psd_bias": [1e-34] * 61,
                 "delay_stages": [{"name": f"delay_d{k}", "freq": nf, "psd": spec(3e-24), "i": 4e-5, "tr": 40e-12}
                                  for k in range(1, 13)]},
        "edges": {"stages": [
            {"name": n, "freq": nf, "psd": spec(1e-24), "i": 3e-5, "tr": 8e-12}
            for n in ("ref_buffer_mid", "ref_buffer_out", "retimer_qb", "retimer_q", "divider_out")]},
    }


def test_cli_writes_the_table_and_prints_the_jitter(tmp_path):
    path = tmp_path / "m.json"
    path.write_text(json.dumps(synthetic_measurements()))
    done = subprocess.run([sys.executable, str(ROOT / "model" / "noise.py"), str(path), "--out", str(tmp_path), "--run", "test"],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "jitter_ps = " in done.stdout and "estimate" in done.stdout
    lines = (tmp_path / "noise_by_source.csv").read_text().splitlines()
    assert lines[0].startswith("# generated by model/noise.py") and "estimate" in lines[0]
    head = lines[1].split(",")
    assert head[0] == "f_hz" and head[-1] == "total"
    for name in ("ring", "ring_replica", "filter", "pump_units", "pump_up", "reset_delay", "bias",
                 "ref_buffer", "retimer", "reference", "quantization"):
        assert name in head
    assert len(lines) == 2 + noise.default_grid().size
    assert float(lines[-1].split(",")[0]) == pytest.approx(0.48 * 250e6, rel=1e-4)


@pytest.mark.parametrize("spoil, said", [
    (lambda m: m["pump"].pop("tup"), "pump.tup"),
    (lambda m: m["isf"].__setitem__("f0", "fast"), "isf.f0"),
    (lambda m: m["stage"]["psd"][3].__setitem__(5, -1.0), "expected"),
    (lambda m: m["edges"]["stages"].pop(0) and m["edges"]["stages"].pop(0), "ref_buffer"),
    (lambda m: m["pump"].pop("delay_stages"), "pump.delay_stages"),
    (lambda m: m["pump"]["delay_stages"][3].pop("tr"), "tr"),
    (lambda m: m["pump"]["delay_stages"][0].__setitem__("i", 0.0), "i is not a positive number"),
    (lambda m: m["pump"].__setitem__("delay_stages", []), "not a list of stages"),
])
def test_cli_fails_on_a_missing_or_garbled_measurement(tmp_path, spoil, said):
    m = synthetic_measurements()
    spoil(m)
    path = tmp_path / "m.json"
    path.write_text(json.dumps(m))
    done = subprocess.run([sys.executable, str(ROOT / "model" / "noise.py"), str(path), "--out", str(tmp_path)],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert said in done.stderr
    assert not (tmp_path / "noise_by_source.csv").exists()


def with_stage_devices(m):
    """The measurements with the stage taken device by device: n1 drawn as two parallel
    instances (n1, n1_2) and n2 as one."""
    nf = m["stage"]["freq"]
    white = m["stage"]["psd"][0]
    m["stage_devices"] = {
        "names": ["n1", "n1_2", "n2"], "sets": ["n1", "n1", "n2"], "freq": nf,
        "t": [[0.5, 0.5, 0.4]] * 36, "ids": [[1e-5, 1e-5, -2e-5]] * 36,
        "psd": [[[w / 2 for w in white], [w / 2 for w in white], white]] * 36}
    return m


def test_cli_reports_the_stage_by_parallel_set(tmp_path):
    path = tmp_path / "m.json"
    path.write_text(json.dumps(with_stage_devices(synthetic_measurements())))
    done = subprocess.run([sys.executable, str(ROOT / "model" / "noise.py"), str(path), "--out", str(tmp_path)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "3 instances in 2 parallel sets" in done.stdout
    line = [l for l in done.stdout.splitlines() if "flicker by device" in l][0]
    assert "n1 " in line and "n2 " in line and "n1_2" not in line


@pytest.mark.parametrize("spoil, said", [
    (lambda m: m["stage_devices"].__setitem__("sets", ["n1", "n9", "n2"]), "names no device"),
    (lambda m: m["stage_devices"]["names"].pop(), "sets for"),
    (lambda m: m["stage_devices"]["psd"].__setitem__(4, m["stage_devices"]["psd"][4][:2]), "expected"),
])
def test_cli_fails_on_a_garbled_device(tmp_path, spoil, said):
    m = with_stage_devices(synthetic_measurements())
    spoil(m)
    path = tmp_path / "m.json"
    path.write_text(json.dumps(m))
    done = subprocess.run([sys.executable, str(ROOT / "model" / "noise.py"), str(path), "--out", str(tmp_path)],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert said in done.stderr


def test_cli_fails_on_no_file_or_no_json(tmp_path):
    for text in (None, "{not json"):
        path = tmp_path / "m.json"
        if text is not None:
            path.write_text(text)
        done = subprocess.run([sys.executable, str(ROOT / "model" / "noise.py"), str(path), "--out", str(tmp_path)],
                              capture_output=True, text=True)
        assert done.returncode != 0 and "noise:" in done.stderr
