# Bench race: pslverr sampled in the same time step as psel fell

**Failure.** tb_hk_ctrl reported `pslverr only in the access phase` failing after every refused
write (18 failures), although pslverr was low once psel was low.

**Cause.** The bench cleared psel and read pslverr in the same time step; pslverr is combinational
(psel & penable & pwrite & refused) and had not yet been re-evaluated.

**Fix.** The bench waits 1 ns after changing the APB signals before it samples pslverr (as it
already did in the access phase). hk_regs was not changed.
