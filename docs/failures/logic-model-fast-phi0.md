# Band search in the logic bench picks band 7 at N = 13

- Seen: the logic bench's case refuse, in its first form (scratch runs of 2026-12-22 about 11:16 to
  11:18 UTC, Icarus, tb_logic.sv of that hour), hopped from 16+1/8 to 13+1/8 and band search chose
  band 7 where the model's own band search (X_BAND, model_params.svh) gives band 3. The logic's
  counts over its 256-cycle windows read e = -19, +24, +86 for bands 3 to 5, as the tuning curves at
  the preset give them (-19.5, +24.2, +85.6 from model/params_tt.json), but +126 for band 6 (the
  curves: +181.7) and 0 for band 7 (+344.9), so band 7 looked exact. The same at 13+1/64. The loop
  then locked in band 7, 358 ppm off at 13+1/8.
- Cause (read from benches/logic/loop_model.sv, not run apart): the model's phi0 is a pulse from the
  divider's edge to 1900 ps after div_fall, which comes 100 ps after the edge: 2 ns wide. An edge
  that comes less than 2 ns after the one before (band 7 at the preset over 13.125: 587 MHz on
  average; band 6, 427 MHz on average, read low too, so the model's edges come less evenly than
  their mean) rises while phi0 is still high, and the logic's counter misses it. A limit of the
  model, not of the logic: at 16+1/8 every band read as the curves give (band 7: +233 against
  +233.1, 478 MHz).
- Fix: the case refuse takes N = 13 in band 3 by the band override (BAND_OVR = 3), its comment says
  why; no other case runs band search below N = 16. A case that needs band search at N <= 15 needs
  a model whose phi0 pulse is shorter than the divider's period (about one VCO period, as phi0 is in
  the core).
- Run: the bench with the fix, `tclsh benches/logic.tcl --jobs 2`, a development run of
  2026-12-22 11:21 to 11:24 UTC on commit d84e1ce, logic: refuse 24 passed, 0 failed.
