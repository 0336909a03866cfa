# A project test that measured the machine's speed

- Seen: CI on commit c5496d4 (the submitted run of 2026-12-21, 3986 s of wall time) failed in
  `make test` on one of its 901 project tests, tests/test_figures_jobs.py's
  test_cpu_counts_the_pools_processes: the processor time counted for eight items of work was
  1.59 times that of four (the test asked 1.6 to 2.5). SIGNOFF PASS stood in the same run; only
  the project's test failed.
- Cause: the test compared two runs of the same work against each other, as though a loaded
  machine gave each the same processor time; under load (signoff's benches run beside the tests in
  `make test`) the same arithmetic took 2.0 s of processor time once and 1.2 s another time. Two
  other tests leaned on the wall clock the same way: die::batch's test asked five 0.3 s runs at
  once to end inside 1.2 s, and bench_cost's test asked the wall time to read 2.5 to 2.9 s.
- Fix: tests/test_figures_jobs.py: each worker returns its own processor time for its work, and
  the count's rise is checked against their sum (0.95 to 1.3 times it, and 0.5 s for the pool's
  start): a count of the parent alone, or of the work twice, still fails it (run against a
  cpu_seconds that leaves out the children: caught). tests/test_die.tcl: the stand-in ngspice
  marks itself running and logs how many runs are running at once; five jobs must show two to
  five at once, one job one alone: a count, not a time. tests/test_deck.tcl: the wall time is
  taken from 2.5 s up to 4.9 s, not half and not twice.
- Checked: the three files' tests passed three times on an idle machine and twice with ten busy
  loops beside them on 8 cores (2026-12-21, about 04:50 UTC).

**Run.** A development run of 2026-12-21, about 04:50 UTC, on the working tree that commit f723b99 took (the fix with this note), the project's tests.
