# The watchdog cleared lock with ref running

**Failure.** tb_hk_pll, +76 LSB at N = 16: lock fell to 0 some 220 cycles after it rose, with lol
still 0, and the hold check failed; −76 LSB at N = 10 the same.

**Cause.** The fb-clocked watchdog sampled a flop of clk_ref's domain that toggled every reference
cycle. Locked, fb runs at ref's rate with its edge on ref's; with a few ps of jitter fb's edge falls
before ref's on one cycle and after it on the next, so the sampled toggle can repeat a value and read
no change for many fb cycles: the watchdog called ref dead.

**Fix.** The watchdog samples ref divided by 8 (a change every 4 cycles) and calls ref dead after 16 fb
cycles without a change; its flag is held until ref has toggled for 16 fb cycles, so that clk_ref's
side sees it and declares the loss. tb_hk_pll's reference-stop case checks lock low within 24 fb edges
of ref stopping, and lock again after it returns.
