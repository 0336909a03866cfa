#!/usr/bin/env python3
"""The phase-noise and jitter estimate of deltatile (the specification's row jitter: integrated
rms jitter from 100 kHz to 100 MHz at 4.00390625 GHz, typical corner). An ESTIMATE: ngspice has
no periodic noise analysis and its devices are silent in transient, so every spectrum here comes
from simulated sensitivities (the ring's impulse sensitivity from charge kicks) and device noise
(.noise at bias points), measured by benches/model/noise.tcl, combined by the equations below.
The jitter of a noiseless run is never random jitter, and nothing here reads one.

Conventions. Every PSD is single-sided. Reference-side sources are time-jitter PSDs S_tau(f) in
s^2/Hz, referred to the reference input (a shift of the reference edge by dt moves the output
edges by dt at low offsets). VCO-side sources are free-running phase PSDs S_phi(f) of the ring at
f0, in rad^2/Hz; L(f) = S_phi(f) / 2 in dBc/Hz. With the loop's transfers H (reference phase to
output phase, 1 at DC) and E = 1 - H (VCO phase to output phase), the output time-jitter PSD is

    S_out(f) = |H|^2 S_tau,ref(f) + |E|^2 S_phi,vco(f) / (2 pi f0)^2

and the rms jitter is sqrt(integral of S_out from 100 kHz to 100 MHz) (integrate_jitter).

The ring (Hajimiri and Lee, A General Theory of Phase Noise in Electrical Oscillators, IEEE JSSC,
1998). An injected charge dq at phase x of the cycle advances the later edges by h(x) dq seconds
(h, in s/C, from the kicks); the normalised impulse sensitivity is Gamma(x) = 2 pi f0 q_max h(x)
(q_max cancels from every result). A current noise i(t) of single-sided PSD S_i then gives, for
a white source, S_phi(f) = Gamma_rms^2 S_i / (q_max^2 (2 pi f)^2), so

    L(f) = Gamma_rms^2 S_i / (2 q_max^2 (2 pi f)^2)                       (hajimiri_white)

and for the low-frequency (flicker) part S_i,f(f), through the ISF's mean value Gamma_dc,

    L(f) = Gamma_dc^2 S_i,f(f) / (2 q_max^2 (2 pi f)^2)                   (hajimiri_flicker)

The stage's noise is cyclostationary: .noise at the cycle's bias points gives S_i(x, f), and the
effective ISF is Gamma(x) alpha(x) with alpha(x)^2 = S_i(x) / S_i,ref (Hajimiri's noise
modulating function): Gamma_rms^2 S_i becomes mean(Gamma^2 S_i,w(x)) and Gamma_dc^2 S_i,f becomes
(mean(Gamma sqrt(S_i,f(x, f))))^2. The three stages are taken as equal (the kicks and the bias
points are those of osc and of the stage that drives it), their noise independent: times three.
A source on a line that every stage shares (vctrl, vbp) moves the frequency: Kx = 3 f0 mean(h g)
in Hz/V, g the stage's output current per volt of the line, and S_phi = (Kx / f)^2 S_v
(line_phase_psd); the same sum over vctrl gives the ring's gain, which the bench measures too:
their ratio checks the ISF's scale.

The PFD/DAC side (Meninger, Low Phase Noise, High Bandwidth Frequency Synthesis Techniques, 5.2:
the charge pump's noise referred to the reference through the pump's gain). A current source of
noise S_i that conducts for T_on each reference period, through a pump whose gain is I_g (amperes
of net current per second of timing error: 16 Iu), moves the lock point by the charge it adds
over I_g. Its white part integrates over the window, its low-frequency part is held through it:

    S_tau(f) = S_i,w T_on / (I_g^2 fref) + S_i,f(f) T_on^2 / I_g^2         (pump_time_psd)

The white part is the thesis's equation 5.6 (5.2.3) in time: S_phi,out = S_i (2 pi N / Icp)^2 D
with the duty D = T_on fref, and S_tau = S_phi,out / (2 pi f0)^2 = S_i D / (Icp fref)^2. The
low-frequency part is held through each window, so it enters with D^2.

The units conduct from their phase edge to the reference edge, Tup' = Iup Tup / (16 Iu) on the
mean over the sixteen and over k; the up source for Tup. The reset delay sets the up pulse's
width: a chain of static stages adds each stage's edge noise (the same formula as a logic edge,
with its node's current at mid-transition and its transition time) to the width, which moves the
lock point by Iup / (16 Iu) times it; a starved stage (an earlier cell) adds its starving device's
charge over its charging time T_ch (gain Id 16 Iu / Iup). The bias cell's noise moves the units
and the up source together, so its share is the move of the lock point itself, which the bench's
.noise gives in s^2/Hz. A logic edge (the reference buffer, the retimer) is the same formula with
its node's current and transition time.

Quantization (Meninger, 4.2.1): the split k = q is the residue x = 16 residue quantized by a
first-order error-feedback modulator, so the timing error left after the cancellation is
(q - x) Tv / 16 = -(1 - z^-1) e Tv / 16 with e uniform in [0, 1):

    S_tau(f) = 2 (Tv/16)^2 / (12 fref) |2 sin(pi f / fref)|^2              (quantization_psd)

and split_error() runs the modulator itself for a channel (a periodic error: lines).

The DAC-gain trim's dither (rtl/dac_trim.sv, rtl/frac_acc.sv; model/dac_trim.py is its twin, bit
for bit). The trim hands the accumulator a phase phi_n (VCO periods), whose first difference the
accumulator adds to its input, phi_n = w_n - 2 w_n-1 + w_n-2 at N >= ORD2_N, w_n the top 16 bits
of a xorshift32 of fixed seed over 65536 (uniform on [0, 1), variance s_w^2 = 1/12, white). The
divider's edge n then comes phi_n Tv late against the undithered one (its whole periods through
the carries, its fraction through the residue), and the split cancels only the residue's
fraction: what the loop's detector sees is the whole phase, a reference-referred time error
-phi_n Tv, the part of the dither that the cancellation does not remove. Its single-sided PSD,
with m the difference's order (2 at N >= ORD2_N):

    S_tau(f) = Tv^2 2 s_w^2 / fref |2 sin(pi f / fref)|^(2 m)             (dither_psd)

(phi's variance is C(2m, m) s_w^2: 6/12 of a period squared at m = 2). In lock the dither runs
when CTRL.TRIM_EN = 1, the cold start ended well (not dp_fail, which stops the generator) and
N >= ORD2_N; below ORD2_N it runs in the cold start only (the trim then holds its word, the
dither off), and with TRIM_EN = 0 never: then the row is left out. dither_state() takes the
order, the words' variance and whether the dither runs from the twin itself, run in that state
(never copied here), so a change of the logic's dither changes the row. What the line leaves
out: the charge box's own response to the dither's whole periods (the down pulses' widths move by
whole VCO periods, and where phi1 comes after the reference the up pulse runs to phi1 + Tup'),
not linear in phi. The model bench's row therefore takes its level from the model's own time
domain (dither_time_jitter, dither_time_scale: model/pll.py simulate at the channel, the word
held at 1 / dac_gain, 16384 comparisons after 3000, theta over 0.1 to 100 MHz, with the dither
on and off) and its shape from dither_psd. With ORD2_N = 21 (the trim's cold start C3) the row
is absent at the jitter row's channel, 16+1/64: the figures that follow are of the second-order
dither there, before C3. At tt, 16+1/64 (model/params_tt.json, the charge box
with the up pulse to phi1 + Tup'; python3 on 2026-12-21 00:25 UTC) the dither raised theta's
jitter from 0.256 to 1.858 ps rms, where the line alone through the same model's transfers gives
about 1.55 ps; before the up pulse's repair the time domain gave 0.242 to 1.675 ps (a scratch
script of 2026-12-20 13:29 UTC). The CLI's first-order loop has no model: its row is the line's.

The reference (not measured: a stated profile, REFERENCE_PROFILE).

Usage: python3 model/noise.py MEASURED.json --out DIR [--fc 5e6] [--run NAME] [--pump PUMP.json]
                                             [--trim locked|dp_fail|off]
    MEASURED.json from benches/model/noise_run.tcl (or the model bench); the loop is the
    first-order H = 1 / (1 + j f / fc) unless the caller passes its own transfers (the API).
    Prints the jitter by source and `jitter_ps = X` (an estimate), writes DIR/noise_by_source.csv.
    --pump takes the PFD/DAC's measurements from another run (noise::pump on a variant netlist).
    --trim: the trim's state in lock, for the dither's row (default locked: TRIM_EN = 1, the
    cold start ended well; dp_fail: it ended in dp_fail; off: TRIM_EN = 0).
"""

import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dac_trim  # noqa: E402  (the logic's twin: the dither's algorithm)

FREF = 250e6                   # the reference, Hz (the specification)
F_LO, F_HI = 1e5, 1e8          # the specification's integration band, Hz
UNITS = 16                     # unit elements of the PFD/DAC
TRIM_STATES = ("locked", "dp_fail", "off")   # the trim in lock: ended well, ended in dp_fail, TRIM_EN = 0
DITHER_RUN = 65536             # divider cycles of the twin's dither that dither_state reads
WHITE_BAND = (1e8, 1e9)        # where the .noise spectra are taken as white, Hz
STAGES = 3                     # ring stages

# The reference: not measured; a crystal-class 250 MHz source, stated here. L(f) in dBc/Hz is
# 10 log10(10^(floor/10) + 10^(at_10k/10) * 1e4 / f): a floor and a 1/f (flicker phase) part.
REFERENCE_PROFILE = {"floor_dbc_hz": -155.0, "flicker_dbc_hz_at_10k": -135.0}


class NoiseInputError(ValueError):
    """A missing, garbled or inconsistent input."""


# --------------------------------------------------------------------------- input checks

def _array(name, values, complex_ok=False):
    try:
        a = np.asarray(values, dtype=complex if complex_ok else float)
    except (TypeError, ValueError):
        raise NoiseInputError(f"{name}: not an array of numbers") from None
    if a.ndim != 1 or a.size < 2:
        raise NoiseInputError(f"{name}: needs a 1-D array of two or more values, got shape {a.shape}")
    if not np.all(np.isfinite(a)):
        raise NoiseInputError(f"{name}: holds a value that is not finite")
    return a


def check_grid(f):
    """A frequency grid: positive and strictly ascending."""
    f = _array("frequency grid", f)
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise NoiseInputError("frequency grid: not positive and strictly ascending")
    return f


def check_psd(name, psd, f):
    psd = _array(name, psd)
    if psd.shape != f.shape:
        raise NoiseInputError(f"{name}: {psd.size} values on a grid of {f.size}")
    if np.any(psd < 0):
        raise NoiseInputError(f"{name}: a negative PSD")
    return psd


def loglog_interp(f_new, f, y):
    """y(f) at f_new, linear in log-log (zeros kept as zeros); f_new within f's range."""
    f = check_grid(f)
    y = _array("interpolated values", y)
    f_new = np.asarray(f_new, dtype=float)
    if np.any(f_new < f[0] * (1 - 1e-12)) or np.any(f_new > f[-1] * (1 + 1e-12)):
        raise NoiseInputError(f"interpolation: {f_new.min():.4g} to {f_new.max():.4g} Hz lies outside "
                              f"the data's {f[0]:.4g} to {f[-1]:.4g} Hz")
    if np.any(y < 0):
        raise NoiseInputError("interpolation: a negative value")
    tiny = 1e-300
    return np.exp(np.interp(np.log(f_new), np.log(f), np.log(np.maximum(y, tiny)))) * (y.max() > 0)


def split_white(freq, psd):
    """A .noise spectrum as its white level (the least value within WHITE_BAND) and the rest."""
    freq = check_grid(freq)
    psd = check_psd("spectrum", psd, freq)
    band = (freq >= WHITE_BAND[0] * 0.999) & (freq <= WHITE_BAND[1] * 1.001)
    if not np.any(band):
        raise NoiseInputError(f"spectrum: no point within {WHITE_BAND[0]:.0e} to {WHITE_BAND[1]:.0e} Hz")
    white = float(psd[band].min())
    return white, np.maximum(psd - white, 0.0)


# --------------------------------------------------------------------------- the ring

def isf_gamma(h, f0, q_max):
    """Hajimiri's normalised ISF from the time advance per charge h (s/C)."""
    return 2 * math.pi * f0 * q_max * np.asarray(h, dtype=float)


def hajimiri_white(f, gamma_rms, q_max, s_i):
    """L(f) (a ratio per Hz, not dB) of a white current noise s_i (A^2/Hz) through an ISF."""
    f = np.asarray(f, dtype=float)
    return gamma_rms ** 2 * s_i / (2 * q_max ** 2 * (2 * math.pi * f) ** 2)


def hajimiri_flicker(f, gamma_dc, q_max, s_if):
    """L(f) of the low-frequency part s_if(f) (A^2/Hz, at f) through the ISF's mean."""
    f = np.asarray(f, dtype=float)
    return gamma_dc ** 2 * np.asarray(s_if, dtype=float) / (2 * q_max ** 2 * (2 * math.pi * f) ** 2)


def periodic_interp(x_new, x, y):
    """y(x) of a function of period 1 at x_new (linear, wrapping)."""
    x = np.mod(np.asarray(x, dtype=float), 1.0)
    order = np.argsort(x)
    x, y = x[order], np.asarray(y, dtype=float)[order]
    return np.interp(np.mod(x_new, 1.0), np.concatenate([x - 1, x, x + 1]), np.tile(y, 3))


def ring_phase_psd(f, f0, isf_phase, isf_h, bias_phase, noise_freq, noise_psd, stages=STAGES, q_max=1e-13):
    """The ring's free-running phase PSD S_phi(f) (rad^2/Hz) from its devices' noise.

    isf_phase, isf_h: the kicks' phases (0..1) and the time advance per charge (s/C) there.
    bias_phase: the phases of the bias points; noise_psd[i]: the stage's output current noise
    (A^2/Hz) on noise_freq at bias point i. Returns (S_phi, parts) with parts white, flicker (each
    S_phi) and gamma_rms, gamma_dc of the effective ISF against the largest white level."""
    f = check_grid(f)
    x = _array("isf phases", isf_phase)
    h = _array("isf", isf_h)
    if x.shape != h.shape or x.size < 8:
        raise NoiseInputError("isf: phases and values differ in number, or fewer than 8")
    if np.any(x < 0) or np.any(x >= 1):
        raise NoiseInputError("isf: a phase outside 0..1")
    xb = _array("bias phases", bias_phase)
    noise_freq = check_grid(noise_freq)
    s = np.asarray(noise_psd, dtype=float)
    if s.shape != (xb.size, noise_freq.size) or not np.all(np.isfinite(s)) or np.any(s < 0):
        raise NoiseInputError(f"stage noise: expected {xb.size} spectra of {noise_freq.size} points, non-negative")
    if not (f0 > 0 and math.isfinite(f0)):
        raise NoiseInputError("f0: not a frequency")
    hb = periodic_interp(xb, x, h)
    gamma = isf_gamma(hb, f0, q_max)
    white = np.empty(xb.size)
    flick = np.empty((xb.size, f.size))
    for i in range(xb.size):
        white[i], rest = split_white(noise_freq, s[i])
        flick[i] = loglog_interp(f, noise_freq, rest)
    s_ref = white.max()
    if s_ref <= 0:
        raise NoiseInputError("stage noise: no white noise at any bias point")
    alpha = np.sqrt(white / s_ref)
    gamma_rms = math.sqrt(np.mean((gamma * alpha) ** 2))
    l_white = hajimiri_white(f, gamma_rms, q_max, s_ref)
    # Flicker: the effective mean of Gamma times the flicker amplitude at each offset.
    gdc_sf = np.mean(gamma[:, None] * np.sqrt(flick), axis=0) ** 2        # Gamma_dc^2 S_if
    l_flicker = hajimiri_flicker(f, 1.0, q_max, gdc_sf)
    gamma_dc = float(np.mean(gamma * alpha))
    return stages * 2 * (l_white + l_flicker), {
        "white": stages * 2 * l_white, "flicker": stages * 2 * l_flicker,
        "gamma_rms": gamma_rms, "gamma_dc": gamma_dc, "s_ref": s_ref}


def ring_phase_psd_devices(f, f0, isf_phase, isf_h, bias_phase, noise_freq, t, ids, psd, stages=STAGES):
    """The ring's S_phi(f) from its stage's devices taken one by one (the stage_devices data).

    Device j at bias point i: its drain current noise psd[i][j] (A^2/Hz on noise_freq), its
    drain-to-source current ids[i][j] and the transfer t[i][j] of a drain-to-source current into
    the stage's output. The devices are independent; each one's noise is coherent through the
    cycle: its white part adds in power over the cycle, its low-frequency (flicker) part moves
    the device's current with the sign of that current, so it enters through
    (mean over the cycle of h t sign(ids) sqrt(S_f))^2. Returns (S_phi, parts) with parts white,
    flicker (each S_phi) and by_device (the flicker S_phi of each device)."""
    f = check_grid(f)
    x = _array("isf phases", isf_phase)
    h = _array("isf", isf_h)
    if x.shape != h.shape or x.size < 8:
        raise NoiseInputError("isf: phases and values differ in number, or fewer than 8")
    xb = _array("bias phases", bias_phase)
    noise_freq = check_grid(noise_freq)
    try:
        t = np.asarray(t, dtype=float)
        ids = np.asarray(ids, dtype=float)
        s = np.asarray(psd, dtype=float)
    except (TypeError, ValueError) as err:
        raise NoiseInputError(f"stage devices: expected arrays of numbers, one row a point ({err})") from None
    nd = t.shape[1] if t.ndim == 2 else 0
    if (t.shape != (xb.size, nd) or ids.shape != t.shape or s.shape != (xb.size, nd, noise_freq.size)
            or nd == 0 or not (np.all(np.isfinite(t)) and np.all(np.isfinite(ids)) and np.all(np.isfinite(s)))
            or np.any(s < 0)):
        raise NoiseInputError(f"stage devices: expected {xb.size} points of one or more devices, finite, "
                              f"{noise_freq.size} spectrum points each")
    hb = periodic_interp(xb, x, h)
    w0 = (2 * math.pi * f0) ** 2 / (2 * math.pi * f) ** 2
    white = np.zeros(f.size)
    flicker = np.zeros(f.size)
    by_device = []
    for j in range(nd):
        sw = np.empty(xb.size)
        amp = np.empty((xb.size, f.size))
        for i in range(xb.size):
            sw[i], rest = split_white(noise_freq, s[i, j])
            amp[i] = np.sign(ids[i, j]) * np.sqrt(loglog_interp(f, noise_freq, rest))
        white += stages * w0 * np.mean(hb ** 2 * t[:, j] ** 2 * sw)
        fj = stages * w0 * np.mean((hb * t[:, j])[:, None] * amp, axis=0) ** 2
        by_device.append(fj)
        flicker += fj
    return white + flicker, {"white": white, "flicker": flicker, "by_device": by_device}


def parallel_sets(names, sets, by_device):
    """The flicker S_phi of each device as the cell draws it: a device drawn as several parallel
    instances (sets[j], the name of instance j's set, from the noise bench) is those instances'
    flicker added in power (each instance its own noise, uncorrelated with the others'). Returns
    {set name: S_phi}, in the order the sets first appear. Fails on names and sets of other
    lengths than the devices, or a set that names no instance of its own."""
    names = list(names)
    sets = list(sets)
    if len(names) != len(by_device) or len(sets) != len(by_device) or len(names) == 0:
        raise NoiseInputError(f"stage devices: {len(names)} names and {len(sets)} sets for {len(by_device)} devices")
    if len(set(names)) != len(names):
        raise NoiseInputError("stage devices: a device named twice")
    if not all(isinstance(n, str) for n in names + sets) or not set(sets) <= set(names):
        raise NoiseInputError("stage devices: a set that names no device")
    out = {}
    for n, fj in zip(sets, by_device):
        out[n] = out.get(n, 0.0) + np.asarray(fj, dtype=float)
    return out


def line_gain(f0, isf_phase, isf_h, bias_phase, g, stages=STAGES):
    """Frequency per volt (Hz/V) of a line every stage shares: stages f0 mean(h g)."""
    hb = periodic_interp(_array("bias phases", bias_phase), _array("isf phases", isf_phase), _array("isf", isf_h))
    g = _array("line conductance", g)
    if g.shape != hb.shape:
        raise NoiseInputError("line conductance: one value a bias point needed")
    return stages * f0 * float(np.mean(hb * g))


def line_phase_psd(f, k_hz_per_v, s_v):
    """S_phi (rad^2/Hz) of a voltage noise s_v (V^2/Hz) on a line of gain k (Hz/V)."""
    f = check_grid(f)
    return (k_hz_per_v / f) ** 2 * check_psd("line noise", s_v, f)


# --------------------------------------------------------------------------- reference side

def pump_time_psd(f, s_white, s_flicker, t_on, i_gain, fref=FREF):
    """Reference-referred time PSD (s^2/Hz) of a current noise conducting t_on each period."""
    f = check_grid(f)
    s_flicker = check_psd("flicker part", s_flicker, f)
    for name, v in (("white level", s_white), ("conduction time", t_on), ("gain", i_gain), ("fref", fref)):
        if not (math.isfinite(v) and v >= 0) or (name != "white level" and v <= 0):
            raise NoiseInputError(f"{name}: {v!r} is not a positive number")
    if t_on > 1 / fref:
        raise NoiseInputError(f"conduction time {t_on:.3g} s is longer than a reference period")
    return s_white * t_on / (i_gain ** 2 * fref) + s_flicker * t_on ** 2 / i_gain ** 2


def source_time_psd(f, freq, psd, t_on, i_gain, fref=FREF):
    """pump_time_psd of a .noise spectrum (freq, psd), split into its white and flicker parts."""
    white, rest = split_white(freq, psd)
    return pump_time_psd(f, white, loglog_interp(f, freq, rest), t_on, i_gain, fref)


def reset_delay_psd(f, pump, ratio, fref=FREF):
    """Reference-referred time PSD (s^2/Hz) of the reset delay, which sets the up pulse's width
    (a width noise dTup moves the lock point by ratio dTup, ratio = Iup / 16 Iu). pump: the bench's
    pump measurements. A delay of static stages (delay_stages: each stage's output node at its
    mid-transition point, as the edges are taken: freq, psd of the current that moves it, i that
    current, tr its transition time) is the sum of its stages' timing noise; a delay of one
    starving device charging its node (psd_delay, id, tch: the pump of a cell with a starved
    stage) is that device's current noise over its charging time."""
    if not (isinstance(ratio, (int, float)) and math.isfinite(ratio) and ratio > 0):
        raise NoiseInputError(f"pump ratio {ratio!r}: not a positive number")
    if "delay_stages" in pump:
        stages = pump["delay_stages"]
        if not isinstance(stages, list) or not stages:
            raise NoiseInputError("measurements: pump.delay_stages is not a list of stages")
        total = 0
        for s in stages:
            if not isinstance(s, dict) or not isinstance(s.get("name"), str):
                raise NoiseInputError("measurements: a reset delay stage without a name")
            total = total + source_time_psd(f, _get(s, "freq"), _get(s, "psd"), _num(s, "tr"), _num(s, "i") / ratio, fref)
        return total
    if "psd_delay" in pump:
        return source_time_psd(f, _get(pump, "freq"), _get(pump, "psd_delay"), _num(pump, "tch"),
                               _num(pump, "id") / ratio, fref)
    raise NoiseInputError("measurements: no pump.delay_stages (nor pump.psd_delay)")


def unit_conduction_rms(tup_eff, tv):
    """The rms conduction time of a unit over the sixteen units and k = 0..15 (each k alike):
    with k units on phi1, t_ref - t_phi0 = Tup' + k Tv / 16, so 16 - k units conduct that long
    and k units Tv less; the mean over the units is Tup' for every k."""
    sq = []
    for k in range(UNITS):
        ta = tup_eff + k * tv / UNITS
        sq.append(((UNITS - k) * ta ** 2 + k * (ta - tv) ** 2) / UNITS)
    return math.sqrt(float(np.mean(sq)))


def reference_psd(f, fref=FREF, profile=REFERENCE_PROFILE):
    """The stated reference profile as a time PSD (s^2/Hz): S_phi = 2 L, S_tau = S_phi / w^2."""
    f = check_grid(f)
    l = 10 ** (profile["floor_dbc_hz"] / 10) + 10 ** (profile["flicker_dbc_hz_at_10k"] / 10) * 1e4 / f
    return 2 * l / (2 * math.pi * fref) ** 2


def quantization_psd(f, tv, fref=FREF, levels=UNITS):
    """The split's quantization error (first-order shaped, uniform error) as a time PSD."""
    f = check_grid(f)
    step = tv / levels
    return 2 * step ** 2 / (12 * fref) * (2 * np.sin(math.pi * f / fref)) ** 2


def split_error(frac, n=8192, levels=UNITS):
    """The timing error of the split, in VCO periods, for a channel's fraction frac (0..1): the
    first-order accumulator's residue r (full scale 1), x = levels r, the error-feedback
    quantizer q = floor(x + e), e' = x + e - q, and the error (q - x) / levels (residue_mod)."""
    if not (0 <= frac < 1):
        raise NoiseInputError(f"fraction {frac!r}: not in 0..1")
    word = round(frac * 65536)
    acc, e, out = 0, 0.0, np.empty(n)
    for i in range(n):
        x = levels * acc / 65536.0
        v = x + e
        q = min(max(math.floor(v), 0), levels)
        e = v - math.floor(v)
        out[i] = (q - x) / levels
        acc = (acc + word) % 65536
    return out


def sequence_jitter(seq_s, f_lines_h, fref=FREF, f_lo=F_LO, f_hi=F_HI):
    """The rms (s) of a periodic timing-error sequence seq_s (s, one a period, a whole number of
    its periods long) through |H|: the lines of its DFT within [f_lo, f_hi]. f_lines_h(f) gives
    |H| at the lines."""
    seq = _array("sequence", seq_s)
    n = seq.size
    spec = np.fft.rfft(seq - seq.mean()) / n
    freqs = np.arange(spec.size) * fref / n
    power = 2 * np.abs(spec) ** 2
    if n % 2 == 0:
        power[-1] /= 2
    keep = (freqs >= f_lo) & (freqs <= f_hi)
    if not np.any(keep):
        return 0.0
    return math.sqrt(float(np.sum(power[keep] * np.abs(f_lines_h(freqs[keep])) ** 2)))


# --------------------------------------------------------------------------- the trim's dither

_DITHER_CACHE = {}


def dither_state(n_int, trim="locked", params=None, cycles=DITHER_RUN):
    """The logic's dither in lock at integer part n_int, from its twin (model/dac_trim.py; params:
    the module's parameters, default rtl/dac_trim.sv's): a dict with on (the generator runs),
    order (phi = the order-th difference of the words w; 0 when off), var_w (the words' variance,
    in VCO periods squared) and why. The twin runs `cycles` divider cycles in the state `trim`
    (locked: the cold start ended well, done; dp_fail: done and frozen; off: TRIM_EN = 0, no run,
    the twin not run). The order is the least m in 1..3 for which the twin's phase equals the m-th
    difference of its words (zero before its first word) at every cycle: none, an error."""
    if trim not in TRIM_STATES:
        raise NoiseInputError(f"trim state {trim!r}: not one of {', '.join(TRIM_STATES)}")
    if int(n_int) != n_int or not 1 <= int(n_int) <= 31:
        raise NoiseInputError(f"integer part {n_int!r}: not a divider ratio")
    if trim == "off":
        return {"on": False, "order": 0, "var_w": 0.0, "why": "TRIM_EN = 0: the trim never runs"}
    key = (int(n_int), trim, cycles, None if params is None else tuple(sorted(params.items())))
    if key in _DITHER_CACHE:
        return dict(_DITHER_CACHE[key])
    try:
        t = dac_trim.DacTrim(params=params, n_int=int(n_int))
    except (OSError, ValueError, KeyError) as err:
        raise NoiseInputError(f"the trim's twin: {err!s}") from None
    t.done = True                          # in lock: the cold start is over
    t.frozen = trim == "dp_fail"
    w = np.empty(cycles)
    phi = np.empty(cycles)
    for i in range(cycles):
        t.phase()
        w[i] = t.w[0]
        phi[i] = t.phi
    if not np.any(w) and not np.any(phi):
        why = ("dp_fail: the generator stands" if trim == "dp_fail" else
               f"N = {int(n_int)} below ORD2_N = {t.p['ORD2_N']}: the word held, the dither off after the cold start")
        out = {"on": False, "order": 0, "var_w": 0.0, "why": why}
    else:
        order = None
        for m in (1, 2, 3):
            d = np.diff(np.concatenate([np.zeros(m), w]), n=m)
            if np.array_equal(d, phi):
                order = m
                break
        if order is None:
            raise NoiseInputError("the trim's twin: its phase is no difference (order 1 to 3) of its words")
        out = {"on": True, "order": order, "var_w": float(np.var(w / 65536.0)),
               "why": f"N = {int(n_int)}, order {order} (ORD2_N = {t.p['ORD2_N']}), the trim tracking in lock"}
    _DITHER_CACHE[key] = dict(out)
    return out


def dither_psd(f, tv, order, var_w=1.0 / 12, fref=FREF):
    """The dither's reference-referred time PSD (s^2/Hz): Tv^2 2 var_w / fref |2 sin(pi f / fref)|^(2 order)
    (the module's equation); order 0: zero."""
    f = check_grid(f)
    if int(order) != order or not 0 <= order <= 3:
        raise NoiseInputError(f"dither order {order!r}: not 0..3")
    for name, v in (("VCO period", tv), ("fref", fref)):
        if not (isinstance(v, (int, float)) and math.isfinite(v) and v > 0):
            raise NoiseInputError(f"{name}: {v!r} is not a positive number")
    if not (math.isfinite(var_w) and var_w >= 0):
        raise NoiseInputError(f"the words' variance {var_w!r}: not a variance")
    if order == 0:
        return np.zeros_like(f)
    return tv ** 2 * 2 * var_w / fref * (2 * np.sin(math.pi * f / fref)) ** (2 * int(order))


# The dither through the model's own time domain. dither_psd is the dither's phase through the
# cancellation as a linear source; the charge box answers the dither's whole periods in ways that
# the line leaves out (where phi1 comes after the reference the up pulse runs to phi1 + Tup', so
# the charge of a comparison bends at the reference: model/pll.py segments). The model's time
# domain holds both: model/pll.py simulate at the channel, the word held at 1 / dac_gain, with the
# twin's dither on and off. The row's dither is scaled so that its jitter is the time domain's
# excess over the undithered run (in power): dither_time_scale.
DITHER_SKIP, DITHER_COUNT = 3000, 16384   # comparisons left to settle, then those read


def theta_jitter(theta, fref=FREF, lo=F_LO, hi=F_HI):
    """The rms of the phase record theta (s, one value a comparison) over lo..hi, the line through
    it taken off, from its Hann-windowed periodogram."""
    th = np.asarray(theta, dtype=float)
    if th.ndim != 1 or th.size < 1024 or not np.all(np.isfinite(th)):
        raise NoiseInputError(f"a phase record of {th.size} finite values, not 1024 or more")
    x0 = np.arange(th.size)
    th = th - np.polyval(np.polyfit(x0, th, 1), x0)
    win = np.hanning(th.size)
    sp = np.abs(np.fft.rfft(th * win)) ** 2 / np.sum(win ** 2) * 2 / fref
    fq = np.fft.rfftfreq(th.size, 1 / fref)
    sel = (fq >= lo) & (fq <= hi)
    return math.sqrt(np.sum(sp[sel]) * fref / th.size)


def dither_time_jitter(p, n_int, frac, band, icode, skip=DITHER_SKIP, count=DITHER_COUNT):
    """theta's jitter (s, 0.1 to 100 MHz) in model/pll.py's simulate at channel n_int + frac, band
    and icode, the word held at 1 / dac_gain, with the twin's dither off and on: (off, on)."""
    import pll

    class Held:
        def __init__(self, on):
            self.t, self.on, self.split_e = dac_trim.DacTrim(n_int=n_int), on, 0.0

        def phase(self):
            return self.t.phase() if self.on else 0

        def update(self, bb, q, r, phi):
            return 1 / p.dac_gain

    out = []
    for on in (False, True):
        th = pll.simulate(p, n_int, frac, band, icode, skip + count, trim=Held(on), record_from=skip)["theta"]
        out.append(theta_jitter(th, p.fref_hz))
    return tuple(out)


def dither_time_scale(row_s, off_s, on_s):
    """The factor on dither_psd that makes the row's dither jitter row_s (s) the time domain's
    excess: (on^2 - off^2) / row^2. Fails where the dither adds nothing in the time domain or the
    row is not a positive jitter."""
    for name, v in (("the row's dither jitter", row_s), ("the undithered jitter", off_s), ("the dithered jitter", on_s)):
        if not (isinstance(v, (int, float)) and math.isfinite(v) and v >= 0):
            raise NoiseInputError(f"{name}: {v!r} is not a jitter")
    if row_s <= 0:
        raise NoiseInputError("the row's dither jitter is zero: no dither to scale")
    excess = on_s ** 2 - off_s ** 2
    if excess <= 0:
        raise NoiseInputError(f"the dither adds no jitter in the model's time domain ({on_s * 1e12:.4f} ps on, "
                              f"{off_s * 1e12:.4f} ps off): the time domain and the row disagree")
    return excess / row_s ** 2


# --------------------------------------------------------------------------- the loop

def default_grid(fref=FREF, per_decade=50):
    """The CLI's grid: 10 kHz to 0.48 fref (the reference-side sources are sampled at fref), about
    per_decade points a decade."""
    top = math.log10(0.48 * fref)
    return np.logspace(4, top, int(round((top - 4) * per_decade)) + 1)


def first_order_loop(f, fc):
    """H = 1 / (1 + j f / fc) and E = 1 - H: a first-order loop of bandwidth fc."""
    f = check_grid(f)
    h = 1.0 / (1.0 + 1j * f / fc)
    return h, 1.0 - h


def integrate(f, s, f_lo=F_LO, f_hi=F_HI):
    """The integral of the PSD s(f) from f_lo to f_hi (trapezoid in ln f of s f, the ends
    interpolated log-log)."""
    f = check_grid(f)
    s = check_psd("psd", s, f)
    if f[0] > f_lo * (1 + 1e-9) or f[-1] < f_hi * (1 - 1e-9):
        raise NoiseInputError(f"grid {f[0]:.4g} to {f[-1]:.4g} Hz does not cover {f_lo:.4g} to {f_hi:.4g} Hz")
    inner = (f > f_lo) & (f < f_hi)
    ff = np.concatenate([[f_lo], f[inner], [f_hi]])
    if np.count_nonzero(inner) < 3 * math.log10(f_hi / f_lo):
        raise NoiseInputError("grid: fewer than 3 points a decade within the band")
    ss = loglog_interp(ff, f, s)
    x = np.log(ff)
    y = ss * ff
    return float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(x)))


def integrate_jitter(f, f0, h, e, ref_sources=None, vco_sources=None, f_lo=F_LO, f_hi=F_HI):
    """Shapes the sources by the loop and integrates them (interface of the model).

    f: grid (Hz); f0: the output frequency (Hz); h, e: complex transfers on f (E = 1 - H);
    ref_sources: {name: S_tau (s^2/Hz)}, reference-referred time; vco_sources: {name: S_phi
    (rad^2/Hz)}, free-running VCO phase. Returns {"jitter_ps": {name: rms ps}, "total_ps": rms ps
    of all, "out": {name: output time PSD (s^2/Hz)}}. Names must not repeat across the two."""
    f = check_grid(f)
    h = _array("H", h, complex_ok=True)
    e = _array("E", e, complex_ok=True)
    if h.shape != f.shape or e.shape != f.shape:
        raise NoiseInputError("H and E must be on the frequency grid")
    if np.max(np.abs(h + e - 1)) > 1e-6:
        raise NoiseInputError("E is not 1 - H")
    if not (f0 > 0 and math.isfinite(f0)):
        raise NoiseInputError("f0: not a frequency")
    ref_sources = dict(ref_sources or {})
    vco_sources = dict(vco_sources or {})
    if not ref_sources and not vco_sources:
        raise NoiseInputError("no source given")
    if set(ref_sources) & set(vco_sources):
        raise NoiseInputError(f"sources named twice: {sorted(set(ref_sources) & set(vco_sources))}")
    out = {}
    for name, s in ref_sources.items():
        out[name] = np.abs(h) ** 2 * check_psd(name, s, f)
    for name, s in vco_sources.items():
        out[name] = np.abs(e) ** 2 * check_psd(name, s, f) / (2 * math.pi * f0) ** 2
    jit = {name: math.sqrt(integrate(f, s, f_lo, f_hi)) * 1e12 for name, s in out.items()}
    total = math.sqrt(sum(integrate(f, s, f_lo, f_hi) for s in out.values())) * 1e12
    return {"jitter_ps": jit, "total_ps": total, "out": out}


def output_dbc_hz(s_tau, f0):
    """L(f) of the output, dBc/Hz, from its time PSD."""
    s = np.asarray(s_tau, dtype=float) * (2 * math.pi * f0) ** 2 / 2
    return 10 * np.log10(np.maximum(s, 1e-300))


def write_csv(path, f, out, f0, note):
    """noise_by_source.csv: f_hz, one column a source (the output's L(f), dBc/Hz, after the
    loop), total. The first line, a comment, says what made it."""
    f = check_grid(f)
    names = list(out)
    total = sum(out.values())
    cols = [output_dbc_hz(out[n], f0) for n in names] + [output_dbc_hz(total, f0)]
    with open(path, "w") as h:
        h.write(f"# generated by model/noise.py: {note}; L(f) of the output at {f0 / 1e9:.8g} GHz, dBc/Hz, "
                "after the loop; an estimate\n")
        h.write(",".join(["f_hz"] + names + ["total"]) + "\n")
        for i, fi in enumerate(f):
            h.write(",".join([f"{fi:.6g}"] + [f"{c[i]:.3f}" for c in cols]) + "\n")


# --------------------------------------------------------------------------- from the bench

def _get(m, *keys):
    v = m
    for k in keys:
        if not isinstance(v, dict) or k not in v:
            raise NoiseInputError(f"measurements: no {'.'.join(keys)}")
        v = v[k]
    return v


def _num(m, *keys, positive=True):
    v = _get(m, *keys)
    if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v) or (positive and v <= 0):
        raise NoiseInputError(f"measurements: {'.'.join(keys)} is not a {'positive ' if positive else ''}number: {v!r}")
    return float(v)


def sources(m, f, fref=FREF, trim="locked", dither_scale=1.0):
    """The sources from the bench's measurements (a dict, as noise_run.tcl writes it) on grid f.
    trim: the trim's state in lock (TRIM_STATES), for the dither's row ("dither", present while
    the dither runs); dither_scale multiplies the dither's PSD (dither_time_scale: the model's time
    domain, the charge box's response to the dither among it). Returns (ref_sources, vco_sources,
    info)."""
    if not (isinstance(dither_scale, (int, float)) and math.isfinite(dither_scale) and dither_scale > 0):
        raise NoiseInputError(f"dither_scale {dither_scale!r}: not a positive number")
    f = check_grid(f)
    f0 = _num(m, "isf", "f0")
    tv = 1.0 / _num(m, "f_target")
    dstate = dither_state(int(math.floor(_num(m, "f_target") / fref + 1e-9)), trim)
    isf_x = _array("isf phases", _get(m, "isf", "phase"))
    isf_h = _array("isf", _get(m, "isf", "h"))
    bias = np.asarray(_get(m, "isf", "bias"), dtype=float)
    if bias.ndim != 2 or bias.shape[1] != 5:
        raise NoiseInputError("measurements: isf.bias is not rows of phase, vin, vout, vctrl, vbp")
    xb = bias[:, 0]
    st = _get(m, "stage")
    nf = _array("stage frequencies", _get(st, "freq"))
    ring, parts = ring_phase_psd(f, f0, isf_x, isf_h, xb, nf, _get(st, "psd"))
    gc = _array("gc", _get(st, "gc"))
    gp = _array("gp", _get(st, "gp"))
    rep = _get(m, "replica")
    dvbp = _num(m, "replica", "dvbp_dvc", positive=False)
    k_c = line_gain(f0, isf_x, isf_h, xb, gc)
    k_p = line_gain(f0, isf_x, isf_h, xb, gp)
    k_isf = k_c + k_p * dvbp
    kv = _num(m, "kv_hz_per_v")
    ring_note = "stage lumped"
    if "stage_devices" in m:
        sd = _get(m, "stage_devices")
        ring_dev, dparts = ring_phase_psd_devices(f, f0, isf_x, isf_h, xb, _get(sd, "freq"), _get(sd, "t"),
                                                   _get(sd, "ids"), _get(sd, "psd"))
        # The white part is the same noise whichever way it is summed: the lumped stage's is the
        # check of the device-by-device one (their ratio is reported).
        parts["white_devices"] = dparts["white"]
        parts["flicker_devices"] = dparts["flicker"]
        parts["names"] = list(_get(sd, "names"))
        parts["flicker_by_device"] = dparts["by_device"]
        # Each instance is a device of its own; the sets gather a device drawn as several.
        sets = sd["sets"] if "sets" in sd else parts["names"]
        parts["flicker_by_set"] = parallel_sets(parts["names"], sets, dparts["by_device"])
        ring = ring_dev
        ring_note = "stage device by device"
    vco = {
        "ring": ring,
        "ring_replica": line_phase_psd(f, k_p, loglog_interp(f, _get(rep, "freq"), _get(rep, "psd"))),
        "filter": line_phase_psd(f, kv, loglog_interp(f, _get(m, "filter", "freq"), _get(m, "filter", "psd"))),
    }
    pu = _get(m, "pump")
    iu, iup = _num(m, "pump", "iu"), _num(m, "pump", "iup")
    tup = _num(m, "pump", "tup")
    gain = UNITS * iu
    ratio = iup / gain
    tup_eff = ratio * tup
    pf = _get(pu, "freq")
    units_w, units_rest = split_white(pf, _get(pu, "psd_units"))
    t_rms = unit_conduction_rms(tup_eff, tv)
    units = units_w * tup_eff / (gain ** 2 * fref) + loglog_interp(f, pf, units_rest) * t_rms ** 2 / gain ** 2
    ref = {
        "pump_units": units,
        "pump_up": source_time_psd(f, pf, _get(pu, "psd_up"), tup, gain, fref),
        "reset_delay": reset_delay_psd(f, pu, ratio, fref),
        "bias": loglog_interp(f, pf, _get(pu, "psd_bias")),
    }
    # The edges: the reference buffer's two nodes (weight 1); the retimer's two nodes in each of
    # its two flops, phi0 timing 16 - k units and phi1 k units: weight mean((16-k)^2 + k^2)/256.
    w_ret = float(np.mean([((UNITS - k) ** 2 + k ** 2) / UNITS ** 2 for k in range(UNITS + 1)]))
    edges = {}
    divider_ps = None
    for s in _get(m, "edges", "stages"):
        if not isinstance(s, dict) or not isinstance(s.get("name"), str):
            raise NoiseInputError("measurements: an edge stage without a name")
        name = s["name"]
        psd = source_time_psd(f, _get(s, "freq"), _get(s, "psd"), _num(s, "tr"), _num(s, "i"), fref)
        if name.startswith("ref_buffer"):
            edges.setdefault("ref_buffer", 0)
            edges["ref_buffer"] = edges["ref_buffer"] + psd
        elif name.startswith("retimer"):
            edges.setdefault("retimer", 0)
            edges["retimer"] = edges["retimer"] + w_ret * psd
        elif name.startswith("divider"):
            # The retimer samples div on the VCO's edge: the divider's jitter reaches no phase
            # edge while it stays far inside the sampling margin. Its rms over all offsets up to
            # fref/2, per edge, is reported against that margin.
            white, _ = split_white(_get(s, "freq"), _get(s, "psd"))
            divider_ps = math.sqrt(white * _num(s, "tr") / (2 * _num(s, "i") ** 2)) * 1e12
        else:
            raise NoiseInputError(f"measurements: an edge stage of unknown kind: {name!r}")
    for need in ("ref_buffer", "retimer"):
        if need not in edges:
            raise NoiseInputError(f"measurements: no {need} edge")
    ref.update(edges)
    ref["reference"] = reference_psd(f, fref)
    ref["quantization"] = quantization_psd(f, tv, fref)
    if dstate["on"]:
        ref["dither"] = dither_scale * dither_psd(f, tv, dstate["order"], dstate["var_w"], fref)
    info = {"dither": dstate, "dither_scale": float(dither_scale), "f0": f0, "gamma_rms": parts["gamma_rms"], "gamma_dc": parts["gamma_dc"],
            "kv_isf": k_isf, "kv_measured": kv, "k_vbp": k_p, "tup_eff": tup_eff,
            "divider_edge_ps": divider_ps, "retimer_weight": w_ret,
            "ring_white": parts["white"], "ring_flicker": parts["flicker"], "ring_parts": parts,
            "ring_note": ring_note}
    return ref, vco, info


def budget(m, f, h, e, fref=FREF, trim="locked", dither_scale=1.0):
    """The jitter by source (integrate_jitter's result, with "info" from sources) of the bench's
    measurements m through the loop's transfers h, e on grid f: the model bench's one call.
    trim and dither_scale: as sources."""
    ref, vco, info = sources(m, f, fref, trim, dither_scale)
    r = integrate_jitter(f, info["f0"], h, e, ref, vco)
    r["info"] = info
    # What the bias would give if the up pulse's width did not follow the bias (an estimate: the
    # delay's own current would then come from elsewhere, with noise of its own, not counted).
    if "psd_bias_pump" in _get(m, "pump"):
        alt = dict(ref, bias=loglog_interp(f, _get(m, "pump", "freq"), _get(m, "pump", "psd_bias_pump")))
        r["bias_width_fixed_ps"] = integrate_jitter(f, info["f0"], h, e, alt, vco)["jitter_ps"]["bias"]
    return r


def main(argv=None):
    p = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    p.add_argument("measured", help="noise_measured.json from benches/model/noise_run.tcl")
    p.add_argument("--out", required=True, help="folder for noise_by_source.csv")
    p.add_argument("--fc", type=float, default=5e6, help="bandwidth of the first-order loop, Hz")
    p.add_argument("--run", default="", help="the run's name, for the CSV's first line")
    p.add_argument("--pump", help="the pump's measurements of another run (noise::pump on a variant "
                   "netlist, as JSON) in place of the run's own: what a change of the PFD/DAC buys")
    p.add_argument("--trim", default="locked", choices=TRIM_STATES,
                   help="the DAC-gain trim's state in lock, for the dither's row (default locked)")
    a = p.parse_args(argv)
    try:
        try:
            m = json.loads(Path(a.measured).read_text())
        except OSError as err:
            raise NoiseInputError(f"cannot read {a.measured}: {err}") from None
        except json.JSONDecodeError as err:
            raise NoiseInputError(f"{a.measured} is not JSON: {err}") from None
        if a.pump:
            try:
                m["pump"] = json.loads(Path(a.pump).read_text())
            except (OSError, json.JSONDecodeError) as err:
                raise NoiseInputError(f"cannot read the pump's measurements {a.pump}: {err}") from None
        if not (a.fc > 0 and math.isfinite(a.fc)):
            raise NoiseInputError("--fc must be a positive frequency")
        f = default_grid()
        h, e = first_order_loop(f, a.fc)
        r = budget(m, f, h, e, trim=a.trim)
        info = r["info"]
    except NoiseInputError as err:
        print(f"noise: {err}", file=sys.stderr)
        return 1
    out = Path(a.out)
    out.mkdir(parents=True, exist_ok=True)
    write_csv(out / "noise_by_source.csv", f, r["out"], info["f0"],
              f"{a.run or a.measured}, first-order loop at {a.fc / 1e6:g} MHz")
    print(f"# noise estimate (not a noise simulation: sensitivities and device noise), f0 "
          f"{info['f0'] / 1e9:.6f} GHz, first-order loop at {a.fc / 1e6:g} MHz, 100 kHz to 100 MHz")
    print(f"# ring ISF: Gamma_rms {info['gamma_rms']:.4f}, Gamma_dc {info['gamma_dc']:+.4f} (q_max 0.1 pC); "
          f"gain from the ISF {info['kv_isf'] / 1e9:.3f} GHz/V against {info['kv_measured'] / 1e9:.3f} GHz/V "
          f"from ring runs")
    rp = info["ring_parts"]
    if "white_devices" in rp:
        i = int(np.argmin(np.abs(f - 1e6)))
        print(f"# ring at 1 MHz: white {10 * math.log10(rp['white_devices'][i] / 2):.1f} dBc/Hz (lumped stage "
              f"{10 * math.log10(rp['white'][i] / 2):.1f}), flicker {10 * math.log10(max(rp['flicker_devices'][i], 1e-300) / 2):.1f} "
              f"dBc/Hz (lumped stage {10 * math.log10(max(rp['flicker'][i], 1e-300) / 2):.1f}); flicker by device "
              f"({len(rp['names'])} instances in {len(rp['flicker_by_set'])} parallel sets, each set named by its first instance): "
              + ", ".join(f"{n} {10 * math.log10(max(v[i], 1e-300) / 2):.1f}" for n, v in rp["flicker_by_set"].items()))
    ds = info["dither"]
    print(f"# the trim's dither: {'on' if ds['on'] else 'off'} ({ds['why']})")
    if ds["on"]:
        print("# the dither's row here is the linear source alone (dither_psd through a first-order loop): the "
              "charge box's response to it is in the model bench's row (dither_time_scale), not in this one")
    if info["divider_edge_ps"] is not None:
        print(f"# divider edge jitter {info['divider_edge_ps'] * 1e3:.2f} fs rms a edge (stripped by the retimer)")
    for name, v in sorted(r["jitter_ps"].items(), key=lambda kv: -kv[1]):
        print(f"jitter_{name}_ps = {v:.4f}")
    if "bias_width_fixed_ps" in r:
        print(f"# were the up pulse's width not to follow the bias: bias {r['bias_width_fixed_ps']:.4f} ps "
              f"(estimate; the width's own source not counted)")
    print(f"jitter_ps = {r['total_ps']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
