# v2i: the tails ran out of headroom at vp = vcm - 0.3 V

- Seen: the first hk_v2i (pair w=5 l=0.5 x 8, tails of w=4 l=2 units at 4 uA each, R_deg 25 kOhm)
  lost 12.5 % of its tail current at vp = vcm - 0.3 V (I(ca) + I(cb) 20.1 against 23.0 uA at vcm) and
  its gain peaked to 35.8 uA/V there (scratch v2i_dc.sp, tt, 2026-12-22); the source of the vp side
  sat at 0.076 V.
- Cause: with vp at 0.6 V, the pair's V_GS (0.52 V at 3 uA) left the tail under it less than its
  saturation voltage; the nfet's threshold (about 0.5 V for wide devices) is most of vp's low end.
- Fix: a wide, short pair (16 x w=5 l=0.15: V_GS 0.49 V at 3 uA) and long, wide tails in weak
  inversion (units w=8 l=2 at 2.5 uA, saturated near 0.1 V); the tails' share went from 3/5 to 5/8 of
  the diode to make up for their lower V_DS, and R_deg to nine 2.5 kOhm units (22.5 kOhm) for 30 uA/V.
- Run: scratch v2i_dc.sp, 2026-12-22: sources at 0.107 / 0.114 / 0.141 V at the low end (tt / ss /
  ff); tail sum 23.2 to 24.5 uA over vcm +- 0.3 V at tt.

Scratch runs named here were decks and scripts outside the repository; they were not kept.
