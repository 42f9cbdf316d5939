# bbpd bench: 'timestep too small' from pulse sources

- Seen: the first `benches/bbpd.sp` drove ref and fb from PULSE sources, fb with a period of
  2 (tref + dx) = 10.001 ns, so that its edge walks across ref's. ngspice 45 stopped at 277 ns with
  "Timestep too small; time = 2.76987e-07, timestep = 6.25e-24: trouble with node vfbi#branch", with a
  5 ps maximum step, with 80 ps edges instead of 40 ps, and with `.option minbreak=1e-14`
  (scratch bb_a_tt.sp, bb_b_tt.sp, 2026-12-22).
- Cause: the pulse's breakpoints, computed from a period that is not a round number of the time
  resolution, fall a few 1e-24 s from the simulator's time points late in the run.
- Fix: sine sources (2 V amplitude about vdd/2) squared by four CMOS inverters each: no breakpoints, the
  step is set by the truncation error alone, and the edges at the pins come from CMOS gates as they do in
  the loop (rise 50 to 55 ps, fall 32 ps, 10-90 %, tt). The pins' crossing times are measured in every
  cycle, so the chains' delays drop out.

Scratch runs named here were decks and scripts outside the repository; they were not kept.
