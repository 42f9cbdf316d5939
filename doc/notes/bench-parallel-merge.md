# The drawn core's decks ran at half the schematic's speed: every finger a device

- Seen: on the drawn core's extraction a loop run took 35 to 37 minutes in the clean-clone CI run of
  4ce96a1, against 17 to 20 on the schematic core, and a model run up to 27. The fit deck of band 13,
  code 525 at tt (an open-loop ring with hk_bias, hk_v2i and hk_dac) ran 24.5 s.
- Cause: Magic lists every finger and unit it extracts as its own instance: the core's 437 transistors
  against the schematic's few, wide ones. Every instance is a BSIM4 evaluation at every Newton
  iteration; the capacitors (967) cost little.
- Fix: benches/common.py writes the netlist under test once a run with each extracted cell's parallel
  transistors (the same four nets, model, w and l) as one instance of m = n, its junction areas and
  perimeters the group's mean, turned to the group's first instance's drain and source. 437 become 172.
  The same deck at tt ran 12.8 s and gave 800.0418 MHz against 800.0419 (both decks side by side,
  `ngspice -b` on the fit deck of the clean-clone CI run of 4ce96a1, its cells.spice against the merged
  copy). Schematic cells are left as they are: they carry their own m, and a mismatch run draws each
  instance on its own.
