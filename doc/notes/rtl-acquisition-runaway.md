# The acquisition ramp ran away from a residual of 76 LSB

**Failure.** tb_hk_pll, lock from reset with the model moved so that calibration leaves −76 LSB
(N = 16): the ramp drove the code from 544 up to 690, away from the lock code 468, and the loop did not
lock within 2500 cycles; +76 LSB at N = 10 failed the same way.

**Cause.** When the loop closes, fb's phase against ref is arbitrary. With the VCO 76 LSB fast, fb led
ref by 14 ns at the start: the PFD pulled dn, but the BBPD, which reads fb's level at ref's edge, read
fb already low (fb is high for 10 ns) and so "late". The ramp of (P, s) = (2, 1) moved the code the
wrong way at once, faster than the proportional path (time constant about 13 cycles) could bring the
phase inside fb's high time, and the two settled apart.

**Fix.** The acquisition ladder holds for 32 cycles at its start (level 7, no step) while the
proportional path alone pulls the phase in; the ramp starts after. All four ±76 LSB cases then lock
(`python3 rtl/tests/run.py`, tb_hk_pll; commit 132cc50): 416 to 512 cycles after calibration.
