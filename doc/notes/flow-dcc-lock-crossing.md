# The duty search took lock from fb's domain

- Seen: with hk_dcc in the flow's RTL list, `signoff sim signoff/haakclk.toml flow --out build/flowsim2`
  (the merge of branch dcc, commit 415ecc6) gave setup slack -2.03 ns at slow: from u_lock.dead_fb, a
  flop clocked by fb, through the lock port's gate into u_dcc.pc, clocked by clk_ref.
- Cause: hk_ctrl gave hk_dcc the lock port itself, lock_q and not dead_fb; dead_fb is the watchdog's
  flag in fb's domain, which the port uses so that lock falls without clk_ref. A clk_ref register that
  takes it is an unsynchronised crossing, whatever the timing.
- Fix: hk_dcc runs on lock_ref, lock as clk_ref's domain sees it (the watchdog through its two flops),
  as STATUS does (doc/notes/flow-status-lock.md); tb_hk_dcc forces lock_ref. `python3 rtl/tests/run.py`:
  failures = 0.
- After the fix, `signoff sim signoff/haakclk.toml flow --out build/flowsim3` at commit 2ac84ad: setup
  slack 1.211 ns (slow; 4.240 fast), hold 0.155 ns (fast; 0.396 slow), DRC 0, LVS 0, 1.89 mW at tt;
  3285 cells, 26,291 um2 of cells in a core of 79,128 um2.
