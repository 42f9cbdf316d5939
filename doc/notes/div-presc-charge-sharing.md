# div: the prescaler never divided by 3 (charge sharing into the TSPC first stage)

- Seen: the first hk_presc divided by 2 with mc = 1 as with mc = 0 (scratch dbg.sp, tt, 800 MHz,
  2026-12-22): while ck was high, x1 (FF1's first-stage node) rose to 0.75 V, y1 discharged and a
  was set one cycle early.
- Cause: the clock pmos sat at the vdd end of the three-pmos stack (ck, a, mc||q). With ck high
  the stack's inner nodes stay charged to vdd; when a and q fall just after the ck edge, those nodes
  share their charge with x1, which the evaluate stage then reads as a 1.
- Fix: the clock pmos next to x1 (and next to x2 in FF2), so that with ck high the stack is cut off
  from the node; the stack's own nodes may float without reaching it.
- Run: scratch presc_t.sp after the fix, 8 fF on q: /2 and /3 exact at tt 800 MHz, and at ss
  1.71 V 125 C up to 2.5 GHz (0.4 ns period); benches/divider.sp run 2 (1.2 GHz, 15 fF on q):
  presc_fmax_ok = 1 at tt, ss and ff.

Scratch runs named here were decks and scripts outside the repository; they were not kept.
