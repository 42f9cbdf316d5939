# VCO: degenerated line mirrors stopped the ring at ss 125 C

Failure: source resistors under xna, xnb and the band segments xsa0..3, xsb0..3 (6 kohm under
the diode, each segment's resistor in inverse ratio to its width: about 0.12 V at the lock's
current, gm R near 2) cut those devices' flicker by about 9 dB at tt (attempt 2 of
doc/notes/noise-vco-flicker.md), but the vco bench failed at ss 125 C: band 7 at code 1023 showed
three edges in 15 ns and then stopped with ring A's last stage at the rails ("the ring did not
oscillate (215 MHz seen in 15 ns)"). Without the resistors (commit 3aa7f5b) the same bench passed
at ss 125 C (fmax 1132 MHz, no mode errors).

Cause: not isolated within the attempt. The resistors raise na and nb by up to 0.3 V (the
cascoded copies xmca, xmcb keep about 0.1 V at the top code at ff 125 C and lose up to 7 % of their
current there) and slow the na and nb nodes about threefold (the degenerated diode's gm falls by
1 + gm R); band 7 at code 1023 is the case where line b's current is smallest and its heads'
drains kick pgb hardest. Which of these stops the ring was not separated.

Fix: the resistors were dropped; the lines run at twice the current instead (attempt 3), which
keeps every node voltage and pole of the first core.

Run: `signoff sim signoff/haakclk.toml vco --corner ss --at temp=125` on commit d57e633.
