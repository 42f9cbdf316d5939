# bias: the Vgs/R loop rang; a low-gain variant made the slope a difference of mirrors; then a zero on y

- Seen: (1) the first loop (xma into a current source, xmc into the diode, xpb, R) had 61 dB of loop
  gain and phase margins of -80, -59, -34, +3 deg with 0.2 to 3.4 pF on y (tt). (2) Loading y with
  an NMOS diode instead (current mode) gave 7 dB and 95 deg, but the output's slope moved from -0.02
  to +0.17 %/K when xpa went from 2.75 to 1.4 um: xma's current there is the difference of two
  mirrored currents. (3) With the outputs as 16 units of w = 0.7 (doc/notes/bias-power.md) the margin
  fell to 33 deg at ff -40 C (1.8 pF on y in series with 5.9 kohm).
- Cause: the nodes g (every output gate on one diode) and x (R with xma's gate) put poles near the
  unity-gain frequency; (3) 83 unit gates on a diode of ib / 16 moved g's pole down further.
- Fix: keep the high-gain loop (xma's current is xpa's, exact) but cut the gain after y: xmc narrow
  (w = 0.42), the output PMOS in strong inversion, xma short (l = 0.5) for a small x. Then a
  lead-lag on y: 3.6 pF of MiM through 9.8 kohm of res_high_po (xrzy), a zero near 4.5 MHz.
- Tried: 1.8 pF with 5.9, 9.8, 14.6, 19.5 kohm: 33, 44, 48, 47 deg at ff -40 C; 2.7 pF with 3.9,
  5.9, 9.8 kohm: 39, 48, 56 deg; 3.6 pF with 3.9, 5.9, 9.8 kohm: 50, 58, 64 deg.
- Now (benches/bias_loop.py, loop broken at xpb's gate; row bias_loop_pm, at least 45 deg): loop gain
  55 to 61 dB, unity gain 5.7 to 13.5 MHz, phase margin 63.5 deg (ff -40 C), 68.7 (ff 125),
  65.1 / 71.6 (tt -40 / 125), 66.6 / 74.4 (ss -40 / 125).
- Run: `signoff sim signoff/haakclk.toml bias_loop --corner ff` (and tt, ss), commit f9490d1.
