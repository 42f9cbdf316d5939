# model: a run takes twice the plan's time

- Seen: `signoff sim signoff/haakclk.toml model --corner tt --at ndiv=16` took 707 s (commit
  0827ea2) against architecture section 4's 4 minutes a run; a first run under `minutes = 10` was
  stopped by signoff. Parts, two decks at a time: measurements 40 s; the jitter transfer 2 x 96 s
  (eight runs of 4.4 us); lock from reset (up to 40 us), the two residual runs (up to 16 us each),
  the temperature ramp (10.5 us) and the noise budget (130 s) the rest. The clean-clone CI run of
  960f92d, one deck at a time beside the other benches: 9.6 to 19.1 minutes, and tt at N = 16
  past the bench's 20.
- Cause, first reading: the logic's co-simulation. 0.5 us of the transfer deck at ss took 4.9 s,
  and 1.6 s with the d_cosim instance taken out: Icarus is called at every analog time point (about
  60 000 a us, the oscillator's edges bounded to 0.25 ps). A 40 ps ceiling with 25 steps a cycle
  saved 22 % and moved the lock point by 130 ps (the integration's error no longer matched
  osc_error's), so it was not kept. Every point of a 20 us run also wrote 1.1 GB of waveforms: long
  runs now write a 1 ns grid.
- Cause, measured again: mostly the output bridges, not the simulator behind them. The transfer
  deck tf50_0 of `signoff sim signoff/haakclk.toml model --corner tt --at ndiv=16` (commit
  76a8aee), cut to 1 us and run alone with `ngspice -b`, one at a time on the shared machine:

  | hk_ctrl in d_cosim | bridged outputs | s a us | points a us |
  |---|---|---|---|
  | Icarus (hk_ctrl_cosim.sv) | 45 | 9.6 | 87 000 |
  | Verilator (hk_ctrl_vl.sv) | 45 | 6.8 to 8.2 | 87 000 |
  | Verilator | 22 (code in binary) | 4.3 | 87 000 |
  | Verilator, steps bounded at rising edges only | 22 | 3.5 | 71 000 |
  | none (outputs held by sources) | 0 | 3.5 | 86 000 |

  Each bridged output is a branch of the analog matrix: 45 of them cost more than the logic.
- Fix (commits 76a8aee, fdffba9): hk_ctrl under Verilator (model/cosim/hk_ctrl_vl.sv, built by
  ngspice's vlnggen once a run into the run folder, no -march; the boot's register writes read
  from hk_ctrl_init.mem at each deck's start); the wrapper also spells the DAC's code in binary
  from the cells (10 bridges where the cells need 21), and a deck bridges only the 22 outputs it
  reads; the oscillator bounds its steps near rising edges only (the divider counts no others);
  lock runs stop at the lock flag (the stop is now read, doc/notes/model-lock-stop-read.md); the
  residual runs end at their row's 12 us; the ramp starts at lock and the ramp run stops at 8 us
  without it; the law at -40 and 125 C is measured at N = 16 only (the ramp's condition).
- Runs after the fix, each `signoff sim signoff/haakclk.toml model --corner C --at ndiv=N` on a
  clone of this branch at commit fdffba9's model (two at a time, beside 4 to 5 other simulations
  on the 8 cores); minutes as the bench prints them:

  | corner, N | minutes | bw_c50 / bw_c75 MHz | peaking c50 / c75 dB | zeta | lock_time_us | res -76 / +76 us | ramp | jitter_ps |
  |---|---|---|---|---|---|---|---|---|
  | tt, 16 | 10.1 | 0.463 / 1.168 | 0.09 / 0.03 | 4.58 | 21.17 | none / none | 1 | 67.4 |
  | ss, 16 | 9.3 | 0.522 / 1.250 | 0.07 / 0.06 | 5.18 | 21.17 | 10.78 / 8.87 | 1 | 48.3 |
  | ff, 16 | 12.3 | 0.511 / 0.944 | 1.03 / 0.16 | 1.14 | 19.89 | 10.78 / none | 0 | 58.2 |
  | tt, 10 | 5.6 | 0.546 / 1.348 | 0.65 / 0.45 | 1.50 | 21.17 | none / none | | |
  | ss, 10 | 5.0 | 0.763 / 1.502 | 1.37 / 0.33 | 0.94 | 19.89 | 10.78 / 10.78 | | |
  | ff, 10 | 6.9 | 0.437 / 0.993 | 0.48 / 0.56 | 1.65 | 25.0 | none / none | | |

  Before (clean-clone CI of 960f92d): 9.6 to 19.1 minutes, tt at N = 16 past 20. The N = 16 runs
  are still over the 10 minutes asked: at tt (commit 76a8aee) the measurements took 1.5 min, the
  jitter transfer 3.2, lock from reset 4.2 (34.6 us), the noise budget 2.3 (model/noise.py) and
  the two residual runs 2.1 (12 us each, no lock). The lock runs are long because lock comes late
  (doc/notes/model-lock-runs.md); ff at N = 16 runs longest (the ramp that loses lock ran on to
  16.5 us; since commit 7328c6d it stops at the loss).
- Not tried: a larger step ceiling (25 ps moved the free-running frequency by 2.9e-4 against
  20 ps, which osc_error does not follow in the loop).
- Seen again (commit f88dd41): the clean-clone CI run of b9969cd took 6.7 to 13.9 minutes a model
  run, and the faults group's six runs of the bench with the charge pump doubled 25 minutes of the
  CI's 57. The bench ran one ngspice at a time. Its decks, `signoff sim signoff/haakclk.toml model
  --corner tt --at ndiv=16` at f88dd41 (seconds from the run's start, read off each deck's .sp and
  .log; the machine shared with two other workers' simulations, load 4 to 7 on 8 cores):

  | part | tt, N = 16 | ss, N = 10 |
  |---|---|---|
  | measurement: blocks, BBPD, filter, bands, law (and at -40, 125 C at N = 16) | 0 to 321 (bbpd 89, law at -40 C 82) | 0 to 208 |
  | the logic's Verilator build | 321 to 345 | 208 to 237 |
  | the transfer, both ends, 8 runs of 28 to 44 s | 345 to 641 | 237 to 508 |
  | lock from reset | 643 to 814 (171) | 510 to 706 (196) |
  | noise budget: impulse sensitivity, .noise, then its arithmetic | 814 to 1241 (303, 48, 75) | |
  | residual runs -76, +76 | 1241 to 1450 (95, 113) | 706 to 915 (96, 112) |
  | temperature ramp | 1450 to 1617 (166) | |
  | whole run | 1618 s (27.0 min) | 917 s (15.3 min) |

- Cause: every deck waited for the one before it, though only the law waits for the bands (the
  lock band) and every loop deck only for the measurement; and the noise budget's arithmetic
  spent 75 s finding each device's total among 4440 .noise names, comparing every name with every
  other, in each of its 16 phases.
- Fix (commit 21db8e4 and the next): SLOTS in model_bench.py runs up to three ngspice at once
  (HK_WORKERS; the loop bench's own calls keep one); parallel() starts every job on its own thread
  and a deck waits for a slot, taking it in the order of its job's place in the list, so the
  longest chains go first: the ring chain (bands, then the law at the three temperatures side by
  side) beside blocks, BBPD and filter, with the Verilator build in a free slot; then lock from
  reset, the noise budget's two decks (noise.simulate, which need only the lock code; sigma_theta
  enters afterwards in noise.budget), the ramp, the residual runs and the transfer's runs, every one
  in its own folder (the oscillator checks too: tf50_osc, tf75_osc, ramp_osc). No deck's text or
  seed depends on the order; the results are taken in the list's order, the lines printed after.
  hk_osc.osdi and the Verilator build are made once a run under a lock. device_spectra keeps a name
  when no other name is its start before a "." or "_", looked up in a set: the same 390 totals,
  0.07 s a phase against 7.6 s.
- Runs, at commit 21db8e4 (`signoff sim signoff/haakclk.toml model --corner C --at ndiv=N`, three at
  once, the machine shared as above): every printed line and figure as at f88dd41 (tt, N = 16:
  bw 0.6182 / 1.031 MHz, peaking 1.504 / 0.1502 dB, lock from reset 21.17 us, no lock in 12 us from
  -76 and +76 LSB, ramp held, jitter estimate 66.95 ps; ss, N = 10: 0.7062 / 1.134 MHz, 7.85 / 0.03117
  dB, as the CI run). Times (s from the run's start, the bench's own "# decks" line):

  | part | tt, N = 16 | ss, N = 10 |
  |---|---|---|
  | measurement (the Verilator build beside it, 0 to 27 / 0 to 25) | 0 to 140 | 0 to 80 |
  | lock from reset | 141 to 389 (248) | 81 to 244 (163) |
  | noise budget's decks | 140 to 570 (isf 368, .noise 57) | |
  | residual runs | 141 to 238, 239 to 364 | 81 to 135, 81 to 172 |
  | temperature ramp | 364 to 499 | |
  | the transfer's runs | 389 to 601 | 135 to 267 |
  | whole run | 602 s (10.0 min) | 268 s (4.5 min) |

  A deck runs 10 to 45 % longer with three of the run's own beside it (lock from reset 248 s against
  171 at tt). The noise budget's impulse-sensitivity deck (368 s) now sets the N = 16 run's end with
  lock from reset; splitting its 39 kicks over three decks would change the figure (each deck starts
  the ring afresh), so it stays one deck.
