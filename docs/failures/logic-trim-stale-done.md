# The sequencer skipped the second trim

- Seen: in the logic bench's hop cases the loop reported lock at the new channel while the trim
  was still at its first block (gain word 0 in the first version, 904 ppm off in lock).
- Cause: dac_trim keeps done = 1 after it ends, and clears it only in its first cycle of the next
  run; the sequencer's TRIM state read done in that same first cycle and left at once.
- Fix: seq leaves TRIM on trim_done only from its second cycle there (cnt != 0).

**Run.** A development run of 2026-12-19, before 07:11 UTC, on the working tree that commit e202a1a took (the fix with this note), logic.
