# The LMS trim in the logic bench: its reach, and the bench's time

**Symptom.** The logic bench on the sign-error LMS trim under its dither (a development run of
2026-12-20 08:42 UTC on commit 39e4ed7, its working tree uncommitted, logic) ran past signoff's
30 minutes; dp_lo (-340 ps from L0) ended in DP_FAIL and dp_hi (+460 ps) at +3.11 %, outside 1 %.

**Cause.** The comparisons' timings under the dither centre on L0 + Tv/2 and reach about 1.75 Tv
either side (1.25 Tv for the first order), fixed in VCO periods; beyond that the gated updates fall
below TRIM_MARGIN (512) and the cold start ends in DP_FAIL. Inside it the word scatters by a
shortage of data: 0.5 % sd after 262144 comparisons, 0.2 to 0.3 % after 1048576 with MU2 = 4; and
where the dither brings phi1 after the reference the charge law bends, biasing the word (about 1 %
at the nominal L0: +1.08 % at +150 ps at tt, +3.06 % at +125 ps at ff, 12+1/64). A narrower gate
(GW = 10) and more lags in the regressor (ZL = 4) were tried in the model and not taken.

**Fix.** The cold start C3 (rtl/dac_trim.sv and its twin model/dac_trim.py): the gear by the
count of updates (MU0 = 1 to U0 = 512 updates, MU1 = 2 to U1 = 2048, then MU2 = 4), N_COLD =
1048575 comparisons (4.19 ms), the first-order dither below N = 21 (ORD2_N) with the word held and
the dither off in lock there. The dither's jitter, 0.1 to 100 MHz (model): second order 1.86 ps at
tt 16+1/64, 0.26 ps off; first order 2.85 ps at tt 16+1/64, 4.92 ps at 12+1/64. The flow on the
trim (a development run of 2026-12-20 09:20 to 09:55 UTC on commit fa99099, its working tree
uncommitted, flow): the logic's power 7.82 mW at the typical corner by OpenSTA's default activity,
which toggles every register with a feedback through an adder at its ceiling (2.37 mW before the
trim's dither and LMS). At 22+1/64 a slip before pull-in parted frac_acc's running phase from the
trim's (-0.56 of a period at the first slip, -1.29 by comparison 40000; a sixth of the comparisons
read tau 4 periods off): the trim's phase is now crossed whole (docs/failures/logic-dither-phase-wrap.md).

**dp_lo and dp_hi: two draws of one scatter.** The bench's dp_lo (-161.6 ps) ended +1.87 % from
exact, the model's +0.66 %: no difference of the two loops carries it; their cold starts begin at
other places of the channel's residue pattern and so draw other realisations. Over 48 dither seeds
the bench's mean +0.36 % (sd 0.59 %), the model's +0.29 % (sd 0.69 %); `model/trim_reach.py
--seeds 16` at -161.6 ps mean +0.455 %, sd 0.714 %, 11 of 16 within 1 %: about one cold start in
five misses 1 % there by design (its timings' density 0.064 against 0.714 at the nominal point).
dp_hi (+587.3 ps) lies 88 ps beyond the first order's last timing (L0 + 2 Tv), some 110 updates of
the 512 asked: DP_FAIL by design. A fix would be a cold start ended by a count of updates (the
scatter to about 0.3 %, not the mean) or a wider dither; the listed misses stand (pending trim_range).

**Run.** L2 (the record of runs; commit 1335cc3): failures 0, 3 listed misses, 17 cases, trim_lo
+0.70 %, trim_hi +0.66 %, dp_lo +1.91 %, dp_hi DP_FAIL, 18.7 minutes of wall time. dp_lo and dp_hi:
a development run of 2026-12-22 05:38 to 06:31 UTC on commit 889fd56 (the working tree it took),
logic (the bench's dp_lo alone in Verilator) and model (model/trim_reach.py, params_tt.json).
