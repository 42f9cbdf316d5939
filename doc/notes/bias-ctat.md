# bias: no room for the CTAT leg at 1.8 V, then a Vgs/R loop through a PMOS pass device

- Seen: the threshold-referenced loop (Vgs of Q1 across a res_high_po, followed by Q2 into a PMOS
  diode) settled with Q2's drain 10 mV above its source and its current rising with temperature
  (6.5, 7.1, 7.8 uA at -40, 27, 125 C). The plain beta multiplier left
  in its place rose +38 % from -40 to 125 C (+0.23 %/K), and with it the VCO at
  band 8, code 512 moved +0.185 %/K at tt (615, 753, 845 MHz) and stopped at ss -40 C.
- Cause: pfet_01v8 at L = 1 needs |Vgs| ~ 1.3 V at a few uA (sizing/gmid.csv pfet L=1.0), Q1 ~ 0.7 V,
  so a PMOS diode on top of an NMOS follower leaves nothing at 1.71 V. And the VCO core itself runs
  faster when hot at a fixed current: +0.06 %/K (tt), +0.04 (ss), +0.12 (ff), with f rising only as
  I^0.3 to I^0.7 (an ideal 20 uA, and ideal ca, cb at 50 uA each), so even a flat current
  fails at ff: the bias has to fall, about -0.15 %/K.
- Tried: a resistor from the beta multiplier's diode node to vss (I = I_PTAT + Vgs/Rc in one loop):
  with the CTAT share the VCO needs (~0.6 to 0.8) the positive-feedback gain of the core exceeds 1
  and the sweep found different solutions from op and from .dc.
- Fix: the beta multiplier stays the core and biases xma; a Vgs/R loop copies xma's Vgs onto a
  res_high_po through a PMOS pass device (xpb), with NMOS-only sensing (xma, then xmc into the diode
  xpdd), so no stack of a PMOS and an NMOS threshold is needed. ib falls -0.148 %/K at every corner;
  the slope is set by xma's density (w = 2, 3, 4, 6 at l = 0.5: -0.122, -0.134, -0.140, -0.148 %/K).
- Run: benches/bias.sp at tt, ss, ff; VCO drift in a deck of hk_bias, hk_dac, hk_v2i and
  hk_vco_core (band 8, code 512, vp = vcm, 9 runs): -40..27 / 27..125 C
  +0.034 / -0.009 %/K (tt), +0.049 / -0.024 (ss), -0.034 / +0.085 (ff).
