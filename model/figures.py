#!/usr/bin/env python3
"""The model bench's figures (benches/model.tcl, bench `model`), from the parameters that the bench
measured at this corner in the same run (its model_params.json), by the phase-domain model
(model/pll.py). Every figure is printed as `name = number`; '#' lines say how it was found.

  bw_min_mhz, bw_max_mhz, peaking_db
      the -3 dB bandwidth and the peaking of H over every channel N = 12..24 with its neighbours
      N +- 1/64 (inside 12..24), each at the band that band search picks (the band whose
      frequency at mid-window is nearest the channel) and that band's code in
      rtl/icode_table.svh; the worst channels are named. A channel that its band cannot reach
      inside the control window counts as a bandwidth of 0 (named too).
  settle_ns
      a 5 % channel step from 16+1/8 (up, or down where up leaves the band), no band search: the
      time after which the output frequency, averaged over 16 reference periods, stays within
      100 ppm of the new channel (model/pll.py settle_time), with the fast-lock mode that the hop
      starts (rtl/fast_lock.sv: FAST_CYCLES reference cycles at the pump code FAST_ICODE with R1
      at the bench's r1f_ohm, rtl/regs.sv's reset values; none when the parameters have no
      r1f_ohm). settle_nofast_ns: the same step with the mode off (CTRL.FAST_EN = 0).
  frac_spur_dbc (and frac_spur_dwa_dbc, frac_spur_tracking_dbc, frac_spur_thermo_dbc)
      channel 16+1/64, the sideband at 3.906 MHz after the DAC-gain trim's cold start (the
      algorithm of rtl/dac_trim.sv, its parameters read from that file, model/dac_trim.py: its
      dither on, at the channel's own fraction), with the unit currents of each measured
      mismatch seed and dynamic matching (data-weighted averaging), the worst over the seeds: at
      the trimmed word held with the dither off (the row's figure: what the word alone leaves),
      while the trim tracks with its dither on (the product in lock; the dither turns the
      residue's pattern into noise), and with the plain thermometer at the word trimmed with
      dynamic matching.
  frac_spur_die_dbc, die_yield (--die-only: the step bench's die table)
      the same spur (the word held, the dither off) for each die of a whole die's mismatch (the
      parameters' "die" list: units, up source, lock point, up pulse, decision point and DAC gain
      of each seed), each trimmed on its own copy of the parameters, at channel 16+1/64's band
      (--die-band, the bench's, when the parameters hold only some bands). Every die that the
      table ran (the notes' "die_seeds") counts: frac_spur_die_dbc is the worst over all of them
      and is left unmeasured (no figure; a '#' line with the count) when any die has no figures
      (frac_spur_die_missing: the notes' "die_failed", each named with its reason); die_yield, the
      dies that meet -35 dBc after their own trim (a DP_FAIL die, or one without figures, does
      not), with a '#' line for each that doesn't and its cause. frac_spur_die_dp_fail: the dies
      whose trim saw bb never toggle at its threshold (the word stays), frac_spur_die_off_1pct:
      those whose word ends more than 1 % from exact, each named in a '#' line.
      frac_spur_die.csv in the output folder (seed, word, exact word, error %, convergence time to
      within 1 % of exact, spur held and tracking; a die without figures with its reason and no
      figure). Notes without "die_seeds" or "die_failed", a seed in neither list, or garbled
      notes: no figure either.
  qn_suppression_db
      the output phase noise at 10 MHz (the mean PSD over 8 to 12 MHz) with the share active
      (the trimmed gain 1 / dac_gain, equal units) against the same loop with the share held at
      zero, the quantization error taken as white (a uniform residue drawn each cycle, fixed
      seed, at 16+1/2; a channel's own residue repeats and gives lines, not noise).
  jitter_ps
      at the typical corner only, when the noise estimate has run: model/noise.py integrates the
      bench's noise sources through this model's transfers at 4.00390625 GHz.

Usage: python3 model/figures.py PARAMS.json [--noise NOISE.json] [--out DIR] [--die-only [--die-band B]]

The trim's cold starts of frac_spur (a seed a die: the seed's units, the rest the parameters') and
of frac_spur_die (the table's dies) run in lockstep (model/pll.py Lockstep with the trim's lanes,
model/dac_trim.py DacTrims: one pass of NumPy operations over all the dies a comparison), and so
do the held spurs after them; a die's lane is the scalar loop (model/pll.py simulate with
dac_trim.DacTrim) for that die, operation for operation, but for the last bits of NumPy's exp
(tests/test_lockstep.py). MODEL_FIG_JOBS (1 unless set, 1 to 8): the blocks into which the seeds
(or dies) are cut in their order, one process and one lockstep run a block (block_map). A lane
does not depend on the others, so the rows, in the seeds' order, do not depend on it; a
comparison of the lockstep costs about as much for 30 dies as for 8, so one block costs least
processor time. model_cpu_s is the processor time of this process and of those processes (their
rusage, once each pool has been shut down).
"""

import argparse
import concurrent.futures
import json
import math
import multiprocessing
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import pll  # noqa: E402
import dac_trim  # noqa: E402
from icode_table import channels  # noqa: E402


def bandwidths(p, table):
    rows = []
    for n, f in channels():
        fc = (n + f) * p.fref_hz
        band = pll.band_search(p, fc)
        icode = table[band]
        try:
            bw, pk = pll.bandwidth_peaking(p, n, f, band, icode)
        except ValueError as e:
            rows.append((n, f, band, icode, 0.0, float("nan"), str(e)))
            continue
        rows.append((n, f, band, icode, bw, pk, ""))
    return rows


def name(n, f):
    w = int(round(f * 64))
    return f"{n}" if w == 0 else f"{n}+{w}/64"


def settle(p, table, fast=None, gain_word=1.0):
    n0, f0 = 16, 0.125
    fc0 = (n0 + f0) * p.fref_hz
    band = pll.band_search(p, fc0)
    icode = table[band]
    lo, hi = (float(pll.tuning(p, band)(v)) for v in (p.vc_lo, p.vc_hi))
    for factor in (1.05, 0.95):
        ratio = (n0 + f0) * factor
        word = int(round((ratio - int(ratio)) * 65536))
        n1, f1 = int(ratio), word / 65536
        fc1 = (n1 + f1) * p.fref_hz
        if lo <= fc1 <= hi:
            t = pll.settle_time(p, n0, f0, n1, f1, band, icode, periods=HOP_PERIODS, fast=fast, gain_word=gain_word)
            return t, (n0, f0, n1, f1, band, icode, factor)
    raise ValueError(f"band {band} ({lo / 1e9:.3f} to {hi / 1e9:.3f} GHz) holds neither a 5 % step up nor down from 16+1/8")


# Every 5 % hop within one band (settle_hops_ns): from each channel of the grid, to 5 % above it
# and to 5 % below it (the reverse of a hop up to it), both channels within the synthesizer's range.
HOP_FACTOR = 1.05
HOP_GRID_HZ = tuple(3.0e9 + 0.1e9 * k for k in range(31))      # 3.0, 3.1, ... 6.0 GHz
HOP_RANGE_HZ = (3.0e9, 6.0e9)
HOP_LIMIT_S = 1e-6
HOP_PERIODS = 2000
# A band measured at mid-window only must not reach any hop: its reach is taken as at most
# REACH_LO to REACH_HI of its mid-window frequency (the measured curves' ends lie at 0.71 to 0.78
# and 1.29 to 1.46 of theirs, W26's fifteen points). benches/model.tcl measures the whole curve of
# every band whose mid-window frequency lies between 3.0 GHz / REACH_HI and 6.0 GHz / REACH_LO.
REACH_LO, REACH_HI = 0.6, 1.6


def hop_channel(f_hz, fref):
    """(N, F) of the channel nearest f_hz: N + F = f_hz / fref with F a 16-bit word."""
    ratio = f_hz / fref
    n = int(math.floor(ratio))
    word = int(round((ratio - n) * 65536))
    if word == 65536:
        n, word = n + 1, 0
    return n, word / 65536


def hop_bands(fmids):
    """The bands (of eight mid-window frequencies, Hz) whose reach may hold a 5 % hop within
    HOP_RANGE_HZ: mid-window frequency between its low end over REACH_HI and its high end over
    REACH_LO (benches/model.tcl hop_bands, which measures their curves at a corner's own point)."""
    lo_r, hi_r = HOP_RANGE_HZ
    return [b for b, f in enumerate(fmids) if lo_r / REACH_HI <= f <= hi_r / REACH_LO]


def band_reach(p, band):
    """(f at vc_lo, f at vc_hi) of a band measured over the window; None for one measured at
    mid-window only or not at all."""
    b = p.bands[band]
    if b is None or len(b["vctrl"]) < 3:
        return None
    f = pll.tuning(p, band)
    return float(f(p.vc_lo)), float(f(p.vc_hi))


def hop_list(p):
    """Every 5 % hop within one band, as (n0, f0, n1, f1, band): from each channel of HOP_GRID_HZ to
    HOP_FACTOR times it and to it over HOP_FACTOR, both inside HOP_RANGE_HZ, in every band whose
    reach over the control window holds both channels. Fails when a band measured at mid-window
    only might reach a hop (REACH_LO, REACH_HI), or when a measured band's ends lie outside those
    factors of its mid-window frequency (the rule that chose the measured bands would not hold)."""
    lo_r, hi_r = HOP_RANGE_HZ
    for b in range(8):
        if p.bands[b] is None:
            raise ValueError(f"band {b} was not measured: the hops within it are not known")
    fmids = [pll.mid_frequency(p, b) for b in range(8)]
    need = hop_bands(fmids)
    for b in range(8):
        fm = fmids[b]
        reach = band_reach(p, b)
        if reach is None:
            if b in need:
                raise ValueError(f"band {b} was measured at mid-window only ({fm / 1e9:.3f} GHz) but may reach a hop "
                                 f"within {lo_r / 1e9:.1f} to {hi_r / 1e9:.1f} GHz")
        elif not (reach[0] >= REACH_LO * fm and reach[1] <= REACH_HI * fm):
            raise ValueError(f"band {b}: its reach {reach[0] / 1e9:.3f} to {reach[1] / 1e9:.3f} GHz lies outside "
                             f"{REACH_LO:g} to {REACH_HI:g} of its mid-window {fm / 1e9:.3f} GHz")
    hops = []
    for g in HOP_GRID_HZ:
        n0, f0 = hop_channel(g, p.fref_hz)
        c0 = (n0 + f0) * p.fref_hz
        for target in (g * HOP_FACTOR, g / HOP_FACTOR):
            n1, f1 = hop_channel(target, p.fref_hz)
            c1 = (n1 + f1) * p.fref_hz
            if not (lo_r <= c1 <= hi_r):
                continue
            for b in range(8):
                reach = band_reach(p, b)
                if reach is not None and reach[0] <= min(c0, c1) and max(c0, c1) <= reach[1]:
                    hops.append((n0, f0, n1, f1, b))
    return hops


def settle_hops(p, table, fast=None, gain_word=1.0):
    """Each hop of hop_list settled as settle_time gives it (the band held, its code from the table,
    the fast-lock mode `fast`, the split at `gain_word`): rows (n0, f0, n1, f1, band, icode, t_s),
    t_s None for a hop still off after HOP_PERIODS reference periods."""
    rows = []
    for n0, f0, n1, f1, b in hop_list(p):
        try:
            t = pll.settle_time(p, n0, f0, n1, f1, b, table[b], periods=HOP_PERIODS, fast=fast, gain_word=gain_word)
        except ValueError:
            t = None
        rows.append((n0, f0, n1, f1, b, table[b], t))
    return rows


def hops_worst(rows):
    """(worst row, count over HOP_LIMIT_S or not settled, count not settled); worst is the row of the
    longest settling, a hop that did not settle counting as longest (the first such in the rows'
    order); None for no rows."""
    if not rows:
        return None, 0, 0
    unsettled = [r for r in rows if r[6] is None]
    over = [r for r in rows if r[6] is None or r[6] > HOP_LIMIT_S]
    worst = unsettled[0] if unsettled else max(rows, key=lambda r: r[6])
    return worst, len(over), len(unsettled)


def hop_name(r, fref):
    return f"{(r[0] + r[1]) * fref / 1e9:.4f} -> {(r[2] + r[3]) * fref / 1e9:.4f} GHz"


SPUR_N, SPUR_F = 16, 1 / 64


# the cold start's applied words are read in runs of this many comparisons (memory: 8 bytes a die
# and comparison)
CHUNK = 1 << 16


def trimmed(p, dies, band, icode, dwa=True, params=None):
    """The trim's cold start (rtl/dac_trim.sv's algorithm, model/dac_trim.py) on D dies in lockstep
    (model/pll.py Lockstep, dies as pll.check_dies takes them, the trim's D lanes
    dac_trim.DacTrims), and 1024 comparisons after it: (the trims, the spur over those 1024 of
    each die (dBc): the trim tracking with its dither on at N >= ORD2_N, the word held with the
    dither off below, as at 16+1/64; and for each die the comparisons of the cold start up to the
    last at which its applied word lay more than 1 % from exact, 2^GAIN_FRAC / dac_gain, or 0)."""
    fc = (SPUR_N + SPUR_F) * p.fref_hz
    trims = dac_trim.DacTrims(len(dies), params)
    n_cold = trims.length()
    run = pll.Lockstep(p, dies, SPUR_N, SPUR_F, band, icode, dwa=dwa, trim=trims)
    exact = trims.unity / np.array([float(d["dac_gain"]) for d in dies])
    settled = np.zeros(len(dies), np.int64)
    for start in range(0, n_cold, CHUNK):
        off = np.abs(run.run(min(CHUNK, n_cold - start), record=("gain",))["gain"] * trims.unity / exact - 1) > 0.01
        settled = np.where(off.any(axis=0), start + off.shape[0] - np.argmax(off[::-1], axis=0), settled)
    if not trims.done:
        raise ValueError("the trim's cold start did not end within its length")
    theta = run.run(1024, record=("theta",))["theta"]
    return trims, [pll.spur_dbc(th, p.fref_hz, p.fref_hz / 64, fc) for th in theta.T], settled


def fixed_spur(p, dies, band, icode, g, dwa=True):
    """The spur at 16+1/64 of each of the dies in lockstep with its gain word held (g: one for all
    or one a die) and no dither (512 comparisons to settle, 1024 measured): a list, one a die."""
    fc = (SPUR_N + SPUR_F) * p.fref_hz
    theta = pll.simulate_dies(p, dies, SPUR_N, SPUR_F, band, icode, 512 + 1024, dwa=dwa, gain_word=g,
                              record_from=512, record=("theta",))["theta"]
    return [pll.spur_dbc(th, p.fref_hz, p.fref_hz / 64, fc) for th in theta.T]


def fig_jobs():
    """The blocks (a process and a lockstep run each) for the seeds' cold starts: MODEL_FIG_JOBS,
    1 unless set; a value that is not a whole number from 1 to 8 fails."""
    v = os.environ.get("MODEL_FIG_JOBS", "")
    if v == "":
        return 1
    if not v.isdigit() or not 1 <= int(v) <= 8:
        raise ValueError(f"MODEL_FIG_JOBS must be a whole number from 1 to 8, not {v!r}")
    return int(v)


def seed_map(fn, items, jobs=None):
    """[fn(x) for x in items], shared among JOBS processes (fig_jobs() by default), in the items'
    order; one process (or one item) runs them here."""
    items = list(items)
    jobs = fig_jobs() if jobs is None else jobs
    if jobs <= 1 or len(items) <= 1:
        return [fn(x) for x in items]
    with concurrent.futures.ProcessPoolExecutor(max_workers=min(jobs, len(items)),
                                                mp_context=multiprocessing.get_context("fork")) as ex:
        return list(ex.map(fn, items))


def block_map(fn, items, jobs=None):
    """fn(block) over the items cut into JOBS blocks in their order (fig_jobs() by default; no more
    blocks than items), each block a list and one lockstep run in one process (seed_map), fn
    returning a list a block; the lists joined in the items' order."""
    items = list(items)
    jobs = fig_jobs() if jobs is None else jobs
    cuts = np.linspace(0, len(items), min(jobs, len(items)) + 1).round().astype(int)
    return [r for rows in seed_map(fn, [items[a:b] for a, b in zip(cuts[:-1], cuts[1:])], jobs) for r in rows]


def _frac_spur_block(block):
    """A block of frac_spur's seeds in lockstep: a row each (held spur, tracking spur, thermometer
    spur, index, gain, sat, dp_fail)."""
    p, band, icode, params = block[0][0], block[0][1], block[0][2], block[0][3]
    dies = [pll.die_of(p, a[5]) for a in block]
    trims, s_track, _ = trimmed(p, dies, band, icode, params=params)
    # dp_fail (bb never toggled at its threshold) leaves the register's word, as the logic
    # does: the spur is then the untrimmed one
    g = trims.result / trims.unity
    s = fixed_spur(p, dies, band, icode, g)
    s_th = fixed_spur(p, dies, band, icode, g, dwa=False)
    return [(s[j], s_track[j], s_th[j], a[4], float(g[j]), bool(trims.sat[j]), bool(trims.dp_fail[j]))
            for j, a in enumerate(block)]


def frac_spur(p, table, seeds, params=None, jobs=None):
    """The worst spur over the seeds' units after the trim's cold start with dynamic matching: at
    the trimmed word held with the dither off (the row's figure), and while the trim tracks with
    its dither on; and, with the plain thermometer, at the word trimmed with dynamic matching. The
    seeds run in lockstep, in JOBS blocks (block_map)."""
    fc = (SPUR_N + SPUR_F) * p.fref_hz
    band = pll.band_search(p, fc)
    icode = table[band]
    params = dac_trim.read_parameters() if params is None else params
    rows = block_map(_frac_spur_block, [(p, band, icode, params, i, units) for i, units in enumerate(seeds)], jobs)
    return rows, band, icode


def worst(rows, key):
    """The row whose figure at index key is highest (the worst spur); the first of equals."""
    if not rows:
        raise ValueError("no rows to pick the worst of")
    return max(rows, key=lambda r: r[key])


def die_missing(p):
    """The seeds of the die table without figures, from the parameters' notes "die_failed" (the
    model bench's, benches/model/die.tcl die::notes_json: a list of {"seed": int, "reason": str}):
    a list of (seed, reason) in the notes' order. Fails when the notes hold no such list while the
    parameters hold a "die" list (the table's accounting is unknown), on an entry that is not a
    seed and a non-empty reason, on a seed named twice, and on a seed both failed and in the "die"
    list. No "die" list and no notes: an empty list."""
    if "die_failed" not in p.notes:
        if p.die:
            raise ValueError("the parameters hold a \"die\" list but their notes no \"die_failed\": "
                             "the seeds without figures are unknown")
        return []
    entries = p.notes["die_failed"]
    if not isinstance(entries, list):
        raise ValueError(f"the notes' die_failed must be a list, not {type(entries).__name__}")
    out = []
    for i, e in enumerate(entries):
        if (not isinstance(e, dict) or set(e) != {"seed", "reason"} or not isinstance(e["seed"], int)
                or isinstance(e["seed"], bool) or not isinstance(e["reason"], str) or not e["reason"].strip()):
            raise ValueError(f"die_failed[{i}] must be {{\"seed\": integer, \"reason\": text}}, not {e!r}")
        out.append((e["seed"], e["reason"].strip()))
    seeds = [s for s, _ in out]
    if len(set(seeds)) != len(seeds):
        raise ValueError(f"die_failed names a seed twice: {sorted(seeds)}")
    both = sorted(set(seeds) & {d["seed"] for d in p.die})
    if both:
        raise ValueError(f"seed(s) {', '.join(map(str, both))} both in the \"die\" list and among die_failed")
    return out


def die_summary(rows, missing):
    """The die table's accounting over frac_spur_die's rows and die_missing's list: a dict of
    worst (the row with the highest held spur, the first of equals), measured (rows), total (rows
    and missing), missing, dp_fail (the rows whose trim saw bb never toggle) and off_1pct (the rows
    whose word ends more than 1 % from exact), each a list in the rows' order."""
    if not rows:
        raise ValueError("no die of the table has figures")
    return {"worst": worst(rows, 5), "measured": len(rows), "total": len(rows) + len(missing),
            "missing": list(missing), "dp_fail": [r for r in rows if r[8]],
            "off_1pct": [r for r in rows if abs(r[3]) > 1.0]}


def _frac_spur_die_block(block):
    """A block of frac_spur_die's dies in lockstep: a row each (seed, word, exact, error %,
    convergence time, held spur, tracking spur, sat, dp_fail, decision point less L0)."""
    p, table, params, band = block[0][0], block[0][1], block[0][2], block[0][3]
    dies = [a[4] for a in block]
    band = pll.band_search(p, (SPUR_N + SPUR_F) * p.fref_hz) if band is None else band
    icode = table[band]
    trims, s_track, settled = trimmed(p, dies, band, icode, params=params)
    s = fixed_spur(p, dies, band, icode, trims.result / trims.unity)
    rows = []
    for j, d in enumerate(dies):
        word = int(trims.result[j])
        exact = trims.unity / d["dac_gain"]
        # the convergence time: from the last comparison of the cold start at which the applied
        # word lay more than 1 % from exact (none: 0; still outside at the end: the whole length)
        rows.append((d["seed"], word, exact, (word / exact - 1) * 100, int(settled[j]) * (1 / p.fref_hz), s[j], s_track[j],
                     bool(trims.sat[j]), bool(trims.dp_fail[j]), d["bb_offset_s"]))
    return rows


def frac_spur_die(p, table, out, params=None, missing=(), jobs=None, band=None):
    """The spur of each seed of a whole die's mismatch (p.die): the trim's cold start on a copy of
    the parameters with the seed's units, up source, lock point, up pulse, decision point and DAC
    gain, then the spur at the trimmed word (dither off) and while it tracks; the dies in
    lockstep, in JOBS blocks (block_map), the band search's (or BAND) for all. Writes
    frac_spur_die.csv: a line a seed of p.die, then one for each of MISSING ((seed, reason), from
    die_missing) with its reason and no figure; returns the rows of p.die."""
    if not p.die:
        raise ValueError("the parameters hold no \"die\" list (the model bench's per-seed mismatch)")
    params = dac_trim.read_parameters() if params is None else params
    rows = block_map(_frac_spur_die_block, [(p, table, params, band, d) for d in p.die], jobs)
    with open(Path(out) / "frac_spur_die.csv", "w") as h:
        h.write("seed,word,exact_word,error_pct,convergence_us,spur_dbc,spur_tracking_dbc,sat,dp_fail,bb_offset_ps,failed\n")
        for r in rows:
            h.write(f"{r[0]},{r[1]},{r[2]:.2f},{r[3]:.3f},{r[4] * 1e6:.1f},{r[5]:.3f},{r[6]:.3f},"
                    f"{int(r[7])},{int(r[8])},{r[9] * 1e12:.1f},\n")
        # a seed without figures: its reason, quoted, every figure empty
        for seed, why in missing:
            h.write(f"{seed}," + "," * 9 + '"' + why.replace('"', "'") + '"\n')
    return rows


def qn_suppression(p, table, periods=16384, seed=1):
    """The quantization noise's suppression at 10 MHz: the output's phase PSD (the mean over 8 to
    12 MHz, Welch, Hann windows of 2048 periods) with the share active (gain 1 / dac_gain, equal
    units) against the share held at zero. The quantization error is taken as noise, as the row's
    quantization noise is (Meninger 4.1.4: a white, uniform residue): the divider edge n comes
    r_n Tv early, r_n drawn uniform on 0..1 each cycle (NumPy's generator, fixed seed), at the
    channel 16+1/2; a channel's own accumulator residue repeats and gives lines, not noise."""
    n, f = 16, 0.5
    fc = (n + f) * p.fref_hz
    band = pll.band_search(p, fc)
    icode = table[band]
    residues = np.random.default_rng(seed).random(periods + 1024)
    psd = {}
    for share in (True, False):
        res = pll.simulate(p, n, f, band, icode, periods + 1024, share=share, gain_word=1 / p.dac_gain,
                           record_from=1024, residues=residues)
        th = res["theta"]
        seg = 2048
        win = np.hanning(seg)
        x0 = np.arange(seg)
        acc = np.zeros(seg // 2 + 1)
        count = 0
        for k in range(0, th.size - seg + 1, seg // 2):
            x = th[k:k + seg]
            x = x - np.polyval(np.polyfit(x0, x, 1), x0)
            acc += np.abs(np.fft.rfft(x * win)) ** 2
            count += 1
        freq = np.fft.rfftfreq(seg, 1 / p.fref_hz)
        sel = (freq >= 8e6) & (freq <= 12e6)
        psd[share] = float(np.mean(acc[sel]) / count)
    return 10 * math.log10(psd[False] / psd[True]), band, icode


def jitter(p, table, measured, out):
    """The noise estimate's sources (model/noise.py, from the bench's measurements) through this
    model's transfers at 4.00390625 GHz (16+1/64), 100 kHz to 100 MHz; writes noise_by_source.csv."""
    import noise
    m = json.loads(Path(measured).read_text())
    n, f = 16, 1 / 64
    fc = (n + f) * p.fref_hz
    band = pll.band_search(p, fc)
    grid = np.logspace(4, math.log10(0.48 * p.fref_hz), 301)
    t = pll.transfers(p, n, f, band, table[band], grid)
    r = noise.budget(m, grid, t["H"], t["E"], p.fref_hz)
    if "dither" in r["jitter_ps"]:
        # the dither's level from the model's own time domain (the charge box's response to the
        # dither's whole periods among it), its shape from the line (model/noise.py)
        line = r["jitter_ps"]["dither"]
        off, on = noise.dither_time_jitter(p, n, f, band, table[band])
        r = noise.budget(m, grid, t["H"], t["E"], p.fref_hz, dither_scale=noise.dither_time_scale(line * 1e-12, off, on))
        print(f"# jitter from the dither: the line alone {line:.4f} ps; the model's time domain {off * 1e12:.4f} ps "
              f"without it and {on * 1e12:.4f} ps with it, so the row takes {r['jitter_ps']['dither']:.4f} ps")
    noise.write_csv(Path(out) / "noise_by_source.csv", grid, r["out"], r["info"]["f0"],
                    f"model bench at {p.corner}, band {band}, icode {table[band]}, the model's transfers")
    for name, v in sorted(r["jitter_ps"].items(), key=lambda kv: -kv[1]):
        print(f"# jitter from {name}: {v:.4f} ps")
    print("# jitter: an estimate from simulated sensitivities and device noise (.noise), not a noise simulation")
    return r["total_ps"]


# The fractional spur's limit (the specification, 1. Requirements, as written: at most -35 dBc at
# 3.906 MHz, channel 16+1/64, after the DAC-gain trim): a die meets it after its own trim.
SPUR_LIMIT_DBC = -35.0


def die_seeds(p):
    """The seeds that the die table ran (the parameters' notes "die_seeds", the bench's
    die::notes_json): a list of whole numbers, each once, every one of them either in the "die" list
    or among die_failed. Fails when the notes hold no such list, or when a seed is in neither or is
    in the die list or die_failed without being one of them: a die that is not accounted for is
    never dropped."""
    if "die_seeds" not in p.notes:
        raise ValueError("the parameters' notes hold no \"die_seeds\": the dies that the table ran are unknown")
    seeds = p.notes["die_seeds"]
    if (not isinstance(seeds, list) or not seeds or
            any(not isinstance(x, int) or isinstance(x, bool) for x in seeds) or len(set(seeds)) != len(seeds)):
        raise ValueError(f"die_seeds must be a list of distinct whole numbers, not {seeds!r}")
    got = [d["seed"] for d in p.die] + [s for s, _ in die_missing(p)]
    lost = sorted(set(seeds) - set(got))
    extra = sorted(set(got) - set(seeds))
    if lost:
        raise ValueError(f"seed(s) {', '.join(map(str, lost))} of die_seeds neither in the \"die\" list nor among die_failed")
    if extra:
        raise ValueError(f"seed(s) {', '.join(map(str, extra))} in the \"die\" list or die_failed but not in die_seeds")
    return list(seeds)


def die_yield(rows, missing, limit=SPUR_LIMIT_DBC):
    """The dies that meet LIMIT after their own trim, and those that don't with their causes: (the
    count that meet, [(seed, cause)] in the seeds' order). A die meets when its held spur is at
    most LIMIT and its trim saw bb toggle (a DP_FAIL die keeps its untrimmed word: not trimmed); a
    die without figures (MISSING, (seed, reason)) does not meet, its reason the cause."""
    bad = []
    for r in rows:
        why = []
        if r[8]:
            why.append(f"DP_FAIL (bb never toggled at its threshold, the word kept at {r[1]})")
        if not r[5] <= limit:
            why.append(f"spur {r[5]:.2f} dBc above {limit:.0f} dBc (word {r[1]}, exact {r[2]:.1f}, {r[3]:+.2f} %)")
        if why:
            bad.append((r[0], "; ".join(why)))
    bad += [(seed, f"not measured: {reason}") for seed, reason in missing]
    bad.sort(key=lambda b: b[0])
    return len(rows) + len(missing) - len(bad), bad


def print_frac_spur_die(p, table, out, params=None, band=None, jobs=None):
    """Prints the die table's figures: the seeds without figures (frac_spur_die_missing, each
    named with its reason), the dp_fail seeds (frac_spur_die_dp_fail) and those whose word ends
    more than 1 % from exact (frac_spur_die_off_1pct), each named; frac_spur_die_dbc, the worst
    over every die of the table (die_seeds), printed only when every die was measured (a die
    without figures leaves the figure unmeasured, its '#' line says so with the count); die_yield,
    the dies that meet -35 dBc after their own trim (die_yield's rule), and a '#' line for each
    that doesn't with its cause. Returns whether frac_spur_die_dbc was printed; a garbled die table
    or notes print no figure and a '#' line saying why. BAND: the channel's band (the bench's, when
    not every band was measured); None: band search on the parameters."""
    try:
        missing = die_missing(p)
        seeds = die_seeds(p)
    except ValueError as e:
        print(f"# frac spur (die): no figure: {e}")
        return False
    for seed, why in missing:
        print(f"# frac spur (die): seed {seed} has no figures: {why}")
    print(f"frac_spur_die_missing = {len(missing)}")
    try:
        die = frac_spur_die(p, table, out, params=params, missing=missing, band=band, jobs=jobs) if p.die else []
        s = die_summary(die, missing) if die else None
    except (ValueError, OSError) as e:
        print(f"# frac spur (die): no figure: {e}")
        return False
    n_ok, bad = die_yield(die, missing)
    for seed, why in bad:
        print(f"# die yield: seed {seed} does not meet {SPUR_LIMIT_DBC:.0f} dBc after its own trim: {why}")
    print(f"# die yield: {n_ok} of {len(seeds)} dies meet {SPUR_LIMIT_DBC:.0f} dBc after their own trim "
          "(a DP_FAIL die or one without figures does not)")
    print(f"die_yield = {n_ok}")
    if s is None:
        print(f"# frac spur (die): frac_spur_die_dbc unmeasured: none of the {len(seeds)} dies has figures")
        return False
    for r in s["dp_fail"]:
        print(f"# frac spur (die): seed {r[0]}: bb never toggled at its threshold (dp_fail), the word stays {r[1]} "
              f"(exact {r[2]:.1f}, {r[3]:+.2f} %), decision point {r[9] * 1e12:+.1f} ps from its L0")
    print(f"frac_spur_die_dp_fail = {len(s['dp_fail'])}")
    for r in s["off_1pct"]:
        print(f"# frac spur (die): seed {r[0]}: word {r[1]}, exact {r[2]:.1f}: {r[3]:+.2f} % from exact"
              f"{' (dp_fail)' if r[8] else ''}")
    print(f"frac_spur_die_off_1pct = {len(s['off_1pct'])}")
    w = s["worst"]
    errs = [r[3] for r in die]
    print(f"# frac spur (die), over the {s['measured']} of {len(seeds)} dies of a whole die's mismatch that have figures "
          f"({len(missing)} without), each trimmed on its own: worst {w[5]:.2f} dBc at seed {w[0]} (word {w[1]}, exact "
          f"{w[2]:.1f}, {w[3]:+.2f} %, decision point {w[9] * 1e12:+.1f} ps from its L0); the words {min(errs):+.2f} to "
          f"{max(errs):+.2f} % from exact; frac_spur_die.csv")
    if missing:
        print(f"# frac spur (die): frac_spur_die_dbc unmeasured: {len(missing)} of {len(seeds)} dies without figures "
              f"({'seed' if len(missing) == 1 else 'seeds'} {', '.join(str(m[0]) for m in missing)}): the worst over every die is not known")
        return False
    print(f"frac_spur_die_dbc = {w[5]:.3f}")
    return True


def print_settle_hops(p, table, fast, gain_word, mode, out):
    """settle_hops_ns and its counts, with a '#' line for each hop over 1 us and settle_hops.csv in
    out (one row a hop); False when there is no figure (a hop did not settle, or none could be
    listed)."""
    try:
        rows = settle_hops(p, table, fast=fast, gain_word=gain_word)
    except ValueError as e:
        print(f"# settle over every hop: no figure: {e}")
        return False
    with open(Path(out) / "settle_hops.csv", "w") as h:
        h.write("band,icode,from_ghz,to_ghz,reach_lo_ghz,reach_hi_ghz,settle_ns\n")
        for r in rows:
            lo, hi = band_reach(p, r[4])
            h.write(f"{r[4]},{r[5]},{(r[0] + r[1]) * p.fref_hz / 1e9:.6f},{(r[2] + r[3]) * p.fref_hz / 1e9:.6f},"
                    f"{lo / 1e9:.6f},{hi / 1e9:.6f},{'' if r[6] is None else f'{r[6] * 1e9:.2f}'}\n")
    worst, n_over, n_unsettled = hops_worst(rows)
    bands = sorted({r[4] for r in rows})
    print(f"# settle over every 5 % hop within one band: {len(rows)} hops (from each channel {HOP_GRID_HZ[0] / 1e9:.1f} to "
          f"{HOP_GRID_HZ[-1] / 1e9:.1f} GHz by 100 MHz to {HOP_FACTOR:g} times it and to it over {HOP_FACTOR:g}, both within "
          f"{HOP_RANGE_HZ[0] / 1e9:.1f} to {HOP_RANGE_HZ[1] / 1e9:.1f} GHz, in every band whose reach over the control window "
          f"holds both: bands {', '.join(map(str, bands))}), the band held, its own icode, {mode}, the DAC-gain word "
          f"{gain_word:.4f}; to 100 ppm over 16-period means; settle_hops.csv")
    print(f"settle_hops_count = {len(rows)}")
    if worst is None:
        print("# settle over every hop: no figure: no band's reach holds a hop")
        return False
    slow = sorted((r for r in rows if r[6] is None or r[6] > HOP_LIMIT_S),
                  key=lambda r: (r[6] is not None, -(r[6] or 0.0)))
    for r in slow:
        lo, hi = band_reach(p, r[4])
        pos = [((r[0] + r[1]) * p.fref_hz - lo) / (hi - lo), ((r[2] + r[3]) * p.fref_hz - lo) / (hi - lo)]
        took = f"not settled in {HOP_PERIODS} periods" if r[6] is None else f"{r[6] * 1e9:.0f} ns"
        print(f"# hop over {HOP_LIMIT_S * 1e9:.0f} ns: band {r[4]} ({lo / 1e9:.3f} to {hi / 1e9:.3f} GHz), {hop_name(r, p.fref_hz)}: "
              f"{took} (the channels at {pos[0]:.2f} and {pos[1]:.2f} of the band's reach)")
    print(f"settle_hops_over = {n_over}")
    print(f"settle_hops_unsettled = {n_unsettled}")
    if n_unsettled:
        print(f"# settle over every hop: no figure: {n_unsettled} of {len(rows)} hops did not settle in {HOP_PERIODS} "
              f"reference periods (the first: band {worst[4]}, {hop_name(worst, p.fref_hz)})")
        return False
    print(f"# settle over every hop: worst band {worst[4]}, {hop_name(worst, p.fref_hz)}, {worst[6] * 1e9:.0f} ns")
    print(f"settle_hops_ns = {worst[6] * 1e9:.2f}")
    return True


def cpu_seconds():
    """The processor time of this process and of its children that have ended and been waited for
    (user and system): the processes of seed_map's pools among them, once the pool is shut down."""
    import resource
    me = resource.getrusage(resource.RUSAGE_SELF)
    ch = resource.getrusage(resource.RUSAGE_CHILDREN)
    return me.ru_utime + me.ru_stime + ch.ru_utime + ch.ru_stime


def main(argv=None):
    a = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    a.add_argument("params")
    a.add_argument("--noise", help="the noise estimate's inputs (typical corner)")
    a.add_argument("--out", default=".")
    a.add_argument("--only-fit", action="store_true", help="read and check the parameters, print no figure")
    a.add_argument("--die-only", action="store_true",
                   help="the die table's figures only: frac_spur_die_dbc, die_yield and their counts (bench step)")
    a.add_argument("--bandwidth-only", action="store_true",
                   help="bw_min_mhz, bw_max_mhz and peaking_db only (bench model at a crossing of the "
                        "operating range's ends, whose parameters hold no unit spread and no nominal die)")
    a.add_argument("--die-band", type=int, choices=range(8), metavar="BAND",
                   help="channel 16+1/64's band for --die-only (the bench's, when not every band was measured)")
    args = a.parse_args(argv)
    t0 = cpu_seconds()
    p = pll.Params.from_json(args.params)
    table = pll.read_icode_table()
    print(f"# model at {p.corner}: icode table {' '.join(map(str, table))}")
    if args.only_fit:
        print(f"model_cpu_s = {cpu_seconds() - t0:.1f}")
        return 0
    if args.die_only:
        print_frac_spur_die(p, table, args.out, band=args.die_band)
        # the processor time of this process and of the pools' processes (MODEL_FIG_JOBS)
        print(f"model_cpu_s = {cpu_seconds() - t0:.1f}")
        return 0

    failed = []
    rows = bandwidths(p, table)
    bad = [r for r in rows if r[6]]
    for r in bad:
        print(f"# channel {name(r[0], r[1])}: band {r[2]} cannot reach it ({r[6]})")
    lo = min(rows, key=lambda r: r[4])
    hi = max(rows, key=lambda r: r[4])
    good = [r for r in rows if not r[6]]
    if not good:
        raise SystemExit("figures: no channel is reachable")
    pk = max(good, key=lambda r: r[5])
    with open(Path(args.out) / "model_channels.csv", "w") as h:
        h.write("channel,band,icode,bw_mhz,peaking_db\n")
        for r in rows:
            h.write(f"{r[0] + r[1]:.6f},{r[2]},{r[3]},{r[4] / 1e6:.4f},{r[5]:.4f}\n")
    print(f"# bandwidth over {len(rows)} channels: least at {name(lo[0], lo[1])} (band {lo[2]}, icode {lo[3]}), "
          f"greatest at {name(hi[0], hi[1])} (band {hi[2]}, icode {hi[3]}); peaking worst at {name(pk[0], pk[1])} "
          f"(band {pk[2]}, icode {pk[3]})")
    print(f"bw_min_mhz = {lo[4] / 1e6:.4f}")
    print(f"bw_max_mhz = {hi[4] / 1e6:.4f}")
    print(f"peaking_db = {pk[5]:.4f}")
    print(f"peaking_channel = {pk[0] + pk[1]:.6f}")
    if args.bandwidth_only:
        print(f"model_cpu_s = {cpu_seconds() - t0:.1f}")
        return 0

    fl = pll.fast_lock(p)
    mode = ("no fast-lock mode (the parameters have no r1f_ohm)" if fl is None else
            f"fast-lock mode {fl.cycles} cycles at icode {fl.icode}, R1 {fl.r1_ohm:.1f} ohm (from {p.r1_ohm:.1f})")
    # the split at the word that the DAC-gain trim converges to (the charge law's 1 / dac_gain), as
    # in the product after its cold start; at the untrimmed word 1 a channel near an integer (a
    # fraction of some 0.02) leaves the residue's sawtooth, 4 % of a VCO period at tt, in every
    # 16-period mean
    gw = 1 / p.dac_gain
    try:
        t, (n0, f0, n1, f1, band, icode, factor) = settle(p, table, fast=fl, gain_word=gw)
        print(f"# settle: channel {n0 + f0:.6f} -> {n1 + f1:.6f} ({(factor - 1) * 100:+.0f} %), band {band}, icode {icode}, "
              f"to 100 ppm over 16-period means; {mode}; the DAC-gain word {gw:.4f} (1 / dac_gain)")
        print(f"settle_ns = {t * 1e9:.2f}")
        if fl is not None:
            t0, _ = settle(p, table, gain_word=gw)
            print(f"settle_nofast_ns = {t0 * 1e9:.2f}")
    except ValueError as e:
        failed.append("settle")
        print(f"# settle: no figure: {e}")
    if not print_settle_hops(p, table, fl, gw, mode, args.out):
        failed.append("settle_hops")

    seeds = p.units_rel if p.units_rel else [[1.0] * 16]
    try:
        rows, band, icode = frac_spur(p, table, seeds)
    except (ValueError, OSError) as e:
        failed.append("frac_spur")
        print(f"# frac spur: no figure: {e}")
        rows = None
    if rows:
        prm = dac_trim.read_parameters()
        for r in rows:
            state = ", at an end stop" if r[5] else ", bb never toggled at its threshold: the word stays" if r[6] else ""
            print(f"# frac spur seed {r[3] + 1}: word {r[4] * 512:.0f}{state}: {r[0]:.2f} dBc held, "
                  f"{r[1]:.2f} dBc tracking, {r[2]:.2f} dBc thermometer")
        w, wt, wth = worst(rows, 0), worst(rows, 1), worst(rows, 2)
        print(f"# frac spur with dynamic matching, after the trim's cold start ({prm['N_COLD']} comparisons, "
              f"{prm['N_COLD'] / p.fref_hz * 1e3:.2f} ms), the word held and the dither off: worst {w[0]:.2f} dBc at seed "
              f"{w[3] + 1} of {len(rows)} (gain word {w[4]:.4f}); band {band}, icode {icode}")
        after = ("the trim tracking, its dither on" if SPUR_N >= prm["ORD2_N"] else
                 f"N = {SPUR_N} below ORD2_N = {prm['ORD2_N']}: the word held, the dither off")
        print(f"# frac spur in the 1024 comparisons after the cold start ({after}): worst {wt[1]:.2f} dBc at seed {wt[3] + 1}")
        print(f"# frac spur thermometer (no dynamic matching) at the word trimmed with dynamic matching: worst "
              f"{wth[2]:.2f} dBc at seed {wth[3] + 1}")
        print(f"frac_spur_dwa_dbc = {w[0]:.3f}")
        print(f"frac_spur_tracking_dbc = {wt[1]:.3f}")
        print(f"frac_spur_thermo_dbc = {wth[2]:.3f}")
        print(f"frac_spur_dbc = {w[0]:.3f}")
    # for comparison: the spur at the gain that cancels exactly (1 / dac_gain), no trim
    band = pll.band_search(p, (SPUR_N + SPUR_F) * p.fref_hz)
    worst_exact = max(fixed_spur(p, [pll.die_of(p, u) for u in seeds], band, table[band], 1 / p.dac_gain))
    print(f"# frac spur at the exact gain 1 / dac_gain (no trim), dynamic matching, worst over the seeds: {worst_exact:.2f} dBc")
    if failed:
        print(f"# no figure for {', '.join(failed)}: those rows fail as not measured")

    try:
        qn, band, icode = qn_suppression(p, table)
    except ValueError as e:
        failed.append("qn_suppression")
        print(f"# quantization noise: no figure: {e}")
        qn = None
    if qn is not None:
        print(f"# quantization noise at 8 to 12 MHz, a white uniform residue at 16+1/2, band {band}, icode {icode}: "
          "share active (gain 1 / dac_gain, equal units) against the share held at zero")
        print(f"qn_suppression_db = {qn:.3f}")

    if args.noise:
        jit = jitter(p, table, args.noise, args.out)
        print(f"jitter_ps = {jit:.4f}")
    # the processor time of this process and of the pools' processes (MODEL_FIG_JOBS)
    print(f"model_cpu_s = {cpu_seconds() - t0:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
