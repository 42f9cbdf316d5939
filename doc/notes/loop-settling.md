# loop: the ladder had not settled in the locked window

Each attempt: what changed, the figures, the command and the commit. The command is
`signoff sim signoff/haakclk.toml loop --corner CORNER` from the worktree's root at that commit.

## Attempt 1 (commit 945f61e, tt and ss)

- The bench as issue 6 asks: warm start with FRAC, GEAR start 1 (k = 2), bypass for 100 ns,
  locked window 1.0 to 1.6 us, registers' codes on the AFE from the operating point.
- tt: locked = 0, phase_error 56.4 ps, spur -57.1 dBc, power 4.474 mW, lol_after_step 0,
  residual -0.60 LSB, step_match 45.2 %; bench 1100 s. ss: locked = 0, 92.1 ps, -55.3 dBc,
  3.956 mW, lol_after_step 0, residual -0.62 LSB; drift with the bypass +0.004 MHz a us,
  without +0.008. In every window early was 10 of 10 and the ladder at level 1 or 2: the offset
  fell from -102 ps (tt) at the loop's close through -68, -56, -46 ps, the ladder raising a level
  after each 32 equal decisions.
- Cause: the warm start's code was about 1 LSB high. (1) The fit's slope came from its two
  nearest codes, 2 apart (tt: 0.256 MHz a code, against 0.288 over 16 codes), and the open-loop
  check corrected 4.4 codes along it. (2) The open-loop check read the VCO's edges over 40 ns,
  which cuts the prescaler's pattern in the ring's period: 798.88 MHz against 798.98 over whole
  divider cycles at tt, band 10, code 559, 0.4 LSB.
- Fix (commit 8ec83d8): the slope over the fit's codes within 48 of the prediction, spanning 8
  codes or more; the check's frequency from fb edges (whole divider cycles); a second open-loop
  run when the correction exceeds 1.5 codes.

## Attempt 2 (commit 8ec83d8, tt and ss)

- tt: the fit 559, open loop 798.984 MHz there and 800.144 at 563, preset 562 + 129/256. locked = 0,
  phase_error 5.9 ps, spur -67.6 dBc, power 4.474 mW, lol_after_step 0, residual -0.50 LSB,
  step_match 19.5 %; bench 1351 s. The ladder rose to level 1 at 0.81 us (32 early decisions from
  the close) and was last above its bottom at 1.427 us: windows 1.0 to 1.4 us at level 1, early 10
  of 10; 1.4 to 1.6 us early 6, late 4.
- ss: preset 639 + 0/256 (open loop 800.000 MHz at 639). locked = 0, phase_error 4.6 ps, spur
  -60.8 dBc, power 3.957 mW, lol_after_step 0, residual -0.42 LSB; ladder last above its bottom at
  1.267 us; windows early 10, 9 and 10 of 10.
- So the open-loop check now reads the lock code to within half an LSB, but the closed loop
  settles about 0.45 LSB below it at both corners, more than the tracking bottom (2/1024 LSB a
  cycle) takes up before 32 equal decisions raise the ladder; the ladder then settles the loop by
  1.27 to 1.43 us, after the start of the locked window (1.0 us). R20's residual under 0.1 LSB is
  not reached.

## Attempt 3 (tt at commit eaf89a7, ss at commit e40a95d)

- Changed: ref's first edge is placed for the integer code that the DAC holds in open loop
  (hk_integ loads it every cycle there), not for the preset's fraction; at tt the code also took the
  charge pump's static offset at the BBPD's zero from the model bench's measurements (0.679 fC a
  cycle, 0.17 mV on vp: -0.087 LSB), which e40a95d drops again: it is a fifth of what the loop
  shows, and the model's BBPD measure gives no value at ss.
- tt: preset 562 + 107/256. locked = 0, phase_error 0.8 ps, spur -61.5 dBc, power 4.474 mW,
  lol_after_step 0, residual -0.45 LSB, step_match 14.5 %; bench 1243 s. Windows: 1.0 to 1.2 us
  early 10 of 10 at level 1; 1.2 to 1.4 us 5 and 5, level 0 to 1; 1.4 to 1.6 us 3 and 7 at level 0.
  The ladder was last above its bottom at 1.307 us.
- ss (e40a95d): preset 639 + 0/256. locked = 0, phase_error 4.7 ps, spur -60.8 dBc, power
  3.957 mW, lol_after_step 0, residual -0.42 LSB; drift with the bypass +0.004 MHz a us, without
  +0.008; bench 1431 s. Windows: early 10 of 10 at level 1; 9 and 1, level 0 to 1; 10 and 0 at
  level 0 (mean offset -1.9 ps, within the BBPD's aperture, and no noise in the deck to cross it).
  The ladder was last above its bottom at 1.267 us. step_match: no value (the model bench's BBPD
  aperture measure gives none at ss).
- The closed loop still settles 0.42 to 0.5 LSB below the open-loop code at tt and at ss, with the
  fraction at 0 (ss, no dither in the DAC) as at 0.5 (tt), and with ref running in the open-loop run
  (800.148 against 800.144 MHz at tt, code 563): neither the DAC's dither nor the BBPD's kick on vcm
  explains it, and the charge pump's measured offset gives a fifth of it. Its cause is not found.
- Status: the ladder settles in 1.1 to 1.3 us after the loop closes; the locked window (1.0 to
  1.6 us, before the step that must fit the 2 us run) begins before that, so locked = 0 at tt and
  ss; phase_error, spur, power and lol through the step meet their rows. Three attempts recorded.

## Attempt 4 (commit 2bfc0be, tt and ss): the cause, and the BBPD mended at it

- Diagnosis, on the loop bench's own deck stopped at 0.8 us with the pump's current into vp, vcm,
  up, dn and the detectors' inputs saved (tt and ss): the loop sat with fb 24 to 34 ps before ref at
  the pins, every BBPD decision early, and the pump carrying -0.5 to -1.1 fC a cycle at tt. The PFD
  and pump balance about 18 ps (tt) to 35 ps (ss) before the BBPD's zero at the pins, because hk_bbpd
  read ref's ideal 16 ps edge and fb's 79 to 103 ps edge differently from hk_pfd; once the integral
  path holds the BBPD at its zero, vp rests 0.4 to 0.9 mV from vcm and the code settles that many
  tenths of an LSB from the open-loop check's code, which is read with vp = vcm. The hypothesis of
  the brief holds; the details are in doc/notes/bbpd-pfd-balance.md.
- Changed: hk_bbpd's ref and fb enter through copies of hk_pfd's input inverters, with a matched
  data path (last inverter l = 0.4); the open-loop check also runs both codes that bracket the lock
  code and takes the fraction along that step; the bench prints vp_rest_mv.
- tt: preset 641 + 6/256 (open loop 799.994 MHz at 641, 800.278 at 642). locked = 1, phase_error
  16.1 ps, spur -68.2 dBc, power 4.56 mW, lol_after_step 0, residual +0.010 LSB, vp_rest 0.161 mV,
  step_match 10.3 %; the ladder never left its bottom; windows early 1 / 9, 9 / 1, 6 / 4; bench 1478 s.
- ss: preset 688 + 145/256. locked = 1, phase_error 29.0 ps, spur -65.0 dBc, power 4.03 mW,
  lol_after_step 0, residual -0.112 LSB, vp_rest 0.176 mV, step_match 15.2 %; drift with the bypass
  +0.009 MHz a us, without +0.010; the ladder reached level 1 and was last above its bottom at
  0.847 us (0.7 us after the close); windows early 7 / 3, 8 / 2, 9 / 1; bench 1571 s.
- The phase error is now the pins' edge skew that both detectors share (the BBPD alone had held 1 to
  5 ps with ref's ideal edge on its tail); both stay under the 30 ps budget of architecture section 3.
- At tt, in windows of 10 cycles from 0.2 us, the noise-free limit cycle of the bottom level (about
  +-4 ps over some 60 cycles) left one window of seven with a single sign (0.8 to 1.0 us: late 10).

## Attempt 5 (commit f04417f, tt and ss): the BBPD's data inverter at l = 0.42

- Changed: the last data inverter of hk_bbpd from l = 0.4 to 0.42, which in the balance deck
  narrows the gap between the BBPD's zero and the pump's balance over corners (worst 4.3 ps against 6).
- tt: preset 641 + 38/256 (open loop 799.949 MHz at 641, 800.293 at 642: the same VCO read 0.045 MHz
  lower at 641 than in attempt 4, the check's own scatter, about 0.15 LSB). locked = 1, phase_error
  21.1 ps, spur -71.2 dBc, power 4.56 mW, lol_after_step 0, residual -0.081 LSB, vp_rest 0.067 mV,
  step_match 10.1 %; the ladder never left its bottom; windows early 8 / 2, 9 / 1, 9 / 1; bench 1438 s.
- ss: preset 688 + 145/256. locked = 0: windows early 3 / 7, 0 / 10, 0 / 10 at the bottom level;
  phase_error 21.4 ps, spur -68.0 dBc, power 4.03 mW, lol_after_step 0, residual -0.066 LSB,
  vp_rest 0.301 mV; the ladder was last above its bottom at 0.847 us; step_match: no value (the model
  bench's BBPD vernier, x0 = -60 ps, starts about -2 ps at ss, after the aperture of -7.2 ps); bench
  1521 s.
- Cause of the miss: not the preset (residual within 0.1 LSB) but the bottom level's noise-free limit
  cycle. At 2/1024 LSB a cycle with about 17 cycles of loop delay, the offset wanders +-4 ps with a
  period near 60 cycles (tt, attempt 4: -19.5, -17.6, -14.0, -11.0, -12.6, -16.4, -19.3 ps in windows
  of 10 cycles from 0.2 us), so a window of 10 cycles can hold one sign only; here the wander sat
  on the late side for 20 cycles. The deck has no noise to cross the aperture. Reverted to l = 0.4.

## Attempt 6 (commit c93ae25, tt and ss): l = 0.4 again, with the balance deck

- tt: the same figures as attempt 4 (the run is deterministic): locked = 1, phase_error 16.1 ps,
  spur -68.2 dBc, power 4.56 mW, residual +0.010 LSB, vp_rest 0.161 mV, step_match 10.3 %.
  Bench 1406 s.
- ss: the same figures as attempt 4: locked = 1, phase_error 29.0 ps, spur -65.0 dBc, power 4.03 mW,
  lol_after_step 0, residual -0.112 LSB, vp_rest 0.176 mV, step_match 15.2 %; the ladder reached
  level 1 (fb 70 ps early with vp 0.66 mV below vcm until 0.6 us: the preset was high) and was last
  above its bottom at 0.847 us, 0.7 us after the close; windows early 7 / 3, 8 / 2, 9 / 1; bench 1596 s.
- Status: the 0.3 to 0.5 LSB offset is gone at its cause (doc/notes/bbpd-pfd-balance.md); locked = 1
  at tt and ss. Still open: R20's residual at ss is -0.11 LSB, just over 0.1, and the open-loop check
  scatters by about 0.15 LSB between runs of the same VCO (tt, attempts 4 and 5); the windows of 10
  cycles meet a bottom-level limit cycle of some 60 cycles, so lock in a noise-free run is marginal
  (attempt 5). The run was not shortened: ss settles 0.7 us after the close, and the locked window
  at 1.0 us leaves 0.15 us of margin; ss takes 26.6 minutes against the bench's 30.

## Attempt 7 (tt: the merge of attempt 6, c93ae25, with the flicker rework, df38e83)

- Changed: hk_bias's and the VCO lines' devices for flicker (branch noise2), which left every DC
  point within 0.43 % but moved the law by a few tenths of a percent.
- tt: preset 648 + 120/256 (open loop 799.142 MHz at 646, 799.859 at 648, 800.160 at 649: 0.301 MHz
  for the last code against 0.358 a code below it). locked = 0: windows early 10 / 0 (level 0 to 1),
  8 / 2 (level 0 to 1), 3 / 7; the ladder last above its bottom at 1.267 us; phase_error 19.0 ps,
  spur -69.2 dBc, power 4.99 mW, lol_after_step 0, residual -0.20 LSB, vp_rest 0.068 mV,
  step_match 12.6 %; bench 1496 s.
- vp rests at vcm, so the proportional path no longer moves the code: the 0.2 LSB is the open-loop
  check's own reading. Its window, 105 to 150 ns, holds two divider cycles; the same VCO alone
  (the drift deck at tt, code 646) reads 799.07 MHz within 0.01 MHz in every 100 ns window from
  0.1 us. A check over more divider cycles costs about 2 minutes a run at tt, which the bench's 30
  minutes do not hold with three such runs.
- Status: the flicker rework is held out of the design until the check reads the code to better
  than 0.05 LSB; the design stays at attempt 6.
