# dca bench: code changes inside the measured edges

**Seen.** A scratch sweep counting the code every two 500 MHz periods gave steps of -7.4 and +15.6 ps
around codes 190/191/192 at ss (and smaller errors at 159, 175, 207, 223), where static runs of the
same codes stepped smoothly by 4.0 to 4.2 ps (runs/dcc longsweep.py and dca_sweep.py, 2026-12-22).

**Cause.** The code changed 0.4 ns after the slot's first rising input edge; the output lags the
input by 1.3 to 1.6 ns at ss, so the previous slot's measured falling edge was still propagating
when its code changed.

**Fix.** The code changes 1.0 ns (scratch) and 1.6 ns (benches/dca.sp) after the slot's first rising
input edge: after the previous measured pulse has left the buffer and 0.6 ns before the measured
pulse's first ramp starts.

**Shown by.** longsweep.py at ss, 2026-12-22, all 256 codes: steps 3.97 to 4.49 ps; benches/dca.sp:
dca_step_min_ps 2.2 (ff) to 3.4 (ss).
