# Time of the CI run

- `.ci/run` on a clean clone of the committed benches (2026-12-24, 8 cores, machine otherwise idle):
  1164 s (19.4 minutes), SIGNOFF OPEN, exit 0.

- `.ci/run` on a clean clone (2026-12-24, 8 cores, with other simulations sharing the machine):
  1675 s (28 minutes), SIGNOFF OPEN. The spec group takes most of it (about 12 minutes: six wake runs
  of about 6 minutes of CPU each beside 30 mismatch samples of vout), then the planted fault (six
  more wake runs, about 9 minutes).
- A local `signoff run signoff/retreg.toml` before it: spec 701 s, faults 528 s.
- The wake runs set the time: with the time-step guides of notes/seq-sim-miscount.md each took over
  13 minutes of CPU, which would take the run past the 40-minute budget.
