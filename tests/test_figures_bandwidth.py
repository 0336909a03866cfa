"""model/figures.py --bandwidth-only, the model bench's figures at a crossing of the supply's and the
temperature's ends: bw_min_mhz, bw_max_mhz and peaking_db alone, the same numbers as the whole
figures' bandwidth over the channels, from parameters that hold no unit spread, no decision point and
no charge deck's figures (bb_offset_s, lock_s, tup_s, dac_gain, bend_k and bend_units null, the
notes naming the point, as the bench writes them there); and a missing or garbled file fails, as do
the charge deck's figures null at a corner's own point or null only in part."""

import json
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import figures  # noqa: E402
import pll  # noqa: E402


CHARGE = ("lock_s", "tup_s", "dac_gain", "bend_k", "bend_units")


def crossing_dict():
    d = json.loads((ROOT / "model" / "params_tt.json").read_text())
    d.pop("generated", None)
    d["bb_offset_s"] = None
    for key in CHARGE:
        d[key] = None
    for key in ("unit_sigma", "iup_sigma", "units_rel", "die"):
        d.pop(key, None)
    d["notes"] = {"vdd": 0.665, "temp": 125.0, "charge_icode": d["notes"]["charge_icode"], "rfac": 1.0, "cfac": 1.0}
    return d


def crossing_params(tmp_path):
    path = tmp_path / "model_params.json"
    path.write_text(json.dumps(crossing_dict()))
    return path


def run(path, tmp_path):
    return subprocess.run([sys.executable, str(ROOT / "model" / "figures.py"), str(path), "--out", str(tmp_path),
                           "--bandwidth-only"], capture_output=True, text=True)


def test_bandwidth_only_prints_the_bandwidth_rows_alone(tmp_path):
    path = crossing_params(tmp_path)
    done = run(path, tmp_path)
    assert done.returncode == 0, done.stderr
    names = re.findall(r"^(\w+) = ", done.stdout, re.M)
    assert names == ["bw_min_mhz", "bw_max_mhz", "peaking_db", "peaking_channel", "model_cpu_s"]
    p = pll.Params.from_json(path)
    rows = figures.bandwidths(p, pll.read_icode_table())
    got = {k: float(v) for k, v in re.findall(r"^(\w+) = (\S+)", done.stdout, re.M)}
    assert got["bw_min_mhz"] == pytest.approx(min(r[4] for r in rows) / 1e6, abs=1e-4)
    assert got["bw_max_mhz"] == pytest.approx(max(r[4] for r in rows) / 1e6, abs=1e-4)
    assert got["bw_min_mhz"] < got["bw_max_mhz"]


def test_missing_or_garbled_parameters_fail(tmp_path):
    assert run(tmp_path / "none.json", tmp_path).returncode != 0
    bad = tmp_path / "bad.json"
    bad.write_text('{"corner": "tt", "bands": 3}')
    assert run(bad, tmp_path).returncode != 0


def test_a_crossings_parameters_load_without_the_charge_deck():
    p = pll.Params(**crossing_dict())
    assert p.is_crossing() and p.lock_s is None and p.dac_gain is None


def test_the_charge_decks_figures_null_at_a_corners_own_point_fail():
    d = crossing_dict()
    d["notes"] = {"charge_icode": d["notes"]["charge_icode"], "rfac": 1.0, "cfac": 1.0}
    with pytest.raises(ValueError, match="only all together in a crossing"):
        pll.Params(**d)


@pytest.mark.parametrize("kept", CHARGE)
def test_the_charge_decks_figures_null_in_part_fail(kept):
    d = crossing_dict()
    own = json.loads((ROOT / "model" / "params_tt.json").read_text())
    d[kept] = own[kept]
    with pytest.raises(ValueError, match="only all together"):
        pll.Params(**d)


@pytest.mark.parametrize("other", ("iup_ratio", "r1_ohm", "c1_f", "fref_hz"))
def test_a_crossings_other_figures_null_fail(other):
    d = crossing_dict()
    d[other] = None
    with pytest.raises(ValueError, match=f"{other} must be a positive number"):
        pll.Params(**d)
