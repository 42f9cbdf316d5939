# loop: the specification's two runs

At ff (-40 C, 1.89 V) the single transistor run of the loop bench needs over 30 minutes
(doc/notes/loop-ff-run-time.md). R16 allows the specification's two runs in its place; benches/loop_bench.py
makes them, and benches/loop_decks.py's run() chooses it for the corners in loop_ff.CORNERS (every
corner since branch loop3).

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

## The path (since branch loop of 2026-12-23, at every corner; the design review, R21, R26)

1. Fit: the loop bench's own (bands at D = 512 three at a time, secant steps in the band, VCO-only
   decks); the model's measurements in that band start as soon as the band is chosen.
2. Open-loop check: the whole deck, open loop and without ref, the bias filter bypassed for 20 ns,
   140 ns long, at the fit's code and its two neighbours side by side, each in its own folder; f is
   the mean over every span of whole divider cycles of the tap's edges in 80 to 140 ns. The lock code
   is read along the DAC's own step between the two codes that bracket it; where none do, a second
   round runs the two codes around the estimate along the fit's slope (doc/notes/loop-preset.md). fb's
   10 to 90 % edge at its pin is read there too.
3. The detectors' shared zero: benches/balance.sp with ref's 20 ps edge and fb's edge from step 2
   (doc/notes/loop-fb-edge.md), beside step 4.
4. First closed-loop pass and step deck, side by side (every leaf on transistors, hk_ctrl in d_cosim):
   each is the open-loop check's deck (the run nearest the lock code) up to the close, where the logic
   writes the preset and leaves open loop; ref's first edge 8 ns later on the check's fb edge from
   which on its ring runs within 5 ps of its settled frequency, that edge's time scaled from the
   check's code to the preset's over the 8 ns; prop_en (the logic's, through the deck's gate) 5 ns
   before it. Both run 18 reference cycles; the step deck has ref 100 ps late from its fourth edge.
   The first pass's vp_rest over its last 10 cycles corrects the preset by vp_rest K_p / (Delta f an
   LSB). The model's step run and the settling run of the behavioural loop (settle_us) beside them.
5. Locked deck and pull-in deck, side by side, from the same start: the locked deck from the corrected
   preset, 8 cycles and a window of 40; the pull-in deck half an LSB above it, 76 cycles
   (doc/notes/loop-pullin.md). At ss the drift pair (R13) beside them.
6. Figures: locked (zero count error and the ladder at its bottom in every 10 cycles, the rail margin,
   both BBPD signs over the 40), early_count, late_count, phase_error_ps (fb - ref at the pins),
   shared_zero_ps and offset_vs_zero_ps, spur_dbc, power_mw, residual_lsb, vp_rest_mv from the locked
   deck; preset_lsb and preset_corr_lsb from the first pass; lol_after_step from the step deck; the
   step response is the step deck's fb offset less the first pass's at each edge after the step (one
   run up to the step), step_match_pct the model's step run against it; pullin_ok and the pull-in's
   figures, with its offset, code and level per cycle; settle_us from the settling run.
7. Every transient deck runs KLU (R26). Check (the open-loop deck at code 641 of the tt run at df11c67,
   run again with Sparse 1.3, `ngspice -b`): fb's 7 edges and the tap's 112 edges to 140 ns within
   2.2 ps, f over 80 to 140 ns within 0.0025 %.

## Why the transistor run can start in lock (before loop3: at ff)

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
  7. ff, ec05a22 again (its own --out, beside other workers' runs): fit 286 s (seven VCO-only
     decks, five of them three at a time), model measurements 163 s beside it, open-loop check
     419 s for 140 ns, settling run 14 s; preset 775 + 228/256 (lock code 775.895 from 799.211 MHz
     at 774), ref's first edge at 28.5 ns; signoff stopped the bench at its 30 minutes with the two
     decks 18 minutes in. No figure.

## Why the start in lock failed at ss (run 1, and decks of its folder: ss, band 11, code 687/688)

- The transistor run of f88dd41 saw fb's edges at 12.42, 32.41, 52.38 ns, where its open-loop
  check had seen them at 7.43, 27.43, 47.44 ns: four VCO cycles later. ref's first edge went on
  the check's 47.41 ns, 5 ns before fb's: the pump drove vp 85 mV up (vcm itself moved 27 mV), the
  VCO ran at 816 MHz and was still at 811 MHz in the window (spur -26.6 dBc).
- The divider's phase after the start is settled in the deck's first nanoseconds, while the ring
  starts from its kicked state, and it moves with any change of the deck there: with the run's
  own .spiceinit, the check's deck (code 687) gave 7.43 ns and the run's deck (code 688, fraction
  73, vp's .ic) 12.42 ns, whether stopped at 60 ns or not; code 688 alone, 4.93 ns. The same deck
  run twice repeats its edges to the last digit: the simulation is deterministic, and the ring,
  the bias and the control nodes are not the cause (below). At tt and ff the check's and the run's
  phases had agreed by chance.
- Fix (905994a, d7a0d3d): the open-loop check and the transistor decks are one deck up to the
  close (the check's code from the operating point, the same logic writes), and the logic writes
  the preset and its fraction as it leaves open loop, T_LEAD (8 ns) before ref's first edge; each
  deck checks that its fb edges are the check's, to 1 ps before the close and 100 ps after it.
- The ring at ss (the whole deck open loop, code 688, 400 ns, the bias filter bypassed for 20 ns
  and for 100 ns alike): the fb period read 800.56, 800.32, 800.10, 799.98, 799.90 MHz, then held
  799.90 within 0.02 MHz. nif, ca and cb held their operating-point values to 0.05 mV; the band
  lines moved to the rings' switching average over about 80 ns (pgi 497.8 to 501.7 mV, ngi 1154.6
  to 1152.0 mV). So the check's window of 40 to 110 ns read 0.07 to 0.09 MHz (0.2 to 0.25 LSB)
  high at ss; it is now 80 to 140 ns. The bypass time does not matter, and vp's .ic (0.17 mV, gone
  through R || C2 in 5 ns) is dropped.

## What the runs showed besides

- The start transient: from ref's first edge at 30 ns the tt ring, still settling, ran 17 ps
  ahead, which the proportional path (about 13 reference cycles) had not taken in by the window;
  ref's first edge now waits until the check's ring runs within 5 ps of its settled frequency
  (ec05a22: tt 50 ns, ss 67 ns, ff 28 ns).
- tt's window (runs 4, 5): the MASH 1-1's outputs after the close were 642, 640, 642, 641 for a
  fraction of 29/256, and the VCO's period moved by 0.74 MHz between 641 and 642 but by about
  0.1 MHz between 640 and 641 (the MSB boundary is at 640): the dither pushes the phase by about
  18 ps in single cycles, and the closed loop's mean frequency is not the open-loop frequency at
  the preset's code and fraction. The DAC's step at the lock point is a likely cause of the
  open-/closed-loop gap of 0.1 to 0.3 LSB (attempts at ff above); not verified.
- The step response: with the step 2 cycles after the start, the locked deck's own offset still
  moves about 15 ps over the 15 cycles (ss: -37.6 to -19.8 ps); measured against the cycles before
  the step, that movement entered the transistors' response and made it look faster. The step
  deck's offset less the locked deck's at each edge (one run up to the step) is the step's own
  response: ss -100.0 ... -34.2 ps (step_match 25.7 %; 15.9 % the old way, on the same decks), tt
  -100.0 ... -25.5 ps (13.8 %). At ss it decays in about 13 cycles, as f_c = 0.57 MHz gives.
- Time, ss (run 2): the drift pair (R13) took 513 and 462 s, one after the other beside the
  open-loop check and the decks (three ngspice runs at most); the second ended 170 s after the
  decks, so ss's bench was about 16 minutes without it and 19 with it. Three fit decks side by side
  took 26 s each against 23.5 s alone (ss), so the runs side by side cost little; the machine's own
  load moved a deck's time twice over within the hour.
- Status: ss's start in lock is mended; at tt and ff the window sees one sign only (tt 0.1 LSB low,
  ff +21 ps with the residual at +0.009 LSB), so the branch is not merged. ss was not run again at
  ec05a22; ff does not fit the bench's 30 minutes on this machine.

## Branch loop3 merged with main and the loaded dummies (commit d80962d)

- Change: main merged in (the model bench's decks side by side), the drift pair at ss side by side
  (a fourth ngspice run), the dummy taps' and hk_dca's twin's outputs loaded (doc/notes/loop-ff-newton.md).
- Runs, `signoff sim signoff/haakclk.toml loop --corner C --out build/loop-C` at d80962d, the three
  corners side by side with a model run beside them (load 11 on 8 cores):

  | | tt | ss | ff |
  |---|---|---|---|
  | fit | band 9, code 638 (287 s) | band 11, 687 (273 s) | band 7, 774 (320 s) |
  | open-loop check | 798.960 MHz at 638, lock code 641.166 (303 s) | 799.465 at 687, 688.509 (301 s) | 798.977 at 774, 776.524 (397 s) |
  | preset | 641 + 61/256 | 688 + 118/256 | 776 + 130/256 |
  | decks | 1008 s for 0.412 us | 966 s for 0.409 us | 1018 s for 0.371 us |
  | window | early 10, late 0, -33.6 ps | early 9, late 1, -37.8 ps | early 10, late 0, -24.5 ps |
  | locked | 0 | 1 | 0 |
  | residual | +0.052 LSB | -0.056 LSB | -0.008 LSB |
  | spur, power | -66.9 dBc, 4.67 mW | -52.4 dBc, 4.13 mW | -61.2 dBc, 5.57 mW |
  | step_match | 8.6 % | 27.1 % | 15.3 % |
  | bench | 1632 s | 1558 s | 1770 s |

  ss's drift pair (R13): -0.0116 MHz/us with the bypass, -0.0002 without (818 and 832 s, side by
  side, ended within the decks).
- What it shows: the residual is within R20's 0.1 LSB at every corner, yet the loop holds fb 24 to
  38 ps before ref over the 18 cycles of the decks at all three, and at tt and ff the window sees
  early only. The preset puts the frequency right; the phase is held where the proportional path
  carries the charge that the preset's last fraction of an LSB leaves, and the integral path's
  bottom level (k/1024 LSB a cycle) moves the code by a few hundredths of an LSB within the deck.
  Not mended: the next step is to read the pump's charge per cycle in the locked deck against the
  residual, and to take the preset from the transistor deck's own rest (one more deck) where the
  settling run's model misses it.
- The runs' times stand close to the bench's 30 minutes with three corners at once; signoff's
  patience = 2 (signoff/haakclk.toml) keeps CI from judging them by the time alone (pending loop-run-time).

## Branch loop: alike input buffers, the first pass, a window of 40 cycles, the pull-in (R21, R26)

- Change: hk_inbuf on ref and fb into both detectors (doc/notes/loop-fb-edge.md); the lock code from
  the DAC's own step and a first closed-loop pass that corrects it (doc/notes/loop-preset.md); the
  locked window of 40 cycles judged as a whole, the offset judged against the shared zero; the pull-in
  deck (doc/notes/loop-pullin.md); KLU in every transient deck.
- Runs, `signoff sim signoff/haakclk.toml loop --corner C`, one corner at a time at commit c1f9f84:

  | | tt | ss | ff |
  |---|---|---|---|
  | fit | band 9, code 638 (37 s) | band 11, 687 (53 s) | band 7, 774 (54 s) |
  | open-loop check | 637 to 642, step 0.3322 MHz, lock code 641.186 (146 s) | 686 to 689, 0.3697 MHz, 688.456 (163 s) | 773 to 777, 0.4368 MHz, 776.396 (194 s) |
  | fb's edge at the pin, 10 to 90 % | 58 ps | 75 ps | 53 ps |
  | shared zero: BBPD / pump | -11.3 / -12.5 ps | -20.1 / -27.4 ps | -8.5 / -6.9 ps |
  | first pass: vp_rest, correction | -0.350 mV, -0.179 LSB | +0.112 mV, +0.059 LSB | +0.028 mV, +0.014 LSB |
  | locked deck's preset | 641 + 4/256 | 688 + 119/256 | 776 + 106/256 |
  | window of 40: early / late | 33 / 7 | 36 / 4 (ladder at level 1) | 11 / 29 |
  | mean offset, against the zero | -12.4 ps, -1.1 ps | -31.7 ps, -11.6 ps | -2.5 ps, +6.0 ps |
  | locked | 1 | 0 | 1 |
  | residual, vp_rest | -0.041 LSB, -0.058 mV | -0.090 LSB, -0.053 mV | +0.009 LSB, +0.009 mV |
  | spur, power | -73.1 dBc, 4.67 mW | -71.5 dBc, 4.13 mW | -59.6 dBc, 5.57 mW |
  | lol through the step, step_match | 0, 12.9 % | 0, 13.5 % | 0, 14.3 % |
  | pull-in: level, code moved, back at cycle | 1, -0.516 LSB, 59 | 2, -0.465 LSB, 64 | 2, -0.414 LSB, 64 |
  | pullin_ok | 1 | 1 | 1 |
  | decks: first pass, step, locked, pull-in | 179, 169, 473, 702 s | 219, 194, 476, 745 s | 277, 227, 529, 834 s |
  | bench | 1071 s | 1180 s | 1359 s |

  tt's figures are those of the run at df11c67 to the last digit, but for the pull-in (there started
  0.67 LSB off beside the first pass, doc/notes/loop-pullin.md). ss's drift pair (R13): -0.0116 MHz/us
  with the bypass, -0.0002 without, beside the locked and pull-in decks.
- ss again at commit e63d528 (the correction to the pump's rest at the BBPD's zero): preset 688 +
  95/256, fb at the zero for 11 cycles, then a step to -37 ps that held: early 39, late 1, locked = 0,
  -39.3 ps (-19.2 from the zero), spur -58.8 dBc, power 4.13 mW, step_match 13.5 %, pullin_ok = 1;
  bench 964 s (doc/notes/loop-preset.md). tt and ff were not run again at e63d528: there the gap of
  the pump's balance to the BBPD's zero is 1.2 and -1.6 ps, which moves their lock codes by -0.015
  and +0.02 LSB.
