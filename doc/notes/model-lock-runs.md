# model: the lock flag rarely rises on the model's noisy loop

- Seen (tt, N = 16, the model bench at commit 0827ea2): from reset, no lock within 40 us (a development
  run on the merge of the logic's calibration, fd0c457, locked at 24.4 us, 7 us after the ladder reached its bottom); from the
  hand-over with -76 and +76 LSB of residual the ladder reached its bottom and the code settled
  within 1 LSB of the lock code by about 5.5 us, yet lock did not rise within 16 us; the temperature
  ramp's warm start did not lock in its 1.5 us hold. The run-time check of that run read
  `lock_time_us = 40` at the stop time: a flag at the 1 ns grid's last point, now refused.
- Cause: the lock detector's window needs no run of 16 equal BBPD decisions in 4 windows of 32
  cycles (R3, R12). The model's noise is the VCO's white FM at the target L(1 MHz) = -96 dBc/Hz;
  high-passed by a loop of 0.4 to 1.1 MHz it wanders with a correlation of about 15 reference
  cycles, so runs of 16 to 33 equal decisions come every few windows: a warm start at the lock code
  (1.8 us, tracking at the ladder's bottom) showed fb 7.4 ps after ref against an aperture of
  8.2 ps, 6.7 ps rms, 78 % early and a longest run of 33. The integral path at 2/1024 LSB a cycle
  takes several us to centre a 1 ps bias, and each run of 32 raises the ladder a level.
- Not fixed here: the criterion is the logic's (rtl/hk_lock.sv) and the rows r18_lock_m76,
  r18_lock_p76, r5_temp_ramp and lock_time stay unmet at tt. The noise budget reads the VCO at
  -74 dBc/Hz at 1 MHz (model/noise.py at the same lock point), 22 dB above the seeded noise, which
  would lengthen the runs further.
- Run: `signoff sim signoff/haakclk.toml model --corner tt --at ndiv=16`.
