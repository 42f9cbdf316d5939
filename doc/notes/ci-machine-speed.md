# CI: the machine of 2026-12-23 runs the decks about twice slower

- Seen: the clean-clone CI run of b9969cd took 57 minutes on 8 cores. On the machine of this date
  (AMD EPYC, 8 cores at 2.0 GHz), f88dd41's benches ran about twice as long:
  - `signoff sim signoff/haakclk.toml loop --corner ff` at f88dd41 (clean clone, beside 4 to 10
    other simulations), twice: stopped by signoff at the bench's 30 minutes both times, inside the
    transistor run. The fit's seven VCO-only decks, one after the other, took 592 and 690 s (157 to
    177 s in doc/notes/loop-two-run.md), the open-loop check 479 and 495 s (125 to 177 s).
  - `signoff sim signoff/haakclk.toml model --corner tt --at ndiv=16` at f88dd41: 27.0 minutes
    beside two other workers (13.9 in the CI run of b9969cd; doc/notes/model-run-time.md).
  - One transfer deck of the model bench (tf50_0, hk_ctrl under Verilator, cut to 1 us, alone with
    `ngspice -b`, load 3): 8.5 s a simulated us, against 4.3 in doc/notes/model-run-time.md.
  - The six model runs of the faults group (tests/faults/model-cp-double.patch at N = 16 on tt, ss
    and ff, `signoff sim ... model --corner C --at ndiv=16`, three side by side with other work,
    load 8 to 10): each stopped at the bench's 20 minutes, in the residual runs, the ramp or the
    noise budget.
- Cause: the machine, not the design: the same decks, the same seeds, the same figures where a run
  finished (the model at ss, N = 10: every figure as in the CI run of b9969cd).
- What follows: on this machine f88dd41's CI cannot pass (the loop bench at ff overruns its 30
  minutes), and no clean-clone CI ran this session. Fixes in hand:
  1. the model bench's decks side by side (commits 21db8e4, aa587a8, merged as 1b7ce1e): tt,
     N = 16 10.0 minutes against 27.0, ss, N = 10 4.5 against 15.3 (doc/notes/model-run-time.md),
     the figures unchanged; the bench's cap raised to the 30 minutes a run may take (3914969);
  2. the loop bench's two runs at every corner with the locked window and the step as two decks
     side by side, and the fit's bands three at a time (branch loop3, not merged: it locked at ss
     and not yet at tt; doc/notes/loop-two-run.md on that branch).

## The CI run of 576537c failed on this machine's speed (2026-12-23, second session)

- Seen: the project's CI of 576537c stopped after 3790 s with SIGNOFF FAIL: the loop bench at tt
  overran its 30 minutes, the pfd deck its 1 minute at all three corners (dead_zone, and with it
  the deck's other figures), logic_tests and r11_bw_c75 failed in the spec group, so the faults
  logic-bbpd-sign and model-cp-double could catch nothing.
- The block benches at ff on this machine, each alone beside a loop run and two helpers' runs
  (`signoff sim signoff/haakclk.toml B --corner ff`, commit 576537c): pfd 35 s, dac 26 s, bias 79 s
  (ff, -40 C over its 1 minute), bbpd 91 s, dca 95 s, dcd 97 s, divider 323 s (over its 3), vco
  566 s at -40 C and 231 s at 125 C (over its 4; its bands deck also ran past the 170 s that
  vco_bench gave it). The logic bench 46 s alone (its cap 2 minutes).
- ff at -40 C is the slow case: the loop's whole deck needs 11 Newton iterations a time point there
  against 5 at tt (30 ns of the open-loop deck: 18 000 iterations over 1 613 points, against 6 450
  over 1 293 at tt and 7 056 over 1 316 for the ff deck at 27 C), whatever reltol, vntol, abstol,
  gmin, rshunt or the method (doc/notes/loop-ff-newton.md follows the cause).
- Fixes: no script limits a simulation by seconds any more (run_ngspice's timeout_s is gone: the
  bench's cap in signoff/haakclk.toml is the one limit); the block benches' caps set about three
  times over the times above (commit 3e65fc2); the model bench's ngspice runs at nice 5, so that
  under a shared machine the loop bench's transistor decks, the runs nearest their cap, get the
  cores first; the loop bench's drift pair at ss runs side by side.
- Shown by: the clean-clone CI run of 5bd1492 on this machine (`bash .ci/run` with an empty HOME):
  42 minutes, SIGNOFF OPEN, three faults caught; spec group 1701 s (loop runs 15.2 to 15.6 min,
  model runs 11.5 to 24.8, vco runs 2.7 to 4.7), faults group 838 s. The loaded dummies took the
  vco bench at ff, -40 C from 566 s alone to 4.2 minutes inside CI.
- patience = 2 (every cap doubled, 8810ff0) taken out in 3619816 and put back: the clean-clone CI run of 3619816, on the same
  machine under more load, stopped the model run at tt, N = 16 at its 30 minutes (the loop runs
  took 18.7 to 20.3 minutes, the other model runs 15.3 to 29.1), so six rows had no value there and
  the spec group failed. Cause: the machine's load from run to run, not the design; the model run
  at tt, N = 16 takes 10 minutes alone and 24.8 to over 30 in CI. Fix: patience = 2 again, with
  pending loop-run-time and model-run-time giving the runs' times against their 30 minutes.

## The clean-clone CI run of b7e6811 failed on this machine's speed (2026-12-25)

- Seen: `git clone . /tmp/x && cd /tmp/x && bash .ci/run` with an empty HOME on 8 cores (Intel Xeon at
  2.0 GHz) ran 112 minutes and ended with SIGNOFF FAIL haakclk and SIGNOFF PASS hk_vco_core, faults
  4 of 4. The loop bench had not finished after its 90 minutes (30, patience 3) at tt, ss or ff:
  the locked deck alone took 2220 s (tt), 2064 (ss) and 2034 (ff), and each run was stopped in its
  pull-in deck. So lock_typ, lock, phase_error, spur, step_match and power had no value, and the goal
  ip_power_mw had no figure.
- The bench times summed to 780 core-minutes against 467 in the clean-clone CI run of 6e9fffe, about
  1.67 times slower. The model runs took 15.2 to 39.6 minutes (10.7 to 24.1 in that run) and the dcc
  runs 3.5 to 6.9 (2.1 to 4.9 in db4771f's).
- Cause: the machine, not the design. b7e6811 changes documents and tools/results.py alone after
  0aadbc6, whose CI passed at landing in 4060 s. The model figures read from the run are as in
  6e9fffe's run (jitter 27.68, 16.72 and 48 ps; ff, N = 10, C = 0.5 0.494 MHz, H(s) 0.4858).
- What follows: no clean-clone CI passed here this session. The fix is the one that pending ci-time
  and loop-run-time name: the loop's runs must be shorter.
- `make lock-typ` on a clean clone of 9b3b5dc with an empty HOME, alone on the same machine: 83
  minutes, within the bench's 90 (locked deck 1518 s, then the pull-in deck). locked = 1, phase_error
  4.131 ps, spur -64.38 dBc, step_match 10.05 %, power 5.946 mW, each as in 6e9fffe's run.

## The clean-clone CI run of 03fd538 passed on this machine (2026-12-25, next session)

- Seen: `git clone . /tmp/x && cd /tmp/x && bash .ci/run` at 03fd538 (hk_ctrl under Verilator in the
  loop decks, the pull-in deck in a bench of its own outside CI; doc/notes/loop-verilator.md), empty
  HOME, 8 cores, Intel Xeon at 2.0 GHz: 94 minutes, rc 0. SIGNOFF OPEN haakclk (spec 45 of 53
  items, the rest on the pending list; goal ip_power_mw 7.837 mW; faults 4 of 4), SIGNOFF PASS
  hk_vco_core. A standalone loop run at ff ran beside it for its first 30 minutes.
- Loop runs 62.9 (tt), 59.5 (ss) and 64.4 minutes (ff), within their 90: fit 213 to 382 s, the
  open-loop check 537 to 628 s (two rounds at each corner), first pass 1308 to 1452 s, locked deck
  1401 to 1601 s. Each locked = 1: tt early 31 / late 9, −2.4 ps from the detectors' shared zero,
  phase_error 13.73 ps, step_match 8.36 %; ss 36 / 4, −1.8 ps, 22.2 ps, 15.57 %; ff 17 / 23,
  +1.9 ps, 6.55 ps, 15.78 %.
- Bench times (tools/bench_times.py): 664 core-minutes against 780 in the run of b7e6811: loop 187,
  dcc 226 (58 runs of 2.6 to 6.8 minutes), model 174 (17.9 to 38.5 minutes a run), vco 35, flow 16.
  Every figure of the other benches is as in the clean-clone CI run of 6e9fffe.
