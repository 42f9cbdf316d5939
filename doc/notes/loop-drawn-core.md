# loop: the drawn core, and a first pass too short to read the preset

The loop bench of branch loop (the preset from the DAC's own step, a first closed-loop pass, a window
of 40 cycles, the pull-in deck; doc/notes/loop-preset.md, loop-pullin.md) locked at tt and ff on the
schematic core. On the drawn core's extraction it did not.

- Attempt 1, tt, `signoff sim signoff/haakclk.toml loop --corner tt` at commit 6d2f727 (branch loopx,
  34 minutes beside three other loop runs): fit band 13, the check's lock code 526.800 (the DAC's step
  0.2899 MHz); first pass of 18 cycles: vp_rest -0.453 mV, fb -31.2 ps from ref, correction -0.232 LSB,
  lock code 526.568. Locked deck from 526 + 145/256: early 0, late 40, mean offset +2.0 ps at the pins,
  +14.0 ps from the shared zero (-12.0 ps), the ladder to level 1 in its last window: locked = 0. The
  pull-in deck from 527.066 came back to the zero by cycle 49 and settled at 526.750 over its last 4
  cycles: the lock code lies near 526.75, and the first pass's correction overshot by about 0.2 LSB.
  phase_error 2.0 ps, spur -71.1 dBc, power 5.95 mW, step_match 13.0 %, pullin_ok 1.
- Attempt 1, ff, the same command at commit 45bd049 (46.5 minutes beside the CI run): fit band 9, the
  check needed a third round (744, 745 missed the lock code 743.6, fixed in 45bd049 by running the
  neighbours too); first pass: vp_rest +0.257 mV, correction +0.145 LSB, lock code 743.745. Locked deck:
  early 0, late 40, +19.9 ps from the zero (-8.5 ps): locked = 0. The pull-in deck from 744.246 did not
  move (its ladder stayed at the bottom, the offset within 10 ps of the zero throughout, -7.3 ps at its
  end): it started at the lock code itself, so the first pass had under-corrected by about 0.5 LSB.
  step_match 22.6 % (on the schematic 14.3 %), phase_error 11.4 ps, spur -64.5 dBc, power 6.59 mW.
- Cause: the first pass reads vp_rest over its 8th to 18th cycles, while the start's own phase error
  is still decaying through the proportional path (fb moved from -11 ps at ref's first edge to -31 ps
  by the window at tt). On the schematic core the residue was small by chance; on the drawn core, at
  0.6 of the schematic's speed and in higher bands, it is 0.2 to 0.5 LSB, either sign.
- Attempt 2, tt, the same command on branch tt2 at commit f020394 (the first pass at 34 cycles, its window the
  last 10): vp_rest -0.109 mV, fb -18.4 ps, correction -0.068 LSB, lock code 526.732, where the pull-in
  of attempt 1 settled (526.750). Its locked and pull-in decks, run at nice 19 beside the clean-clone
  CI run of 60a7883, reached signoff's 60-minute cap unfinished: no locked figure, and the change is
  not on main. The next run: this first pass at every corner, alone, with the pull-in deck started
  beside it so that the run's length does not grow.
- ss on the drawn core (clean-clone CI run of 60a7883): first pass vp_rest -0.064 mV, correction
  -0.112 LSB, lock code 913.993; locked deck early 33, late 7, -1.2 ps from the zero (-20.8 ps), but
  the ladder rose to level 1 at 0.788 us: locked = 0. Pull-in from 914.492: level 2, code -0.493 LSB,
  back at cycle 64: right. step_match 18.4 %, phase_error 22.0 ps, spur -78.4 dBc.
- Attempt 3, tt, `signoff sim signoff/haakclk.toml loop --corner tt --out build/loop_tt` at commit
  059bb69 (the 34-cycle first pass of f020394 on main, and the extracted core's parallel transistors
  merged, doc/notes/bench-parallel-merge.md; 1457 s alone): the check's lock code 526.862; first pass
  (358 s) mean code 526.800, vp_rest -0.225 mV, fb -21.2 ps, correction -0.133 LSB, lock code 526.667.
  Locked deck (483 s) from 526 + 171/256: windows of 10 early 8/5/4/0, late 2/5/6/10, the ladder at 0
  throughout, count error 0: early 17, late 23, +1.0 ps from the shared zero (-11.7 ps): locked = 1.
  phase_error 10.6 ps, spur -73.5 dBc, power 5.95 mW, residual -0.018 LSB, step_match 12.3 %. Pull-in
  from 527.168 (837 s): level 2 from cycle 32, back within 10 ps of the zero at cycle 58, settled at
  526.750 (moved -0.418 LSB): right. The pull-in's settled code is again 526.75, so the corrected code
  is still 0.08 LSB low: the window's last ten cycles were all late while the integral path closed the
  gap, inside the ladder's bottom.
- Attempt 4, the three corners side by side (`signoff sim signoff/haakclk.toml loop --corner C --out
  build/loop2_C`, commit f4bd221: the pull-in deck beside the first pass, from half an LSB above the
  check's code, and the ladder leaving its bottom after 64 equal decisions, doc/notes/rtl-ladder-bottom.md;
  53 to 57 minutes each beside the other workers' runs, load 11 to 17 on 8 cores):
  - tt: the same first pass (lock code 526.667); locked deck early 17, late 23, +1.0 ps: locked = 1;
    phase_error 10.6 ps, spur -73.5 dBc, power 5.95 mW, step_match 12.3 %.
  - ss: lock code 913.971; locked deck early 37, late 3, -1.3 ps from the zero, the ladder at its
    bottom throughout: locked = 1 (at 32 it had risen in the window); phase_error 22.1 ps, spur
    -80.4 dBc, power 5.17 mW, step_match 18.1 %.
  - ff: K_p 205.0 MHz/V against the model's 164.6; the first pass's vp_rest +0.351 mV gave +0.193 LSB
    and the lock code 743.798; locked deck late 40 of 40, +19.9 ps from the zero: locked = 0. The
    pull-in deck from 744.133 drifted to 744.250 and sat 0.5 ps from the zero, as in attempt 1: the lock
    code is near 744.2, and the vp estimate missed it by 0.45 LSB. step_match 15.0 %.
  - The pull-in decks of 76 cycles climbed (tt, ss) and moved the right way (-0.61, -0.37 LSB) but
    ended 75 and 47 ps from the zero: with the ladder leaving its bottom at 64 they need some 110
    cycles. PULL_CYCLES is now 112.
- Cause of the misses along vp: the estimate reads the loop's static gain through K_p (the model's
  block ratios times the deck's DAC step) and R f_ref I_cp; the transistor loop's own gain, from the
  pull-in's settled codes, was 1.6 (tt) to 3 (ff) times that. The estimate needs a gain that the loop
  itself shows.
- Fix, attempt 5: a second pass beside the first, from half an LSB above the check's code. Each
  pass's accumulator follows from its preset and its decisions at the ladder's bottom (P = 0, 2/1024
  LSB a decision), and fb's offset is read over the same cycles (20 to 33); the lock code is where the
  secant of the two points meets the detectors' zero. Offline on attempt 4's first passes and the
  first 34 cycles of its pull-in decks: tt 526.736 (pull-in settled 526.750), ss 913.922 (the locked
  deck from 913.971 sat just early), ff 744.227 (settled near 744.2); 115 to 133, 71 to 77 and 43 to
  44 ps an LSB.
- Attempt 5, ff, `signoff sim signoff/haakclk.toml loop --corner ff --out build/loop3_ff` at commit
  9fdd650 (the secant; 46 minutes beside the model and other runs): the vp estimate 743.784; the secant
  over cycles 20 to 33, first pass 743.676 at +14.6 ps, second pass 744.132 at -5.4 ps, 44.0 ps an
  LSB, the zero -8.5 ps at 744.202 (correction +0.597 LSB). Locked deck: windows early 7/5/4/7, late
  3/5/6/3, the ladder at its bottom, count error 0: early 23, late 17, -6.4 ps at the pins, +2.1 ps
  from the zero: locked = 1. step_match 19.3 %. Power by block over the window (mW): vco 3.956,
  buf 1.146, dca 0.766, cp 0.318, bias 0.223, presc 0.061, pfd 0.047, pcount 0.025, dcd 0.025, bbpd
  0.008, dac 0.007, the rest under 0.005; 6.592 in all. The pull-in deck started 0.057 LSB below the
  secant's code, so it had nothing to pull in: its ladder stayed at the bottom.
- A bench failure of attempt 5: its pull-in deck started from the check's code plus half an LSB, beside
  the passes, and at ff the check's code was 0.56 LSB under the lock code, so the pull-in began 0.06
  LSB from it and had nothing to pull in (it drifted -0.14 LSB). Cause: the pull-in's start was fixed
  before the lock code was known. Fix (commit after 9fdd650): the pull-in starts half an LSB above the
  secant's lock code, beside the locked deck. In the clean-clone CI run of db4771f it moved -0.16,
  -0.67 and -0.70 LSB at tt, ss and ff and came back within 10 ps of the zero at cycles 89, 88 and 92.
