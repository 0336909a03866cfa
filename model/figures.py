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
  frac_spur_dbc (and frac_spur_dwa_dbc, frac_spur_thermo_dbc)
      channel 16+1/64, the sideband at 3.906 MHz after the DAC-gain trim has converged (the
      algorithm of rtl/dac_trim.sv, its parameters read from that file, model/dac_trim.py), with
      the unit currents of each measured mismatch seed; the worst over the seeds, with the
      dynamic matching (data-weighted averaging) and with the plain thermometer. The row's figure
      is the product's setting: dynamic matching on.
  qn_suppression_db
      the output phase noise at 10 MHz (the mean PSD over 8 to 12 MHz) with the share active
      (the trimmed gain 1 / dac_gain, equal units) against the same loop with the share held at
      zero, the quantization error taken as white (a uniform residue drawn each cycle, fixed
      seed, at 16+1/2; a channel's own residue repeats and gives lines, not noise).
  jitter_ps
      at the typical corner only, when the noise estimate has run: model/noise.py integrates the
      bench's noise sources through this model's transfers at 4.00390625 GHz.

Usage: python3 model/figures.py PARAMS.json [--noise NOISE.json] [--out DIR]
"""

import argparse
import json
import math
import sys
import time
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


def settle(p, table, fast=None):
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
            t = pll.settle_time(p, n0, f0, n1, f1, band, icode, periods=2000, fast=fast)
            return t, (n0, f0, n1, f1, band, icode, factor)
    raise ValueError(f"band {band} ({lo / 1e9:.3f} to {hi / 1e9:.3f} GHz) holds neither a 5 % step up nor down from 16+1/8")


def frac_spur(p, table, seeds):
    n, f = 16, 1 / 64
    fc = (n + f) * p.fref_hz
    band = pll.band_search(p, fc)
    icode = table[band]
    params = dac_trim.read_parameters()
    out = {}
    for dwa in (True, False):
        worst = None
        for i, units in enumerate(seeds):
            trim = dac_trim.DacTrim(params)
            pll.simulate(p, n, f, band, icode, trim.length() + 8, units=units, dwa=dwa, trim=trim)
            if not trim.done:
                raise ValueError("the trim did not end within its length")
            # dp_fail (bb's decision point out of the lock range) leaves the register's word, as
            # the logic does: the spur is then the untrimmed one
            g = trim.result / trim.unity
            res = pll.simulate(p, n, f, band, icode, 512 + 1024, units=units, dwa=dwa, gain_word=g, record_from=512)
            s = pll.spur_dbc(res["theta"], p.fref_hz, p.fref_hz / 64, fc)
            if worst is None or s > worst[0]:
                worst = (s, i, g, trim.sat, trim.dp_fail)
        out[dwa] = worst
    return out, band, icode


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
    noise.write_csv(Path(out) / "noise_by_source.csv", grid, r["out"], r["info"]["f0"],
                    f"model bench at {p.corner}, band {band}, icode {table[band]}, the model's transfers")
    for name, v in sorted(r["jitter_ps"].items(), key=lambda kv: -kv[1]):
        print(f"# jitter from {name}: {v:.4f} ps")
    print("# jitter: an estimate from simulated sensitivities and device noise (.noise), not a noise simulation")
    return r["total_ps"]


def main(argv=None):
    a = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    a.add_argument("params")
    a.add_argument("--noise", help="the noise estimate's inputs (typical corner)")
    a.add_argument("--out", default=".")
    a.add_argument("--only-fit", action="store_true", help="read and check the parameters, print no figure (bench step)")
    args = a.parse_args(argv)
    t0 = time.process_time()
    p = pll.Params.from_json(args.params)
    table = pll.read_icode_table()
    print(f"# model at {p.corner}: icode table {' '.join(map(str, table))}")
    if args.only_fit:
        print(f"model_cpu_s = {time.process_time() - t0:.1f}")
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

    try:
        fl = pll.fast_lock(p)
        t, (n0, f0, n1, f1, band, icode, factor) = settle(p, table, fast=fl)
        mode = ("no fast-lock mode (the parameters have no r1f_ohm)" if fl is None else
                f"fast-lock mode {fl.cycles} cycles at icode {fl.icode}, R1 {fl.r1_ohm:.1f} ohm (from {p.r1_ohm:.1f})")
        print(f"# settle: channel {n0 + f0:.6f} -> {n1 + f1:.6f} ({(factor - 1) * 100:+.0f} %), band {band}, icode {icode}, "
              f"to 100 ppm over 16-period means; {mode}")
        print(f"settle_ns = {t * 1e9:.2f}")
        if fl is not None:
            t0, _ = settle(p, table)
            print(f"settle_nofast_ns = {t0 * 1e9:.2f}")
    except ValueError as e:
        failed.append("settle")
        print(f"# settle: no figure: {e}")

    seeds = p.units_rel if p.units_rel else [[1.0] * 16]
    try:
        spurs, band, icode = frac_spur(p, table, seeds)
    except (ValueError, OSError) as e:
        failed.append("frac_spur")
        print(f"# frac spur: no figure: {e}")
        spurs = None
    if spurs:
        for dwa, (s, i, g, sat, dpf) in spurs.items():
            state = ", at an end stop" if sat else ", the decision point out of bb's reach: the word stays" if dpf else ""
            print(f"# frac spur {'with dynamic matching' if dwa else 'thermometer, no dynamic matching'}: worst "
                  f"{s:.2f} dBc at seed {i + 1} of {len(seeds)} (gain word after the trim {g:.4f}{state}); "
                  f"band {band}, icode {icode}")
        print(f"frac_spur_dwa_dbc = {spurs[True][0]:.3f}")
        print(f"frac_spur_thermo_dbc = {spurs[False][0]:.3f}")
        print(f"frac_spur_dbc = {spurs[True][0]:.3f}")
    # for comparison: the spur at the gain that cancels exactly (1 / dac_gain), no trim
    n, f = 16, 1 / 64
    band = pll.band_search(p, (n + f) * p.fref_hz)
    worst = max(pll.spur_dbc(pll.simulate(p, n, f, band, table[band], 1536, units=u, dwa=True, gain_word=1 / p.dac_gain,
                                          record_from=512)["theta"], p.fref_hz, p.fref_hz / 64, (n + f) * p.fref_hz)
                for u in seeds)
    print(f"# frac spur at the exact gain 1 / dac_gain (no trim), dynamic matching, worst over the seeds: {worst:.2f} dBc")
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
    print(f"model_cpu_s = {time.process_time() - t0:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
