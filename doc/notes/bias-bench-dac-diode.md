# bias bench: ib_dac into an L = 12 diode where hk_dac's is L = 18

- Seen: benches/bias.sp loaded ib_dac with nfet w=0.42 l=12 m=341, while hk_dac's reference diode
  XMD is w=0.42 l=18 m=341 (its unit length went from 12 to 18 for the cells' output resistance,
  and the bench was not changed with it).
- Cause: the bench copies each receiving block's diode by hand.
- Fix: the bench's diode is hk_dac's, l=18. With the old cell the figures the issue quotes did not
  move at their precision: p_bias_mw 0.2995 (ff -40 C), startup_us 0.986 (ss -40 C), ib_spread_pct
  0.61 and 0.52 %.
- Run: `signoff sim signoff/haakclk.toml bias --corner ff --at temp=-40` (and ss), on the old cell
  (commit 673b79f) with the bench's new diode.
