# vco: band 8 ran below band 7

- Seen: band 7 at 751 MHz and band 8 at 690 MHz (C = 0.5, tt, scratch n1).
- Cause: band3 multiplies every stage current by removing part of each line's PMOS diode; the first
  cut removed 66 % (x2.94 on paper) for 11 -> 11.76 units, 7 % above band 7, and the switch in the
  removed segment's source left it carrying less than its share with band3 low, so the real step
  was below 1.
- Fix: the removed part is 70 % (x3.4) and the switches twice as wide.
- Run: scratch n2: band 7 717 MHz, band 8 745 MHz (C = 0.5, tt, ideal currents).

## Again: band 8 below band 7 after the base went to 3 units

- Seen: with a base of 3 units (band 7 = 10 units, band 8 = 3 x 3.4 = 10.2 on paper) band 8 ran
  below band 7: 556 against 623 MHz at code 0, tt -40 C (signoff sim vco, scratch b2_tt).
- Cause: as above, the switch in the removed part's source drops, so band3's real step is below
  the widths' ratio; at 2 % on paper there was no margin left.
- Fix: band3's ratio set for about 1.2x between bands 7 and 8 in frequency, with the switches
  twice as wide; then, for the band overlap (vco-range.md), base 5 units and x3.2.
- Run: scratch bandstep.py s2 (base 3, x4.3: +10 % at tt -40 C, +6 % at ff 125 C) and the vco
  bench (scratch b8_*, b10_*): band 7 to 8 at code 0 461.8 to 552.6 MHz at tt 27 C; least overlap
  between bands 7 and 8 at tt -40, ss -40 and ss 125 C: 53, 55, 62 %.

Scratch runs named here were decks and scripts outside the repository; they were not kept.
