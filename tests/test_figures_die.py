"""Tests of the die table's accounting in model/figures.py (die_missing, die_summary, frac_spur_die's
csv and print_frac_spur_die): known answers, unequal values in both orders where a worst is
picked, missing or garbled notes that must fail. The trim and the spur are stood in for by fixed
numbers a seed (the model's own are tested in tests/test_pll.py)."""

import json
import sys
import types
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import figures  # noqa: E402
import pll  # noqa: E402


def entry(seed, off):
    # bb_offset_s tells the stand-ins which seed they are simulating
    return dict(seed=seed, units_rel=[1.0] * 16, iup_ratio=1.01, lock_s=5.5e-10, tup_s=5.1e-10,
                bb_offset_s=off, dac_gain=1.024)


def params(die, failed=None, notes=True, seeds="all"):
    """Parameters with a die list DIE and the notes' die_failed FAILED; die_seeds: every seed of
    both ("all"), a given list, or none (None)."""
    data = json.loads((ROOT / "model" / "params_tt.json").read_text())
    data.pop("generated", None)
    data["die"] = die
    data["notes"] = dict(data.get("notes", {}))
    data["notes"].pop("die_failed", None)
    data["notes"].pop("die_seeds", None)
    if notes:
        data["notes"]["die_failed"] = [] if failed is None else failed
    if seeds == "all":
        seeds = sorted(set([d["seed"] for d in die] + [f["seed"] for f in (failed or []) if isinstance(f, dict) and isinstance(f.get("seed"), int)]))
    if seeds is not None:
        data["notes"]["die_seeds"] = seeds
    return pll.Params(**data)


# seed -> (word, dp_fail, held spur dBc); exact word 512 / 1.024 = 500
CASES = {3: (500, False, -45.0), 7: (540, True, -9.5), 9: (506, False, -30.25), 12: (496, False, -30.0)}


@pytest.fixture
def stand_ins(monkeypatch):
    # the lockstep's trimmed and fixed_spur, a die of the block at a time
    import numpy as np

    def seed_of(d):
        return int(round(d["bb_offset_s"] * 1e12))

    def trimmed(q, dies, band, icode, dwa=True, params=None):
        cases = [CASES[seed_of(d)] for d in dies]
        trims = types.SimpleNamespace(result=np.array([c[0] for c in cases]), unity=512, sat=np.zeros(len(dies), bool),
                                      dp_fail=np.array([c[1] for c in cases]))
        # the applied word the case's own for 8 comparisons: settled after 8 where it lies more than
        # 1 % from exact (500), at once where not
        settled = np.array([8 if abs(c[0] / 500 - 1) > 0.01 else 0 for c in cases])
        return trims, [-60.0] * len(dies), settled

    def fixed_spur(q, dies, band, icode, g, dwa=True):
        return [CASES[seed_of(d)][2] for d in dies]

    monkeypatch.setattr(figures, "trimmed", trimmed)
    monkeypatch.setattr(figures, "fixed_spur", fixed_spur)


def die_list(seeds):
    return [entry(s, s * 1e-12) for s in seeds]


FAILED = [{"seed": 4, "reason": "the PFD's q0 was still set 1.9 ns after the reference edge of comparison 0"},
          {"seed": 21, "reason": "its lock point L0 3410.6 ps lies above the comparisons of its charge's line "
                                 "(t_ref - t_phi0 600.0 to 1021.6 ps): extrapolated, not measured"}]


def test_missing_reads_the_notes_in_order():
    p = params(die_list([3, 7]), FAILED)
    assert figures.die_missing(p) == [(4, FAILED[0]["reason"]), (21, FAILED[1]["reason"])]
    assert figures.die_missing(params(die_list([3]), [])) == []
    # no die list and no notes (the step bench): nothing to account for
    assert figures.die_missing(params([], notes=False)) == []


@pytest.mark.parametrize("failed", [
    {"seed": 4, "reason": "x"},                            # not a list
    [{"seed": 4}],                                         # no reason
    [{"seed": 4, "reason": "  "}],                         # an empty reason
    [{"seed": True, "reason": "x"}],                       # a seed that is no integer
    [{"seed": "4", "reason": "x"}],
    [{"seed": 4, "reason": "x", "extra": 1}],
    ["seed 4"],
    [{"seed": 4, "reason": "x"}, {"seed": 4, "reason": "y"}],   # a seed named twice
    [{"seed": 3, "reason": "x"}],                          # failed and in the die list
])
def test_missing_refuses_garbled_notes(failed):
    with pytest.raises(ValueError):
        figures.die_missing(params(die_list([3, 7]), failed))


def test_missing_refuses_a_die_list_without_notes():
    with pytest.raises(ValueError, match="die_failed"):
        figures.die_missing(params(die_list([3]), notes=False))


def row(seed, err, spur, dp=False):
    exact = 500.0
    return (seed, round(exact * (1 + err / 100)), exact, err, 0.0, spur, -60.0, False, dp, 1e-11)


def test_summary_counts_and_names():
    rows = [row(3, 0.0, -45.0), row(7, 8.0, -9.5, dp=True), row(9, 1.2, -30.25), row(12, -1.01, -30.0),
            row(14, 1.0, -40.0), row(15, -0.99, -41.0)]
    s = figures.die_summary(rows, [(4, "a"), (21, "b")])
    assert s["measured"] == 6 and s["total"] == 8 and [m[0] for m in s["missing"]] == [4, 21]
    assert [r[0] for r in s["dp_fail"]] == [7]
    # more than 1 % either way; exactly 1 % is not more
    assert [r[0] for r in s["off_1pct"]] == [7, 9, 12]
    assert s["worst"][0] == 7


def test_summary_worst_in_either_order():
    a, b = row(9, 0.5, -30.25), row(12, 0.5, -30.0)
    assert figures.die_summary([a, b], [])["worst"] is b
    assert figures.die_summary([b, a], [])["worst"] is b
    # equals: the first
    c = row(13, 0.5, -30.0)
    assert figures.die_summary([b, c], [])["worst"] is b and figures.die_summary([c, b], [])["worst"] is c


def test_summary_without_rows_fails():
    with pytest.raises(ValueError, match="no die"):
        figures.die_summary([], [(4, "a")])


def test_csv_keeps_every_die(stand_ins, tmp_path):
    p = params(die_list([3, 7]), FAILED)
    rows = figures.frac_spur_die(p, pll.read_icode_table(), tmp_path, params={}, missing=figures.die_missing(p))
    lines = (tmp_path / "frac_spur_die.csv").read_text().splitlines()
    head = lines[0].split(",")
    assert head[-1] == "failed" and len(head) == 11
    assert [ln.split(",")[0] for ln in lines[1:]] == ["3", "7", "4", "21"] and len(rows) == 2
    r3 = lines[1].split(",")
    assert r3[1] == "500" and float(r3[2]) == pytest.approx(500.0, abs=0.01) and r3[-1] == ""
    r7 = lines[2].split(",")
    assert float(r7[3]) == pytest.approx(8.0, abs=1e-3) and r7[8] == "1"
    f4 = lines[3].split(",", 10)
    assert f4[1:10] == [""] * 9 and f4[10] == '"' + FAILED[0]["reason"].replace('"', "'") + '"'
    assert lines[4].startswith("21," + "," * 9 + '"its lock point L0 3410.6 ps')


def figures_printed(out):
    got = {}
    for line in out.splitlines():
        if "=" in line and not line.startswith("#"):
            k, v = line.split("=")
            got[k.strip()] = float(v)
    return got


def test_print_names_missing_dp_fail_and_off(stand_ins, capsys, tmp_path):
    p = params(die_list([3, 7, 9, 12]), FAILED)
    # two dies without figures: no frac_spur_die_dbc (unmeasured), the count and each named
    assert not figures.print_frac_spur_die(p, pll.read_icode_table(), tmp_path, params={})
    out = capsys.readouterr().out
    got = figures_printed(out)
    assert got == {"frac_spur_die_missing": 2, "frac_spur_die_dp_fail": 1, "frac_spur_die_off_1pct": 2, "die_yield": 1}
    assert "# frac spur (die): seed 4 has no figures: the PFD's q0" in out
    assert "# frac spur (die): seed 21 has no figures: its lock point L0 3410.6 ps" in out
    assert "# frac spur (die): seed 7: bb never toggled" in out
    # 540 and 506 against 500: +8.00 and +1.20 %; 496 is -0.80 %
    assert "seed 7: word 540, exact 500.0: +8.00 % from exact (dp_fail)" in out
    assert "seed 9: word 506, exact 500.0: +1.20 % from exact" in out and "seed 12: word 496" not in out
    assert "over the 4 of 6 dies" in out and "worst -9.50 dBc at seed 7" in out
    assert "frac_spur_die_dbc unmeasured: 2 of 6 dies without figures (seeds 4, 21)" in out
    # the yield: only seed 3 (-45 dBc) meets; each other die named with its cause, in seed order
    lines = [ln for ln in out.splitlines() if ln.startswith("# die yield: seed ")]
    assert [int(ln.split()[4]) for ln in lines] == [4, 7, 9, 12, 21]
    assert "seed 7 does not meet -35 dBc after its own trim: DP_FAIL" in out
    assert "seed 9 does not meet -35 dBc after its own trim: spur -30.25 dBc above -35 dBc" in out
    assert "seed 21 does not meet -35 dBc after its own trim: not measured: its lock point" in out
    assert "1 of 6 dies meet -35 dBc" in out


def test_print_worst_over_every_die(stand_ins, capsys, tmp_path):
    # -30.0 (seed 12) against -30.25 (seed 9), in both orders; every die measured: the figure
    for seeds in ([9, 12, 3], [12, 3, 9]):
        p = params(die_list(seeds), [])
        assert figures.print_frac_spur_die(p, pll.read_icode_table(), tmp_path, params={})
        out = capsys.readouterr().out
        got = figures_printed(out)
        assert got["frac_spur_die_dbc"] == -30.0 and got["frac_spur_die_missing"] == 0 and got["die_yield"] == 1
        assert "worst -30.00 dBc at seed 12" in out and "over the 3 of 3 dies" in out and "unmeasured" not in out


def test_print_refuses_garbled_or_missing_notes(stand_ins, capsys, tmp_path):
    for p in (params(die_list([3]), notes=False), params(die_list([3]), [{"seed": 3, "reason": "x"}]),
              params(die_list([3]), [{"seed": 5}]), params(die_list([3]), [], seeds=None),
              params(die_list([3]), [], seeds=[3, 4]), params(die_list([3, 7]), [], seeds=[3]),
              params(die_list([3]), [], seeds=[3, 3]), params(die_list([3]), [], seeds=[]),
              params(die_list([3]), [], seeds="3")):
        assert not figures.print_frac_spur_die(p, pll.read_icode_table(), tmp_path, params={})
        out = capsys.readouterr().out
        assert "frac_spur_die_dbc =" not in out and "die_yield" not in out and "# frac spur (die): no figure:" in out


def test_print_all_dies_failed_names_them_and_gives_no_figure(stand_ins, capsys, tmp_path):
    p = params([], FAILED)
    assert not figures.print_frac_spur_die(p, pll.read_icode_table(), tmp_path, params={})
    out = capsys.readouterr().out
    assert figures_printed(out) == {"frac_spur_die_missing": 2, "die_yield": 0}
    assert "seed 21 has no figures" in out and "frac_spur_die_dbc unmeasured: none of the 2 dies" in out


def test_seeds_account_for_every_die():
    assert figures.die_seeds(params(die_list([3, 7]), FAILED)) == [3, 4, 7, 21]
    with pytest.raises(ValueError, match="4"):
        figures.die_seeds(params(die_list([3]), [], seeds=[3, 4]))
    with pytest.raises(ValueError, match="7"):
        figures.die_seeds(params(die_list([3, 7]), [], seeds=[3]))
    with pytest.raises(ValueError, match="die_seeds"):
        figures.die_seeds(params(die_list([3]), [], seeds=None))


def test_yield_known_answers_and_order():
    # exactly -35.00 meets, -34.99 does not; a DP_FAIL die does not whatever its spur; a die
    # without figures does not; the causes in the seeds' order whatever the rows' order
    rows = [row(5, 0.2, -34.99), row(2, 0.0, -35.0), row(8, 0.0, -45.0, dp=True), row(1, 0.5, -50.0)]
    for rs in (rows, rows[::-1]):
        n, bad = figures.die_yield(rs, [(3, "lock point out of range: L0 2500.0 ps")])
        assert n == 2
        assert [b[0] for b in bad] == [3, 5, 8]
        assert bad[0][1].startswith("not measured: lock point out of range")
        assert "spur -34.99 dBc above -35 dBc" in bad[1][1] and bad[2][1].startswith("DP_FAIL")
    # a factor of 2 in the limit would show: at -70 none meets, at -17.5 all measured do
    assert figures.die_yield(rows, [], limit=-70.0)[0] == 0
    assert figures.die_yield(rows, [], limit=-17.5)[0] == 3


def test_main_die_only(stand_ins, capsys, tmp_path, monkeypatch):
    # the step bench's call: the die figures, the yield and model_cpu_s, no other row's figure;
    # a band out of 0..7 is refused
    monkeypatch.setenv("MODEL_FIG_JOBS", "1")
    p = params(die_list([3, 9]), [])
    path = tmp_path / "params.json"
    pll.Params.to_json(p, path)
    assert figures.main([str(path), "--die-only", "--die-band", "4", "--out", str(tmp_path)]) == 0
    got = figures_printed(capsys.readouterr().out)
    assert set(got) == {"frac_spur_die_missing", "frac_spur_die_dp_fail", "frac_spur_die_off_1pct", "frac_spur_die_dbc",
                        "die_yield", "model_cpu_s"}
    assert got["frac_spur_die_dbc"] == -30.25 and got["die_yield"] == 1
    with pytest.raises(SystemExit):
        figures.main([str(path), "--die-only", "--die-band", "8", "--out", str(tmp_path)])
