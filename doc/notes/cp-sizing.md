# hk_cp: the figures behind its sizes

- The pmos source is 49 fingers, 4.08x its diode: the 2 % over 4 pays for its lower V_SD (0.7 V
  against the diode's 1.14 V) and the sink's higher V_DS.
- The replica buffer's nmos pair needs vp above about 0.75 V at tt (its tail's drain at 0.22 V with vp
  at vcm); below that vx lags vp, which matters only during acquisition. In lock (hk_lpf to vcm,
  300 ps phase steps) vx stays within 60 mV of vp at tt, ss and ff.
- I_up / I_dn in uA, DC with the switches held, at vp = vcm - 0.3, vcm, vcm + 0.3 V:

| corner | vcm - 0.3 | vcm | vcm + 0.3 | worst mismatch |
|---|---|---|---|---|
| tt | 80.07 / 78.57 | 79.94 / 79.52 | 79.37 / 79.68 | 1.9 % |
| ss 1.71 V 125 C | 80.45 / 77.82 | 80.29 / 79.05 | 79.55 / 79.23 | 3.3 % |
| ff 1.89 V -40 C | 80.05 / 78.89 | 79.90 / 79.94 | 79.40 / 80.15 | 1.5 % |

- Run: scratch decks cp_dc.sp, cp_mm.sp and cp_lpf.sp (2026-12-22), not kept. The pfd bench prints
  the worst mismatch and the current: `signoff sim signoff/haakclk.toml pfd --corner tt` (cp_mismatch_pct,
  i_cp_ua).
- spice/hk_cp.spice still names those decks in the comments of the sources and the pmos switches:
  tests/faults/cp-double.patch carries those lines as context, so they change with it.
