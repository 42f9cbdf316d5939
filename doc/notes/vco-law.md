# vco: the tuning curve against the paper's law

Not a design failure of a limit (tuning_law is reported, with no limit); the attempts and what
limits the figure.

- Seen: law_error_pct 25 to 32 % with the first core (signoff sim vco, 2026-12-22), 32 to 37 %
  after the mux keepers (scratch b10_*; 36.8 % at tt 27 C). At tt 27 C, band 8, ideal ca, cb:
  507, 539, 562, 583, 616, 667, 761, 899, 1205 MHz at C = 0, 1/8, .. 1, against the equation
  with td = 131 ps: 637 .. 1275 MHz. The curve is flat below C = 0.5 and steep above 0.8; the gap
  is largest at C = 0.5 (616 against 956 MHz).
- Cause: the mux is two push-pull starved inverters on one node, not a current-mode mixer. In the
  wanted order the near input switches a quarter period before the far one; until the far one
  follows, the two halves fight. For C < 0.5 the near half is the weaker and cannot move the
  output, which waits for the far input: the mux mostly selects the far input, and f rises
  only 21 % from C = 0 to 0.5 (the law: 50 %). For C > 0.5 the near half moves the output at
  (2C - 1) of the current, and any far current at all slows the ring (1205 MHz at C = 1, 899 at
  C = 0.875). The output keeper that the second order needed (vco-second-mode.md) adds to the
  fight, so the curve got flatter with it.
  The paper's law assumes a linear mixer (its SCFL mux sums currents into resistors).
- Changed: the stage bench now measures td in the three-stage loop of the law's upper end
  (C = 1: the near half carries the mux's whole current) and is driven at the ring's own frequency
  at C = 1; before, it ran at C = 0.5 with both halves on one input, driven at the C = 0.5
  frequency, and its td read 14 % short of the ring's at C = 1 (1355 against 1186 MHz, first core).
  Now f(C = 1) is 5 % under the equation (1205 against 1275 MHz); the rest of the gap is the shape.
- Not done: a current-mode mux (NMOS pairs steering C and 1 - C of one tail into a shared load,
  as in the paper) would follow the law, but needs a load whose swing tracks the band current
  and a level that the next CMOS stage switches on; not tried in this round.
- Run: signoff sim signoff/haakclk.toml vco --corner tt --at temp=27 (scratch b10_tt27),
  doc/plots/tuning_tt.png.

Scratch runs named here were decks and scripts outside the repository; they were not kept.
