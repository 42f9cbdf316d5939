# The fb counter stayed unknown after a reset held from time zero

**Failure.** The first tb_hk_pll case (lock from reset, N = 16) ended its calibration with band x and
code x, and never locked; every later case, which began with a falling rst_n, calibrated.

**Cause.** hk_sync cleared fb's domain on `negedge rst_n`. With rst_n low from time zero the simulator
sees no falling edge, and fb does not run while the bias is off, so the Gray counter kept x; the count
read through the synchronisers spread x into the band search.

**Fix.** fb's domain is cleared while bias_en is low: bias_en is a flop of clk_ref's domain that leaves
x on the first reset edge (a falling edge to the simulator), and fb cannot run without the bias anyway.
tb_hk_reset now holds rst_n low from time zero and fails on any x or z on an output of hk_ctrl or hk_pll
(`python3 rtl/tests/run.py`).
