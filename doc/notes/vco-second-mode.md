# vco: the rings held orders other than the wanted one

- Seen: the vco bench starts bands 0, 8 and 15 at codes 0, 512 and 1023 from a state of the
  unwanted order (ring B 90 degrees ahead of ring A, sampled from the wanted run's own waveform).
  With the first core, band 0 at code 1023 (C = 0.8) stayed at 621 MHz with B lagging A by
  339 degrees, against 413 MHz in the wanted mode (signoff sim vco, tt 27 C, mode_errors = 1).
  A wider scan of that core with ideal currents (scratch modetest.py core0, tt 27 C, starts with
  B 90, 21 and 180 degrees ahead) found, at band 0 only, stable states with B lagging A by 43, 138,
  167 and 337 degrees at 535 to 610 MHz for C = 0.75 to 0.85; the bench's old test (lag within
  45 degrees of 90) passed some of them, so it now also asks for the wanted run's frequency.
- Cause: two things.
  1. With an ideal mixer both quadrature orders (B lagging or leading by 90 degrees) are
     solutions: the far input lags the near one in the wanted order and leads it in the mirrored
     one, f = (1 + C)/(12 td) against (3 - C)/(12 td) for a linear interpolator. In a phase model
     of the two rings (each ring's rate set by the phase its mux adds) both are stable for any
     monotonic mixer; what holds the mirrored order unstable in this circuit is that the mux's
     drive falls when its halves fight (it returned in every case seen).
  2. The states that stayed were not quadrature states: the mux's p and n outputs were two
     independent starved ramps, and at low band and high C one ring's mux sat in a small swing
     while its halves fought (b1 between 0.06 and 0.78 V in the 339-degree state, against 0 to
     1.29 V in the wanted one); the next stage still switched on that swing, so the rings found
     other phase relations.
- Fix: a starved cross-coupled keeper on each mux output pair (hk_vco_keep, 6 MOSFETs a ring, on
  line i), so the mux outputs stay complementary and swing fully. Keeper head 0.1x a stage (W 4):
  ss 125 C still held states at 5, 175, 187 and 353 degrees at band 0, C = 0.8 and 0.9 (q5);
  0.2x (W 8): ss 125 C clean, ff 125 C band 0 drifted 6 % fast at C = 0.8 and held no fixed order
  at C = 0.9 (va); 0.3x (W 12): every start returned (vf1). A start input (st) was not needed.
  Cost: the keeper makes the mux select more than mix (doc/notes/vco-law.md).
- Run: scratch modeall.sh vf1 and modeall2.sh final (ideal currents): bands 0, 8, 15 at
  C = 0.2, 0.5, 0.8, 0.9, starts with B 90, 21 and 180 degrees ahead, at tt 27 C and ss, tt, ff at
  -40 and 125 C, 36 starts each (252 for the committed core): every start back in the wanted order
  (B lagging A by 90 +- 10 degrees) within 2 to 3 periods; all but four within 1 % of the wanted
  run's frequency: three at 1.1 to 1.6 % (band 0, C = 0.8 and 0.9, tt 27 and ff -40 C: the slow
  settling of vco-settling.md) and one with too few crossings in the scan's window (running at
  195 MHz, 90 degrees). The vco bench (mode_errors, 10 starts a run, 5 % and 10 degrees): 0 at tt,
  ss, ff, -40 and 125 C and tt 27 C (signoff sim signoff/haakclk.toml vco --corner tt|ss|ff,
  scratch b10_*).

Scratch runs named here were decks and scripts outside the repository; they were not kept.
