# The blocks at the crossings of the specification's ranges

The locked corners pair slow transistors with hot, low supply and high passives (ss) and fast
transistors with cold, high supply and low passives (ff). The specification allows any supply from
1.71 to 1.89 V, any temperature from -40 to 125 C and any passive corner, so each block's shortest
bench also ran, once and outside CI, at four crossings (benches/crossings.toml):

| crossing | process | vdd | temp | res, cap |
|---|---|---|---|---|
| ss_cold: slow and cold | ss | 1.71 V | -40 C | high |
| ff_hot_lv: fast and hot at the low supply | ff | 1.71 V | 125 C | low |
| ss_rclow: slow transistors, low passives | ss | 1.71 V | 125 C | low |
| ff_rchigh: fast transistors, high passives | ff | 1.89 V | -40 C | high |

Each row is the block row of signoff/haakclk.toml at the crossing's own temperature; cp_mismatch
(a typical-corner target) and the PFD's dead zone are printed, not judged.

`make crossings` runs them: one `signoff sim benches/crossings.toml BENCH --corner CROSSING` per
bench and crossing, two at a time, 32 runs. The table holds the runs of commit 091d44e (bias at
f9490d1 and dca at 091d44e; pfd, bbpd, divider and dcd have not changed since 673b79f); dac and ref
(hk_dac's and hk_v2i's reference filters, doc/notes/ref-filters.md) ran at commit 4bae2fc.

| row | limit | ss_cold | ff_hot_lv | ss_rclow | ff_rchigh |
|---|---|---|---|---|---|
| dead_zone (ps) | reported | 0 | 0 | 0 | 0 |
| r2_en_low | 0 | 0 | 0 | 0 | 0 |
| cp_mismatch (%) | printed | 1.78 | 3.77 | 3.32 | 1.45 |
| dac_dnl (LSB) | <= 0.5 | 0.020 | 0.092 | 0.043 | 0.026 |
| dac_monotonic | 1 | 1 | 1 | 1 | 1 |
| dac_sum (%) | <= 0.5 | 0.23 | 0.27 | 0.19 | 0.41 |
| r24_ref_filter (kHz) | <= 12 | 5.68 | 8.73 | 8.72 | 5.82 |
| r24_ref_kick (uV) | <= 300 | 57.7 | 96.0 | 85.3 | 82.0 |
| bbpd_aperture (ps) | <= 15 | 7.1 | 9.0 | 10.1 | 4.2 |
| bbpd_resolve (ns) | <= 2 | 0.80 | 0.37 | 0.56 | 0.31 |
| r10_divider | 0 | 0 | 0 | 0 | 0 |
| divider_periods | >= 14 | 56 | 56 | 56 | 56 |
| presc_fmax | 1 | 1 | 1 | 1 | 1 |
| r6_dca_range_lo (ps) | >= 300 | 495.6 | 342.2 | 339.4 | 462.5 |
| r6_dca_range_hi (ps) | >= 300 | 520.7 | 355.4 | 382.1 | 468.7 |
| r6_dca_step (ps) | <= 6 | 4.98 | 3.15 | 3.67 | 4.33 |
| dca_monotonic | 1 | 1 | 1 | 1 | 1 |
| dcd_error (%) | -1 to 1 | 0.008 | 0.023 | 0.039 | 0.008 |
| bias_startup (us) | <= 1 | 0.753 | 0.396 | 0.494 | 0.452 |
| bias_power (mW) | <= 0.3 | 0.199 | 0.202 | 0.219 | 0.200 |
| bias_vcm (mV) | <= 20 | 17.4 | 12.0 | 18.9 | 16.8 |
| bias_vcm_pulses (mV) | <= 10 | 9.10 | 6.04 | 9.34 | 7.61 |
| bias_ib_pulses (ppm) | <= 1000 | 6.9 | 3.7 | 4.6 | 3.3 |

Every row holds at every crossing. Two did not at first:

- r6_dca_step at ss_cold: 6.69 ps, an artefact of the dca bench's sweep (the measured period followed
  the one the code change cut; the same codes held static stepped 3.5 to 4.1 ps). The sweep now
  gives each code three periods (doc/notes/dca-bench-code-timing.md); the locked corners still
  pass: dca_step_ps 3.91 (tt), 4.85 (ss), 3.00 (ff), the ranges at ff 332.8 and 337.4 ps
  (`signoff sim signoff/haakclk.toml dca --corner ff`, commit 091d44e).
- bias_vcm_pulses at ss_rclow: 10.5 mV with the first cut of the lower-power bias (the old cell:
  8.8 mV). The backstop's sink could not be turned off; it is now longer (doc/notes/bias-vcm-pulses.md).

The crossings bound what the locked corners do not: the lowest margins are bias_vcm at ss_rclow
(18.9 of 20 mV, with ib at 21.7 uA where res low meets 125 C) and bias_vcm_pulses at ss_rclow and
ss_cold (9.3 and 9.1 of 10 mV); the VCO's stage current moves with them (ib_vco 21.7 uA at ss_rclow,
18.2 uA at ff_rchigh). Neither case fits a locked corner, so no row is added; the VCO and loop
benches were not run at the crossings (they are not short benches).
