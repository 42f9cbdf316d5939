# model: the bandwidth at the low-gain end of the lock window (tt, N = 16)

- Seen: with the lock at C = 0.5 in band 10, the model's jitter transfer puts -3 dB at 0.36 MHz
  (weighted fit of nine tones, 0.25 to 6 MHz), under the bandwidth row's 0.5 MHz; H(s) of
  architecture section 3 with the measured gains gives 0.53 MHz. The high-gain end (C = 0.75)
  reads 1.10 MHz (H(s) 1.15 MHz). ss reads 0.65 and 1.10 MHz.
- Cause: the multiplexer's knee (R11). Just below C = 0.5 the law's slope is d ln f/dC = 0.43 (band
  10, tt), against 1.10 at C = 0.75, so K_p is 104 against 262 MHz/V and the proportional path's
  f_c 0.42 against 1.06 MHz at the same I_cp R. The lowest tone's point also scatters by several dB
  between runs (paired runs part slowly at low frequency: model-transfer-pairing.md), which moves
  the fit at this end most.
- Attempts (each `signoff sim signoff/haakclk.toml model --corner tt --at ndiv=16`):
  1. tones 0.5 to 5 MHz, 2 us window (commit 91d831e, development run): 0.46 MHz.
  2. tones 0.25 to 6 MHz, 4 us window, equal tones, complex fit (commit 19af930):
     0.36 MHz.
  3. the lowest tone of each run the largest (1.2, 0.5, 0.3 ps) and the fit weighted by the tones'
     amplitudes (commit 0827ea2): 0.445 MHz; the 0.25 and 0.5 MHz points read -2.4 and -1.5 dB
     against H(s)'s +0.7 and -2.6 dB.
- Not a fix of the measurement: the circuit's own remedy is the loop gain at the knee (R raised
  towards 7.5 kOhm, or I_cp raised, as architecture section 3 plans), in hk_lpf and hk_cp.
- A data point for the remedy: with hk_cp's sources at twice their ratio (tests/faults/model-cp-double.patch
  on a copy, `signoff sim signoff/haakclk.toml model --corner tt --at ndiv=16`, commit 265d754's
  bench) the ends read 0.86 and 2.34 MHz. The ends stand 2.6x apart at tt and 3.5x at ff against
  the row's 4x, so a loop gain 1.2 to 1.4x the present one fits both ends at tt; ff (0.41 and
  1.41 MHz) leaves less room.
- With hk_ctrl under Verilator and the oscillator's steps bounded at rising edges (commit fdffba9,
  `signoff sim signoff/haakclk.toml model --corner C --at ndiv=N`): bw_c50 0.463 (tt, 16) and 0.437
  MHz (ff, 10) under 0.5; 0.511 to 0.763 elsewhere; bw_c75 0.94 to 1.50 (doc/notes/model-run-time.md).
- Attempt 4, the circuit's remedy (branch cp, commit 74285e0, on the
  merge of the Verilator model bench; hk_cp's sink at 10 fingers and its source at 61, I_cp 99.3 uA
  at tt; `signoff sim signoff/haakclk.toml model --corner C --at ndiv=N`): tt, N = 16: 0.630 /
  1.645 MHz (H(s) 0.674 / 1.522), lock from reset 19.3 us, both +-76 LSB hand-overs lock, the
  temperature ramp holds; ff, N = 10: 0.605 / 1.606 MHz (H(s) 0.622 / 1.519); ss, N = 10: H(s)
  0.802 / 2.197 MHz, over the row's 2 at the high-gain end. The pfd bench's rows hold (mismatch
  1.50 / 3.12 / 1.31 % at tt / ss / ff). Not kept: the window's ends stand 3.4x apart over corners
  at N = 10 (ff's low end to ss's high end), so one I_cp R cannot put both inside 0.5 to 2 MHz with
  margin; what is left is a loop gain that follows the corner (I_cp from a reference that tracks
  K_p), or a flatter law at the knee.
- The same ss, N = 10 run read 3.41 MHz and 8.5 dB from the transfer's fit against H(s)'s 2.197 MHz
  and 0.72 dB: its tones at 2.5 and 4 MHz read +5.0 and +4.8 dB at C = 0.5, so the transfer deck
  at ss, N = 10 is not measuring the loop there (the CI run of 960f92d's 7.0 dB at ss, N = 10 was the
  same symptom). Not mended yet.
