# hk_dcd: kickback and a mismatched reference network

**Seen.** The first detector (one RC mean of clkout, a plain divider with one cap for vdd/2) showed
62 mV peak-to-peak at the comparator's inputs, mostly at clk's edges, with the two inputs moving by
different amounts (e.g. +36 and +34 mV, then recovering at different rates) (scratch dcd_tb.py,
kick.txt, 2026-12-22, tt).

**Cause.** The StrongARM's precharge and evaluation couple through the input pair's gate capacitance
(W 4 L 1) into both inputs. The mean side saw R2 into a 2-pole RC, the reference side the divider's
Thevenin resistance into one cap: different impedances, different recoveries, a differential error
at the next sample.

**Fix.** The reference copies the mean side's impedance: divider Thevenin = R1 with C1, then R2 and
C2 (both 20 kOhm, 400 fF). Kickback is common mode; the inputs differ by < 0.1 mV at 50 % duty.

**Shown by.** benches/dcd.sp, 2026-12-22: dcd_error_pct +0.023 (tt), +0.008 (ss), +0.023 (ff).

Scratch runs named here were decks and scripts outside the repository; they were not kept.
