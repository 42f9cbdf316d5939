# loop: the specification's two runs

At ff (-40 C, 1.89 V) the single transistor run of the loop bench needs over 30 minutes
(doc/notes/loop-ff-run-time.md). R16 allows the specification's two runs in its place; model/loop_ff.py
makes them, and model/loop_bench.py's run() chooses it for the corners in loop_ff.CORNERS.

At tt and ss the single run (fit, three open-loop checks, 1.94 us of the deck) took 23 to 27
minutes beside three to five other simulations; with nine simulations on the machine's eight cores
(the three loop runs and the six model runs of commit c0d3c32, as CI runs them) both passed the
bench's 30 minutes and were stopped (`signoff sim signoff/haakclk.toml loop --corner tt`, and ss,
each with its own --out), where ff's two runs took 29.6 minutes (locked = 1, phase_error 7.9 ps,
spur -65.0 dBc, power 5.44 mW, residual -0.046 LSB, step_match 39.6 %).

- tt on the two runs (commit d6e090d, the same command): preset 640 + 232/256 from the fit's slope
  (open loop 799.061 MHz at 638), the settling run's ladder never above its bottom; transistor run
  536 s for 0.623 us: early 3, late 7, locked = 1, phase_error 12.9 ps, residual +0.073 LSB,
  step_match 14.3 %; bench 793 s. tt now takes the two runs.
- ss on the two runs (same commit): preset 688 + 73/256; the transistor run read fb 2.83 ns from
  ref in its window (late 10 of 10, spur -26.6 dBc): the start in lock failed at ss, where the ring
  and the edge placement that serve at ff and tt do not; not found yet. ss keeps the single run,
  whose figures are attempt 6 of doc/notes/loop-settling.md, with its margin to 30 minutes thin.
- With the DAC's own step in the open-loop check at tt (commit 5fba8bf, reverted): 640.835 against
  the fit slope's 640.854, so the fit's slope serves at tt; the run was stopped before its figures
  for CI's time.

## The path

1. Fit: the loop bench's own (band search at D = 512, secant steps in the band, VCO-only deck).
2. Open-loop check: one run of the whole deck at the fit's code, open loop and without ref, the bias
   filter bypassed for 20 ns, 110 ns long; f is the mean over every span of whole divider cycles of
   the tap's edges in 40 to 110 ns; the lock code along the fit's slope (see the attempts below).
3. Settling run: the model bench's behavioural loop (model/hk_model.spice, the OpenVAF oscillator
   model/hk_osc.va with its law measured in the lock band at the corner, XSPICE dividers, PFD and
   BBPD, the fitted charge pump, filter, V2I and DAC, hk_ctrl in d_cosim), its lock put at the
   open-loop check's code, from the warm start the transistor run would take (that code, the ladder
   at its tracking bottom), 3 us. Its mean DAC code over the last 64 reference cycles is the preset
   (DAC and FRAC) of the transistor run; its vp less vcm gives vp's .ic.
4. Transistor run: the loop bench's deck (every leaf on transistors, hk_ctrl in d_cosim), the same
   start as the open-loop check (its operating point, the ring's start state, the bypass for 20 ns),
   closed 5 ns before the first fb edge after 40 ns; ref's first edge on that edge, its time scaled
   from the check's code to the preset's. Two reference cycles, then the locked window of ten, then
   the 100 ps step and 16 cycles after it.
5. Figures: locked, phase_error_ps, spur_dbc, power_mw, residual_lsb and lol_after_step from the
   transistor run, judged by the loop bench's own judge() over its window; step_match_pct from the
   model's step run (model_bench.step_response at the preset, the gains measured in step 3) against
   the transistor run's step; settle_us from the settling run. The log says which run made each.

## Why the transistor run can start in lock

- An open-loop run of the whole deck at ff (band 7, code 774, 300 ns, the bypass for 100 ns): the
  ring's first 20 ns ran at 801.0 MHz, and from 40 ns on the fb period held 20.013 to 20.023 ns
  (799.3 MHz). ca, cb, vcm, vp, nif and the bias outputs held their operating-point values to within
  0.1 mV over the whole run (ca 1011.64 mV, cb 1049.89 mV, nif 760.83 to 760.75 mV): the operating
  point already gives the bias and control nodes their running values, so the deck needs no .ic for
  them; vp's (from the settling run) is forgotten through R || C2 within about 5 ns.
- So the ring has settled by 40 ns, and the run closes the loop at about 45 ns, not at the single
  run's 150 ns.

## The preset: attempts at ff

Each run is `signoff sim signoff/haakclk.toml loop --corner ff` from the worktree's root.

- Attempt 1 (commit 1b675b2, the BBPD before branch loop2's change): fit band 7, code 774, 0.416 MHz
  a code; open loop 799.292 MHz; lock code 775.70; settling run: ladder never above its bottom,
  mean code 775.635; preset 775 + 163/256. Transistor run: early 5, late 5, mean offset 3.8 ps,
  ladder at its bottom, count error 0: locked = 1, phase_error 3.8 ps, spur -57.3 dBc, power
  5.438 mW, lol_after_step 0, residual -0.037 LSB, step_match 34.1 %; bench 1332 s.
- Seen beside it: whole-deck open-loop runs at 774, 775 and 776 (110 ns each) read 799.292,
  799.814 and 800.308 MHz: 0.52 and 0.49 MHz a code against the fit's 0.416 (the chord of codes 733
  to 793 on the VCO-only deck), so the open-loop lock code is 775.38, not 775.70.
- Attempt 2 (on commit b9b751b, loop2's BBPD merged): the open-loop check drove the DAC's inputs at
  the fit's code until 95 ns and at the next code after, and took the lock code along the step
  between them (40 to 95 and 110 to 165 ns: 799.239 and 799.839 MHz, 0.600 MHz a code, lock code
  775.27); the run closed at 23.5 ns. Preset 775 + 61/256: late 10 of 10, mean offset +6.6 ps:
  locked = 0, phase_error 6.6 ps, spur -58.6 dBc, power 5.445 mW, residual -0.028 LSB, step_match
  66.0 %; bench 1348 s.
- Attempt 3 (commit b9b751b, attempt 1's path with loop2's BBPD): open loop 799.269 MHz, lock code
  775.756, preset 775 + 187/256: early 3, late 7, mean offset -2.8 ps: locked = 1, phase_error
  2.75 ps, spur -65.6 dBc, power 5.445 mW, lol_after_step 0, residual +0.059 LSB, vp_rest 0.07 mV,
  step_match 32.0 %; bench 1244 s (fit 159 s, open-loop check 125 s, transistor run 861 s for
  0.621 us).
- Attempt 3 again at commit 22b08d1 (loop2's BBPD of c93ae25 merged): the same figures to the last
  digit (locked = 1, 2.75 ps, -65.6 dBc, 5.445 mW, residual +0.059 LSB, step_match 32.0 %); bench
  1415 s (fit 165 s, open-loop check 177 s, model 91 s, transistor run 974 s).
- Cause: the two presets give +6.6 ps at 775.24 and -2.8 ps at 775.73, so the closed loop's offset
  passes zero near 775.58: 0.2 to 0.3 LSB above the open-loop code that the DAC's own step gives
  (775.27 to 775.38). This is the open-loop and closed-loop gap that the single run shows at tt and
  ss (there 0.3 to 0.5 LSB the other way, doc/notes/loop-settling.md); its cause is not found. The
  fit's slope, 20 % below the whole deck's step, moves the preset up by about as much, so attempts
  1 and 3 start within 0.15 LSB of the closed loop's lock by chance, not by design.
- Status: the path stays with the fit's slope (attempt 3's). When the gap's cause is mended, the
  DAC's own step (attempt 2's open-loop check, about 60 s more) is the right preset.
- step_match at ff is 32 to 66 % against 20: the transistors' offset falls to about zero within 12
  cycles of the step, the model's to about -17 ps in 15.

## Run time at ff (the short decks, one at a time beside 3 to 6 other simulations)

- Fit 157 to 177 s; open-loop check 125 to 160 s for 110 ns; model measurements 60 to 65 s;
  settling run (3 us of the behavioural loop) 25 s; model step run 8 s; the transistor deck 1.8 s a
  simulated ns (300 ns open loop in 550 s, 11.4 Newton iterations a point).

## The two runs at every corner, window and step side by side (branch loop3)

- Change (905994a): the open-loop check and the transistor decks are one deck up to the close (the
  divider's phase after the start was not repeatable from deck to deck, which broke the start in
  lock at ss); the locked window and the step run as two decks side by side from the same start;
  the fit's bands three at a time; the model's measurements, the drift pair and the model's step
  run beside the critical path; three ngspice at most.
- Runs, `signoff sim signoff/haakclk.toml loop --corner C` on this branch, the machine of
  2026-12-23 (about twice slower than the last CI's, doc/notes/ci-machine-speed.md on main):
  1. ss, f88dd41's path with ss among the two-run corners: fb 2833 ps from ref in the window, late
     10 of 10, locked = 0 (the failure of d6e090d again).
  2. ss, the working tree of 905994a: locked = 1 (early 3, late 7, the ladder at its bottom, count
     error 0), phase_error 23.3 ps, spur -83.9 dBc, power 4.03 mW, residual +0.008 LSB, lol 0
     through the step, step_match 25.7 %, drift 0.0089 / 0.0101 MHz/us with and without the bypass;
     bench 1145 s (transistor decks 628 s for 0.389 us each).
  3. tt, between 905994a and d7a0d3d: the start in lock failed (an fb edge between prop_en and
     ref's first edge: the deck's fb at 29.7548 ns against the check's 29.7852).
  4. tt, d7a0d3d (the close 8 ns before ref's first edge): early 10 of 10, mean offset -31.7 ps,
     locked = 0; then the bench stopped on too few edges in its start window.
  5. tt, ec05a22 (ref's first edge where the check's ring runs within 5 ps of its settled
     frequency): early 10, late 0, mean offset -29.1 ps, locked = 0, spur -58.9 dBc, power 4.56 mW,
     residual -0.108 LSB, step_match 13.8 %; bench 622 s.
  6. ff, ec05a22: early 0, late 10, mean offset +21.1 ps, locked = 0, spur -57.1 dBc, power
     5.44 mW, residual +0.009 LSB, lol 0 through the step, step_match 48.3 %; bench 1719 s
     (transistor decks 1101 s for 0.371 us each, beside two model runs).
- Status: ss's start in lock is mended; at tt and ff the window sees one sign only (tt 0.1 LSB low,
  ff +21 ps with the residual at +0.009 LSB), so the branch is not merged.
