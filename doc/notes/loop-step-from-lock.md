# loop: the step response measured from lock

- Seen: with hk_dac's and hk_v2i's reference filters (commit 16c6eb9), `signoff sim
  signoff/haakclk.toml loop --corner ff` read step_match 22.81 % against 20 (19.28 % in the clean-clone
  CI run of 4843fac); tt 4.15 % (commit 8c93226), ss 12.83 %.
- Cause: the step deck started from the open-loop check's code and was compared with the first pass,
  which starts there too; at ff that code lay 0.69 LSB under the secant's lock code (745.032 against
  745.717: the ff open-loop estimate's known offset, doc/notes/loop-lean-decks.md), so the transistors
  answered the step while still pulling in, and the model's step run, which puts its own lock at the
  code it is given, answered it from lock.
- Fix: the step deck starts from the secant's lock code, as the locked deck does, and its response is
  read against the locked deck over the same reference edges; the model's step run is given the same
  code. The step deck now runs beside the locked and pull-in decks, after the passes; the pull-in sets
  the run's end as before.
- Runs (`signoff sim signoff/haakclk.toml loop --corner C`, commit d08c35f, the three corners side by
  side): step_match 10.05 % (tt), 15.97 % (ss), 10.52 % (ff); locked = 1 and lol_after_step = 0 at
  every corner; the pull-in back within 10 ps of the zero at cycles 94, 91 and 99; runs of 36.3 (tt),
  34.8 (ss) and 41.4 minutes (ff).
