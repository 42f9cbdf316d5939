# hk_dca: the sign-magnitude bank lost a step at code 127 -> 128

**Seen.** To keep both slow nodes light at mid code, a sign-magnitude bank was tried: the code's
magnitude switched caps onto one node only (series nfet switches gated by d7 and di, or by not d7 and
not di, with a "+1" unit). Codes 127 -> 128 stepped by -65 ps (ff), -81 ps (tt), -93 ps (ss) against a
normal step of ~2.5 to 4 ps (scratch gen_v6.py, v7, 2026-12-22).

**Cause.** An on switch couples its whole channel (~0.5 fF) from the node to its gate line. The node
side of bank L was gated by the d lines (stiff in the bench), the node side of bank S by not-d7
from one minimum inverter, which moved with the node; the two sides' parasitics, meant to cancel
at 127 -> 128, did not. Stiff lines would need m-scaled drivers for every gate line: over 95
MOSFETs. An AND-gated varactor bank needed NAND/NOR gates a bit: about 93.

**Fix.** Kept the complementary varactor banks (every line held by m-scaled inverters) and split
each side over two nodes instead (dca-800mhz-window.md).

**Shown by.** benches/dca.sp, 2026-12-22: dca_monotonic 1 and dca_step_min_ps >= 2.2 at every corner.

Scratch runs named here were decks and scripts outside the repository; they were not kept.
