# bbpd: its zero and the PFD's balance 18 to 35 ps apart in the loop

- Seen: the transistor loop settled 0.3 to 0.5 LSB of DAC code below the open-loop check's code at tt
  and ss (doc/notes/loop-settling.md, attempts 1 to 3). In a closed-loop run of the whole deck at tt
  (the loop bench's deck stopped at 0.8 us, with the pump's current into vp, up, dn and the PFD's and
  BBPD's internal inputs saved) the loop held fb 24 to 27 ps before ref at the pins with every BBPD
  decision early, the pump put -0.5 to -1.1 fC a cycle into vp, and the PFD's inverted fb came 16 ps
  before its inverted ref where the pins said 27: fb's edge (79 ps 10-90 % at tt, 103 at ss, from
  hk_pcount) reaches the PFD's latch 11 ps (tt) to 20 ps (ss) later than ref's ideal 16 ps edge.
- The deck benches/balance.sp (hk_pfd, hk_cp, hk_lpf to an ideal vcm and hk_bbpd, ref and fb as
  pulses with the loop's edges: ref 20 ps, fb 100 ps at tt, `--at trf=130p` at ss, 80p at ff) prints
  the pump's balance, the BBPD's zero and their gap. With the BBPD as it was (commit aa5ab61): gap
  +21.0 ps at tt, +35.7 ps at ss; with it mended (commit c93ae25): +1.1 ps at tt, +6.8 at ss, -1.6
  at ff. It needs a [[bench]] entry (cells hk_pfd, hk_cp, hk_lpf, hk_bbpd) to run under signoff, e.g.
  `signoff sim signoff/haakclk.toml balance --corner ss --at trf=130p`.
- Cause: the two detectors read the pins' edges differently. hk_pfd takes ref and fb through equal
  inverters, so a slow edge on one pin delays its side. hk_bbpd took ref straight onto its tail and
  fb through a minimum inverter, so fb's slow edge moved it far less. A deck of hk_pfd, hk_cp, hk_lpf
  (to an ideal vcm) and hk_bbpd alone, ref and fb as 50 MHz pulses, charge into vp over three cycles
  after four (the sweep that benches/balance.sp now makes): with ref 20 ps and fb 100 ps edges at tt the pump balances at fb - ref = -16.5 ps and
  the BBPD flips between 0 and +2.5 ps (18 ps apart, 1.7 fC a cycle); with both at 100 ps, -0.2 and
  +5 to +10 ps (8 ps apart). At ss with ref 20 and fb 130 ps, about 35 ps apart. In lock the BBPD
  holds the phase at its zero, so the pump carries I_cp times that distance each cycle, vp rests
  0.4 to 0.9 mV from vcm, and the DAC code settles 0.2 to 0.4 LSB from the code that the open-loop
  check (vp = vcm) finds. Besides, the check's fraction was taken along the secant of codes 3 apart
  (tt: 0.298 MHz a code), not the DAC's own step at the lock code (0.284 between 641 and 642).
- Fix: hk_bbpd's inputs are copies of hk_pfd's input inverters (w 2 / 1, 4 um of gate as load); the
  clock is that ref copy inverted once more, and the data path two inverters after the fb copy, the
  last long to match the clock inverter and the latch's decision. The pins' slews now shift both
  detectors alike. BBPD zero minus pump balance in the same deck, with the last inverter at l = 0.4:
  tt +1.5 ps (ref 20, fb 100 ps edges) and +1.5 (both 100); ss +5 (ref 20, fb 130) and +6 (both
  100); ff -1 (ref 20, fb 80). At l = 0.42: tt -1.3 and -0.2; ss +2.4 and +3.7; ff -4.3. At l = 0.45
  tt moved to -5.5 and ss past -10: the decision's timing is steep in that inverter's length, since
  fbn then crosses vcm while the latch regenerates. l = 0.42 narrows the worst case over corners
  (4.3 ps against 6), but its ss loop run (commit f04417f) missed early in two windows of 10 cycles
  while the bottom level wandered (loop-settling.md, attempt 5); in the loop the difference between
  0.4 and 0.42 is within the run's own scatter (vp_rest 0.16 / 0.07 mV at tt, 0.18 / 0.30 mV at ss).
  l = 0.4 is kept: its runs locked at tt and ss.
- The loop bench now prints vp's rest level in lock (vp_rest_mv), and its open-loop check runs the two
  codes that bracket the lock code (doc/notes/loop-settling.md, attempt 4).
- benches/bbpd.sp at l = 0.4: aperture -0.05 / -5.2 / +0.35 ps, resolve 0.46 / 0.61 / 0.33 ns at
  tt / ss / ff (`signoff sim signoff/haakclk.toml bbpd --corner tt`, and ss, ff; commit c93ae25). The
  static phase error at the pins now carries the skew of the pins' edges (fb 79 to 103 ps against the
  loop bench's 16 ps ref), 16 to 29 ps in the loop, where the BBPD alone had held 1 to 5 ps.
- The bench's window moved to x0 = -100 ps: fb's sine, at half ref's slope, puts the pins' edges 25 /
  58 / -1 ps after x0 at tt / ss / ff, so with x0 = -50 ps the first rising edge at ss came at +8 ps,
  past the new aperture, and no flip was found.
