# loop: the warm start did not settle within the run

- Seen: the first closure on behavioural blocks (all hkb_, tt, N = 16, predicted band 11 and code
  519) held frequency lock but ended with fb 440 to 530 ps from ref and every BBPD decision early;
  the code had walked 12 LSB up during the gear-1 phase and tracking (1/1024 LSB a cycle) could not
  bring it back within the run.
- Cause: two. (1) The divider's phase at t = 0 is arbitrary, up to half a reference period from
  ref; the proportional path alone (a type-I loop with f_c near 0.8 MHz) takes 1 to 1.5 us to pull
  that in, and during the pull-in the BBPD reports the sign of the phase transient, not of the
  frequency error, so the integral path walked the wrong way. (2) Without an acquisition gear, the
  tracking gain takes about 20 us a LSB, far past the 6 us budget of R1.
- Fix: (1) a phase-aligned start in the bench: the first fb edge does not depend on ref (the PFD
  sees no edge before it), so a 45 ns run without ref finds it and ref's first edge is placed there.
  (2) hk_ctrl's GEAR[2], the acquisition schedule of architecture section 6, in the logic: a
  32-cycle hold while the proportional path settles, 16 cycles of 1 LSB, 48 of 1/16 LSB, then the
  tracking gear; tests in rtl/tests/tb_hk_ctrl.sv.
- Run: scratch b1 (behavioural, tt): locked, 35 ps, spur -56 dBc.

## Second round: gear 1 overshot from the warm start

- Seen: with the schedule shortened for the run budget (hold 16, gear 1 LSB for 8, 1/16 LSB for 32
  cycles), the behavioural loop ended 3.5 LSB above its lock code, fb 340 ps early (scratch b6, tt).
- Cause: the phase answers a code step only through the proportional path's time constant (about
  10 reference cycles), so 8 cycles of 1 LSB a cycle ran the code 8 LSB up before the BBPD's sign
  turned; 32 cycles of 1/16 LSB take back only 2 LSB.
- Fix: from a warm start the 1 LSB gear is left out: hold 16 cycles, 1/16 LSB for 40, then tracking.
  The fit's frequency is measured over 20 VCO cycles from the sixth, and refined by two secant steps.
- Run: scratch b6 after the fix (behavioural, tt): locked, 9.7 ps, spur -62.5 dBc.

## Third round: the loop closed while the VCO was still starting

- Seen: with the open-loop check's code (2026-12-22, wt_tt and wt_ss, stop at 1.9 us), the phase
  error met its limit at tt (75 ps) and ss (47 ps), but locked = 0 at both: the offset was still
  settling through the locked window (tt 134, 95, 75 ps; ss 108, 61, 47 ps), a drift of 59 and 61 ps
  against the bench's 50 ps.
- Cause: the loop closed at the logic's boot, about 2 ns into the run, while the VCO was still
  rising from its start state (about 120 ns, loop-fit-numerics.md): the phase fell 2.5 to 3.4 ns
  behind in the first 60 ns, and the proportional path (time constant about 0.25 us) was still
  pulling that in at 1 us (an earlier run at tt, wt_tt with the 60 to 140 ns open-loop window: the offset peaked near 3.4 ns at 60 ns and decayed with about 0.25 us).
- Fix: the bench closes the loop at 150 ns. hk_ctrl is written in open loop at t = 0 (prop_en low,
  the DAC at the warm-start code), the wrapper pauses its boot clock for 150 ns (a new `HK_DELAY`
  line of hk_ctrl_init.vh) and then writes CTRL out of open loop; the acquisition schedule starts
  at prop_en's rise, and ref's first edge is put on the first fb edge after it. The locked window
  moves to 1.0 to 1.6 us, the step to 1.6 us; the run still stops at 1.9 us.

Scratch runs named here were decks and scripts outside the repository; they were not kept.
