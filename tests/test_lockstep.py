"""The loop in lockstep over D dies (model/pll.py Lockstep, charge_bounds, ModeLanes) and the trim's
lanes (model/dac_trim.py DacTrims) against the scalar forms they stand for (simulate, segments,
DacTrim): lane by lane, bit for bit where the arithmetic is the same (with math's exp put in for
NumPy's, the whole loop), and to the last bits of NumPy's exp otherwise; the dies' order does not
matter; model/figures.py's rows from the lockstep against rows built here the scalar way; inputs
that must fail."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import dac_trim  # noqa: E402
import figures  # noqa: E402
import pll  # noqa: E402

PARAMS = ROOT / "model" / "params_tt.json"
SPUR = (16, 1 / 64)
# a cold start of 8000 comparisons that runs through all three gears (in the loop at 16+1/64 some
# 280 to 360 updates where the decision point lies within reach, 152 at 650 ps after L0)
SHORT = dict(U0=60, U1=150, N_COLD=8000, WARM=40, TRIM_MARGIN=200)


def short_params(**more):
    p = dac_trim.read_parameters()
    p.update(SHORT)
    p.update(more)
    return p


@pytest.fixture(scope="module")
def loop():
    p = pll.Params.from_json(PARAMS)
    table = pll.read_icode_table()
    band = pll.band_search(p, (SPUR[0] + SPUR[1]) * p.fref_hz)
    return p, band, table[band]


def unequal_dies(p):
    """Four dies that differ in every field: units, up source, lock point, up pulse, decision point
    (the last one's beyond the trim's reach: dp_fail) and DAC gain."""
    out = []
    for i, (iup, lock, off, gain) in enumerate(((1.0, 1.0, 0.0, 1.0), (0.97, 1.04, 40e-12, 1.012),
                                                (1.03, 0.95, -35e-12, 0.985), (1.0, 1.0, 650e-12, 1.0))):
        out.append(dict(seed=10 + i, units_rel=list(p.units_rel[i]), iup_ratio=p.iup_ratio * iup,
                        lock_s=p.lock_s * lock, tup_s=p.tup_s * (1 + 0.01 * i), bb_offset_s=p.bb_offset_s + off,
                        dac_gain=p.dac_gain * gain))
    return out


def scalar_run(p, d, periods, dwa, trim=None, gain_word=1.0):
    """simulate for one die, on a copy of the parameters with the die's own values."""
    q = pll.Params(**{**p.__dict__, **{k: d[k] for k in pll.DIE_FIELDS if k != "units_rel"}, "die": []})
    band = pll.band_search(q, (SPUR[0] + SPUR[1]) * q.fref_hz)
    return pll.simulate(q, *SPUR, band, pll.read_icode_table()[band], periods, units=d["units_rel"], dwa=dwa,
                        trim=trim, gain_word=gain_word)


def math_exp(x, out=None):
    """math.exp element by element, as simulate's filter takes it."""
    out = np.empty_like(x) if out is None else out
    out[...] = np.frompyfunc(math.exp, 1, 1)(x)
    return out


# ----------------------------------------------------------------------------- the loop

@pytest.mark.parametrize("dwa", [True, False])
def test_lockstep_is_simulate_lane_by_lane(loop, dwa, monkeypatch):
    # four unequal dies with the trim's short cold start and 500 comparisons after it: each lane
    # against simulate on that die alone. With math's exp every figure is simulate's bit for bit;
    # with NumPy's, q, bb, r and the gain still are, theta, te and vctrl differ in their last bits
    p, band, icode = loop
    dies = unequal_dies(p)
    n = SHORT["N_COLD"] + 500
    want = []
    for d in dies:
        t = dac_trim.DacTrim(short_params())
        want.append((scalar_run(p, d, n, dwa, trim=t), t))
    for exp in ("math", "numpy"):
        if exp == "math":
            monkeypatch.setattr(pll.Lockstep, "exp", staticmethod(math_exp))
        else:
            monkeypatch.undo()
        trims = dac_trim.DacTrims(len(dies), short_params())
        got = pll.simulate_dies(p, dies, *SPUR, band, icode, n, dwa=dwa, trim=trims)
        for i, (res, t) in enumerate(want):
            for key in pll.RECORD_KEYS:
                if exp == "math" or key in ("t_ref", "q", "bb", "r", "gain"):
                    assert np.array_equal(got[key][:, i], res[key]), (exp, i, key)
            for key, tol in (("theta", 1e-19), ("te", 1e-19), ("vctrl", 1e-12)):
                assert np.max(np.abs(got[key][:, i] - res[key])) < tol, (exp, i, key)
            assert int(trims.result[i]) == t.result and bool(trims.dp_fail[i]) == t.dp_fail
    # the run did something: the words moved apart, the fourth die's decision point lay beyond reach
    assert len(set(trims.result.tolist())) > 1 and trims.dp_fail.tolist() == [False, False, False, True]


def test_the_dies_order_does_not_matter(loop):
    # the same dies forward and backward: every lane's figures the same, bit for bit
    p, band, icode = loop
    dies = unequal_dies(p)[:3]
    runs = []
    for order in (dies, dies[::-1]):
        trims = dac_trim.DacTrims(len(order), short_params())
        runs.append((pll.simulate_dies(p, order, *SPUR, band, icode, SHORT["N_COLD"] + 200, dwa=True, trim=trims), trims))
    (a, ta), (b, tb) = runs
    for key in pll.RECORD_KEYS:
        assert np.array_equal(a[key], b[key][:, ::-1]), key
    assert ta.result.tolist() == tb.result.tolist()[::-1]


def test_held_gain_one_a_die_and_record_from(loop):
    # no trim, a gain word a die: each lane is simulate at that word; recording from 100 on keeps
    # the last comparisons
    p, band, icode = loop
    dies = unequal_dies(p)[:2]
    got = pll.simulate_dies(p, dies, *SPUR, band, icode, 300, dwa=True, gain_word=[1 / dies[0]["dac_gain"], 0.9],
                            record_from=100, record=("theta", "q"))
    assert set(got) == {"theta", "q"} and got["theta"].shape == (200, 2)
    for i, g in enumerate((1 / dies[0]["dac_gain"], 0.9)):
        res = scalar_run(p, dies[i], 300, True, gain_word=g)
        assert np.array_equal(got["q"][:, i], res["q"][100:])
        assert np.max(np.abs(got["theta"][:, i] - res["theta"][100:])) < 1e-19


def test_two_pole_filter_lane_is_simulate(loop):
    # without the third pole (r2_ohm = c3_f = 0) the lockstep takes Filter's two modes (Filter.modes:
    # Qt at rate 0, u at -lambda with 1 / C2 a coulomb), simulate Filter.step's own formula: the
    # same loop to rounding (a mode's rate, gain or weight wrong by a factor shows in theta at
    # once); the network differs enough from the three-pole one to be seen
    p, band, icode = loop
    q = pll.Params(**{**p.__dict__, "r2_ohm": 0.0, "c3_f": 0.0})
    d = pll.die_of(q, list(q.units_rel[0]))
    res = pll.simulate(q, *SPUR, band, icode, 3000, units=d["units_rel"], dwa=True, gain_word=0.98)
    got = pll.simulate_dies(q, [d], *SPUR, band, icode, 3000, dwa=True, gain_word=0.98)
    for key in ("t_ref", "q", "bb", "r", "gain"):
        assert np.array_equal(got[key][:, 0], res[key]), key
    for key, tol in (("theta", 1e-19), ("te", 1e-19), ("vctrl", 1e-12)):
        assert np.max(np.abs(got[key][:, 0] - res[key])) < tol, key
    three = pll.simulate(p, *SPUR, band, icode, 3000, units=d["units_rel"], dwa=True, gain_word=0.98)
    assert np.max(np.abs(three["vctrl"] - res["vctrl"])) > 1e-6


def test_charge_bounds_are_segments():
    # the chain's non-empty intervals are segments' segments, in order, bit for bit, in the three
    # cases and at their boundaries (te_abs = g tv, te_abs = 0)
    rng = np.random.default_rng(5)
    tv, tup, total, late, mean, bend, iup = 250e-12, 400e-12, 64e-6, 20e-6, 4e-6, 0.3, 65e-6
    te = np.concatenate([rng.uniform(-300e-12, 700e-12, 2000), [0.0, 1.0 * tv, 1.02 * tv, 0.98 * tv, -1e-15]])
    gain = np.concatenate([rng.uniform(0.9, 1.1, 2000), [1.0, 1.0, 1.02, 0.98, 1.0]])
    b = pll.charge_bounds(-te, tv, gain, tup)
    cases = set()
    for j in range(te.size):
        segs = pll.segments(total, late, mean, te[j], tv, gain[j], bend, iup, tup)
        cases.add(len(segs))
        cur = (-(total - late - bend * mean / gain[j]), -total, iup)
        chain = [(b[k, j], b[k + 1, j], cur[k]) for k in range(3) if b[k + 1, j] > b[k, j]]
        assert len(chain) == len(segs), j
        for (a0, a1, ai), (s0, s1, si) in zip(chain, segs):
            assert (a0, a1) == (s0, s1) and (ai == si or ai == iup == si), j
        # the reference's first case: one segment, up from 0 to tv - te_abs + Tup'
        if te[j] <= 0:
            assert b[0, j] == b[1, j] == 0.0 and b[3, j] == -te[j] + tv + tup
    assert cases == {1, 2, 3}


def test_bad_inputs_fail(loop):
    p, band, icode = loop
    good = pll.die_of(p)
    for dies in ([], [{**good, "units_rel": np.ones((4, 4))}], [{**good, "units_rel": [1.0] * 15}],
                 [{k: v for k, v in good.items() if k != "lock_s"}], [{**good, "extra": 1}],
                 [{**good, "dac_gain": -1.0}], [{**good, "units_rel": [1.0] * 15 + [float("nan")]}], good):
        with pytest.raises(ValueError):
            pll.Lockstep(p, dies, *SPUR, band, icode)
    with pytest.raises(ValueError):
        pll.Lockstep(p, [good, good], *SPUR, band, icode, gain_word=[1.0, 1.0, 1.0])
    with pytest.raises(ValueError):
        pll.Lockstep(p, [good, good], *SPUR, band, icode, trim=dac_trim.DacTrims(3))
    with pytest.raises(ValueError):
        pll.Lockstep(p, [good], *SPUR, band, icode).run(10, record=("theta", "phase"))
    with pytest.raises(ValueError):
        pll.simulate_dies(p, [good], *SPUR, band, icode, 10, record_from=11)
    for n in (0, -1, 2.5, True):
        with pytest.raises(ValueError):
            dac_trim.DacTrims(n)
    with pytest.raises(ValueError):
        dac_trim.DacTrims(3, gain_init=[512, 512])
    for seeds in ([1, 2], [1, 2, 0], [1, 2, -5], [1, 2, 1 << 32], [1.0, 2.0, 3.0], [[1, 2, 3]]):
        with pytest.raises(ValueError):
            dac_trim.DacTrims(3, seeds=seeds)
    # the scalar loop refuses a units array of the wrong shape too
    with pytest.raises(ValueError):
        pll.simulate(p, *SPUR, band, icode, 10, units=np.ones((4, 4)))


# ----------------------------------------------------------------------------- the trim's lanes

def lane_quad(rng, kind, twin):
    """One comparison's quadruple for a lane: near a threshold (a tracker that finds it, updates
    through all gears); bb never 1 with tau uniform (bb's duty leaves DLO .. DHI after about 90
    updates: dp_fail); or tau at the tracker and bb whenever the regressor is positive, now and
    then not (the word runs to an end: sat; test_dac_trim.py's case)."""
    r = int(rng.integers(0, 65536))
    if kind == "near":
        tau = int(rng.integers(4000, 16000))
        return [int(tau < 10000) ^ int(rng.random() < 0.2), r, r - tau, int(rng.integers(0, 4096))]
    if kind == "never":
        return [0, r, 0, 5]
    return [1 if (twin.Z > 0) == (rng.random() > 0.15) else 0, r, r - twin.T - int(rng.integers(-1000, 1000)), 0]


@pytest.mark.parametrize("n_int", [22, 16])
def test_trim_lanes_are_the_twin_bit_for_bit(n_int):
    # five lanes, each its own quadruples (two near a threshold, one dp_fail, one sat, one near
    # with another word to start from), the dither called before each step as in the loop; every
    # register of every lane equals its scalar twin's after every step, through the cold start's
    # end and 400 comparisons of tracking after it (at N = 22 the dp_fail lane's generator stands
    # while the others' runs on)
    params = short_params()
    kinds = ["near", "near", "never", "end", "near"]
    inits = [512, 512, 530, 570, 560]
    n = SHORT["N_COLD"] + 400
    rngs = [np.random.default_rng(20 + i) for i in range(len(kinds))]
    twins = [dac_trim.DacTrim(params, gain_init=g, n_int=n_int) for g in inits]
    lanes = dac_trim.DacTrims(len(twins), params, gain_init=inits, n_int=n_int)
    names = ("W", "T", "D", "Z", "zp", "k", "n_upd", "hit_end", "done", "sat", "dp_fail", "frozen", "x", "phi",
             "w", "result", "done_at")
    for step in range(n):
        words = lanes.phase()
        quads = [lane_quad(rngs[i], k, twins[i]) for i, k in enumerate(kinds)]
        for i, t in enumerate(twins):
            assert t.phase() == (words if np.ndim(words) == 0 else words[i]), (step, i)
        cols = np.array(quads).T
        lanes.step(cols[0], cols[1], cols[2], cols[3])
        for i, t in enumerate(twins):
            t.step(*quads[i])
            lane = lanes.lane(i)
            assert {k: lane[k] for k in names} == {k: getattr(t, k) for k in names}, (step, i)
    assert [t.dp_fail for t in twins] == [False, False, True, False, False]
    assert twins[3].sat and not twins[0].sat and twins[0].n_upd > params["U1"]
    assert np.array_equal(lanes.gain(), [t.gain() for t in twins])


def test_lanes_of_their_own_seeds_are_the_twins_of_those_seeds(loop, monkeypatch):
    # one die three times, each lane its own dither seed (the module's, and two more): with math's
    # exp every lane is simulate with the scalar twin of that SEED bit for bit, and the seeds are
    # three realisations (their words part, as a realisation does: tens of words after a short
    # cold start); the module's seed's lane is the lockstep of one seed
    p, band, icode = loop
    die = pll.die_of(p)
    base = short_params()["SEED"]
    seeds = [base, 1, 2463534242]
    n = SHORT["N_COLD"] + 100
    monkeypatch.setattr(pll.Lockstep, "exp", staticmethod(math_exp))
    trims = dac_trim.DacTrims(3, short_params(), seeds=seeds)
    got = pll.simulate_dies(p, [die] * 3, *SPUR, band, icode, n, dwa=True, trim=trims, record=("q", "bb", "r", "theta"))
    words = []
    for i, s in enumerate(seeds):
        t = dac_trim.DacTrim(short_params(SEED=s))
        res = scalar_run(p, die, n, True, trim=t)
        for key in ("q", "bb", "r", "theta"):
            assert np.array_equal(got[key][:, i], res[key]), (s, key)
        assert int(trims.result[i]) == t.result and int(trims.n_upd[i]) == t.n_upd
        words.append(t.result)
    assert len(set(words)) == 3 and not trims.dp_fail.any()
    one = dac_trim.DacTrims(1, short_params())
    alone = pll.simulate_dies(p, [die], *SPUR, band, icode, n, dwa=True, trim=one, record=("q",))
    assert np.array_equal(alone["q"][:, 0], got["q"][:, 0]) and int(one.result[0]) == words[0]
    # the first words of a seed's generator: seed 1's state after one step is 270369 (xorshift32),
    # its word 270369 >> 16 = 4; the first-order phase w_n - w_(n-1) is 4 at once
    lanes = dac_trim.DacTrims(2, short_params(), seeds=[1, base])
    assert lanes.phase().tolist() == [4, dac_trim.xorshift32(base) >> 16]


class _Phases:
    """A trim stand-in whose phase() hands out a known sequence (words up to +-2 periods, unequal
    and of both signs) and whose gain is 1: for the crossing's latency."""

    def __init__(self, seq, dies=None):
        self.seq, self.i, self.split_e = list(seq), 0, 0.0
        if dies is not None:
            self.dies = dies

    def phase(self):
        v = self.seq[self.i]
        self.i += 1
        return v

    def update(self, bb, q, r, phi):
        return 1.0 if not hasattr(self, "dies") else np.ones(self.dies)


def test_the_accumulator_takes_the_phase_through_two_registers(loop):
    # the trim's phase reaches the accumulator through the crossing's capture and second stage
    # (rtl/deltatile_ctrl.sv's phase_d, phase_q): the residue of cycle n holds the phase returned
    # at cycle n - 1 (0 at the first), r_n = ((n + 1) F + ph_(n-1)) mod 2^16, in simulate and in
    # every lane of the lockstep; a latency of 0 or 2 cycles gives other residues
    p, band, icode = loop
    rng = np.random.default_rng(3)
    n = 40
    seq = [int(v) for v in rng.integers(-131070, 131071, n)]
    word = int(round(SPUR[1] * 65536))
    want = [(((k + 1) * word + (seq[k - 1] if k else 0)) % 65536) / 65536 for k in range(n)]
    got = pll.simulate(p, *SPUR, band, icode, n, trim=_Phases(seq))["r"]
    assert list(got) == want
    lanes = pll.simulate_dies(p, [pll.die_of(p)] * 2, *SPUR, band, icode, n, trim=_Phases(seq, dies=2),
                              record=("r",))["r"]
    assert lanes[:, 0].tolist() == want and lanes[:, 1].tolist() == want
    for lag in (0, 2):
        other = [(((k + 1) * word + (seq[k - lag] if k >= lag else 0)) % 65536) / 65536 for k in range(n)]
        assert other != want


def test_trim_lanes_update_is_the_twins_in_the_loop_order():
    # update(bb, q, r, phi) with split_e set: the quadruple reaches the step one call late and the
    # word one call after the step, in every lane as in the twin
    rng = np.random.default_rng(8)
    params = short_params()
    twins = [dac_trim.DacTrim(params) for _ in range(3)]
    lanes = dac_trim.DacTrims(3, params)
    for _ in range(SHORT["N_COLD"] + 50):
        ph = lanes.phase()
        for t in twins:
            t.phase()
        bb, e, r = rng.random(3) < 0.5, rng.random(3), int(rng.integers(0, 65536)) / 65536
        lanes.split_e = e
        got = lanes.update(bb, None, r, ph)
        for i, t in enumerate(twins):
            t.split_e = float(e[i])
            assert t.update(int(bb[i]), None, r, t.phi) == got[i]
    assert [t.result for t in twins] == lanes.result.tolist()


# ----------------------------------------------------------------------------- the figures

def test_frac_spur_rows_are_the_scalar_ones(loop):
    # model/figures.py frac_spur on three seeds of a short cold start, in one block and in two:
    # the rows equal those that the scalar loop gives seed by seed (the words and flags exactly,
    # the spurs to 1e-6 dB)
    p, band, icode = loop
    params = short_params()
    seeds = p.units_rel[:3]
    want = []
    for i, u in enumerate(seeds):
        t = dac_trim.DacTrim(params)
        n_cold = t.length()
        res = pll.simulate(p, *SPUR, band, icode, n_cold + 1024, units=u, dwa=True, trim=t)
        fc = (SPUR[0] + SPUR[1]) * p.fref_hz
        track = pll.spur_dbc(res["theta"][n_cold:], p.fref_hz, p.fref_hz / 64, fc)
        held = []
        for dwa in (True, False):
            th = pll.simulate(p, *SPUR, band, icode, 1536, units=u, dwa=dwa, gain_word=t.result / t.unity,
                              record_from=512)["theta"]
            held.append(pll.spur_dbc(th, p.fref_hz, p.fref_hz / 64, fc))
        want.append((held[0], track, held[1], i, t.result / t.unity, t.sat, t.dp_fail))
    for jobs in (1, 2):
        rows, b, c = figures.frac_spur(p, pll.read_icode_table(), seeds, params=params, jobs=jobs)
        assert (b, c) == (band, icode) and len(rows) == 3
        for r, w in zip(rows, want):
            assert r[3:] == w[3:]
            assert np.allclose(r[:3], w[:3], rtol=0, atol=1e-6), (r, w)


def test_frac_spur_die_rows_are_the_scalar_ones(loop, tmp_path):
    # the die table: each die's row against the scalar loop on a copy of the parameters with the
    # die's values; the dies in both orders give the same rows
    p, band, icode = loop
    params = short_params()
    dies = unequal_dies(p)
    q = pll.Params(**{**p.__dict__, "die": dies})
    rows = figures.frac_spur_die(q, pll.read_icode_table(), tmp_path, params=params)
    back = figures.frac_spur_die(pll.Params(**{**p.__dict__, "die": dies[::-1]}), pll.read_icode_table(), tmp_path,
                                 params=params, jobs=2)
    assert rows == back[::-1]
    fc = (SPUR[0] + SPUR[1]) * p.fref_hz
    for r, d in zip(rows, dies):
        t = dac_trim.DacTrim(params)
        res = scalar_run(p, d, t.length() + 1024, True, trim=t)
        exact = t.unity / d["dac_gain"]
        off = np.nonzero(np.abs(res["gain"][:t.length()] * t.unity / exact - 1) > 0.01)[0]
        conv = 0.0 if off.size == 0 else (off[-1] + 1) * (1 / p.fref_hz)
        held = pll.spur_dbc(scalar_run(p, d, 1536, True, gain_word=t.result / t.unity)["theta"][512:],
                            p.fref_hz, p.fref_hz / 64, fc)
        track = pll.spur_dbc(res["theta"][t.length():], p.fref_hz, p.fref_hz / 64, fc)
        assert r[:5] == (d["seed"], t.result, exact, (t.result / exact - 1) * 100, conv)
        assert r[7:] == (t.sat, t.dp_fail, d["bb_offset_s"])
        assert abs(r[5] - held) < 1e-6 and abs(r[6] - track) < 1e-6
    assert rows[3][8] and not rows[0][8]
