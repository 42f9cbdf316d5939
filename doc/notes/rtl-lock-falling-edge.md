# An inverted BBPD still reads lock

**Failure.** With tests/faults/logic-bbpd-sign.patch applied (early inverted where hk_ctrl takes it),
every lock case of the first tb_hk_pll passed: hk_ctrl raised lock.

**Cause.** With the sign inverted, the integral path settles where the BBPD's reading changes the other
way: fb's falling edge on ref's rising edge, some 10 ns off, held by the proportional path (about half
its range). There the fb count is right, both signs come, the ladder sits at its bottom: the lock
detector's rules (architecture section 6) cannot tell it from the logic's inputs.

**Fix.** tb_hk_pll checks, in every hold after lock, that fb's rising edge lies within 100 ps of ref's on
average (the specification's static phase error); with the patch all ten lock checks fail, and the
logic bench reads failures = 18 (patch applied to a copy of the worktree, `python3 rtl/tests/run.py`).
hk_ctrl's lock output itself is unchanged: the loop bench's phase error row is what catches it on
transistors.
