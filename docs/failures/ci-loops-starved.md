# A whole run's loops starved by the benches' side runs

- Seen: a whole `.ci/run` on a clean clone of commit 035f6b6 (2026-12-22, from 02:06:57 UTC,
  W15, stopped by hand at 33 minutes) after the model and step benches had learnt to run their
  independent decks side by side (the noise estimate's measurements beside the fit, the picked
  bands' curves at once, the step's two transients at once, the die table's figures beside them,
  three die decks at once): the load stood at 13 to 17 on 8 cores, and each of the three loop
  benches' transients had 52 % of a core (ps, 02:27 and 02:39 UTC: 1730 s of wall time for some
  900 s of processor time). The loop's transient at ff, some 2,000 s of one core, is the longest
  single run of a whole run, and the faults group starts only after it: at that rate the run would
  have ended some 66 minutes in, over the 60 that CI is held to. Two development loop decks of
  one core ran beside it for its first 21 minutes (made lowest in priority at 02:27 UTC).
- Cause: every process had the same priority, so the side runs that one bench starts beside its
  own (up to five at once in the step bench) took cores from the benches of one process each;
  signoff's eight slots count benches, not processes. The total processor time was not the
  limit; the loops' one transient each was.
- Fix: a bench's side runs start at niceness 10 (benches/lib/deck.tcl, deck::side_nice: the
  second and later decks of deck::ngspice_all, die::batch's decks beside its first, the noise
  estimate's process, the die table's figures beside the step's transients), and the model and
  step benches run at niceness 5 as a whole (benches/model.tcl): their decks are independent, and
  they take the cores that the loops, the power bench, the logic and the flow leave. Nothing that
  a bench measures changes; tests/test_deck.tcl's nice-1 reads each deck's own niceness.
- Run: W16, the record of runs.
