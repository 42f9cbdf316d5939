# vco: range short at both ends over corners, then bands 0 and 1 apart

- Seen (1): the first core's vco bench read fmax 881 MHz at ss 125 C (band 15, code 1023) and fmin
  549 MHz at ff 125 C (band 0, code 0), against the targets of architecture section 2 (>= 1000 and
  <= 450 MHz; the locked limits are >= 800 and <= 500). With ideal currents at +-10 % (the drift
  assumed after the new hk_bias: -10 % for the top, +10 % for the bottom) the core alone read
  875 MHz at ss 125 C and 453 MHz at ff 125 C (scratch rangetest.py g0).
- Cause (1): at band 15 the stages are no longer starved: the switching devices and the fixed
  loads (20 fF ramp capacitor and 5 fF of wire on each mux output) set the delay, so more current
  does not help; at band 0 the stages are starved and the frequency follows the current, so the
  bottom moves with process, temperature and the bias.
- Fix (1): top and bottom each by its own knob. Top: switching devices 1.5x wider (mux halves
  Wp/Wn 3/1.5, inverters 6/3) and their NMOS at L = 0.15 (heads and feet stay at L = 0.3): band 15
  at C = 0.8, ss 125 C, -10 %: 875 (first core), 1046 (1.5x), 998 (2x: self-load), 1316 MHz (1.5x,
  L = 0.15), scratch g0, t2, t3, q4. Bottom: less current in band 0 (base 3 units, was 4): band 0
  at C = 0.2, ff 125 C, +10 %: 481 (q4) to 346 MHz (va).
- Seen (2): with the base at 3 units the vco bench read overlap_pct = -43.5 at ff -40 C: band 0
  ran 192 to 233 MHz from code 0 to 1023 and band 1 started at 251 MHz (scratch b3_ff).
- Cause (2): a band's own span from code 0 to 1023 is smallest at band 0 at ff -40 C (1.21x: the
  mux's curve is flat below C = 0.5, vco-law.md), and the step from 3 to 4 units is 1.33x.
- Fix (2): base 5 units with the same 1, 2, 4 segments (steps of 1.2x or less), band3 x3.2 (band 8
  about 1.2x band 7 in frequency), and a unit of 0.6x so that band 0 stays low: at ff -40 C band 0
  194 to 242 MHz and band 1 from 233 MHz (ideal currents, scratch bandall.py n1).
- Run: signoff sim signoff/haakclk.toml vco --corner tt|ss|ff (scratch b10_*, with hk_bias of
  6719664 and hk_dac of 368f108): fmin 196 / 213 (tt -40 / 125 C), 173 / 170 (ss), 242 / 318 MHz
  (ff); fmax 1454 / 1365 (tt), 1151 / 1099 (ss), 1846 / 1798 MHz (ff); least overlap 53 / 56,
  55 / 62, 36 / 36 %; at code 512 band 15 reaches 896 MHz (ss 125 C) and band 0 350 MHz (ff 125 C);
  band 15 / band 0 at code 0: 5.0x (tt 27 C) to 4.3x (ff 125 C).

Scratch runs named here were decks and scripts outside the repository; they were not kept.
