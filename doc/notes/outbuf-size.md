# hk_outbuf: the last stage's size

- The limit: edges (10 to 90 %) of at most 150 ps into 250 fF at ss 1.71 V 125 C.
- Chosen: the smallest last stage that keeps the ss rise near 100 ps, 50 ps under the limit: nfet
  W 16 um (gmid.csv nfet L=0.15 at Vgs 1.8 V: 440 uA/um, about 7 mA), pfet 2.5x the nfet (145 uA/um,
  3x weaker an um) so that rise and fall are near each other; three tapers of 3 before it.
- Run: scratch decks ob_tb.sp and ob_tb2.py (800 MHz, 250 fF, 2026-12-22), not kept: rise 97 ps at
  ss; power at tt, 800 MHz, with the load 1.04 mW (the load alone 0.65 mW). The committed bench that
  drives hk_outbuf is benches/dca.sp: `signoff sim signoff/haakclk.toml dca --corner ss`.
