# noise budget: K_bb from the budget's own phase error, and the MASH 1-1 line

- Seen (design review R24): the budget took the bang-bang gain K_bb = sqrt(2/pi) / sigma_theta from the
  model's transfer run at C = 0.5, whose oscillator is seeded for -96 dBc/Hz at 1 MHz, while the budget's
  own VCO reads -83 dBc/Hz there; and its sigma-delta line was a first-order modulator's, where hk_integ
  has a MASH 1-1.
- Cause: sigma_theta was a figure of another noise level than the budget's; the line was copied from the
  plan's first modulator.
- Fix (model/noise.py, budget): sigma_theta is the fixed point of the budget's own phase error at the
  BBPD, e = (x_in - x_vco) / (1 + G) with the dither's share |G_I / (1 + G)|^2 (pi - 2) sigma^2 / f_ref:
  the VCO's part integrated over the whole grid (the samples' variance is the process's), the input
  side and the dither to f_ref / 2; damped steps to a relative change of 1e-4, and a failure past 60
  steps. The quantisation line is shaped by (1 - z^-1)^2. The bench prints both sigma_theta.
- Run: `signoff sim signoff/haakclk.toml model --corner tt --at ndiv=16` with this change (machine
  shared with two loop runs): sigma_theta 50.85 ps in 16 steps against the seeded run's 9.23 ps, so
  K_bb is 5.5 times lower; jitter estimate 50.36 ps against 43.81 before it (bias references 41.54 ps,
  VCO devices 24.78, DAC 10.90, V2I 7.94, sigma-delta 1.90, dither 1.27). The issue's estimate was
  about +15 %; this is +15 %. The jitter row stays pending.
