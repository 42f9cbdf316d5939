# dca bench: code changes inside the measured edges

**Seen.** A scratch sweep counting the code every two 500 MHz periods gave steps of -7.4 and +15.6 ps
around codes 190/191/192 at ss (and smaller errors at 159, 175, 207, 223), where static runs of the
same codes stepped smoothly by 4.0 to 4.2 ps (scratch longsweep.py and dca_sweep.py, 2026-12-22).

**Cause.** The code changed 0.4 ns after the slot's first rising input edge; the output lags the
input by 1.3 to 1.6 ns at ss, so the previous slot's measured falling edge was still propagating
when its code changed.

**Fix.** The code changes 1.0 ns (scratch) and 1.6 ns (benches/dca.sp) after the slot's first rising
input edge: after the previous measured pulse has left the buffer and 0.6 ns before the measured
pulse's first ramp starts.

**Shown by.** longsweep.py at ss, 2026-12-22, all 256 codes: steps 3.97 to 4.49 ps; benches/dca.sp:
dca_step_min_ps 2.2 (ff) to 3.4 (ss).

**Seen again.** At the crossing ss, -40 C, 1.71 V (benches/crossings.toml, ss_cold) the sweep read
dca_step_ps 6.69 over R6's 6 ps, in pairs of steps that summed to two: 63/64 1.36 and 64/65 6.08,
81/82 3.19 and 82/83 6.71 ps. The same codes held static stepped 3.5 to 4.1 ps there.

**Cause.** Cold and slow, the two slow-rise stages were still settling from the period that the code
change cut when the second period, the measured one, began: its H carried part of the old code.

**Fix.** Three periods a code (6 ns slots, 800 ns): the code still changes 1.6 ns into the slot and H
is taken on the third period. ss_cold: dca_step_ps 4.98 (sweep 3.47 to 4.70, ends 4.28 and 4.98);
run time 55 s. `signoff sim benches/crossings.toml dca --corner ss_cold`, commit 091d44e.

Scratch runs named here were decks and scripts outside the repository; they were not kept.
