# hk_dca: a false DC solution with res_xhigh_po

**Seen.** A variant of the adjuster with four slow stages on res_xhigh_po (0.69 x 2.6 um) stopped
at 0.97 ns with "Timestep too small ... trouble with node vd7#branch" at tt and ss; the operating
point had node ns1 at 194 V (scratch gen_v8.py, v8, 2026-12-22). The same resistor in the
two-stage variant had run.

**Cause.** The kit's res_xhigh_po body is a behavioural resistance that depends on its own voltage
(and the substrate's); in this netlist the DC solver settled on a non-physical root.

**Fix.** res_high_po (linear sheet resistance, 0.35 x 7 um, ~7.4 kOhm), same corner spread; the
variant then ran at every corner (v9, then spice/hk_dca.spice).

**Shown by.** benches/dca.sp at tt, ss, ff, 2026-12-22: no solver error.

Scratch runs named here were decks and scripts outside the repository; they were not kept.
