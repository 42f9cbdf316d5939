# hk_dca: pulses lost at 800 MHz with one slow node a side

**Seen.** The first complete adjuster had one slow-rise node for each output edge, each carrying a
255-unit varactor bank (bank L counting d, bank S counting 255 - d). At 500 MHz it met R6 (ff range
-350/+343 ps, ss step <= 4.5 ps, monotonic). At 800 MHz with a 50 % input and code 128 the output
had no edges at ss, and 55.6 % duty at tt; with 60 % input it failed at ss and tt at every code
(scratch dca_duty.py, 2026-12-22, tt/ss/ff).

**Cause.** At code 128 each node carries 128 units on and 127 off: ~0.56 x 128 + 0.19 x 127 = 96 fF
plus ~15 fF of gates, so the ramp to the squaring inverter's threshold takes ~0.6 ns at ss, about
the whole 625 ps half period; the opposite (fast) edge arrives before the crossing. The load at
mid code is set by the bank's on/off ratio (C_mid / dC ~ 260 step-units), not by R.

**Fix.** Each side's units are split equally over two slow-rise stages in series (bit 0's single
unit on the first). Each node now carries half the load and half the ramp; the weights stay exact,
because every bit is spread in the same proportion over nodes of equal R. Two sign-magnitude
variants were tried first and dropped (dca-sign-magnitude.md).

**Shown by.** benches/dca.sp through scratch wrap.py, 2026-12-22: duty at code 128, 800 MHz:
49.70 % (tt), 49.23 % (ss), 50.83 % (ff). With the committed cell (scratch dca_duty.py, 2026-12-22),
a 40 % input at 800 MHz reaches 50 % near code 170 (ss), 174 (tt), 176 (ff) and a 60 % input near
89 (ss), 82 (tt), 72 (ff), at 0.25 to 0.46 % of duty a code.

Scratch runs named here were decks and scripts outside the repository; they were not kept.
