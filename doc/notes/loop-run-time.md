# loop: the transistor deck ran at about 14 minutes a simulated microsecond

- Seen: the whole transistor deck (hk_afe, about 620 MOSFETs, hk_ctrl in d_cosim, tt) ran 100 ns in
  86 s: 7145 accepted and 2684 rejected time points, 40624 Newton iterations, about 2.1 ms an
  iteration (scratch A.sp, 2026-12-22, machine load about 5). A 5 us run, the plan's timeline
  (step at 3.5 us), would take over an hour against R1's 23 minutes.
- Cause: the cost of an iteration is the kit's BSIM4 evaluation of every MOSFET (about 3.5 us each
  here, against the 2 us of the tool notes); the steps are set by the edges of the rings, the
  divider and the output path rather than by the 25 ps ceiling, so raising the ceiling or trtol
  changed nothing (trtol 12: the same 7145 / 2684 points). KLU in place of Sparse 1.3 was no faster.
- Fix: (1) solver options: reltol 2e-3, vntol 1e-5, abstol 1e-10 and bypass cut the points to 5401
  accepted and 1289 rejected, and the time to 48 s (scratch G.sp); gear integration was
  slower (98 s). (2) a shorter timeline: the acquisition schedule of hk_ctrl is 16 + 8 + 32 cycles
  from a phase-aligned warm start, the locked window 1.2 to 2.0 us, the step at 2.0 us, the stop at
  2.6 us. The loop bench's run time is printed in its log and in `make test`.
- Still open: the deck is about 620 MOSFETs against the plan's 550; the output path (hk_dca,
  hk_outbuf, hk_dcd, about 120) is a fifth of the cost.

## Second round: the output path cost three quarters of the run

- Seen: with the VCO's second round and the new bias the deck ran slower again, about 10 minutes a
  simulated microsecond, and make lock-typ was stopped at its 23 minutes twice (2026-12-22). On 100 ns
  of the deck at tt (scratch sp2): every leaf on transistors 75 s of analysis, 5962 accepted and
  1813 rejected points, 33208 iterations; hk_dca replaced by a wire 31 s; hk_dca, hk_outbuf and
  hk_dcd replaced 19.5 s, 4253 accepted and 77 rejected points.
- Cause: hk_dca's MOS varactors on slowly ramping nodes (the solver rejects step after step there),
  and to a lesser degree hk_outbuf's large last stage into 250 fF.
- Fix: hk_dca redesigned with linear switched capacitors (see the dca notes of that round).

## Third round: ngspice's XSPICE trtol, and a comparison that was not one

- Seen: the "hk_dca replaced by a wire" deck of the second round was not a fair reference: its ring
  had stopped after 6 ns (scratch decks, doc/notes/dca-loop-cost.md); with the ring running, hk_dca
  reduced to an idle inverter still needed about 1600 rejected points and 31000 iterations a 100 ns.
  The log of every loop deck says "Reducing trtol to 1 for xspice 'A' devices".
- Cause: ngspice forces trtol (the truncation-error tolerance, default 7) down to 1 for the whole
  circuit when any XSPICE device is present (the bridges and d_cosim), unless the control variable
  xtrtol is set; .options trtol has no effect there.
- Fix: `set xtrtol=7` in the loop deck: 100 ns at tt went from 33208 iterations, 5962 accepted and
  1813 rejected points to 21685, 4250 and 124 (scratch xtr7.sp, 2026-12-22); the steps are
  now set by the 25 ps ceiling.

Scratch runs named here were decks and scripts outside the repository; they were not kept.
