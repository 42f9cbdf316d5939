# hk_dac and hk_v2i: filtered reference lines (design review R24, part 1)

- Seen: the noise budget at tt, N = 16 gave 50.36 ps against 15, of it 41.54 ps from hk_bias's
  references, 10.90 from the DAC and 7.94 from the V2I (`signoff sim signoff/haakclk.toml model
  --corner tt --at ndiv=16`, commit 01a5f6d). hk_bias's flicker, xpb's most, reached ca and cb
  unfiltered through ib_dac (d ln f / d ln I about 0.48) and ib_v2i (0.14); only ib_vco passed a filter
  (R8, in hk_vco_core).
- Cause: each block mirrored its ib diode straight onto its sources' gates, so the bias's noise and the
  diode's own went through at every frequency.
- Fix: a low-pass between each diode and its mirror gates, bypassed by a switch on vco_byp through the
  bias wait and the searches, as hk_vco_core's R8 filter (S1), so that calibration settles as before.
  - hk_dac: 0.44 Mohm of res_xhigh_po (w 0.35, l 60) into the gates of its 1300 l = 18 units (~53 pF):
    no capacitor of its own. Switch w 6 / l 0.15. The gate line holds MOS charge only; the loop decks
    and the ref bench run with device bypass off (doc/notes/loop-vco-bias-drift.md).
  - hk_v2i: 2.95 Mohm of res_xhigh_po (w 0.35, l 400) into a 60 x 60 um MIM capacitor (7.2 pF) and the
    tails' ~0.9 pF of gate. Switch w 1 / l 0.15.
  - byp on both ports, wired to vco_byp in hk_afe; driven low (filter in, as in lock) by the dac bench,
    the vco bench, the model bench's V2I deck and the noise budget's decks; the loop fit deck drives it
    as it drives hk_vco_core's. The DAC fault patch follows the renamed gate line.
  - hk_bias is unchanged: after the filters its references give 4.63 ps of the budget (below), no longer
    the leading line, so xpb keeps its one unit and hk_bias its start-up and power margins.

## Failure: the first switches were too slow when cold

- Seen: with the DAC's switch at w 2 and the V2I's at minimum (commit f7bb4b3), the gate lines
  followed ib through the closed bypass with a corner of only 0.76 MHz (DAC) and 0.75 MHz (V2I) at ss
  -40 C, about 0.2 us, against 2.7 and 3.5 MHz at tt (ref bench, `signoff sim signoff/haakclk.toml
  ref --corner ss`). The bias wait is 1.28 us and hk_bias's start-up takes up to 0.75 us of it.
- Cause: at ss -40 C the switches' sources sit at the diodes' gate voltage, 0.7 to 0.8 V, so 1.8 V on
  byp leaves little overdrive; the DAC's line carries 53 pF.
- Fix: the DAC's switch at w 6 and the V2I's at w 1 (commit 8c93226): bypassed corner at least 3.1 MHz
  (51 ns) at every corner; the kick on opening rises from 18..48 uV to 56..114 uV, under the 300 uV
  row.

## Runs

The new ref bench (benches/ref.sp: .ac from each ib with the bypass open, then the switch opened at 1 us
and the step each line keeps 0.5 us later, then .ac with the bypass closed), `signoff sim
signoff/haakclk.toml ref --corner tt` (and ss, ff), commit 8c93226, each figure at -40 and 125 C:

| corner | hk_dac corner (kHz) | hk_v2i corner (kHz) | kick dac, v2i (uV) | bypassed corner dac, v2i (MHz) |
|---|---|---|---|---|
| tt | 6.62, 6.98 | 6.62, 6.67 | 68.0 and 80.7, 76.6 and 90.1 | 9.85 and 8.96, 10.6 and 9.96 |
| ss | 5.68, 5.97 | 5.18, 5.23 | 55.8 and 67.6, 57.7 and 70.1 | 3.11 and 5.06, 3.70 and 5.80 |
| ff | 7.87, 8.32 | 8.67, 8.73 | 80.8 and 94.2, 99.7 and 114.4 | 18.8 and 11.5, 19.9 and 15.6 |

Rows r24_ref_filter (the higher corner, at most 12 kHz) and r24_ref_kick (the larger kick, at most 300
uV) are met at every corner. At the four crossings of benches/crossings.toml (`signoff sim
benches/crossings.toml ref --corner ss_rclow --out build/crossings/ref.ss_rclow`, and the others; commit
4bae2fc) the higher corner is 5.68 to 8.73 kHz and the larger kick 57.7 to 96.0 uV
(doc/notes/crossings.md).

The DAC, `signoff sim signoff/haakclk.toml dac --corner tt` (ss, ff), commit 8bf2adc, byp low: dnl
0.036 LSB at tt (0.036 before, commit 01a5f6d), 0.041 at ss, 0.059 at ff; dac_sum 0.31 % at tt,
0.23 ss, 0.41 ff; settling 2.2 to 3.4 ns; every row met. At tt on commit 8c93226 the figures are the
same to the digits printed.

hk_bias, unchanged, `signoff sim signoff/haakclk.toml bias --corner tt`, commit 79b2ddb: startup 0.476
us, power 0.229 mW, vcm 17.2 mV, vcm pulses 9.02 mV, ib pulses 4.5 ppm (worst of -40 and 125 C);
every row met.

The VCO, `signoff sim signoff/haakclk.toml vco --corner tt --at temp=-40`, commit 8bf2adc: fmin 162.8
MHz, fmax 1070, overlap 59.81 %, ref_filter 24.29 kHz, mode_errors 0; every row met.

The noise budget, `signoff sim signoff/haakclk.toml model --corner tt --at ndiv=16` (and ss, ff),
lines of its table by source (ps); "before" is commit 01a5f6d, "after" 8bf2adc at tt and f7bb4b3 (the
same circuits) at ss and ff; sigma_theta is the budget's own phase error at the BBPD:

| corner | commit | jitter | VCO devices | bias references | DAC | V2I | VCO filter R | sigma-delta | dither | sigma_theta |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | before | 50.36 | 24.78 | 41.54 | 10.90 | 7.94 | 3.14 | 1.90 | 1.27 | 50.85 |
| tt | after | 27.68 | 24.85 | 4.63 | 7.99 | 7.14 | 2.72 | 1.90 | 1.01 | 27.95 |
| ss | before | 25.56 | 15.84 | 18.39 | 6.78 | 3.32 | 1.81 | 1.71 | 0.87 | 25.71 |
| ss | after | 16.72 | 15.34 | 1.84 | 5.11 | 3.01 | 1.56 | 1.71 | 0.72 | 16.84 |
| ff | before | 62.97 | 42.59 | 43.48 | 10.52 | 7.44 | 9.35 | 2.20 | 1.52 | 63.79 |
| ff | after | 48.00 | 44.13 | 10.78 | 8.59 | 8.25 | 9.59 | 2.20 | 1.38 | 48.67 |

The VCO's devices lead now at every corner. The DAC's and V2I's lines are their own devices and the
filter resistors' thermal noise; at ff the V2I's line rose (7.44 to 8.25 ps): its filter resistor adds
more than its diode's noise, which the filter now removes, took away. Above the corner the resistor's
noise on the line goes as sqrt(4kT/R) / (2 pi f C), so a larger C (or R) lowers it. Re-read per device
from the same run's .noise files (model/noise.py's simulate() and budget() on the run's folder, each
device of hk_dac, hk_v2i and hk_bias a line of its own, at the run's lock point, band 13, code 531, with
the C = 0.5 gains the bench printed, K_p 130.6 MHz/V and K_dac 254.8 kHz an LSB: 29.63 ps in all against
the bench's 27.68 at the lock code's gains): hk_v2i's tail XMTA 5.5 ps, hk_bias's xpb 4.7, the V2I
filter resistor 4.7, the DAC filter resistor 3.6, the DAC's fixed source XMFA 3.3, each of the DAC's
eight unary sources that are on 2.2.

A rerun at tt on commit 8c46ebc (the wider bypass switches) gave the same table to the digits
printed: 27.68 ps; doc/plots/phase_noise_tt.png is its phase noise by source (`python3
tools/plot_noise.py` on that run's phase_noise.csv).

At ff, read the same way (band 9, code 737, K_p 180.8 MHz/V and K_dac 355 kHz an LSB interpolated
between the bench's two ends, R 4186 ohm, C2 0.883 pF: 44.15 ps in all): VCO devices 40.7 ps,
hk_bias's xpb 8.7, the VCO filter resistor 8.6, XMTA 5.0, the V2I
filter resistor 4.9, the DAC filter resistor 4.0. hk_bias's xpb is thus no longer a leading line,
and keeps its one unit (its start-up and power margins, doc/notes/noise-bias-flicker.md).

The transistor loop, `signoff sim signoff/haakclk.toml loop --corner tt` (the drawn core's
extraction, the filters bypassed for the first 100 ns as calibration leaves them):

| commit | locked | phase_error | step_match | spur | fit's lock code | pull-in: within 10 ps of the zero at cycle | run |
|---|---|---|---|---|---|---|---|
| 8bf2adc | 1 | 10.11 ps | 8.43 % | -62.99 dBc | 527.3 | 90 (ladder level 1) | 1965 s |
| 8c93226 | 1 | 4.13 ps | 4.15 % | -64.38 dBc | 528.3 | 94 (ladder level 2) | 1889 s |

The fit's lock code rose by 1 LSB (0.26 MHz) with the wider switches, the only change between the two
runs: their larger kick lowers the DAC's
and the V2I's currents by about 0.03 % of the VCO's frequency when the bypass opens, and the line
returns over its 23 us time constant, which the integral path follows. Power 5.946 mW in both.

The jitter row stays pending: the VCO's control lines and the loop's width (the noise issue, parts 1
and 2) are next.
