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
