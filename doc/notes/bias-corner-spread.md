# bias: 22.3 uA at ff 27 C, over the +-10 % around 20 uA

- Seen: ib_vco 20.0 uA (tt 27 C), 18.4 uA (ss 27 C, -8 %), 22.3 uA (ff 27 C, +11.6 %)
  (benches/bias.sp). The plain beta multiplier read -13 % and +23 %.
- Cause: ib = 4 V_X / R_X; V_X barely moves between corners (0.749, 0.742, 0.740 V at ss, tt, ff in
  the prototype), because xma's bias, the beta multiplier's current, falls when
  its threshold rises; so R_X's corners (+13.8 %, -14.8 %) pass almost whole to ib.
- Tried: xma at w = 1, 2, 4 (the threshold's share of V_X): the ss-to-ff spread stayed at 20.9 to
  21.3 % of tt (27 C).
- Status: unmet at ff by 1.6 %. The loop's gains are ratios (R7) and do not move with it; the VCO's
  bands see +11.6 % of stage current at ff, where the core is fastest anyway.
- Run: benches/bias.sp at tt 27, ss 27, ff 27 C.
