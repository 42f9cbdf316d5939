# vco: the mux followed the first input instead of mixing

- Seen: the frequency hardly moved from C = 0.2 to 0.5 and then rose steeply (band 0, tt:
  532, 581, 792 MHz at C = 0.2, 0.5, 0.8, scratch v0); the paper's law rises evenly.
- Cause: ring B lags ring A by 90 degrees, so the near input of each mux switches about two stage
  delays before the far input. With fast edges the mux output moves by the near half's share,
  stalls, and crosses the next stage's threshold after the near input when C > 0.5 and after the
  far input when C < 0.5: a selector, not a mixer.
- Fix: the mux is the ring's slow stage. Each mux output carries a 20 fF cap_mim_m3_1 (with the 5 fF
  wire load) so that it ramps through both inputs' edges, and the inverter stages run at a higher
  current (heads 11.7x their line current against 1.95x for the mux halves) and twice the width,
  so they square the ramp up quickly. td in the law is then the mean of a slow mux and two fast
  inverters.
- Run: scratch v6: 343, 379, 406, 450, 509, 575, 771 MHz at C = 0, 0.2, .. 0.8, 1 (band 0, tt).
  The low bands still show a flat lower half at ff, -40 C (band 0: 278 MHz at C = 0.2 and 259 at
  0.5, scratch m_ff_-40): open, see the report of the vco bench.
- Later: the mux output keepers that the second order needed (vco-second-mode.md) made the mux
  select more again; the law's gap and what limits it: vco-law.md.

Scratch runs named here were decks and scripts outside the repository; they were not kept.
