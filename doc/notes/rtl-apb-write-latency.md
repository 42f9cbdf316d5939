# A register write acts one edge after its access phase

**Failure.** The first tb_hk_ctrl expected the DAC code to take a DACL preset, and bias_en to rise
after a CTRL enable, on the very edge that ends the APB access phase: 14 checks failed (preset
codes one write behind, bias_en low).

**Cause.** hk_regs stores the value on that edge and raises `dac_wr` as a registered pulse;
hk_integ loads on the following edge. The start-up state likewise leaves OFF on the edge after
enable is stored. Both are by design: the APB decode stays out of the accumulator's and the DAC
outputs' timing paths, and every output into the front end comes from a flop.

**Fix.** The latency is kept and written with the register map (doc/interfaces.md); the bench
waits one edge after the write (task `dac_write`) and checks that the code has not moved on the
access edge itself. The co-simulation wrapper makes its writes early enough for this edge.
