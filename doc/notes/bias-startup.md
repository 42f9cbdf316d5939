# bias: start-up held the loops at false points; then the pfet card at l=20; then y's slew

- Seen: (1) with a second, threshold-referenced loop, its kick device (NMOS from the PMOS gate pg2
  to b2) held b2 next to pg2 and the loop at 1 uA with st high (tt 27 C);
  (2) the beta multiplier's sense device (W = 4, L = 0.5 on n1) left st high at -40 C, where n1
  sits at 0.66 V, so the kick stayed on and the output read 3 uA;
  (3) a leaker pfet w=0.42 l=20 from vdd into n1 stopped every ss run: "Pclm = -0.00102 is not
  positive", BSIM4's parameter check on that bin (ss -40 C);
  (4) with the Vgs/R loop, start-up took 0.986 us at ss -40 C against 0.65 us at tt: y climbs from
  0 to 0.97 V at 1.06 V/us, xpa's current into the 1.8 pF on y, while g (floating at 1.1 V with
  en low) kept every output off until y reached xmc's threshold.
- Cause: (1) a kick between two nodes of the loop is a short between them while st is high; (2) the
  sense device was too weak against the pull-up at the cold threshold voltage; (3) the kit's pfet
  card is invalid at that length at ss; (4) at a fixed unity-gain frequency, y's slew rate is fixed
  too (both scale with xpa's current over the capacitor).
- Fix: (1), (2) the earlier kick-and-sense start-up is gone: xst, weak pfets from vdd into n1 gated
  by enb, leave the core no zero-current state; (3) l = 8; (4) a follower xyf (gate g, through xys
  from vdd) lifts y while g is high, and xpg holds g at vdd with en low, so y starts near xmc's
  turn-on and only the last 0.1 to 0.2 V is slewed by xpa. It goes off by itself once g falls.
- Tried for (4): an NMOS from n1 into y, gated by g: it drew n1 down and start-up grew to 1.38 us
  (ss -40 C). The follower alone, with g left floating at 1.1 V: 0.73 us (it lifted y to 0.3 V only).
- Now: startup_us 0.753 (ss -40 C), 0.583 (ss 125), 0.476 / 0.454 (tt -40 / 125), 0.317 / 0.329
  (ff -40 / 125), with y's capacitor doubled for the loop's phase margin; stop_us under 10 ns.
- Run: `signoff sim signoff/haakclk.toml bias --corner ss` (and tt, ff), commit f9490d1.
