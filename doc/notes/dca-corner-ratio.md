# hk_dca: step ratio ss/ff of 1.8 from the squaring inverter

**Seen.** With the slow nodes followed by a 1/0.5 um inverter, the step was ~2.8 ps at ff and
~5.0 ps at ss: a ratio of 1.8, and at ss the last steps (254 -> 255) reached 7.9 ps, over the 6 ps of
R6, while the ff range needed the step near 2.4 ps (scratch dca_sweep.py v1, v4, 2026-12-22).

**Cause.** A ramp's crossing time is R C ln(1 / (1 - x)), x = switching point / vdd. The 1/0.5 inverter
switches at 0.465 vdd at ff -40 C and 0.525 vdd at ss 125 C (vm.py): ln terms 0.625 and 0.745, a
factor 1.19 on top of the resistor's corner spread (1.35).

**Fix.** An nfet-heavy squaring inverter (Wn 3, Wp 0.42): 0.42 to 0.44 vdd at every corner, a factor
1.09. The ratio fell to 1.56 and the ss step to <= 4.9 ps with the ff range >= 333 ps.

**Shown by.** benches/dca.sp, 2026-12-22: dca_step_ps 4.90 (ss), dca_range_lo/hi_ps 332.8/337.7 (ff).

Scratch runs named here were decks and scripts outside the repository; they were not kept.
