# vco: ca and cb too low for the DAC at -40 C

- Seen: at tt, -40 C the vco bench read C = 0.47, 0.70, 0.80 at DAC codes 0, 512, 1023 and
  I(ca) + I(cb) = 62 uA (120 uA at 125 C); band 0 at code 0 ran at 125 MHz (signoff sim vco tt,
  -40 C). An operating point (scratch dacop.sp, code 0) showed cb at 0.85 V and the DAC sinking
  20 uA of its 75 uA from cb.
- Cause: the core's ca/cb diodes (pfet L = 0.15, W = 20) need |Vgs| ~ 0.95 V at -40 C, so ca and cb
  sit near vdd - 0.95 V, below the interface's vdd - 0.75 V; hk_dac's PMOS switches to cb (gate at
  0 V, source at cb) are then nearly off.
- Fix, partial: the diodes are 4x wider (W = 80, weak inversion); cb rose to 0.91 V and the DAC
  sinks 27 uA of its share at -40 C (dacop.sp). Not enough: a PMOS diode of this kit cannot hold
  vdd - 0.75 V at -40 C. Open for the lead: either hk_dac's switches accept ca, cb near
  vdd - 0.95 V (NMOS-only steering), or the core holds ca with a level-shifted diode (a PMOS whose
  gate is driven from ca through an NMOS follower), which needs a change of the interface's level.
- Run: scratch dacop.sp at -40, 27, 125 C (tt).

Scratch runs named here were decks and scripts outside the repository; they were not kept.
