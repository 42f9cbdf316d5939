# model: a lock at a run's stop read as no lock

- Seen: `signoff sim signoff/haakclk.toml model --corner tt --at ndiv=16` (commit aa5ab61 with
  hk_ctrl under Verilator) printed no lock from reset within 40 us, while the deck's log said
  `condition met: stop when v(lock) > 0.9` at 34.605 us.
- Cause: a lock run stops at the flag, and `linearize` then fills the 1 ns grid on to the
  transient's stop time with zeros; the flag's last point sat just below vdd/2 (its 20 ps edge),
  so no rising crossing was found, and the rule that refuses a rise in a run's last 20 ns looked
  at the padded end. The earlier reading "a flag at the 1 ns grid's last point, now refused"
  (model-lock-runs.md) was this: a real lock at the stop.
- Fix (commit 76a8aee): the deck echoes `sim_end`, the last point simulated; the bench drops the
  padded grid past it, and a run whose log says the stop condition was met locked at sim_end.
  The same run now reads lock_time_us = 34.6 at tt, N = 16.
