# loop: the preset was 0.15 to 0.19 LSB off, and the decks too short to show it

- Seen (the design review, R21; clean-clone CI of 5bd1492, N = 16): after fb's edge (doc/notes/loop-fb-edge.md),
  fb still sat -17, -10 and -15 ps from the detectors' zero (tt, ss, ff), with vp_rest -0.29, -0.36 and
  +0.06 mV: the proportional path carried the frequency that the preset's last fraction of an LSB left,
  0.15, 0.19 and 0.03 LSB. The integral path's bottom level (2/1024 LSB a cycle) moves the code about
  0.035 LSB in a deck of 18 cycles, and its limit cycle (about 17 cycles of latency a reversal) shows
  both BBPD signs only over 40 cycles or more, so a window of 10 cycles read one sign by chance.
- Cause of the preset's error: the lock code came along the fit's slope from one open-loop run
  (0.3286 MHz a code at tt over codes 610 to 643, where the DAC's step crosses its MSB boundary at
  640), and the settling run of the behavioural loop, whose mean code became the preset, does not
  carry the transistor pump's rest.
- Fix (benches/loop_bench.py): the open-loop check runs the fit's code and its neighbours side by
  side, a second round where the lock code lies outside them, and reads the lock code along the DAC's
  own step between the two codes that bracket it. A first closed-loop pass of 18 cycles from that
  preset (beside the step deck, which shares it up to the step) gives vp_rest over its last 10 cycles;
  the preset moves by vp_rest K_p / (Delta f an LSB), K_p taken as the DAC's measured step times the
  V2I's and the DAC's current ratio (the model's block measurements, the law's slope cancels). The
  locked deck then runs from the corrected preset, 8 cycles and a window of 40.
- Run 1, `signoff sim signoff/haakclk.toml loop --corner tt` at commit df11c67 (950 s, load 12 to 13 on
  8 cores): fit band 9, code 638; the check at 637, 638, 639 then 641, 642: 799.938 and 800.271 MHz,
  step 0.3322 MHz, lock code 641.186; first pass: mean code 641.195, vp_rest -0.350 mV, K_p
  169.8 MHz/V (the model's law gives 181.7), correction -0.179 LSB, lock code 641.017. Locked deck
  (641 + 4/256): windows of 10 early 10 / 0, 9 / 1, 7 / 3, 7 / 3, over the 40 cycles early 33,
  late 7, mean offset -12.4 ps against the shared zero -11.3 ps (-1.1 ps), the ladder at its bottom,
  count error 0: locked = 1; phase_error 12.4 ps, spur -73.1 dBc, power 4.67 mW, residual -0.041 LSB,
  vp_rest -0.058 mV; step_match 12.9 %, lol 0 through the step. Deck times: first pass and step 291 and
  293 s for 0.392 us, locked 469 s for 0.992 us.
- Run 2, the same command at commit c1f9f84 (1071 s, the pull-in deck moved beside the locked deck):
  the same open-loop check, first pass and locked deck to the last digit (the run is deterministic);
  first pass 179 s, step deck 169 s, locked deck 473 s, beside a lighter load.

## ss: the pump's balance and the BBPD's zero apart

- Run, `signoff sim signoff/haakclk.toml loop --corner ss` at commit c1f9f84 (1180 s): fit band 11,
  code 687; the check at 686 to 689, step 0.3697 MHz between 688 and 689, lock code 688.456; fb's edge
  at the pin 75 to 79 ps (10 to 90 %), 93.5 ps 0 to 100 %; the balance deck for it: the BBPD's zero
  -20.1 ps, the pump's balance -27.4 ps, 7.3 ps apart (1.2 at tt). First pass from 688 + 117/256:
  mean code 688.405, vp_rest +0.112 mV, fb about -26 ps, every decision early; correction +0.059 LSB,
  lock code 688.463. Locked deck (688 + 119/256): fb -16 ps at ref's first edge, -38 to -44 ps from
  cycle 6 with vp 0.2 to 0.3 mV below vcm, early 36 of 40; the ladder rose to level 1 near cycle 34
  and brought fb back to -13 to -19 ps by cycles 42 to 46: locked = 0 (early 36, late 4, mean offset
  -31.7 ps, -11.6 ps from the zero), phase_error 31.7 ps, spur -71.5 dBc, power 4.13 mW, residual
  -0.090 LSB, step_match 13.5 %, lol 0 through the step; pull-in from 688.965: level 2, the code
  -0.465 LSB, back within 10 ps of the zero at cycle 64: pullin_ok = 1; drift with the bypass
  -0.0116 MHz/us, without -0.0002. Decks: first pass 219 s, step 194 s, locked 476 s, pull-in 745 s.
- Cause: the correction took vp = vcm as the lock, but at the BBPD's zero the pump still carries
  I_cp times the 7.3 ps gap, which R holds as vp = R f_ref I_cp x gap = +0.146 mV (0.02 mV a ps): the
  lock code is that much lower, 0.076 LSB. Read from fb's own offset in the first pass (-26.4 ps, 6.3
  ps before the zero, 96 ps an LSB) the lock code is 688.34; the locked deck's code after the ladder's
  settling, 688.37 in the window's mean, agrees. The two decks, 2/256 LSB apart, also differ by 10 ps
  from cycle 6 on (-28 against -38 ps): the first pass's 10 cycles read vp_rest to about 0.1 mV.
- Fix (commit 953fa06): the correction is (vp_rest - vp_lock) K_p / (Delta f an LSB), vp_lock
  = R f_ref I_cp (zero - balance) from the balance deck; the log prints beside it the code read from
  fb's offset to the zero along the pump's gain.
- Run 2 at ss, the same command at commit e63d528 (964 s): the same check and first pass (vp_rest
  +0.112 mV, fb -25.9 ps); vp at the BBPD's zero +0.178 mV (0.0245 mV a ps from the model's R and
  I_cp, the gap 7.3 ps), correction -0.035 LSB, lock code 688.370 (688.330 from fb's offset along the
  pump's gain). Locked deck (688 + 95/256): fb -16.9 to -22.0 ps over its first 11 cycles, at the zero
  (-20.1 ps); at cycle 11 it stepped to -36.6 ps in one cycle and held -30 to -53 ps to the end, vp
  0.2 mV below vcm: early 39 of 40, the ladder at level 1 in the last cycles: locked = 0, phase_error
  39.3 ps, offset_vs_zero -19.2 ps, spur -58.8 dBc, power 4.13 mW, residual -0.046 LSB; step_match
  13.5 %, lol 0; pull-in from 688.871: level 2, -0.372 LSB, back at cycle 67, pullin_ok = 1. Decks:
  first pass 176 s, step 170 s, locked 423 s, pull-in 597 s.
- Not mended: the preset now starts the deck at the zero, and the step of about -15 ps within one
  cycle that holds for tens of cycles (cycle 11 here; cycles 6 and 21 in run 1, where the first pass,
  2/256 LSB away, had none) is a frequency step, not the preset. Its cause is not found. The DAC's
  static steps are even there (the open-loop check: 0.383, 0.371 and 0.369 MHz from 686 to 689), so a
  static DNL at the sigma-delta's codes (687 to 690, across 687 to 688, where the five low binary bits
  change) does not explain it. The codes of run 2's locked deck, one a cycle, with fb's offset at the
  next ref edge: 688, 689, 688, 689, 688, 689 (-19 to -22 ps), 687 (-18.9), 690 (-36.6), 687 (-33.8),
  689 (-44.8), 689 (-48.1), 687 (-41.8), 689 (-50.3), 689 (-52.5); vp went from +0.15 to -0.4 mV over
  them. A cycle at 690 or 689 advanced fb by 7 to 18 ps, about the static step's 6 to 15, but a cycle
  at 687 delayed it by only 0 to 7 ps where the static step gives 13: the one-cycle visits to 687, the
  carry of the five low bits, do not lower the frequency by their static step. Likely a dynamic error
  of that carry in hk_dac (doc/notes/dac-settling.md), not verified: the next check is the whole deck
  open loop with the DAC's code toggled 688, 687, 688 against 688, 689, 688.
