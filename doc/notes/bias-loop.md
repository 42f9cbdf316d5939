# bias: the Vgs/R loop rang; a low-gain variant made the slope a difference of mirrors

- Seen: (1) the first loop (xma into a current source, xmc into the diode, xpb, R) had 61 dB of loop
  gain and phase margins of -80, -59, -34, +3 deg with 0.2 to 3.4 pF on y (runs/bias2/lg.py,
  core4.spice, tt). (2) Loading y with an NMOS diode instead (current mode) gave 7 dB and 95 deg, but
  the output's slope moved from -0.02 to +0.17 %/K when xpa went from 2.75 to 1.4 um (core5.spice):
  xma's current there is the difference of two mirrored currents.
- Cause: with tens of uA, the nodes g (five output gates on a 30 uS diode) and x (R with xma's gate)
  put poles near 10 to 30 MHz, so a 61 dB loop needs tens of pF on y; the current-mode loop trades
  that for a slope set by mirror ratios.
- Fix: keep the high-gain loop (xma's current is xpa's, exact) but cut the gain after y: xmc narrow
  (w = 0.42), the output PMOS in strong inversion (unit w = 1.4, l = 1, gm/ID 6), xma short (l = 0.5)
  for a small x; 1.8 pF of MiM on y. Loop gain 49 to 53 dB, unity gain 9 to 23 MHz, phase margin
  41 deg at ff -40 C, 49 (ff 125), 51 (tt), 56 (ss -40), 59 (ss 125).
- Tried for more margin: the diode xpdd doubled with xmc (10 uA more): 51 deg at ff -40 C; xpb doubled
  with R halved: 48.5 deg; both: 59 deg but 0.310 mW at ff -40 C, over 0.3 mW. Not kept.
- Run: runs/bias2/lg3.sh on spice/hk_bias.spice, loop broken at xpb's gate, .ac 1 kHz to 10 GHz.
