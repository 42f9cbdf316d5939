# Magic's licon.8a in two cells of the flow's GDS

- Seen: Magic's full DRC (the kit's sky130A tech, `drc style drc(full)`) on the first routed
  hk_ctrl gave 133 errors, all licon.8a (poly overlap of a poly contact under 0.08 um in one
  direction): 128 inside the 64 instances of sky130_fd_sc_hd__clkdlybuf4s15_1, two in each, and 5 in
  sky130_fd_sc_hd__a2111oi_0. The cells alone, read from the same GDS, show no licon.8a. Run:
  `magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc flow/magic_drc.tcl`
  with HK_GDS set to the run's 6_final.gds; each error box placed on its instance with OpenROAD.
- Cause: not found; the flow's copy of the library's GDS ($FLOW_HOME/platforms/sky130hd/gds) is not
  the kit's, and the two cells break the rule as the flow places them.
- Fix: both cells (and clkdlybuf4s15_2) are in DONT_USE_CELLS in flow/config.mk; the hold repair
  uses the other delay cells. Magic's count is then 0 (doc/notes/flow.md).
