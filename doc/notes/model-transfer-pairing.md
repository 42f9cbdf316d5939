# model: the jitter transfer read off noisy runs

- Seen: ten tones of 0.2 ps on ref (2 ps peak in all) in one run with the VCO's noise on, read off
  the output's phase against a run with the same seeded noise and no tones: |H| from +8.5 to
  -16.8 dB with no order (tt, N = 16, C = 0.6), against 1.1 to -14.1 dB from H(s) of the measured
  gains. Two tones of 1 ps a run over 4 us: within 2 dB below 3 MHz, +6.6 dB at 6 MHz.
- Cause: two. (1) The pair of runs part by about 0.9 ps rms once their BBPD decisions differ (the
  sigma-delta's patterns then differ, 5.7 ps a cycle an LSB), against 0.2 ps tones; far above the
  bandwidth the response is smaller still. (2) In one run of a pair the tracking ladder rose a
  level (32 equal decisions) and the outputs parted by 9 ps for 1 us: a large-signal event in a
  small-signal measurement.
- Fix: three tones of 0.67 ps a run (2 ps peak), four runs and one without tones, all with the same
  noise; tracking held at the ladder's bottom for these runs (GEAR start 3, k = 2); bandwidth and
  peaking from the type-2 second order fitted to the complex H (small tones far above the
  bandwidth weigh little), the raw points and H(s) printed beside it. tt, N = 16: within 1 dB of
  H(s) from 1 to 5 MHz at both ends of the lock window.
- Run: `signoff sim signoff/haakclk.toml model --corner tt --at ndiv=16`.
