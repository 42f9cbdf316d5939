# bias: vcm wandered 180 mV under the charge pump's pulses; a dead-band buffer and 1.8 pF

- Seen: in the transistor loop (tt, N = 16) vcm went from 0.83 to 1.07 V over
  a few hundred ns and vp with it. In a block deck (hk_bias + hk_cp + hk_lpf + hk_v2i, ideal up/dn at
  50 MHz: both 200 ps, then up 1.2 ns for 0.5 us, then dn 1.2 ns for 0.5 us) vcm went from 0.66 to
  1.016 V at tt 27 C and rang for 0.3 us after each change.
- Cause: each pulse's charge (80 uA x 1 ns = 80 fC) goes through hk_lpf's R and C2 into vcm, and a
  1 ns phase error every cycle is 4 uA on average. vcm had 1.8 pF (40 mV a pulse) and a buffer whose
  sink and source sat off between vdd/2 +- 8 mV: each amplifier's output (0.45 uA into a 0.2 pF
  Miller capacitor) had to slew 0.2 to 0.6 V from off to on, 0.3 us, so vcm overshot the dead band by
  tens of mV, then the other side. With 40 pF alone it still went +-50 mV: the slew, not the
  capacitor, set it.
- Fix: a keeper with no dead band (an amplifier on vm = vdd/2 driving xmp against a fixed sink xms,
  lead-lag on xmp's gate), a 40 pF MOS capacitor on vcm, and the sink amplifier kept as a backstop
  at vm + 16 mV for DC loads past xms. xms sets the sinking range: w = 5 (4.5 uA at ss -40 C) left
  vcm 13.5 mV off; w = 8 passed (7.8 mV) but drew 0.305 mW at ff -40 C; w = 6.2 with the
  divider at 1 uA and the backstop's tail at minimum: 9.3 mV and 0.2996 mW. A larger lead
  resistor rang (l = 560, 1000: 14, 18 mV); a wide xmp (w = 32) with a smaller one was worse
  (24 to 28 mV): more gate on op for the same current swing.
- The ib outputs were not the path to the VCO's 20 mV: in the block deck g moved < 0.01 mV and
  ib_vco's diode < 0.01 mV before and after the fix (cycle-averaged I(ib_vco) within 6 ppm); the
  core's n1 moved 0.4 mV before, 0.04 mV after. The filtered node in hk_vco_core is not explained here.
- Then, for power (doc/notes/bias-power.md), xms became ib / 4 through a unit on g, which follows
  the pump's average (0.24 ib for 1.2 ns a cycle) at every corner; a copy of n1 had to be 8.5 uA
  at ff -40 C to give 5.3 uA at ss -40 C. At the crossing ss, res low, 125 C (ib 21.7 uA) vcm went
  10.5 mV off (the old cell: 8.8 mV, its xms from n1 larger when hot). The backstop's sink xmn
  cannot be turned off when hot: its gate on cannot fall below the tail node tn, a Vgs under vcm,
  so it conducts while xmp sources (13 uA at ff 125 C in the old cell, 20 uA now) and is part of
  the sinking range there. xmn at w=30 l=0.5: 9.3 mV at that crossing. A backstop pair of l = 4,
  which keeps on low enough to turn xmn off (4.6 uA at ff 125 C), left vcm 10.8 mV off at ss 125 C
  and 12.4 mV at ss, res low, 125 C: the hot corners lean on that conduction. Not kept.
- Left: the backstop conducts 20 uA against xmp at ff 125 C (within the power target: 0.2535 mW);
  a keeper whose sink covers the hot corners by itself would let it be turned off. vcm does not
  return within 20 ns of a pulse (18 ns after it, 7 mV off at ss -40 C, a
  keeper crossover near 5 MHz with 40 pF); a 2 ns error every cycle (8 uA) exceeds xms and meets
  the backstop at +16 mV; vcm_pulse_mv has 9 % to spare at ss -40 C.
- Now: vcm_pulse_mv / vcm_ret_mv / ib_pulse_ppm: tt 9.0 / 6.9 / 5 (-40 C), 5.5 / 3.9 / 4 (125 C);
  ss 9.1 / 7.0 / 7 (-40), 7.7 / 6.1 / 5 (125); ff 8.6 / 6.3 / 3 (-40), 4.2 / 2.4 / 2 (125).
- Run: `signoff sim signoff/haakclk.toml bias --corner ss` (and tt, ff), commit f9490d1; the
  crossing: `signoff sim benches/crossings.toml bias --corner ss_rclow`.
