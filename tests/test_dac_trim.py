"""The DAC-gain trim's Python twin (model/dac_trim.py) against known answers, against its RTL
(rtl/dac_trim.sv, bit for bit, through tests/rtl/tb_dac_trim.sv in Icarus), and in the model's
loop (model/pll.py simulate) with a known gain error of either sign."""

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import dac_trim  # noqa: E402
import pll  # noqa: E402

# a short schedule for the RTL comparison and the loop runs (the same in both): the gear's ends
# (in updates) low enough that a cold start of 1200 comparisons runs through all three gears
SHORT = dict(U0=60, U1=150, N_COLD=1200, WARM=40, TRIM_MARGIN=200)
SCHEDULE = ("U0", "U1", "N_COLD", "WARM", "TRIM_MARGIN")


def short_params(**more):
    p = dac_trim.read_parameters()
    p.update(SHORT)
    p.update(more)
    return p


# ----------------------------------------------------------------------------- parameters

def test_reads_the_rtl_defaults():
    p = dac_trim.read_parameters()
    assert p["GAIN_FRAC"] == 9 and p["N_COLD"] > p["WARM"] > 0 and p["U1"] > p["U0"] > 0
    assert p["N_COLD"] < 1 << 20 and p["MU0"] < p["MU1"] < p["MU2"] < p["MU_T"]
    assert p["SEED"] == 0x2545F491 and p["TRIM_MIN"] < 512 < p["TRIM_MAX"]


@pytest.mark.parametrize("text", [
    "module x #(parameter int GAIN_W = 10) ();\nendmodule\n",                       # most missing
    None,                                                                         # SEED = 0
    "garbled",                                                                    # the schedule
])
def test_a_garbled_parameter_file_fails(tmp_path, text):
    src = (ROOT / "rtl" / "dac_trim.sv").read_text()
    if text is None:
        text = src.replace("SEED        = 625341585", "SEED        = 0")
    elif text == "garbled":
        text = src.replace("U1          = 2048", "U1          = 20")     # U1 below U0
    bad = tmp_path / "t.sv"
    bad.write_text(text)
    with pytest.raises(ValueError):
        dac_trim.read_parameters(bad)


# ----------------------------------------------------------------------------- known answers

def test_xorshift32_known_values():
    # Marsaglia's xorshift32 (13, 17, 5) from 1: 270369, then 67634689
    assert dac_trim.xorshift32(1) == 270369
    assert dac_trim.xorshift32(270369) == 67634689


@pytest.mark.parametrize("n_int, reach", [(21, 131070), (20, 65535), (12, 65535)])
def test_the_phase_stays_in_range_and_its_steps_telescope(n_int, reach):
    # N >= ORD2_N: the phase w_n - 2 w_n-1 + w_n-2 within +-2 periods, its steps (what the
    # accumulator adds) within +-4; below: w_n - w_n-1 within +-1, steps within +-2; the phase is
    # the words' difference of its order (the module's register phase), and it fits 18 bits
    t = dac_trim.DacTrim(n_int=n_int)
    total, lo, hi, big, last = 0, 0, 0, 0, 0
    words = [0, 0, 0]
    for _ in range(20000):
        ph = t.phase()
        words = [t.w[0]] + words[:2]
        assert ph == t.phi == (words[0] - 2 * words[1] + words[2] if n_int >= 21 else words[0] - words[1])
        d = ph - last
        last = ph
        total += d
        big = max(big, abs(d))
        lo, hi = min(lo, ph), max(hi, ph)
    # the added steps sum to the phase: their mean over the run is that phase over the run's
    # length, no frequency
    assert total == t.phi and -reach <= lo < -reach // 2 and reach // 2 < hi <= reach < 1 << 17
    assert reach < big <= 2 * reach and abs(total) / 20000 < 7


def state(**kw):
    t = dac_trim.DacTrim(short_params(), gain_init=512)
    t.k = 400                       # past the warm-up
    t.n_upd = SHORT["U0"]           # in the second gear (MU1 = 2)
    for name, v in kw.items():
        setattr(t, name, v)
    return t


def test_one_update_both_signs():
    # Z = 8000, gated (tau = T): bb = 1 adds Z >> MU1 = 2000 to W, bb = 0 takes it away
    for bb, sign in ((1, 1), (0, -1)):
        t = state(Z=8000, T=10000)
        w0 = t.W
        t.step(bb, 10000, 0, 0)
        assert t.W - w0 == sign * 2000
    # a negative regressor turns both round; arithmetic shift (floor) of -8001 >> 2 = -2001
    t = state(Z=-8001, T=10000)
    w0 = t.W
    t.step(1, 10000, 0, 0)
    assert t.W - w0 == -2001


def test_the_gear_goes_by_the_count_of_updates():
    # Z = 8000, gated: the step is Z >> MU0 = 4000 before U0 updates, Z >> MU1 = 2000 from U0,
    # Z >> MU2 = 500 from U1, whatever the comparisons' count k; Z >> MU_T = 250 once done
    p = short_params()
    for n_upd, k, step in ((0, 1000, 8000 >> p["MU0"]), (p["U0"] - 1, 1100, 8000 >> p["MU0"]),
                           (p["U0"], 50, 8000 >> p["MU1"]), (p["U1"] - 1, 50, 8000 >> p["MU1"]),
                           (p["U1"], 50, 8000 >> p["MU2"]), (p["U1"], 1100, 8000 >> p["MU2"])):
        t = state(Z=8000, T=10000, k=k, n_upd=n_upd)
        w0 = t.W
        t.step(1, 10000, 0, 0)
        assert t.W - w0 == step and t.n_upd == n_upd + 1, (n_upd, k)
    # done: tracking at N >= ORD2_N with MU_T, counting no update; below ORD2_N the word held
    for order2, step in ((True, 8000 >> p["MU_T"]), (False, 0)):
        t = state(Z=8000, T=10000, n_upd=0, done=True, order2=order2)
        w0 = t.W
        t.step(1, 10000, 0, 0)
        assert t.W - w0 == step and t.n_upd == 0, order2
    assert (p["MU0"], p["MU1"], p["MU2"], p["MU_T"]) == (1, 2, 4, 5)


def test_the_gate_and_the_warm_up():
    # |tau - T| = 2^GW is outside the gate; 2^GW - 1 inside; no update in the warm-up
    gw = 1 << dac_trim.read_parameters()["GW"]
    for off, moved in ((gw, False), (gw - 1, True), (-gw + 1, True), (-gw, False)):
        t = state(Z=8000, T=10000)
        w0 = t.W
        t.step(1, 10000 + off, 0, 0)
        assert (t.W != w0) == moved, off
    t = state(Z=8000, T=10000, k=10)
    w0 = t.W
    t.step(1, 10000, 0, 0)
    assert t.W == w0


def test_the_tracker_moves_toward_the_decision_point():
    ts = 1 << dac_trim.read_parameters()["TS"]
    # bb = 1 with tau above T: the threshold lies above, T rises; bb = 0 with tau below: it falls;
    # a bb that agrees with tau against T moves nothing. tau = r - phi (phi the dither inside r)
    for bb, r, phi, dT in ((1, 12000, 0, ts), (0, 8000, 0, -ts), (1, 8000, 0, 0), (0, 12000, 0, 0),
                           (1, 2000, -10000, ts), (0, 30000, 22000, -ts)):
        t = state(T=10000)
        t.step(bb, r, phi, 0)
        assert t.T - 10000 == dT, (bb, r, phi)


def test_the_regressor_takes_the_remainder_out():
    # z = r - e12 - 30720 enters Z one comparison later (lag 2 at the update)
    t = state(Z=0)
    t.step(0, 40000, 0, 1000)
    assert t.zp == 40000 - 1000 - 30720 and t.Z == 0
    t.step(0, 0, 0, 0)
    assert t.Z == 40000 - 1000 - 30720


def test_cold_start_end_dp_fail_and_sat():
    # bb never 1: bb's duty at the gate falls below DLO after about 90 updates, fewer than
    # TRIM_MARGIN (200 here): dp_fail, the word back to gain_init, frozen
    t = dac_trim.DacTrim(short_params(), gain_init=530)
    rng = np.random.default_rng(3)
    for _ in range(SHORT["N_COLD"] + 2):
        t.step(0, int(rng.integers(0, 65536)), 0, 0)
    assert t.done and t.dp_fail and not t.sat and t.word() == 530 and t.frozen
    # a word driven past TRIM_MAX (bb = 1 whenever the regressor is positive): sat
    t = dac_trim.DacTrim(short_params(), gain_init=570)
    for i in range(SHORT["N_COLD"] + 2):
        r, d = int(rng.integers(0, 65536)), int(rng.integers(-1000, 1000))
        t.step(1 if (t.Z > 0) == (i % 7 != 0) else 0, r, r - t.T - d, 0)
    assert t.done and not t.dp_fail and t.sat and t.word() > t.p["TRIM_MAX"]


# ----------------------------------------------------------------------------- against the RTL

def run_rtl(tmp_path, quads, params, gain_init, n_int=16):
    iverilog, vvp = shutil.which("iverilog"), shutil.which("vvp")
    if not iverilog or not vvp:
        pytest.fail("Icarus (iverilog, vvp) is not installed: the RTL comparison cannot run")
    stim = tmp_path / "stim.txt"
    stim.write_text("".join(f"{b} {r} {p} {e}\n" for b, r, p, e in quads))
    # Icarus takes -P for the root's parameters only: pass them through a wrapper's defparams
    wrap = tmp_path / "defs.sv"
    wrap.write_text("module defs;\n" + "".join(f"  defparam tb_dac_trim.u.{n} = {params[n]};\n"
                                             for n in SCHEDULE)
                    + "endmodule\n")
    vv = tmp_path / "tb.vvp"
    subprocess.run([iverilog, "-g2012", "-o", str(vv), "-s", "tb_dac_trim", "-s", "defs",
                    str(ROOT / "rtl" / "dac_trim.sv"), str(ROOT / "tests" / "rtl" / "tb_dac_trim.sv"),
                    str(wrap)], check=True, capture_output=True, text=True)
    out = tmp_path / "out.txt"
    r = subprocess.run([vvp, "-n", str(vv), f"+stim={stim}", f"+out={out}", f"+gain_init={gain_init}",
                        f"+n={n_int}"],
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    return [tuple(int(v) for v in ln.split()) for ln in out.read_text().splitlines()]


def twin_lines(quads, params, gain_init, n_int=16, keep=None):
    """The twin fed as the RTL is: the initial state, a step on the empty registers, then one step
    a comparison; each edge's dither phase from the state before that edge's step (the RTL's
    generator stands from the edge after a cold start ends with dp_fail)."""
    t = dac_trim.DacTrim(params, gain_init=gain_init, n_int=n_int)
    rows = []

    def row(d):
        return (t.W, t.T, d, int(t.done), int(t.sat), int(t.dp_fail), t.word())
    rows.append(row(t.phase()))
    for q in [(0, 0, 0, 0)] + list(quads):
        d = t.phase()
        t.step(*q)
        rows.append(row(d))
        if keep is not None and not t.done:
            keep["n_upd"] = t.n_upd
    return rows


def quads_near_threshold(n, seed, thr=10000, p_flip=0.2):
    """Comparisons whose timing tau lies near a threshold: r uniform, phi = r - tau, bb = [tau <
    thr] flipped at random with the probability p_flip, e12 uniform."""
    rng = np.random.default_rng(seed)
    out = []
    for _ in range(n):
        r = int(rng.integers(0, 65536))
        tau = int(rng.integers(thr - 6000, thr + 6000))
        phi = r - tau
        bb = int(tau < thr) ^ int(rng.random() < p_flip)
        out.append((bb, r, phi, int(rng.integers(0, 4096))))
    return out


@pytest.mark.parametrize("n_int", [22, 16])
def test_rtl_equals_the_twin_bit_for_bit(tmp_path, n_int):
    # the update and the dither generator (second order at N = 22, first at N = 16)
    params = short_params()
    quads = quads_near_threshold(2000, 7)          # cold start (1200) and tracking after it
    rtl = run_rtl(tmp_path, quads, params, 560, n_int)
    seen = {}
    twin = twin_lines(quads, params, 560, n_int, keep=seen)
    # the cold start ran through all three gears (more than U1 updates before its end)
    assert seen["n_upd"] > params["U1"], seen
    assert len(rtl) == len(twin) == len(quads) + 2
    for i, (a, b) in enumerate(zip(rtl, twin)):
        assert a == b, f"edge {i}: RTL {a}, twin {b}"
    # the run did something: the word moved, the tracker found the threshold, the cold start ended
    assert rtl[-1][6] != 560 and abs(rtl[-1][1] - 10000) < 3000 and rtl[-1][3] == 1


def test_rtl_and_twin_both_say_dp_fail(tmp_path):
    params = short_params()
    quads = [(0, r, 0, 5) for r in np.random.default_rng(9).integers(0, 65536, 1300).tolist()]
    rtl = run_rtl(tmp_path, quads, params, 530)
    twin = twin_lines(quads, params, 530)
    assert rtl == twin
    assert rtl[-1][5] == 1 and rtl[-1][6] == 530 and rtl[-1][3] == 1


# ----------------------------------------------------------------------------- in the loop

PARAMS = ROOT / "model" / "params_tt.json"


@pytest.mark.parametrize("start", [1.10, 0.90])
def test_the_loop_trims_toward_the_exact_word_from_either_side(start):
    # the model at 16+1/64 (model/params_tt.json), a cold start of 65536 comparisons from a word
    # 10 % above or below the exact one (1 / dac_gain): the word moves the right way and ends
    # within 6 % of exact, more than 40 % of the way (a swapped sign runs away from exact)
    p = pll.Params.from_json(PARAMS)
    prm = dac_trim.read_parameters()
    prm.update(N_COLD=65536, TRIM_MARGIN=256)
    exact = 512 / p.dac_gain
    t = dac_trim.DacTrim(prm, gain_init=int(round(start * exact)))
    fc = (16 + 1 / 64) * p.fref_hz
    band = pll.band_search(p, fc)
    pll.simulate(p, 16, 1 / 64, band, pll.read_icode_table()[band], t.length(), dwa=True, trim=t)
    assert t.done and not t.sat and not t.dp_fail
    err = t.result / exact - 1
    assert abs(err) < 0.06, err
    assert (t.result < t.gain_init) == (start > 1)


# ----------------------------------------------------------------------------- the phase across slips

SLIP_BUG = ROOT / "tests" / "faults" / "trim_phase_running_sum.patch"


def run_slip(tmp_path, rtl, n_int):
    """tests/rtl/tb_phase_slip.sv on the dac_trim and frac_acc of the folder rtl at N = n_int: its
    exit code and output."""
    iverilog, vvp = shutil.which("iverilog"), shutil.which("vvp")
    if not iverilog or not vvp:
        pytest.fail("Icarus (iverilog, vvp) is not installed: the slip bench cannot run")
    vv = tmp_path / f"slip{n_int}.vvp"
    subprocess.run([iverilog, "-g2012", "-o", str(vv), "-s", "tb_phase_slip", str(rtl / "dac_trim.sv"),
                    str(rtl / "frac_acc.sv"), str(ROOT / "tests" / "rtl" / "tb_phase_slip.sv")],
                   check=True, capture_output=True, text=True)
    r = subprocess.run([vvp, "-n", str(vv), f"+n={n_int}"], capture_output=True, text=True)
    return r.returncode, r.stdout + r.stderr


@pytest.mark.parametrize("n_int", [22, 16])
def test_missed_doubled_and_torn_edges_leave_no_lasting_offset(tmp_path, n_int):
    # four missed phi0 edges, three doubled and one torn word (tb_phase_slip.sv): the phase that
    # frac_acc hands back is the trim's own at every edge after each event, and every residue is
    # paired with the phase inside it; after run falls, quiet reads 1 only once frac_acc has added
    # the phase's return to 0
    rc, out = run_slip(tmp_path, ROOT / "rtl", n_int)
    assert rc == 0 and "5 passed, 0 failed" in out, out
    assert "4 missed, 3 doubled, 1 torn" in out and "off the trim's own phase 0" in out, out


def test_the_running_sum_of_increments_fails_the_slip_bench(tmp_path):
    # the deliberate test bug (the crossing as it was: increments and their running sum), applied
    # to a copy of rtl/: a missed edge leaves a lasting offset, which the bench must catch
    text = SLIP_BUG.read_text()
    assert text.startswith("Deliberate test bug"), "the patch's first lines must say it is a deliberate test bug"
    copy = tmp_path / "tree"
    shutil.copytree(ROOT / "rtl", copy / "rtl")
    r = subprocess.run(["patch", "-p1", "-i", str(SLIP_BUG)], cwd=copy, capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    rc, out = run_slip(tmp_path, copy / "rtl", 16)
    assert rc != 0 and "FAIL no lasting offset" in out, out
    assert "4 missed, 3 doubled, 1 torn" in out and "FAIL the events ran" not in out, out
