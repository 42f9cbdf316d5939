# bias: vcm wandered 180 mV under the charge pump's pulses; a dead-band buffer and 1.8 pF

- Seen: in the transistor loop (tt, N = 16, runs/lead/b7/diag.txt) vcm went from 0.83 to 1.07 V over
  a few hundred ns and vp with it. In a block deck (hk_bias + hk_cp + hk_lpf + hk_v2i, ideal up/dn at
  50 MHz: both 200 ps, then up 1.2 ns for 0.5 us, then dn 1.2 ns for 0.5 us) vcm went from 0.66 to
  1.016 V at tt 27 C and rang for 0.3 us after each change (runs/bias3 b0tt).
- Cause: each pulse's charge (80 uA x 1 ns = 80 fC) goes through hk_lpf's R and C2 into vcm, and a
  1 ns phase error every cycle is 4 uA on average. vcm had 1.8 pF (40 mV a pulse) and a buffer whose
  sink and source sat off between vdd/2 +- 8 mV: each amplifier's output (0.45 uA into a 0.2 pF
  Miller capacitor) had to slew 0.2 to 0.6 V from off to on, 0.3 us, so vcm overshot the dead band by
  tens of mV, then the other side. With 40 pF alone it still went +-50 mV (b1tt): the slew, not the
  capacitor, set it.
- Fix: a keeper with no dead band (an amplifier on vm = vdd/2 driving xmp against a fixed sink xms,
  lead-lag on xmp's gate), a 40 pF MOS capacitor on vcm, and the sink amplifier kept as a backstop
  at vm + 16 mV for DC loads past xms. xms sets the sinking range: w = 5 (4.5 uA at ss -40 C) left
  vcm 13.5 mV off (p7); w = 8 passed (7.8 mV) but drew 0.305 mW at ff -40 C; w = 6.2 with the
  divider at 1 uA and the backstop's tail at minimum: 9.3 mV and 0.2996 mW (p15). A larger lead
  resistor rang (l = 560, 1000: 14, 18 mV, p8, p9); a wide xmp (w = 32) with a smaller one was worse
  (24 to 28 mV, p10, p11): more gate on op for the same current swing.
- The ib outputs were not the path to the VCO's 20 mV: in the block deck g moved < 0.01 mV and
  ib_vco's diode < 0.01 mV before and after the fix (cycle-averaged I(ib_vco) within 6 ppm); the
  core's n1 moved 0.4 mV before, 0.04 mV after. The filtered node in hk_vco_core is not explained here.
- Left: vcm does not return within 20 ns of a pulse (18 ns after it, 7.5 mV off at ss -40 C, a
  keeper crossover near 5 MHz with 40 pF); bias power at ff -40 C has 0.4 uW to spare; start-up at
  ss -40 C is 0.986 us (1 us limit); a 2 ns error every cycle (8 uA) exceeds xms and meets the
  backstop at +16 mV.
- Run: benches/bias.sp vcm_pulse_mv / vcm_ret_mv / ib_pulse_ppm: tt 8.2 / 6.1 / 4 (-40 C),
  5.8 / 4.1 / 5 (125 C); ss 9.3 / 7.5 / 5 (-40), 7.3 / 5.7 / 6 (125); ff 7.1 / 4.6 / 3 (-40),
  4.4 / 2.5 / 4 (125). Block deck: runs/bias3/pat.sp, run.sh, an2.py.
