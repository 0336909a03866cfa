"""model/figures.py --bandwidth-only, the model bench's figures at a crossing of the supply's and the
temperature's ends: bw_min_mhz, bw_max_mhz and peaking_db alone, the same numbers as the whole
figures' bandwidth over the channels, from parameters that hold no unit spread and no decision point
(bb_offset_s null, as the bench writes them there); and a missing or garbled file fails."""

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


def crossing_params(tmp_path):
    d = json.loads((ROOT / "model" / "params_tt.json").read_text())
    d.pop("generated", None)
    d["bb_offset_s"] = None
    for key in ("unit_sigma", "iup_sigma", "units_rel", "die"):
        d.pop(key, None)
    path = tmp_path / "model_params.json"
    path.write_text(json.dumps(d))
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
