# The integrator's path from early took 23 ns of its 10

- Seen: the first routed hk_ctrl missed setup by 13.9 ns at the slow corner (ss, 100 °C, 1.60 V):
  early_f, taken on ref's falling edge (the design review, R14), through hk_integ's accumulator, its
  step P, both sigma-delta stages, the code's clamp and the thermometer decode to t[13], 22.6 ns of
  logic in the 10 ns that the falling edge leaves. The path from the accumulator's own register, a
  full cycle, was as long and would have missed too. Run: ORFS on the first cut of flow/config.mk (the stock adder
  map) with the RTL of commit 059bb69, then `report_checks -path_delay max` on 6_final.odb with the
  slow Liberty.
- Cause: two things. The stock flow maps every adder to a ripple of full adders (0.8 ns a bit at the
  slow corner): two 22-bit saturating sums and three short ones in series. And dn entered at the top
  of that chain: the sum acc ± s and then ± P both wait for it.
- Fix: ABC builds the adders (ADDER_MAP_FILE left empty in flow/config.mk): 14 ns from early_f.
  hk_integ works out the next state for both outcomes of dn from the registers alone, and dn only
  selects one (the g_dn generate block): the same equations, cycle for cycle, at the cost of a second
  copy of the datapath. The 20000 random cycles of tb_hk_integ against the equations pass
  (`python3 rtl/tests/run.py`, failures = 0). Setup slack at the slow corner after the fix: see
  doc/notes/flow.md.
