# The lock rule's run limit refused a healthy loop

**Failure.** hk_lock refused a window in which 16 equal BBPD decisions came in a row. On the model's
loop (0.4 to 0.7 MHz at the lock code, white FM at the target phase noise) the decisions stay
correlated some 12 cycles and come in runs of 15 to 30, so about 60 % of windows passed
(doc/notes/model-lock-runs.md): lock from reset took 18.6 to 30.8 µs and the ±76 LSB hand-overs missed
the design review's 12 µs (R18) at tt (N = 10 and 16), ss N = 16 (−76) and ff N = 10.

**Cause.** The limit reads a correlated but centred loop as a slewing one. It adds nothing to the
other tests: each sign at least 4 times in a window of 32 already bounds a run to 28, and a loop that
slews shows in the count, the ladder (hk_integ raises it after 32 equal decisions) or the rail margin.

**Fix** (the design review, R22; architecture section 6). The run limit is gone from rtl/hk_lock.sv;
a window is good on the count (31 to 33 fb edges), the ladder at level 0 and tracking, each sign at
least 4 times, and D within 32..991; lock after four good windows in a row. The loss rules are
unchanged. The co-simulation compiles rtl/*.sv as they are (model/cosim/cosim.py), so it carries no
copy of the rule.

**Logic bench.** rtl/tests/tb_hk_lock.sv drives hk_lock alone (`python3 rtl/tests/run.py`, commit
9236f91, 35 checks, 0 failures; `signoff sim signoff/haakclk.toml logic`: failures = 0):

- runs of 12 to 20 alternating (41 of 64 windows hold a run of 16 or more), and runs of 16 to 20
  (every window does): lock at the fourth window's end, held 64 windows without a loss;
- a phase error with a 12-cycle time constant (sign of a first-order lag on Gaussian steps): lock at
  cycle 1024 (70 of 128 windows hold a run of 16, 33 have fewer than 4 of a sign);
- 28 early and 4 late in each window locks; 29 and 3, 0 to 3 late scattered, and early runs of 29 to
  40 between late runs of 1 to 3 (a slewing loop) never lock in 64 windows;
- fb 2, 3 or 8 edges over or 2 or 3 under in each window, the ladder at levels 1 to 7 for one cycle of
  each window, acquisition, and D = 0, 31, 992 or 1023 never lock; fb 1 edge off, D = 32 and 991 lock.

No earlier case failed. tb_hk_pll's lock-from-reset cases lock 352 to 576 cycles after calibration
(352 to 640 before, commit 2e2c196); two later cases lock later than before (N = 16, −76 LSB: 480 to
544; N = 10, −76: 480 to 576) because the front end's noise is one seeded stream through the bench, so
an earlier lock in one case hands the next case other noise.

**Model.** `signoff sim signoff/haakclk.toml model --corner C --at ndiv=N`, one run at a time on a
quiet machine (108 to 279 s a run). Before: commit 2e2c196 (tt N = 10 and ss N = 16 rerun for this
note), the rest from the clean-clone CI run of 5bd1492 (README). After: commit a140107.

| corner, N | lock from reset (µs) before → after | −76 LSB before → after | +76 LSB before → after | temperature ramp before → after |
|---|---|---|---|---|
| tt, 10 | 19.89 → 17.97 | none → 8.87 µs | none → 8.87 µs | (N = 16 only) |
| tt, 16 | 21.2 → 21.17 | none → 11.43 µs | none → 11.43 µs | held → held |
| ss, 10 | 19.9 → 19.25 | lock → 6.30 µs | lock → 6.30 µs | (N = 16 only) |
| ss, 16 | 21.17 → 19.25 | none → 9.50 µs | 10.78 → 8.87 µs | lost → held (lock at 3.76 µs) |
| ff, 10 | 30.8 → 23.73 | none → none | none → none | (N = 16 only) |
| ff, 16 | 18.6 → 18.61 | lock → 8.87 µs | lock → 8.87 µs | lost → lost (no code holds 800 MHz at 125 °C) |

Every other figure of those runs is unchanged (bandwidth, peaking, ζ, jitter estimate).

**Still open.** ff, N = 10 misses 12 µs on both hand-overs, and tt, N = 16 locks only 0.57 µs inside
it (less than one window of 0.64 µs). Both were read from the residual runs' waveforms (ref's edges,
early at ref's falling edge, the ladder's level; a second run of each at a140107 gave the same
figures): every window of 31 decisions, at every alignment, from the ladder's first level 0 to the
run's end, judged by the new rule and by the old one:

| corner, N, residual | windows | good (old rule) | a sign under 4 | ladder off level 0 |
|---|---|---|---|---|
| tt, 16, −76 | 314 | 73 % (54 %) | 18 % | 11 % |
| tt, 16, +76 | 316 | 51 % (46 %) | 25 % | 33 % |
| ff, 10, −76 | 331 | 34 % (20 %) | 35 % | 46 % |
| ff, 10, +76 | 331 | 31 % (7 %) | 38 % | 55 % |

What is left is the loop, not the rule: runs of 29 to 32 equal decisions, and the ladder rising to
level 1, which hk_integ does after 32 equal decisions. The ff, N = 10 loop is too slow for its noise
(bw_c50 0.56 MHz); the remedy is the loop's gain (the design review, R23).
