# Band search in the logic bench picks band 7 at N = 13

- Seen: the logic bench's case refuse, in its first form (scratch runs of 2026-12-22 about 11:16 to
  11:18 UTC, Icarus), hopped to 13+1/8 and band search chose band 7 where the model's own band
  search (X_BAND, model_params.svh) gives band 3: the counts over 256-cycle windows read -19, +24,
  +86 for bands 3 to 5, as the tuning curves at the preset give them (-19.5, +24.2, +85.6), but +126
  for band 6 (+181.7) and 0 for band 7 (+344.9). The loop then locked in band 7, 358 ppm off.
- Cause (benches/logic/loop_model.sv to commit 9d3524e, logic model): the loop ran one comparison a
  turn: one phi0, then the comparison's currents to t_ref + Tup' without looking at the divider,
  and its search for the next edge (seek) set a phase that had passed its count meanwhile back to
  the count (the ring's cycles lost): where the divider's edges came faster than the comparisons
  (the upper bands at any N, a pull-in from above, phi0 at its own frequency in band search) the
  edges fell short of the ring's phase; and phi0 was 2 ns wide, so an edge less than 2 ns after the
  last was none for the logic. The cases of commit fe3879c on that model (Icarus, a scratch run
  of 2026-12-22 19:18 UTC):
  band_n12 read band 6 +1 and band 7 0 (the curves +222.1, +400.3) and chose band 6, not 3;
  pull_above gave 133 phi0 edges in 128 reference periods where the ring's frequency gives 148.2.
  The loops pulled in from above slowly too: hop_across, chan_pair and async_chan locked band 6
  7942 and 9444 cycles after their writes where the same cases now take 5638 and 5604.
- Fix: loop_model.sv runs the divider edge by edge on the VCO's phase, never set back (the edge's
  time by Newton's method on the closed form between events; the mmd's ratio bits as each stood
  at its taking point, 8, 4 and 2 VCO periods before phi0), phi0 one VCO period wide, and the
  pfd's three flops with their reset (Tup' after the later of up and q1) and blanking (473 and 458
  ps after up's clear, from the pfd cell's Blanking paragraph). refuse takes 13+1/8 by band
  search again and checks every band's count against the curves; band_n12 (band search at
  12+1/64) and pull_above (18+1/8 in band 6, released 23.8 % above) are new; every case checks
  the model's reading of its divider.
- Run: `SIGNOFF_DIR=build/lg-div2 tclsh benches/logic.tcl --jobs 2`, a development run of
  2026-12-22 19:57 to 20:05 UTC on commit 18eb71b, logic model: failures 0, listed_misses 2 (dp_hi; dp_lo's word +0.14 %
  passed), cases 27, step_diff_pct 3.111 (2.959 before). refuse at 13+1/8, bands 0 to 7: -94 -75
  -51 -20 +24 +86 +182 +345 (the curves -94.1 -75.1 -50.9 -19.5 +24.2 +85.6 +181.7 +344.9), band 3,
  locked within 1 ppm; at 13+1/64: -93 -73 -49 -18 +26 +88 +186 +350 (curves +349.9 for band 7).
  band_n12: -79 -58 -32 +3 +50 +117 +222 +400 (curves -79.2 ... +2.3 ... +400.3), band 3.
  pull_above: 155 phi0 edges in the first 128 periods (the ring's frequency 154.6), 661 edges
  lost in the pfd's blanking while it pulled in, locked in band 6 after 4226 cycles, 0.001 ppm.
