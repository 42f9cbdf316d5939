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
    no capacitor of its own. Switch w 2 / l 0.15 (~0.4 kohm). The gate line is a MOS charge only;
    the loop decks and the ref bench run with device bypass off (doc/notes/loop-vco-bias-drift.md).
  - hk_v2i: 2.95 Mohm of res_xhigh_po (w 0.35, l 400) into a 60 x 60 um MIM capacitor (7.2 pF) and the
    tails' ~0.9 pF of gate. Switch at minimum.
  - byp on both ports, wired to vco_byp in hk_afe; driven low (filter in, as in lock) by the dac bench,
    the vco bench, the model bench's V2I deck and the noise budget's decks; the loop fit deck drives it
    as it drives hk_vco_core's. The DAC fault patch follows the renamed gate line.
  - hk_bias is unchanged: after the filters its references give 4.63 ps of the budget (below), no longer
    the leading line, so xpb keeps its one unit and hk_bias its start-up and power margins.

## Runs

The new ref bench (benches/ref.sp: .ac from each ib with the bypass open, then the switch opened at 1 us,
the step each line keeps 0.5 us later), `signoff sim signoff/haakclk.toml ref --corner tt` (and ss, ff),
commit f7bb4b3, -40 and 125 C:

| corner | hk_dac corner (kHz) | hk_v2i corner (kHz) | kick dac / v2i (uV) |
|---|---|---|---|
| tt | 6.62 to 6.98 | 6.62 to 6.67 | 22.3 to 26.7 / 31.6 to 37.5 |
| ss | 5.68 to 5.97 (the higher of the two) | | up to 28.4 (the larger) |
| ff | 8.67 to 8.73 (the higher of the two) | | up to 48.2 (the larger) |

Rows r24_ref_filter (the higher corner, at most 12 kHz) and r24_ref_kick (at most 300 uV) are met at
every corner.

The DAC, `signoff sim signoff/haakclk.toml dac --corner tt` (ss, ff), commit 8bf2adc, byp low: dnl
0.036 LSB at tt (0.036 before, commit 01a5f6d), 0.041 at ss, 0.059 at ff; dac_sum 0.31 % at tt,
0.23 ss, 0.41 ff; settling 2.2 to 3.4 ns; every row met.

The VCO, `signoff sim signoff/haakclk.toml vco --corner tt --at temp=-40`, commit 8bf2adc: fmin 162.8
MHz, fmax 1070, overlap 59.81 %, ref_filter 24.29 kHz, mode_errors 0; every row met.

The noise budget, `signoff sim signoff/haakclk.toml model --corner tt --at ndiv=16`, lines of its
table by source (ps):

| commit | jitter | VCO devices | bias references | DAC | V2I | VCO filter R | sigma-delta | dither |
|---|---|---|---|---|---|---|---|---|
| 01a5f6d (before) | 50.36 | 24.78 | 41.54 | 10.90 | 7.94 | 3.14 | 1.90 | 1.27 |
| 8bf2adc | 27.68 | 24.85 | 4.63 | 7.99 | 7.14 | 2.72 | 1.90 | 1.01 |

With the filters the budget's own phase error at the BBPD falls from 50.85 to 27.95 ps, so K_bb rises.
The VCO's devices lead now; the DAC's and V2I's lines are mostly their own devices and the filter
resistors' thermal noise. Re-read per device from the same run's .noise files (the budget's
functions with each device of hk_dac, hk_v2i and hk_bias as a line of its own, at the bench's lock
point, band 13, code 531, and its measured gains): hk_v2i's tail XMTA 5.5 ps, hk_bias's xpb 4.7, the
V2I filter resistor 4.7, the DAC filter resistor 3.6, the DAC's fixed source XMFA 3.3, each of the
DAC's eight unary sources that are on 2.2.

The jitter row stays pending: the VCO's control lines and the loop's width (the noise issue, parts 1
and 2) are next.
