# bias: start-up held the loops at false points; then the pfet card at l=20; then y's slew

- Seen: (1) with a second, threshold-referenced loop, its kick device (NMOS from the PMOS gate pg2
  to b2) held b2 next to pg2 and the loop at 1 uA with st high (runs/vco/bias4.sp, tt 27 C);
  (2) the beta multiplier's sense device (W = 4, L = 0.5 on n1) left st high at -40 C, where n1
  sits at 0.66 V, so the kick stayed on and the output read 3 uA (bias3 sweep);
  (3) a leaker pfet w=0.42 l=20 from vdd into n1 stopped every ss run: "Pclm = -0.00102 is not
  positive", BSIM4's parameter check on that bin (runs/bias2/vcmdc.py, ss -40 C);
  (4) with the Vgs/R loop, start-up took 0.98 us at ss -40 C against 0.65 us at tt: y climbs from
  0 to 0.97 V at 1.06 V/us, xpa's 1.9 uA into the 1.8 pF on y (runs/bias2/st.sp).
- Cause: (1) a kick between two nodes of the loop is a short between them while st is high; (2) the
  sense device was too weak against the pull-up at the cold threshold voltage; (3) the kit's pfet
  card is invalid at that length at ss; (4) at a fixed unity-gain frequency, y's slew rate is fixed
  too (both scale with xpa's current over the capacitor).
- Fix: (1), (2) the earlier kick-and-sense start-up is gone: xst, one pfet w=0.42 l=8 from vdd into
  n1 gated by enb, leaves the core no zero-current state (1.4 uA, reaching ib only through xma's
  bias); (3) l = 8; (4) not fixed: 0.98 us is inside the 1 us target at ss -40 C with 2 % to spare.
- Tried for (4): an NMOS from n1 into y, gated by g, to pre-charge y while g is high: it drew n1 down
  and start-up grew to 1.38 us (ss -40 C). Not kept.
- Run: benches/bias.sp startup_us: 0.65 (tt 27), 0.87 / 0.98 / 0.72 (ss 27 / -40 / 125),
  0.47 / 0.52 / 0.41 us (ff 27 / -40 / 125).
