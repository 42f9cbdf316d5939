# Co-simulation boot: the integral path stepped during the fast-forwarded bias wait

**Failure.** The wrapper hk_ctrl_cosim makes the bench's register writes and runs out hk_ctrl's
64-cycle bias wait on its own boot clock before the first reference edge (warm start, R1). Without a
guard the accumulator takes steps on the boot clock between the state reaching running and the
hand-over, using whatever early was at t = 0. Run with the guard line removed, tb_hk_ctrl_cosim
reads 773 at the hand-over instead of the preset 777 (GEAR at 1 LSB, early = 1), and 5 checks fail.

**Cause.** prop_en rises one edge after the state becomes running and the wrapper stops the boot
only when it sees prop_en, plus the cycles of its own last transfer: the integral path runs in
between, on edges that the analog loop never saw.

**Fix.** After the bench's writes the wrapper reads GEAR, sets it to hold, waits for prop_en,
and writes GEAR back as the last boot transfer. The integral path starts from the preset code on
the first reference edge. tb_hk_ctrl_cosim checks the code at hand-over (777) and the edge count.
