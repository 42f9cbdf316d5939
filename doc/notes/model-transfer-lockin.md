# model: the jitter transfer by lock-in, each point against H(s)

- Seen (the design review, R27): the transfer's points departed from H(s) of the measured gains by up
  to 20 dB (ss, N = 10, C = 0.5: +14.2 dB at 1 MHz where H(s) gives -5.7); the second order fitted
  through them ran to its grid's bound (zeta 8.00 at C = 0.75 in five of six cases), and bw_c50 and
  peaking read that fit.
- Cause: the tones were far under the noise. Each run carried three tones of 1.2, 0.5 and 0.3 ps
  against a sigma_theta of 9 to 12 ps (the runs below), the smallest at the highest frequency, so a point at 2.5 to 6 MHz
  was an output of 0.02 to 0.08 ps; each was read off one pair of runs (tones, no tones), and the
  pair parts once its BBPD decisions differ. Nothing printed how sure a point was, and the fit had
  nothing to tell a point from noise.
- Fix (benches/model_bench.py, transfer and window_end):
  - The run without tones goes first; its sigma_theta sizes the tones. At the detector each tone is
    (1 - H) of itself; together they add sigma_theta's 5 % in quadrature (SIGMA_RISE), each tone's
    share going as (|1 - H| / |H|)^(1/2) from H(s), so the tones well above the bandwidth get more
    than an equal share. They come out at 1.3 to 5.1 ps peak, and rise over the window's first
    0.4 us (raised cosine).
  - Each of the three tone runs carries all nine tones (0.25 to 3 MHz, multiples of 1/T_WIN), with
    the same seeded noise as the run without; from run to run each tone's phase moves a third of a
    turn. A point is the lock-in projection of the output's delay onto its tone over the 4 us window
    (whole periods of every tone; the line through the delay fitted with the bins), the three runs
    turned back by their phase steps and averaged. What the runs share (the VCO's seeded noise)
    cancels in that sum; what they part in (their BBPD decisions, the sigma-delta's patterns)
    averages down by three.
  - Each point's noise: the same sum at the bins of 1/T_WIN without a tone reads noise alone; at a
    tone's bin, the three runs' scatter about the fit; the point takes the mean over its five nearest
    bins and prints it as +-dB. The fit of the second order weighs each point by its inverse variance.
  - Sigma_theta is read in each tone run and pooled over the three (one run's own reads -2.7 to
    +15.5 % over the six ends of the runs below); a pooled value over +10 % fails the end.
  - A point more than 1.5 dB from H(s), a pooled sigma_theta over +10 %, or a fit on the edge of its
    grid (zeta 0.2 to 8, f_n 0.05 to 5 MHz) fails the end: its figures (its bw_c and peaking_c; bw_mhz,
    peaking_db and zeta when either end fails) print as `NAME = failed`, so their rows have no value, with the
    fitted value, H(s)'s and the reasons on the line before. H(s)'s -3 dB and peaking are read off
    H(s) itself on a dense grid, not off a fit to it.
  - Where the lock sits within 8 LSB of one of the law's measured codes, the log also prints H(s)
    with the law's slope on the breakpoint's other side.
- Cost: as before, four runs of 4.44 us a window end, its oscillator check and its start. The three
  tone runs now wait for the run without tones. A model run took 151 s (ss, N = 10), 247 s (ff, 16)
  and 266 s (tt, 16), as the bench printed it at commit 5e82daf.
- Attempts:
  1. Commit d5e477c, nine tones of 0.25 to 6 MHz (the old three groups' frequencies), sized for
     +6 %: `signoff sim signoff/haakclk.toml model --corner ss --at ndiv=10`. At C = 0.75 every point
     to 1.5 MHz within 0.35 dB of H(s) (noise +-0.2 to 0.4 dB), but 4 and 6 MHz read -3.6 and -1.8 dB
     from H(s) with noise +-2.1 and +-3.3 dB: their outputs, 0.5 to 0.7 ps from 2.4 to 2.6 ps tones,
     stood at two to four times the noise, and the detector had no room for larger tones. One tone
     run's sigma_theta read +11.1 % where +6 % was aimed. Tones 4 and 6 MHz were replaced by 2 and
     3 MHz, the aim set to +5 %, and sigma_theta pooled over the three runs (commit 9a19773).
  2. Commit 8de6eb5 took the run without tones into the noise estimate as well (two degrees of
     freedom at a tone): tt, N = 16 then read +-1.2 to 3.0 dB at C = 0.5, against +-0.7 to 1.6 from
     the tone runs alone (commit 7968ceb). The run without tones parts from the tone runs more than
     they part from each other, and the points never use it: reverted in 7968ceb.
- Runs at commit 5e82daf, one at a time, `signoff sim signoff/haakclk.toml model --corner C --at ndiv=N`;
  the points and fits are the same as at 7968ceb, which differs only in not printing the mean
  offset's two ends. -3 dB and peaking of the fitted second order, H(s)'s in brackets; the mean
  offset of the run without tones in the window's first and last 0.5 us:

  | corner, N | C | sigma_theta ps; pooled with tones | mean offset ps | bw MHz | peaking dB | zeta | points more than 1.5 dB from H(s) (noise) |
  |---|---|---|---|---|---|---|---|
  | ss, 10 | 0.5 | 11.63; +4.2 % | 4.5, 3.2 | 0.783 (0.719) | 0.76 (0.77) | 1.37 | 1 MHz -7.72 dB (+-4.92), 1.25 -2.00 (+-3.42), 1.5 +2.61 (+-1.87), 2.5 +2.25 (+-1.15), 3 +2.35 (+-1.46) |
  | ss, 10 | 0.75 | 11.45; +5.9 % | -18.2, -4.9 | 1.236 (1.266) | 0.45 (0.48) | 1.86 | none; the largest -1.04 dB at 0.5 MHz (+-0.95) |
  | ff, 16 | 0.5 | 9.52; +7.9 % | 5.6, 11.2 | 0.467 (0.575) | 0.56 (1.58) | 1.65 | 0.25 MHz -3.34 dB (+-0.96) |
  | ff, 16 | 0.75 | 10.84; +8.5 % | -16.4, 2.5 | 0.982 (0.945) | 0.72 (0.89) | 1.41 | eight of nine: 0.25 MHz +2.05 dB (+-1.65), 0.5 -5.39 (+-5.50), 0.75 -3.80 (noise over the point), 1 +2.14 (+-2.54), 1.25 +2.42 (+-2.29), 2 +1.57 (+-2.16), 2.5 +1.79 (+-1.91), 3 +1.73 (+-1.77) |
  | tt, 16 | 0.5 | 9.23; +0.6 % | -2.0, 7.9 | 0.598 (0.664) | 0.69 (1.23) | 1.45 | 0.25 MHz -1.72 dB (+-0.71) |
  | tt, 16 | 0.75 | 12.30; +4.7 % | -34.6, -8.3 | 0.793 (0.890) | 0.28 (0.73) | 2.46 | 0.25 MHz -1.63 dB (+-0.61) |

  No fit sat on its grid's edge, and no pooled sigma_theta passed +10 %. bw_c75 (1.236 MHz) and
  peaking_c75 (0.45 dB) at ss, N = 10 are the only transfer figures of these runs that signoff
  judges; every other one prints `failed`. Lock time, the residual runs, the ramp and jitter_ps are
  as before (tt, 16: 21.17 us, both residuals lock, ramp 1, 50.36 ps).
- What the runs say of the loop:
  - The knee. At ss, N = 10 the lock at C = 0.5 sits 0.4 LSB under D = 512, one of the seven codes at
    which the law is measured; the model's law is piecewise linear between them, with d ln f/dC 0.520
    under the breakpoint and 0.688 over it. The points at 2.5 and 3 MHz read -9.87 and -11.32 dB,
    where H(s) with the slope over it gives -9.79 and -11.29 and with the slope under it -12.13 and
    -13.67: there the loop runs on the upper slope. Between 1 and 1.5 MHz the points scatter by
    +-2 to +-5 dB over the three runs (not yet shown to be the knee's doing). The
    window's low end lies on that breakpoint at every corner (codes 510.3 to 511.6), so C = 0.5 is
    where the model's loop gain is least defined; the multiplexer's own law bends smoothly there.
  - The low end. At tt, N = 16 the 0.25 MHz point reads 1.6 and 1.7 dB under H(s) at both ends
    (noise +-0.6 and +-0.7 dB), ff's C = 0.5 end 3.3 dB under it, and the fitted peaking at those
    three ends is 0.45 to 1.0 dB under H(s)'s: there the integral path acts weaker than
    K_bb = sqrt(2/pi)/sigma_theta. The transfer runs are not settled on the BBPD's zero: at C = 0.75
    the mean offset moves from -34.6 to -8.3 ps (tt), -18.2 to -4.9 (ss) and -16.4 to 2.5 (ff) through
    the window, so part of sigma_theta, which sets K_bb in H(s), is that drift, and the detector works
    off its zero for much of the window. A start on the integral path's settled code is the next step
    for this bench.
  - At ff, N = 16, C = 0.75 the noise is +-1.5 to +-5.5 dB with the tones as large as the detector
    allows (pooled sigma_theta +8.5 %): the runs part faster than at tt and ss, and this many
    microseconds do not measure that end to 1.5 dB.
  - The first tone run reads the highest sigma_theta at all six ends (+4.8 to +15.5 %, the others
    -2.7 to +6.8 %); its tones differ from the others' only in phase. Not found yet.
