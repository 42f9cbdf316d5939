# bias: PMOS of unequal width mirrored 20 % off

- Seen: outputs w=5.5 l=1 on the gate of xpb w=1.4 l=1 gave 20.0 uA for 6.34 uA in xpb, a ratio of
  3.15 where the widths say 3.93 (tt 27 C, Vds within 0.2 V of each other).
- Cause: the kit's pfet_01v8 is binned in W; 1.4 and 5.5 um fall in different bins, whose fitted
  parameters differ (also in their temperature behaviour: the slope changed from -0.149 to
  -0.122 %/K when the outputs became units).
- Fix: xpdd, xpb and the outputs are one unit, w=1.4 l=1, the outputs m=4; the five outputs agree
  within 0.6 % (benches/bias.sp ib_spread_pct, every corner).
- Run: benches/bias.sp at tt 27 C before and after.
