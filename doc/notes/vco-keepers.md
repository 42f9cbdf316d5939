# vco: unstarved keepers latched the ring at low current

- Seen: with the cross-coupled keepers as separate inverters on vdd and vss (W 0.5 / 0.42 um),
  the ring stopped at a quarter of the nominal bias (scratch s27 scan, s = 0.25: all nodes
  at 0 V) and ran at every higher bias.
- Cause: an unstarved keeper is stronger than a starved stage at low current, so the latch wins
  over the ring's drive at the low bands.
- Fix: the keepers sit inside each stage's starved rails (hk_vco_inv shares the head and foot),
  at half the inverters' width, so they scale with the band current.
- Run: the same scan after the fix ran at s = 0.25 to 4 (217 to 1185 MHz at tt, C = 0.5).

Scratch runs named here were decks and scripts outside the repository; they were not kept.
