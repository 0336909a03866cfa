#!/usr/bin/env python3
"""Writes the model's parameters at a corner, model/params_CORNER.json, from a run of the model
bench at that corner: at the typical corner for the logic's bench (which closes its loops around
a real-number model with these numbers, benches/logic/model_params.py); at every corner for the
per-band code table (model/icode_table.py).

    python3 model/make_params.py RUN_DIR --corner tt --command CMD --commit HASH
                                 [--where TEXT] [--when "YYYY-MM-DD HH:MM UTC"] [--folder-name NAME]
                                 [--out model/params_tt.json]

RUN_DIR holds one model bench run at the corner (`signoff sim signoff/deltatile.toml model
--corner tt --out DIR`, or a whole signoff run's spec/model/tt): the bench writes every parameter
it measured in that run to model_params.json, and this copies them as they stand there (its
keys and numbers, after the generated line). The file's `generated` line
names the run: CMD (the command that made it), the corner (and the point, for a run at a crossing of the
supply's and the temperature's ends, `--at vdd=... --at temp=...`, whose parameters' notes name it: by
default such a run is written to model/params_range/CORNER_VDDV_TEMPC.json, the inputs of the code
table's generator beside the corners' own files), the date and time (--when; by default
the time at which the bench wrote model_params.json, from the file, in UTC), the commit of the
tree it ran on (--commit), --where (the tree, for instance a clean clone), and the file (its path
under --folder-name, by default RUN_DIR as given).

Before writing, the parameters are checked against today's design (departures(), which
tests/test_params.py runs on the committed files too): the filter R1, C1, C2, R2 and C3 must be
the lpf cell's (xschem/cells/lpf.sch) times the corner's rfac and cfac (scripts/header.tcl, the
lines that signoff writes into the header; the bench records the factors it read in notes), R1
with the fast-lock switch on must lie between R1 || R5 and R1, the file must hold eight bands
numbered 0 to 7 with a curve over the window for every band that some channel picks (and, at a
corner's own point, every band whose reach may hold a 5 % hop, model/figures.py hop_bands), and the
charge bench's icode must be the code that rtl/icode_table.svh gives channel 16+1/8's band. A
run that departs is refused, and nothing is written.
"""

import argparse
import datetime
import json
import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import pll  # noqa: E402
import figures  # noqa: E402

# The filter's elements in the lpf cell, the key of each in the parameters, and its corner factor.
FILTER = (("R1", "r1_ohm", "rfac"), ("C1", "c1_f", "cfac"), ("C2", "c2_f", "cfac"),
          ("R2", "r2_ohm", "rfac"), ("C3", "c3_f", "cfac"))
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15}
REL = 1e-6          # the bench writes ten significant digits
CHANNEL_C = 16.125  # the charge bench's channel (benches/model.tcl: channel 16+1/8's band)


class DesignError(ValueError):
    """The design's own sources (the lpf cell, the corner's header, the table) cannot be read."""


def spice_number(text):
    """A SPICE number with an optional scale suffix (965, 1k, 10.4p, 1meg)."""
    m = re.fullmatch(r"([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)(meg|[tgkmunpf])?", text.strip().lower())
    if not m:
        raise DesignError(f"not a SPICE number: {text!r}")
    return float(m.group(1)) * (SUFFIX[m.group(2)] if m.group(2) else 1.0)


def cell_elements(path):
    """{name: (value without the factor, factor name or None)} of every res.sym and capa.sym
    element in an xschem schematic, from its value={NUMBER*rfac} (or cfac, or a bare number)."""
    try:
        text = Path(path).read_text()
    except OSError as err:
        raise DesignError(f"cannot read {path}: {err}") from None
    out = {}
    for line in text.splitlines():
        if not re.match(r"C \{(res|capa)\.sym\}", line):
            continue
        name = re.search(r"\bname=(\S+)", line)
        value = re.search(r"\bvalue=\\?\{([^}\\]*)\\?\}|\bvalue=(\S+)", line)
        if not name or not value:
            raise DesignError(f"{path}: an element without a name or a value: {line!r}")
        expr = (value.group(1) if value.group(1) is not None else value.group(2)).strip()
        m = re.fullmatch(r"(\S+?)\s*\*\s*(rfac|cfac)", expr)
        if m:
            out[name.group(1)] = (spice_number(m.group(1)), m.group(2))
        else:
            out[name.group(1)] = (spice_number(expr), None)
    return out


def corner_factors(corner, root=ROOT):
    """(rfac, cfac) of a corner, from the header that scripts/header.tcl prints (signoff's lines)."""
    try:
        done = subprocess.run(["tclsh", str(Path(root) / "scripts" / "header.tcl"), corner],
                              capture_output=True, text=True)
    except OSError as err:
        raise DesignError(f"cannot run tclsh scripts/header.tcl: {err}") from None
    if done.returncode != 0:
        raise DesignError(f"scripts/header.tcl {corner} failed: {done.stderr.strip()}")
    out = []
    for name in ("rfac", "cfac"):
        m = re.search(rf"^\s*\.param\s+{name}\s*=\s*(\S+)\s*$", done.stdout, re.M | re.I)
        if not m:
            raise DesignError(f"the header of {corner} sets no {name}")
        out.append(float(m.group(1)))
    return tuple(out)


def cell_filter(rfac, cfac, cell):
    """The lpf cell's R1, C1, C2, R2, C3 (and R5, the fast-lock branch's resistor) at the factors:
    {"r1_ohm": ..., ..., "r5_ohm": ...}."""
    el = cell_elements(cell)
    fac = {"rfac": rfac, "cfac": cfac}
    out = {}
    for name, key, want in FILTER + (("R5", "r5_ohm", "rfac"),):
        if name not in el:
            raise DesignError(f"{cell}: no element {name}")
        value, f = el[name]
        if f != want:
            raise DesignError(f"{cell}: {name} is not written as a value times {want}")
        out[key] = value * fac[f]
    return out


def generated_departures(text, corner):
    """What the generated line lacks: this script, a model bench run, its command, the corner,
    the date and time, the commit and the file."""
    if not isinstance(text, str) or not text.strip():
        return ["no generated line"]
    need = [
        (r"^generated by model/make_params\.py from the model bench run\b", "does not say it is generated by model/make_params.py from a model bench run"),
        (r"`signoff (sim|run) signoff/deltatile\.toml[^`]*`", "names no signoff command"),
        (rf"\bcorner {re.escape(corner)}\b", f"does not name the corner {corner}"),
        (r"\b\d{4}-\d{2}-\d{2} \d{2}:\d{2} UTC\b", "names no date and time (YYYY-MM-DD HH:MM UTC)"),
        (r"\bcommit [0-9a-f]{7,40}\b", "names no commit"),
        (r"\bfile \S*model_params\.json\b", "names no model_params.json file"),
    ]
    return [f"the generated line {why}" for pattern, why in need if not re.search(pattern, text)]


def picked_bands(p):
    """The bands that band search picks for the channels of the rows (N = 12..24 and N +- 1/64
    inside 12..24; benches/model.tcl's picked_bands), from the bands' mid-window frequencies."""
    fmid = [pll.mid_frequency(p, b) for b in range(8)]
    picked = set()
    for n in range(12, 25):
        for ratio in (n - 1 / 64, n, n + 1 / 64):
            if 12 <= ratio <= 24:
                fc = ratio * p.fref_hz
                picked.add(min(range(8), key=lambda b: (abs(fmid[b] - fc), b)))
    return sorted(picked)


def crossing_point(data):
    """(vdd, temp) of a model bench run at a crossing of the supply's and the temperature's ends (its
    notes name the point), or None for a run at the corner's own point."""
    notes = data.get("notes") if isinstance(data, dict) else None
    if not isinstance(notes, dict) or ("vdd" not in notes and "temp" not in notes):
        return None
    vdd, temp = notes.get("vdd"), notes.get("temp")
    if not all(isinstance(x, (int, float)) and not isinstance(x, bool) and math.isfinite(x) for x in (vdd, temp)):
        raise DesignError(f"the notes name a crossing with vdd {vdd!r} and temp {temp!r}: both must be numbers")
    return float(vdd), float(temp)


def departures(data, corner, root=ROOT, generated=True):
    """Where the parameters (a dict, as the file holds it) part from today's design at the corner:
    a list of sentences, empty when none. generated: check the generated line too."""
    root = Path(root)
    if not isinstance(data, dict):
        return ["not a JSON object"]
    out = []
    if generated:
        out += generated_departures(data.get("generated"), corner)
    if data.get("corner") != corner:
        out.append(f"corner is {data.get('corner')!r}, not {corner!r}")
    try:
        point = crossing_point(data)
    except DesignError as err:
        return out + [str(err)]
    if point and generated and isinstance(data.get("generated"), str) \
            and f"corner {corner} at {point[0]:g} V and {point[1]:g} C" not in data["generated"]:
        out.append(f"the generated line does not name the crossing at {point[0]:g} V and {point[1]:g} C that the notes hold")
    fields = {k: v for k, v in data.items() if k != "generated"}
    try:
        p = pll.Params(**fields)
    except (TypeError, ValueError) as err:
        return out + [f"not the model's parameters: {err}"]
    rfac, cfac = corner_factors(corner, root)
    notes = p.notes if isinstance(p.notes, dict) else {}
    for name, want in (("rfac", rfac), ("cfac", cfac)):
        got = notes.get(name)
        if not isinstance(got, (int, float)) or not math.isclose(got, want, rel_tol=REL):
            out.append(f"notes.{name} is {got!r}, the header of {corner} has {want}")
    cell = cell_filter(rfac, cfac, root / "xschem" / "cells" / "lpf.sch")
    for name, key, fac in FILTER:
        got = getattr(p, key)
        if not math.isclose(got, cell[key], rel_tol=REL):
            out.append(f"{key} is {got:.6g}, the lpf cell's {name} at {corner} ({fac} {rfac if fac == 'rfac' else cfac}) is {cell[key]:.6g}")
    r1, r5 = cell["r1_ohm"], cell["r5_ohm"]
    if not r1 * r5 / (r1 + r5) < p.r1f_ohm < r1:
        out.append(f"r1f_ohm is {p.r1f_ohm:.6g}: R1 with the fast-lock switch on must lie between R1 || R5 "
                   f"({r1 * r5 / (r1 + r5):.6g}) and R1 ({r1:.6g}) of the lpf cell at {corner}")
    # per band: eight, numbered (Params), a curve for every band that a channel picks
    try:
        picked = picked_bands(p)
    except ValueError as err:
        return out + [f"the bands' mid-window frequencies cannot be read: {err}"]
    for b in picked:
        if len(p.bands[b]["vctrl"]) < 3:
            out.append(f"band {b}, which a channel picks, holds {len(p.bands[b]['vctrl'])} point(s), not a curve over the window")
    if not point:
        # at a corner's own point also every band that a 5 % hop within one band may use
        for b in figures.hop_bands([pll.mid_frequency(p, x) for x in range(8)]):
            if b not in picked and len(p.bands[b]["vctrl"]) < 3:
                out.append(f"band {b}, whose reach may hold a 5 % hop (figures.hop_bands), holds "
                           f"{len(p.bands[b]['vctrl'])} point(s), not a curve over the window")
    # the charge bench's code: the table's for channel 16+1/8's band
    try:
        table = pll.read_icode_table(root / "rtl" / "icode_table.svh")
    except (OSError, ValueError) as err:
        raise DesignError(f"rtl/icode_table.svh: {err}") from None
    band_c = pll.band_search(p, CHANNEL_C * p.fref_hz)
    want = table[band_c]
    got = notes.get("charge_icode")
    if got != want:
        out.append(f"notes.charge_icode is {got!r}: rtl/icode_table.svh gives channel 16+1/8's band {band_c} icode {want}")
    if point:
        # a crossing runs no charge deck (benches/model.tcl, its step 4): the source line says so
        if "no charge deck" not in p.source or "charge bench" in p.source:
            out.append("a crossing's source line must say 'no charge deck' (the bench runs none there), and name no charge bench")
        return out
    m = re.search(r"charge bench \(icode (\d+)\)", p.source)
    if not m or int(m.group(1)) != want:
        out.append(f"the source line's charge bench icode is {m.group(1) if m else 'missing'}, the table's for band {band_c} is {want}")
    return out


def main(argv=None):
    a = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    a.add_argument("source", help="a model bench run folder (one model_params.json under it)")
    a.add_argument("--corner", required=True, help="the corner of the run (tt, ss, ff)")
    a.add_argument("--command", required=True, help="the command that made the run (signoff sim ... or signoff run ...)")
    a.add_argument("--commit", required=True, help="the commit of the tree that the run ran on")
    a.add_argument("--where", default="", help="the tree (for instance: a clean clone)")
    a.add_argument("--when", help="the run's date and time, YYYY-MM-DD HH:MM UTC (default: model_params.json's time)")
    a.add_argument("--folder-name", help="how the run folder is named in the generated line (default: as given)")
    a.add_argument("--out", help="default model/params_CORNER.json")
    args = a.parse_args(argv)
    src = Path(args.source)
    found = sorted(src.rglob("model_params.json"))
    if len(found) != 1:
        raise SystemExit(f"make_params: {src} holds {len(found)} model_params.json files, not one")
    try:
        data = json.loads(found[0].read_text())
    except (OSError, json.JSONDecodeError) as err:
        raise SystemExit(f"make_params: {found[0]}: {err}")
    if not isinstance(data, dict):
        raise SystemExit(f"make_params: {found[0]}: not a JSON object")
    data.pop("generated", None)
    point = crossing_point(data)
    if args.out:
        out = Path(args.out)
    elif point:
        out = ROOT / "model" / "params_range" / f"{args.corner}_{point[0]:g}V_{point[1]:g}C.json"
    else:
        out = ROOT / "model" / f"params_{args.corner}.json"
    if not re.fullmatch(r"[0-9a-f]{7,40}", args.commit):
        raise SystemExit(f"make_params: --commit {args.commit!r} is not a commit hash")
    when = args.when
    if when is None:
        t = datetime.datetime.fromtimestamp(found[0].stat().st_mtime, datetime.timezone.utc)
        when = t.strftime("%Y-%m-%d %H:%M UTC") + " (model_params.json written)"
    folder = args.folder_name or str(src)
    where = f", {args.where}" if args.where else ""
    at = f" at {point[0]:g} V and {point[1]:g} C" if point else ""
    generated = (f"generated by model/make_params.py from the model bench run of `{args.command}`, corner "
                 f"{args.corner}{at}, {when}, commit {args.commit}{where} (file {folder}/{found[0].relative_to(src)})")
    data = {"generated": generated, **data}
    try:
        bad = departures(data, args.corner)
    except DesignError as err:
        raise SystemExit(f"make_params: {err}")
    if bad:
        raise SystemExit(f"make_params: {found[0]} parts from today's design, nothing written:\n  " + "\n  ".join(bad))
    # the bench's own keys and numbers, as it wrote them (checked above by pll.Params): not the
    # fields of whatever pll.Params holds today
    out.parent.mkdir(parents=True, exist_ok=True)
    with open(out, "w") as handle:
        json.dump(data, handle, indent=1)
        handle.write("\n")
    print(f"make_params: wrote {out}: {generated}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
