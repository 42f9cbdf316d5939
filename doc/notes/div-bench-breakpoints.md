# div: the divider bench stopped with "timestep too small"

- Seen: benches/divider.sp stopped at 291.75 ns ("trouble with node vck2#branch") at tt and ss,
  and, once ck2 was given a pulse count (PULSE's eighth field, NP = 150), at 467.82 ns
  ("vmc2#branch") even with mc2 held at 0 V (scratch t480*, 2026-12-22).
- Cause: in the first case an edge of mc2 and an edge of ck2 began within a few picoseconds of each
  other; ngspice 45 could not place both breakpoints. In the second the pulse count itself: after
  the last pulse, the source's breakpoints went wrong. The same deck without the count ran through.
- Fix: no pulse count. Every source edge is kept apart from the others: p0, p1 and s change
  0.70 ns after a ck rising edge, mc2 switches in the middle of ck2's high phase. The 1.2 GHz
  prescaler runs as a second transient, with the 800 MHz clock altered to a flat pulse, and ck2
  flat during the first; this also shortens the 800 MHz run.
- Run: benches/divider.sp at tt, ss, ff through `signoff sim` (scratch div.toml), 2026-12-22:
  both transients reach their stop time.

Scratch runs named here were decks and scripts outside the repository; they were not kept.
