# A first-order sigma-delta kept the settled loop from reading lock

**Failure.** tb_hk_pll at +76 LSB (N = 16): the code settled at 620 with the accumulator at 619.92 to
619.99, ladder at the bottom, yet no 4 good windows in a row came in 2500 cycles: most windows held a
run of 16 equal BBPD decisions.

**Cause.** At a fraction within 1/32 of an integer a first-order sigma-delta repeats one code for 32
cycles or more and then steps once: the phase follows a sawtooth of that period and the BBPD answers in
runs of half of it. The lock point's fraction is set by the VCO, so a loop can settle there.

**Fix.** MASH 1-1 in hk_integ: the second stage cancels the first's slow pattern, and the code moves
within int − 1 .. int + 2 every few cycles, with the same mean (within 1/4096 LSB over 4096 cycles,
tb_hk_integ). All six lock cases then read lock. The architecture (section 3) still names a
first-order sigma-delta, and its quantisation line of the jitter budget (2.9 ps) was worked for it:
the (1 − z⁻¹)-shaped phase of MASH 1-1 is about the same rms but white, not tonal; the model bench's
noise budget should carry the MASH.
