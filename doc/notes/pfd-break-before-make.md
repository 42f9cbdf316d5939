# pfd: the charge pump's NMOS drain floated before its switch into vp closed

- Seen: hk_pfd with upb and dnb taken straight from its NAND3 outputs and up, dn from one inverter each
  put -10.2 fC into vp at zero phase error (scratch pfd_one.sp, tt, 2026-12-22; the spur budget is
  3 fC a cycle). The pump's current spiked to -222 uA as dn rose, and the sink's drain (ns) had fallen
  from 0.73 to 0.36 V just before.
- Cause: dnb (the switch to the replica node) fell one inverter before dn (the switch into vp) rose, so
  for that gap the 80 uA sink had no path and pulled its own drain down; when the switch into vp closed,
  vp recharged that node: about 30 fF x 0.37 V. The PMOS side has the same gap at the reset, harmless
  there: its floating drain gives its charge to the replica node, not to vp.
- Tried first: up = NOR(upb, r1), so that each replica switch opens after and closes before its vp
  switch. At zero phase error the pulses are only about 200 ps, and the NOR's up never rose: the PMOS
  source fed vp and the replica node at once, about half each, and the offset stayed at -10 fC.
- Fix: the switch to the replica node is always driven one inverter after the switch into vp (up from
  upb, dnb from dn), so it opens after the vp switch closes (no gap before vp takes the current) and
  closes after the vp switch opens (the gap then drains into the replica node).
- Run: scratch pfd_one.sp at tt, the same 2026-12-22: -10.2 fC, then -5.2 fC with the fix (the rest is
  pfd-switch-edges.md).

Scratch runs named here were decks and scripts outside the repository; they were not kept.
