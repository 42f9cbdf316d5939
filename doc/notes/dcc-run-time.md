# dcc bench: a run takes about two minutes, not 0.75

**Seen.** The first deck (the logic of commit 8cdf348, 4 cycles of settling a search step, with a 20 ps
maximum step and the stop just before the second tracking decision; not committed) took 143 s at tt,
40 %, 800 MHz against architecture section 4's 0.75 minutes a run. ngspice's `rusage all` on copies of that deck at tt, 40 %, 800 MHz, two at a time
beside the other workers' runs (load 5 to 9 on the 8 cores), each with one change:

| variant | accepted / rejected points | iterations | s | code | duty % |
|---|---|---|---|---|---|
| reltol 2e-3 | 109679 / 1511 | 454909 | 156 | 174 | 50.25 |
| `bypass=0` (the deck's own result too) | 111522 / 2263 | 465961 | 147 | 174 | 50.25 |
| `bypass=1` | 111451 / 3123 | 464955 | 127 | 176 | 50.95 |
| maximum step 50 ps, no bypass option | 77354 / 19051 | 411368 | 127 | 172 | 50.30 |

**Cause.** 127 MOSFET instances (hk_dca 84, hk_dcd 27, hk_outbuf 8, the tap copy 8) at about 0.3 ms a
Newton iteration (2 to 3 us a device, as the tool notes measure), over 1.8 us of 800 MHz clock: the
search alone is 1.42 us of the design (doc/notes/dcc-dcd-settling.md), and the 20 ps step set the
number of points. Device bypass moved the result by 0.7 % of duty and a relaxed reltol saved nothing.

**Fix, part.** The maximum step is a fiftieth of the period (25 ps at 800 MHz, 40 at 500: the tool
notes' step for frequency) and the run stops one cycle after the first tracking decision. The 18 runs
of the duty row (`signoff sim signoff/haakclk.toml dcc --corner tt,ss,ff --samples 0 -j 2`, commit
707b260, beside the other workers' runs) took 88 to 122 s at 500 MHz and 124 to 166 s at 800 MHz, and
tt's 40 mismatch runs 133 to 186 s (doc/notes/dcc-figures.md): 58 runs are about 2.2 core-hours
against the plan's 44 core-minutes. Left open (pending, dcc-run-time).

**Fix, second part.** The run measured one tracking decision that could not move the code (hk_dcc
moves it on two equal decisions, 16 cycles apart): the last 340 ns of a 1.81 us run. The window of
N_PER periods now starts T_POST = 5 ns after the search's end and the run stops at its end (1.557 us at
800 MHz, 1.606 us at 500 MHz); the bench fails if the search ends inside the window. In the clean-clone
CI run of db4771f the search's code and the end code were equal in all 58 runs. `signoff sim
signoff/haakclk.toml dcc --corner tt --at duty_in=40 --at fclk_mhz=800 --samples 0` (this change, the
machine shared with two loop runs): duty_pct 50.16, code 173, search_us 1.42, as before; 120 s against
134 s for the longer deck run alone beside it.
