# hk_dcd: offset from the SR latch on the StrongARM's outputs

**Seen.** With a NAND SR latch driven straight from the StrongARM's outputs, a DC input (clkout held
at vdd/2 + dv) needed dv between +6 and +10 mV (0.3 to 0.6 % of duty) to set cmp, on a symmetric
schematic (scratch dcd_dc.py, 2026-12-22, tt).

**Cause.** The two latch gates load the comparator's outputs differently according to the state
they hold (one NAND's output high, the other low): both outputs fall together before regeneration,
and the unequal load tips the decision toward the held state.

**Fix.** Equal inverters between the StrongARM and the latch (both in the same state during
precharge), and a NOR SR latch on their active-high outputs. The DC trip point moved to between 0
and +0.5 mV, whatever the held state.

**Shown by.** dcd_dc.py, 2026-12-22, tt, with cmp started at 0 and at vdd; benches/dcd.sp,
2026-12-22: dcd_error_pct <= 0.023 % at every corner.

Scratch runs named here were decks and scripts outside the repository; they were not kept.
