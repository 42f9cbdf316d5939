# bbpd: its zero and the PFD's balance 18 to 35 ps apart in the loop

- Seen: the transistor loop settled 0.3 to 0.5 LSB of DAC code below the open-loop check's code at tt
  and ss (doc/notes/loop-settling.md, attempts 1 to 3). In a closed-loop run of the whole deck at tt
  (the loop bench's deck stopped at 0.8 us, with the pump's current into vp, up, dn and the PFD's and
  BBPD's internal inputs saved) the loop held fb 24 to 27 ps before ref at the pins with every BBPD
  decision early, the pump put -0.5 to -1.1 fC a cycle into vp, and the PFD's inverted fb came 16 ps
  before its inverted ref where the pins said 27: fb's edge (79 ps 10-90 % at tt, 103 at ss, from
  hk_pcount) reaches the PFD's latch 11 ps (tt) to 20 ps (ss) later than ref's ideal 16 ps edge.
- Cause: the two detectors read the pins' edges differently. hk_pfd takes ref and fb through equal
  inverters, so a slow edge on one pin delays its side. hk_bbpd took ref straight onto its tail and
  fb through a minimum inverter, so fb's slow edge moved it far less. A deck of hk_pfd, hk_cp, hk_lpf
  (to an ideal vcm) and hk_bbpd alone, ref and fb as 50 MHz pulses, charge into vp over three cycles
  after four: with ref 20 ps and fb 100 ps edges at tt the pump balances at fb - ref = -16.5 ps and
  the BBPD flips between 0 and +2.5 ps (18 ps apart, 1.7 fC a cycle); with both at 100 ps, -0.2 and
  +5 to +10 ps (8 ps apart). At ss with ref 20 and fb 130 ps, about 35 ps apart. In lock the BBPD
  holds the phase at its zero, so the pump carries I_cp times that distance each cycle, vp rests
  0.4 to 0.9 mV from vcm, and the DAC code settles 0.2 to 0.4 LSB from the code that the open-loop
  check (vp = vcm) finds. The rest of the offset at tt came from the check's fraction, taken along the
  secant of codes 3 apart rather than the DAC's own step at the lock code.
- Fix: hk_bbpd's inputs are copies of hk_pfd's input inverters (w 2 / 1, 4 um of gate as load); the
  clock is that ref copy inverted once more, and the data path two inverters after the fb copy, the
  last at l = 0.4 to match the clock inverter and the latch's decision. The pins' slews now shift
  both detectors alike: BBPD zero minus pump balance, same deck, at tt +1.5 ps (ref 20, fb 100 ps) and
  +1.5 ps (both 100 ps); ss +5 ps (ref 20, fb 130) and +6 ps (both 100); ff +2 ps (ref 20, fb 80).
  The loop bench now prints vp's rest level in lock (vp_rest_mv), and its open-loop check runs the two
  codes that bracket the lock code.
- benches/bbpd.sp: aperture -0.05 / -5.2 / +0.35 ps, resolve 0.46 / 0.61 / 0.33 ns at tt / ss / ff
  (`signoff sim signoff/haakclk.toml bbpd --corner tt`, and ss, ff). The bench's window moved to
  x0 = -100 ps: fb's sine, at half ref's slope, puts the pins' edges 25 / 58 / -1 ps after x0 at
  tt / ss / ff, so with x0 = -50 ps the first rising edge at ss came at +8 ps, past the new aperture,
  and no flip was found.
