# model: a run takes twice the plan's time

- Seen: `signoff sim signoff/haakclk.toml model --corner tt --at ndiv=16` took 707 s (commit
  0827ea2) against architecture section 4's 4 minutes a run; a first run under `minutes = 10` was
  stopped by signoff. Parts, two decks at a time: measurements 40 s; the jitter transfer 2 x 96 s
  (eight runs of 4.4 us); lock from reset (up to 40 us), the two residual runs (up to 16 us each),
  the temperature ramp (10.5 us) and the noise budget (130 s) the rest.
- Cause: the logic's co-simulation. 0.5 us of the transfer deck at ss took 4.9 s, and 1.6 s with
  the d_cosim instance taken out: Icarus is called at every analog time point (about 60 000 a us,
  the oscillator's edges bounded to 0.25 ps). A 40 ps ceiling with 25 steps a cycle saved 22 % and
  moved the lock point by 130 ps (the integration's error no longer matched osc_error's), so it
  was not kept. Every point of a 20 us run also wrote 1.1 GB of waveforms: long runs now write a
  1 ns grid.
- Not fixed: the remedies left are Verilator for the co-simulation (toolnotes: one input and one
  output vector), or lock runs that stop at the ladder's bottom rather than at the lock flag.
  At ff the same bench ran past 15 minutes (`signoff sim signoff/haakclk.toml model --corner ff
  --at ndiv=16`, commit b4db152: the temperature ramp still running at 15 minutes, after the
  transfer, the noise budget, the reset and residual runs). The bench's `minutes` is 20.
