# pfd: slow edges on the PMOS switch shortened up against dn

- Seen: after pfd-break-before-make.md, the pump still put -5.2 fC into vp at zero phase error (scratch pfd_one.sp, tt, 2026-12-22), with the up and dn pulses of equal width at vdd/2 (196 and 191 ps).
- Cause: upb came straight from the NAND3 (a 2 um PMOS pull-up), with edges of about 150 ps into the
  8 um PMOS switch and the inverter. The PMOS switch conducts below about 0.4 V on its gate (ps about
  1.1 V), the NMOS switch above about 1.3 V (ns about 0.73 V): in a slow edge the PMOS's on-time is cut
  at both ends by far more than the NMOS's, about 50 ps less in all, 80 uA x 50 ps = 4 fC.
- Fix: each switch into vp is driven by an inverter of twice the unit (upb0 -> INV -> INV (2x) -> upb;
  dnb0 -> INV (2x) -> dn), edges of about 40 ps, so where the threshold sits in the edge no longer
  matters; the replica switches follow from one more inverter each (6 MOSFETs more).
- Run: scratch pfd_one.sp at tt, 2026-12-22: Q(0) = +0.08 fC; benches/pfd.sp (scratch wrapper
  pfd_wrap.sh): q_offset_fc 0.10 / 0.79 / -0.31 at tt / ss / ff.
- Also seen on the way: with reltol 1e-3 and 1e-4 the charge per run carried 0.1 to 0.3 fC of numerical
  noise, as large as the 0.16 fC that 2 ps of phase gives; benches/pfd.sp runs at reltol 1e-5 (within
  0.005 fC of 1e-6, at the same run time).

Scratch runs named here were decks and scripts outside the repository; they were not kept.
