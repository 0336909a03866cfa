"""Tests of the model's parameter files (model/params_tt.json, params_ss.json, params_ff.json) against
today's design, through model/make_params.py's departures(): the filter's R1, C1, C2, R2 and C3
must be the lpf cell's (xschem/cells/lpf.sch) times the corner's rfac and cfac (the header of
scripts/header.tcl), R1 with the fast-lock switch on between R1 || R5 and R1, eight bands numbered
0 to 7 with a curve for every band that a channel picks, the charge bench's icode the one that
rtl/icode_table.svh gives channel 16+1/8's band, and a generated line that names its run. Known
answers both ways: the committed files pass; a file edited (C1 at 400 pF, the third pole gone, a
corner's factors, a band, the code) fails, and so does a committed file against a cell or a table
edited in a copy of the sources. Then make_params.py's own run (a run folder that parts from the
design is refused and writes nothing), and the logic bench's real-number loop model
(benches/logic/loop_model.sv, compiled with Icarus) against model/pll.py's Filter3 on the same
currents, and model_params.py's refusal of parameters without the third pole."""

import copy
import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import make_params as mp  # noqa: E402
import pll  # noqa: E402
import figures  # noqa: E402

CORNERS = ("tt", "ss", "ff")
FACTORS = {"tt": (1.0, 1.0), "ss": (1.2, 1.2), "ff": (0.8, 0.8)}


def committed(corner):
    return json.loads((ROOT / "model" / f"params_{corner}.json").read_text())


def said(bad, *words):
    """True when one sentence of bad holds every word."""
    return any(all(w in line for w in words) for line in bad)


def source_copy(tmp_path):
    """A copy of the sources that departures() reads, to be edited."""
    root = tmp_path / "src"
    for rel in ("scripts/header.tcl", "scripts/corners.tcl", "xschem/cells/lpf.sch", "rtl/icode_table.svh"):
        (root / rel).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / rel, root / rel)
    return root


def edit(path, old, new):
    text = path.read_text()
    assert text.count(old) == 1, f"{path}: {old!r} found {text.count(old)} times"
    path.write_text(text.replace(old, new))


# ----------------------------------------------------------------------------- the readers

def test_spice_numbers():
    assert mp.spice_number("965") == 965.0
    assert mp.spice_number("1k") == 1000.0
    assert mp.spice_number("10.4p") == pytest.approx(10.4e-12, rel=1e-12)
    assert mp.spice_number("1meg") == 1e6
    assert mp.spice_number("2.5e-3") == 2.5e-3
    for bad in ("", "k", "1x", "one"):
        with pytest.raises(mp.DesignError):
            mp.spice_number(bad)


def test_cell_elements_of_a_small_schematic(tmp_path):
    sch = tmp_path / "x.sch"
    sch.write_text("v {xschem version=3.4.6 file_version=1.2}\n"
                   "C {res.sym} 0 -100 0 0 {name=R1 value=\\{2.2k*rfac\\} m=1}\n"
                   "C {capa.sym} 0 0 0 0 {name=C1 value=\\{3.3p*cfac\\} m=1}\n"
                   "C {res.sym} 0 0 0 0 {name=R9 value=470 m=1}\n"
                   "C {nfet.sym} 0 0 0 0 {name=N1 model=nmos_lvt l=20n nfin=2}\n")
    el = mp.cell_elements(sch)
    assert el == {"R1": (2200.0, "rfac"), "C1": (pytest.approx(3.3e-12, rel=1e-12), "cfac"), "R9": (470.0, None)}
    # the cell's filter at a corner: each value times its own factor, not the other's
    (tmp_path / "lpf.sch").write_text(
        "".join(f"C {{{sym}.sym}} 0 0 0 0 {{name={n} value=\\{{{v}*{f}\\}} m=1}}\n"
                for sym, n, v, f in (("res", "R1", "1k", "rfac"), ("capa", "C1", "100p", "cfac"),
                                     ("capa", "C2", "2p", "cfac"), ("res", "R2", "500", "rfac"),
                                     ("capa", "C3", "1p", "cfac"), ("res", "R5", "200", "rfac"))))
    got = mp.cell_filter(1.2, 0.5, tmp_path / "lpf.sch")
    assert got == pytest.approx({"r1_ohm": 1200.0, "c1_f": 50e-12, "c2_f": 1e-12, "r2_ohm": 600.0,
                                 "c3_f": 0.5e-12, "r5_ohm": 240.0}, rel=1e-12)


def test_cell_with_a_factor_swapped_or_missing_fails(tmp_path):
    sch = tmp_path / "lpf.sch"
    sch.write_text("C {res.sym} 0 0 0 0 {name=R1 value=\\{1k*cfac\\} m=1}\n")
    with pytest.raises(mp.DesignError, match="R1 is not written as a value times rfac"):
        mp.cell_filter(1.0, 1.0, sch)
    sch.write_text("C {res.sym} 0 0 0 0 {name=R1 value=\\{1k*rfac\\} m=1}\n")
    with pytest.raises(mp.DesignError, match="no element C1"):
        mp.cell_filter(1.0, 1.0, sch)
    with pytest.raises(mp.DesignError, match="cannot read"):
        mp.cell_elements(tmp_path / "none.sch")


def test_corner_factors_from_the_header():
    for corner in CORNERS:
        assert mp.corner_factors(corner) == FACTORS[corner]
    with pytest.raises(mp.DesignError, match="nokit"):
        mp.corner_factors("nokit")


# ----------------------------------------------------------------------------- the committed files

@pytest.mark.parametrize("corner", CORNERS)
def test_committed_params_are_todays_design(corner):
    assert mp.departures(committed(corner), corner) == []


@pytest.mark.parametrize("corner", CORNERS)
def test_committed_params_hold_the_cells_filter(corner):
    # the numbers themselves, apart from the checker: the lpf cell's values times the factors
    d = committed(corner)
    r, c = FACTORS[corner]
    cell = mp.cell_filter(r, c, ROOT / "xschem" / "cells" / "lpf.sch")
    for key in ("r1_ohm", "c1_f", "c2_f", "r2_ohm", "c3_f"):
        assert d[key] == pytest.approx(cell[key], rel=1e-9), key
    assert d["r2_ohm"] > 0 and d["c3_f"] > 0


def test_c1_of_400pf_fails():
    d = committed("tt")
    d["c1_f"] = 400e-12
    bad = mp.departures(d, "tt")
    assert said(bad, "c1_f", "4e-10", "3e-10")
    assert len(bad) == 1


def test_each_filter_element_off_fails():
    for key in ("r1_ohm", "c1_f", "c2_f", "r2_ohm", "c3_f"):
        d = committed("ss")
        d[key] *= 1.01
        assert said(mp.departures(d, "ss"), key), key


def test_c1_and_c2_swapped_fails():
    d = committed("tt")
    d["c1_f"], d["c2_f"] = d["c2_f"], d["c1_f"]
    bad = mp.departures(d, "tt")
    assert said(bad, "c1_f") and said(bad, "c2_f")


def test_no_third_pole_fails():
    d = committed("tt")
    d["r2_ohm"] = 0.0
    d["c3_f"] = 0.0
    bad = mp.departures(d, "tt")
    assert said(bad, "r2_ohm") and said(bad, "c3_f")


def test_the_typical_values_at_another_corner_fail():
    # tt's file read as ss: its corner and every element (x1.0 against x1.2) part
    bad = mp.departures(committed("tt"), "ss")
    assert said(bad, "corner is 'tt'")
    for key in ("r1_ohm", "c1_f", "c2_f", "r2_ohm", "c3_f"):
        assert said(bad, key, "at ss"), key
    assert said(bad, "notes.rfac")
    # and the other way round: ff's values as ss's
    d = committed("ff")
    d["corner"] = "ss"
    bad = mp.departures(d, "ss")
    assert said(bad, "c1_f", "2.4e-10", "3.6e-10")


def test_factors_in_the_notes_must_be_the_headers():
    d = committed("ff")
    d["notes"]["cfac"] = 1.2
    assert said(mp.departures(d, "ff"), "notes.cfac", "0.8")
    del d["notes"]["cfac"]
    assert said(mp.departures(d, "ff"), "notes.cfac is None")


def test_fast_lock_r1_out_of_its_range_fails():
    d = committed("tt")
    r1 = d["r1_ohm"]
    for r1f in (r1, 0.999 * r1 * 230 / (r1 + 230)):
        d["r1f_ohm"] = r1f
        assert said(mp.departures(d, "tt"), "r1f_ohm"), r1f


def test_band_count_and_numbers():
    d = committed("tt")
    d["bands"] = d["bands"][:7]
    assert said(mp.departures(d, "tt"), "7 bands, not 8")
    d = committed("tt")
    d["bands"][2]["band"], d["bands"][3]["band"] = 3, 2
    assert said(mp.departures(d, "tt"), "band 2")


def test_a_picked_band_without_its_curve_fails():
    d = committed("tt")
    p = pll.Params(**{k: v for k, v in d.items() if k != "generated"})
    b = mp.picked_bands(p)[0]
    mid = 0.5 * (p.vc_lo + p.vc_hi)
    d["bands"][b] = {"band": b, "vctrl": [mid], "f_hz": [pll.mid_frequency(p, b)]}
    assert said(mp.departures(d, "tt"), f"band {b}", "not a curve")


def test_a_hop_band_without_its_curve_fails_at_a_corners_own_point():
    # a band that no channel picks but whose reach may hold a 5 % hop (figures.hop_bands): at the
    # corner's own point its curve is needed, at a crossing (the bandwidth rows alone) it is not
    d = committed("tt")
    p = pll.Params(**{k: v for k, v in d.items() if k != "generated"})
    fmids = [pll.mid_frequency(p, b) for b in range(8)]
    extra = [b for b in figures.hop_bands(fmids) if b not in mp.picked_bands(p)]
    assert extra, "the committed typical parameters have no band that a hop alone needs"
    b = extra[0]
    mid = 0.5 * (p.vc_lo + p.vc_hi)
    d["bands"][b] = {"band": b, "vctrl": [mid], "f_hz": [fmids[b]]}
    assert said(mp.departures(d, "tt"), f"band {b}", "5 % hop", "not a curve")


def test_picked_bands_of_known_frequencies():
    # mid-window frequencies 1.5, 2.0, ... 5.0 GHz: the channels 3.0 .. 6.0 GHz pick bands 3 to 7
    bands = [{"band": b, "vctrl": [0.375], "f_hz": [1.5e9 + 0.5e9 * b]} for b in range(8)]
    base = {k: v for k, v in committed("tt").items() if k != "generated"}
    base.update(bands=bands, vc_lo=0.15, vc_hi=0.6)
    assert mp.picked_bands(pll.Params(**base)) == [3, 4, 5, 6, 7]
    # the bands' frequencies in the other order: the channels pick bands 0 to 4
    base["bands"] = [{"band": b, "vctrl": [0.375], "f_hz": [5.0e9 - 0.5e9 * b]} for b in range(8)]
    assert mp.picked_bands(pll.Params(**base)) == [0, 1, 2, 3, 4]


def test_charge_icode_must_be_the_tables():
    d = committed("tt")
    d["notes"]["charge_icode"] += 1
    assert said(mp.departures(d, "tt"), "notes.charge_icode")
    d = committed("tt")
    d["source"] = d["source"].replace("charge bench (icode ", "charge bench (icode 1")
    assert said(mp.departures(d, "tt"), "source line's charge bench icode")


@pytest.mark.parametrize("corner", CORNERS)
def test_committed_file_fails_against_an_edited_table(tmp_path, corner):
    root = source_copy(tmp_path)
    d = committed(corner)
    p = pll.Params(**{k: v for k, v in d.items() if k != "generated"})
    band = pll.band_search(p, 16.125 * p.fref_hz)
    codes = pll.read_icode_table()
    codes[band] = (codes[band] + 1) % 16
    line = "localparam logic [3:0] ICODE_TABLE [0:7] = '{" + ", ".join(f"4'd{c}" for c in codes) + "};"
    table = root / "rtl" / "icode_table.svh"
    table.write_text("// a copy\n" + line + "\n")
    assert said(mp.departures(d, corner, root=root), "charge_icode", f"icode {codes[band]}")
    # the copy unedited passes
    shutil.copy(ROOT / "rtl" / "icode_table.svh", table)
    assert mp.departures(d, corner, root=root) == []


def test_committed_file_fails_against_an_edited_cell(tmp_path):
    root = source_copy(tmp_path)
    cell = root / "xschem" / "cells" / "lpf.sch"
    edit(cell, "{name=C1 value=\\{300p*cfac\\}", "{name=C1 value=\\{400p*cfac\\}")
    for corner in CORNERS:
        assert said(mp.departures(committed(corner), corner, root=root), "c1_f"), corner
    shutil.copy(ROOT / "xschem" / "cells" / "lpf.sch", cell)
    edit(cell, "{name=R2 value=\\{1k*rfac\\}", "{name=R2 value=\\{100*rfac\\}")
    assert said(mp.departures(committed("tt"), "tt", root=root), "r2_ohm")


def test_missing_design_sources_fail(tmp_path):
    root = source_copy(tmp_path)
    (root / "xschem" / "cells" / "lpf.sch").unlink()
    with pytest.raises(mp.DesignError):
        mp.departures(committed("tt"), "tt", root=root)
    root = source_copy(tmp_path / "b")
    (root / "rtl" / "icode_table.svh").write_text("// no table\n")
    with pytest.raises(mp.DesignError):
        mp.departures(committed("tt"), "tt", root=root)


# ----------------------------------------------------------------------------- the generated line

@pytest.mark.parametrize("corner", CORNERS)
def test_committed_generated_line_names_its_run(corner):
    assert mp.generated_departures(committed(corner)["generated"], corner) == []


def test_generated_line_missing_or_lacking_fails():
    d = committed("tt")
    del d["generated"]
    assert said(mp.departures(d, "tt"), "no generated line")
    good = ("generated by model/make_params.py from the model bench run of `signoff sim signoff/deltatile.toml "
            "model --corner tt --out /tmp/x`, corner tt, 2026-12-20 08:10 UTC, commit 39e4ed7 "
            "(file /tmp/x/spec/model/tt/model_params.json)")
    assert mp.generated_departures(good, "tt") == []
    assert said(mp.generated_departures(good, "ss"), "corner ss")
    for old, new, why in (("`signoff sim signoff/deltatile.toml model --corner tt --out /tmp/x`", "a run", "command"),
                          ("2026-12-20 08:10 UTC", "today", "date"),
                          ("commit 39e4ed7", "the tree", "commit"),
                          ("file /tmp/x/spec/model/tt/model_params.json", "a file", "file"),
                          ("generated by model/make_params.py", "written by hand", "generated by")):
        assert said(mp.generated_departures(good.replace(old, new), "tt"), why), why


# ----------------------------------------------------------------------------- make_params.py's run

def run_folder(tmp_path, corner, change=None):
    """A run folder holding one model_params.json: the committed file's content (less its
    generated line), changed by change(dict)."""
    d = committed(corner)
    del d["generated"]
    if change:
        change(d)
    folder = tmp_path / "run" / "spec" / "model" / corner
    folder.mkdir(parents=True)
    (folder / "model_params.json").write_text(json.dumps(d))
    return tmp_path / "run"


def make(tmp_path, run, corner, *extra):
    out = tmp_path / f"params_{corner}.json"
    done = subprocess.run([sys.executable, str(ROOT / "model" / "make_params.py"), str(run), "--corner", corner,
                           "--command", f"signoff sim signoff/deltatile.toml model --corner {corner} --out X",
                           "--commit", "39e4ed7", "--when", "2026-12-20 08:10 UTC", "--out", str(out), *extra],
                          capture_output=True, text=True)
    return done, out


def test_make_params_writes_a_file_that_passes(tmp_path):
    done, out = make(tmp_path, run_folder(tmp_path, "ss"), "ss", "--folder-name", "build/x")
    assert done.returncode == 0, done.stderr
    d = json.loads(out.read_text())
    assert mp.departures(d, "ss") == []
    assert "file build/x/spec/model/ss/model_params.json" in d["generated"]
    assert "corner ss, 2026-12-20 08:10 UTC, commit 39e4ed7" in d["generated"]
    assert {k: v for k, v in d.items() if k != "generated"} == {k: v for k, v in committed("ss").items() if k != "generated"}


# the model bench's notes on the icode law (benches/model.tcl law_json): a note the checks and the
# readers leave alone
ICODE_LAW = {"least_step_lsb": -0.5449, "least_seed": 8, "least_icode": 7, "largest_step_lsb": 2.195,
             "largest_seed": 29, "largest_icode": 1, "falling_steps": 3, "steps": 450, "seeds": 30}


def test_an_extra_note_passes_and_is_copied(tmp_path):
    d = committed("tt")
    d["notes"]["icode_law"] = dict(ICODE_LAW)
    assert mp.departures(d, "tt") == []
    path = tmp_path / "p.json"
    path.write_text(json.dumps(d))
    assert pll.Params.from_json(path).notes["icode_law"] == ICODE_LAW
    done, out = make(tmp_path, run_folder(tmp_path, "tt", lambda x: x["notes"].update(icode_law=dict(ICODE_LAW))), "tt")
    assert done.returncode == 0, done.stderr
    assert json.loads(out.read_text())["notes"]["icode_law"] == ICODE_LAW


def test_make_params_refuses_a_run_that_parts(tmp_path):
    done, out = make(tmp_path, run_folder(tmp_path, "tt", lambda d: d.update(c1_f=400e-12)), "tt")
    assert done.returncode != 0
    assert "c1_f" in done.stderr and "nothing written" in done.stderr
    assert not out.exists()


def test_make_params_refuses_another_corners_run_and_bad_input(tmp_path):
    done, out = make(tmp_path, run_folder(tmp_path, "ff"), "tt")
    assert done.returncode != 0 and not out.exists()
    done, out = make(tmp_path / "none", tmp_path / "none", "tt")
    assert done.returncode != 0 and "0 model_params.json" in done.stderr and not out.exists()
    run = run_folder(tmp_path / "g", "tt")
    (run / "spec" / "model" / "tt" / "model_params.json").write_text("{garbled")
    done, out = make(tmp_path / "g", run, "tt")
    assert done.returncode != 0 and not out.exists()
    done, out = make(tmp_path / "c", run_folder(tmp_path / "c", "tt"), "tt", "--commit", "HEAD")
    assert done.returncode != 0 and "not a commit hash" in done.stderr and not out.exists()


# ----------------------------------------------------------------------------- the logic bench's loop model

TB = r"""`timescale 1ps/1fs
module tb_f;
    logic clk_ref, clk_div, bb;
    logic [4:0] ratio = 16;
    logic [15:0] k = 0;
    logic [2:0] band = 4;
    logic [3:0] icode = 6;
    logic hold = 0, fast = 0;
    loop_model m (.clk_ref(clk_ref), .clk_div(clk_div), .bb(bb), .ratio(ratio), .k(k), .band(band),
                  .icode(icode), .hold(hold), .fast(fast));
    task show(input string tag);
        $display("%s %.15e %.15e %.15e", tag, m.node(0), m.node(1), m.node(2));
    endtask
    initial begin
        #1;
        m.start_filter(@QT@, @U@);
        show("start");
        m.fstep(-50e-6, 1e-9, 4);   show("down");
        m.fstep(60e-6, 0.5e-9, 4);  show("up");
        m.fstep(0.0, 3e-9, 4);      show("idle");
        fast = 1;
        m.fstep(20e-6, 2e-9, 4);    show("fast");
        fast = 0;
        m.fstep(0.0, 100e-9, 4);    show("slow");
        m.shift(-0.2);              show("shift");
        hold = 1;
        m.fstep(0.0, 1e-9, 4);      show("hold");
        $finish;
    end
endmodule
"""


def model_filter(tmp_path, qt, u):
    """The loop model's filter on a fixed sequence of currents, with the committed typical
    parameters: {tag: (v1, cp, vctrl)}."""
    params = ROOT / "model" / "params_tt.json"
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "logic" / "model_params.py"), str(params),
                           str(tmp_path), "20e-12", "8", "16"], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    (tmp_path / "tb_f.sv").write_text(TB.replace("@QT@", repr(qt)).replace("@U@", repr(u)))
    done = subprocess.run(["iverilog", "-g2012", "-I", str(tmp_path), "-o", str(tmp_path / "f.vvp"),
                           str(ROOT / "benches" / "logic" / "loop_model.sv"), str(tmp_path / "tb_f.sv")],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    done = subprocess.run(["vvp", "-n", str(tmp_path / "f.vvp")], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    out = {}
    for line in done.stdout.splitlines():
        w = line.split()
        if len(w) == 4 and not line.startswith("tb_f"):
            out[w[0]] = tuple(float(x) for x in w[1:])
    return out


def test_loop_model_filter_is_pll_filter3(tmp_path):
    p = pll.Params.from_json(ROOT / "model" / "params_tt.json")
    assert p.r2_ohm > 0 and p.c3_f > 0 and p.r1f_ohm > 0
    v2, u = 0.41, 0.003                 # cp at 0.41 V, C1 3 mV below it, vctrl at cp
    qt = p.c1_f * (v2 - u) + p.c2_f * v2 + p.c3_f * v2
    got = model_filter(tmp_path, qt, u)
    import numpy as np
    f = pll.Filter3(p.r1_ohm, p.c1_f, p.c2_f, 0.0, p.r2_ohm, p.c3_f)
    f.z = (f.Vi @ np.array([v2 - u, v2, v2])).tolist()
    want = {"start": f.V @ np.array(f.z)}
    for tag, i, t in (("down", -50e-6, 1e-9), ("up", 60e-6, 0.5e-9), ("idle", 0.0, 3e-9)):
        f.step(i, t)
        want[tag] = f.V @ np.array(f.z)
    f.set_r1(p.r1f_ohm)
    f.step(20e-6, 2e-9)
    want["fast"] = f.V @ np.array(f.z)
    f.set_r1(p.r1_ohm)
    f.step(0.0, 100e-9)
    want["slow"] = f.V @ np.array(f.z)
    f.shift(-0.2)
    want["shift"] = f.V @ np.array(f.z)
    vpre = 0.5 * (p.vc_lo + p.vc_hi)
    want["hold"] = (vpre, vpre, vpre)
    assert set(got) == set(want)
    for tag in want:
        assert got[tag] == pytest.approx(tuple(want[tag]), abs=1e-9), tag
    # the sequence moves the nodes apart by far more than the tolerance (a sign or a factor of 2
    # in a mode would show): vctrl lags cp after the down pulse, and the charge is kept
    assert want["down"][2] - want["down"][1] > 1e-3
    assert p.c1_f * want["idle"][0] + p.c2_f * want["idle"][1] + p.c3_f * want["idle"][2] == pytest.approx(
        qt - 50e-6 * 1e-9 + 60e-6 * 0.5e-9, rel=1e-9)


def test_model_params_refuses_no_third_pole(tmp_path):
    d = committed("tt")
    d.update(r2_ohm=0.0, c3_f=0.0)
    src = tmp_path / "old.json"
    src.write_text(json.dumps(d))
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "logic" / "model_params.py"), str(src),
                           str(tmp_path / "out")], capture_output=True, text=True)
    assert done.returncode != 0
    assert "no third pole" in done.stderr
    assert not (tmp_path / "out" / "model_params.svh").exists()


# ----------------------------------------------------------------------------- the crossings' files
# model/params_range/*.json: the model bench at each crossing of the supply's and the temperature's
# ends other than a corner's own point (ten: four at tt, three at ss and at ff), the code table's
# generator's inputs beside the corners' own files.

RANGE = sorted((ROOT / "model" / "params_range").glob("*.json"))


def test_every_crossing_has_its_file():
    names = {p.name for p in RANGE}
    want = {f"{c}_{v}V_{t}C.json" for c in CORNERS for v in ("0.665", "0.735") for t in ("-40", "125")}
    want -= {"ss_0.665V_125C.json", "ff_0.735V_-40C.json"}
    assert names == want


@pytest.mark.parametrize("path", RANGE, ids=lambda p: p.name)
def test_committed_crossing_params_are_todays_design(path):
    d = json.loads(path.read_text())
    corner, vdd, temp = path.stem.split("_")
    assert d["corner"] == corner
    assert mp.crossing_point(d) == (float(vdd[:-1]), float(temp[:-1]))
    assert mp.departures(d, corner) == []


def test_a_crossing_named_wrongly_or_garbled_fails():
    d = json.loads(RANGE[0].read_text())
    corner = d["corner"]
    other = copy.deepcopy(d)
    other["notes"]["temp"] = other["notes"]["temp"] + 1.0
    assert said(mp.departures(other, corner), "does not name the crossing")
    garbled = copy.deepcopy(d)
    garbled["notes"]["vdd"] = "low"
    assert said(mp.departures(garbled, corner), "must be numbers")
    own = copy.deepcopy(d)
    del own["notes"]["vdd"], own["notes"]["temp"]
    assert mp.crossing_point(own) is None


def test_a_crossings_source_line_must_say_it_ran_no_charge_deck():
    d = json.loads(RANGE[0].read_text())
    corner = d["corner"]
    assert "no charge deck" in d["source"]
    named = copy.deepcopy(d)
    named["source"] = named["source"].replace("no charge deck (the DC law unscaled)", "charge bench (icode 5)")
    assert said(mp.departures(named, corner), "crossing's source line", "no charge deck")
    # the charge deck's figures measured at a crossing (not null) part from what its bench writes too:
    # the corner's own file's lock point with a crossing's null DAC gain is refused by pll.Params
    own = json.loads((ROOT / "model" / f"params_{corner}.json").read_text())
    part = copy.deepcopy(d)
    part["lock_s"] = own["lock_s"]
    assert mp.departures(part, corner) != []
