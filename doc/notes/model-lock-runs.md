# model: the lock flag rarely rises on the model's noisy loop

- Seen (tt, N = 16, the model bench at commit 0827ea2): from reset, no lock within 40 us; from the
  hand-over with -76 and +76 LSB of residual the ladder reached its bottom and the code settled
  within 1 LSB of the lock code by about 5.5 us, yet lock did not rise within 16 us; the temperature
  ramp's warm start did not lock in its 1.5 us hold. The clean-clone CI run of 960f92d read no lock
  flag at any corner.
- Cause, three parts.
  1. The bench: a lock at a run's stop was read as none (doc/notes/model-lock-stop-read.md); the
     run above that "read lock_time_us = 40 at the stop time" had locked there. The ramp's hold of
     1.5 us was shorter than the rule's four windows (2.56 us): it could never pass.
  2. The rule against the loop's noise. The model's VCO noise is white FM at the target L(1 MHz) =
     -96 dBc/Hz; high-passed by the proportional path (f_c about 0.65 MHz at the tt lock code,
     C = 0.575: a time constant of 12 cycles) it gives 7 to 8 ps rms with runs of equal decisions
     of 15 to 30. Windows of 32 cycles read off attempt 2's residual runs (N = 16, after the
     ladder's bottom): 5 of 8 (-76) and 8 of 10 (+76) good at tt, 9 of 10 (-76) at ss; a good window needs no ladder rise,
     both signs 4 times and no run of 16. At 60 % a window, four in a row take some 18 windows
     (11 us) on average, against the residual rows' 12 us less the acquisition's 4 to 6.5 us.
     A cycle model of the loop (that phase noise, MASH 1-1 dither at 7.8 ps an LSB-cycle, the
     integral path's sign steps) gives 64 % good windows at a 12-cycle time constant and 80 % at
     8 cycles, and the same for k = 2, 4 and 8: the integral path's k does not set the runs.
  3. The warm starts sat 0.2 to 0.3 LSB (20 to 30 ps) off the BBPD's zero: osc_error, taken open
     loop, leaves about 1.5e-4 of the oscillator's integration error in the loop, and at 2/1024 LSB
     a cycle the integral path takes some 3 us to centre it.
- Attempts (each `signoff sim signoff/haakclk.toml model --corner C --at ndiv=16`):
  1. Verilator, the stop read (commit 76a8aee, tt): lock from reset at 34.6 us; the residual runs
     no lock in 12 us (ladder at its bottom by 5 and 6.5 us).
  2. The ramp from lock's rise, steps bounded at rising edges (commit fdffba9, N = 16 and 10):
     lock from reset at 21.17 us (tt, ss, tt N = 10), 19.89 us (ff, ss N = 10) and 25.0 us (ff
     N = 10), under the row's 40; the residual runs lock at 8.87 to 10.78 us at ss (both N) and ff
     -76, and not within 12 us at tt (both N), ff +76 and ff N = 10; temp_ramp_lock = 1 at tt and ss, 0 at ff (at 125 C the lock band
     reads 803 MHz at code 0, so no code holds 800 MHz). Lock rises at a window's end, so the
     times fall on a 0.64 us grid. Every figure with its run: model-run-time.md.
  3. The loop's gain, on a copy with tests/faults/model-cp-double.patch (hk_cp at twice its
     current, commit 76a8aee, tt): lock from reset at 18.6 us, residuals at 6.3 and 8.9 us, but
     bw_c75_mhz = 2.30 over the row's 2.
- The remedy is the loop's gain, in hk_cp or hk_lpf (not the model's): 1.3 to 1.5 times the
  present I_cp R puts f_c near the plan's 0.85 MHz, shortens the runs, lifts bw_c50 over 0.5 MHz
  (model-bandwidth-c50.md) and keeps bw_c75 under 2 MHz. The acquisition's 4 to 6.5 us to the
  ladder's bottom, against architecture section 3's 1.5 us, is the logic's (hk_integ).
- The temperature ramp passes on the flag, but at tt the code follows the law only at the tracking
  ladder's top, 1/4 LSB a cycle (12.5 LSB a us against the ramp's 24): at the ramp's end the code
  reads 619 where the law needs 484, vp sits 294 mV below vcm and the BBPD said early in every
  cycle. The loss rule watches the ladder at level 7 (doc/interfaces.md: the tracking top, level 5,
  would end lock on a 5 % supply step), so lock holds while the proportional path carries the
  error.
