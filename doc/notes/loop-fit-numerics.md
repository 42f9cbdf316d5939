# loop: the fit's lock code missed the loop deck's by about 45 codes

- Seen: `make lock-typ` at tt (2026-12-22, scratch locktyp6.txt, 15.0 min) gave locked = 0,
  phase error 3490 ps, spur -20.2 dBc, power 4.478 mW, f_out 800.9 MHz. The fit had chosen band 10
  and code 588; in the loop the ref-to-fb offset settled near -3 ns with vp at 0.72 V (vcm 0.90 V):
  the proportional path held a static frequency error of about 1.5 %, and the acquisition
  schedule (32 cycles of 1/16 LSB, 2 LSB at most) and the tracking gear (k/1024 LSB a cycle) move
  the code far too little to take it up (588 to 586 over the run).
- Cause 1, the simulator: the ring's simulated frequency depends on the transient's step ceiling.
  The fit's VCO deck at band 10, code 589, with signoff's ngspice start-up file, ran at 808.2 MHz
  with a 5 ps ceiling, 800.1 MHz with 10 ps and 812.4 MHz with 25 ps (scratch tmax). The fit ran
  at 10 ps, the loop deck at 25 ps (TMAX): about 12 MHz, 45 codes at 0.27 MHz a code.
- Cause 2, the deck: the fit's deck holds only the VCO and its bias, with lumped tap loads; the
  loop deck's VCO sees the real prescaler, the duty-cycle path and the step pattern of the whole
  deck. Manual reruns must also set SPICE_USERINIT_DIR to signoff's run folder, as signoff does:
  without its start-up file the same fit deck gave 795.7 MHz instead of 800.1 MHz.
- Fix: the fit runs at the loop's step ceiling (TMAX = 25 ps), and its predicted code is checked on
  the whole loop deck open loop (hk_ctrl's open-loop bit: prop_en low, D at the override, no ref):
  the VCO tap's edges are counted from 60 to 140 ns, and up to two secant steps correct the code
  (the first along the fit's local slope, the next along the open-loop points' own secant), the
  code being read off the open-loop points that bracket N f_ref. A first form that took every step
  along the fit's local slope oscillated (scratch runs: 544 -> 798.7 MHz, 548 -> 799.1, 551 -> 801.2;
  the fit's slope from two close codes was noisy).
- Limit of the fix: the open-loop frequency scatters by about 1 MHz (3 codes) between runs of
  nearby codes; the proportional path holds 1 ns of offset for about 4 MHz, so the lock criterion
  (|offset| < 1 ns) has a margin of about 3 MHz over that scatter.

## Second round: the open-loop window read the VCO before it had settled

- Seen: with the open-loop check (and bypass off), the loop at tt locked (locked = 1, 2026-12-22,
  wt_tt) but held a static offset of -413 ps (phase error over its 100 ps limit), at ss -577 ps
  (locked = 0, drift 60 ps). The offset settled exponentially (time constant about 0.2 us) to a
  value that, at that time constant, means a residual of about 1.7 MHz (0.2 %), about 6 codes: more
  than the acquisition's 32 cycles of 1/16 LSB take up.
- Cause: the VCO in the whole deck rises from its start state for about 120 ns. At tt, band 10,
  code 566, open loop over 400 ns (scratch scr_ol): 792.5 MHz in 40 to 80 ns, 801.0 in 80 to
  120, then 801.9 +- 0.1 MHz to 400 ns; the check's 60 to 140 ns window had read 800.3 MHz.
- Fix: the window is 120 to 200 ns. The loop run stops at 1.9 us (20 reference cycles after the
  step, against 30) to pay for the longer checks.

Scratch runs named here were decks and scripts outside the repository; they were not kept.
