# hk_dac: slow settling after a major carry, and the total current at ss

Met while sizing `spice/hk_dac.spice` with `benches/dac.sp` (scratch variants, not kept, ngspice 45,
2026-12-22). Settling is judged on the current in the core stand-in's PMOS diode on ca after the inputs'
50 ps edges of 511 -> 512 and 512 -> 511: the last time it is more than 0.5 LSB (29 nA) from its final
value. The requirement is 5 ns.

- Seen: unit l = 8, all switches w = 1 (NMOS), 2 (PMOS), NMOS bodies at vss: settle 4.8 ns at tt. With
  the binary cells' switches at minimum (0.42 um): 3.7 ns tt, 2.3 ns ff, 6.5 ns at ss. I(ca) + I(cb)
  varied 0.46 % over the codes at ss.
- Cause, settling: a rising input kicks the cell's own drain node up through both switches' gate charge
  (the 1-LSB cell's node to 1.79 V at ss, 0.7 V above ca). The NMOS switch then has to conduct
  backwards, its source now at ca, with vdd - V(ca) = 0.61 V of gate drive and 1.1 V of body bias: in
  weak inversion, it bled the node off over 5 to 7 ns, an error of 1 to 4 LSB on ca meanwhile.
- Cause, total current: the unit's Early voltage at l = 8 (28 V at tt, lower hot) against the 0.1 to
  0.15 V that ca and cb move over the codes.
- Fix: the binary cells' NMOS switches have their body tied to the cell's own node (an isolated p-well):
  no body bias in either direction, so the kick bleeds off in about 1 ns; the unary cells' switches
  (3.75 uA each, larger node capacitance) keep theirs at vss. Units at l = 12 (Early voltage 50 V at
  tt). Result at ss: settle 3.5 ns, total-current variation 0.21 %; tt 2.4 ns, ff 2.0 ns.
- The slow tail that remains is the small cells' own current moving their node between the two
  switches' drops (10 to 150 mV); it stays under 1 LSB.

(This note is about the first cell, an NMOS switch to ca and a PMOS switch to cb; the cell was replaced by NMOS steering against a reference, see dac-nmos-steering.md.)
