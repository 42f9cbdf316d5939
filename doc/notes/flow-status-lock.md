# STATUS read the lock bit straight from fb's domain

- Seen: with the crossings constrained, prdata[0] was the one path from clock fb to a clk_ref
  output with no exception on it (−10.4 ns at the slow corner on the synthesised netlist, a
  relation of 7 ns and 20 ns periods that means nothing). Run: `openroad` with 1_synth.odb, the slow
  Liberty and flow/constraint.sdc, `report_checks -path_delay max`.
- Cause: hk_ctrl's STATUS[0] was the lock output, lock_q && !dead_fb, and dead_fb is the watchdog's
  flag in fb's domain: a bus read could sample it while it moved, and the SoC's read register then
  goes metastable.
- Fix: hk_lock gives lock_ref = lock_q && !dead, the flag after its two flops d1 and dead in clk_ref's
  domain, and STATUS reads that. The lock port keeps the watchdog's immediate clear (its reader
  synchronises it), with a bounded crossing in the constraints. The logic tests pass unchanged
  (`python3 rtl/tests/run.py`, failures = 0): STATUS sees a watchdog clear two cycles later.
