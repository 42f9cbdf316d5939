# CI time: 65 minutes against 45, three attempts recorded

The layout issue and the flow issue each ask for CI within 45 minutes on 8 cores. The clean-clone CI
runs of db4771f and 4843fac took 65 minutes each (`git clone . /tmp/x && cd /tmp/x && bash .ci/run`,
empty HOME, 8 cores).

## Where the time goes

tools/bench_times.py on the report of the clean-clone CI run of 4843fac (each run's span, one thread
counted, so the loop and model runs' own side-by-side decks are under-counted): 471 core-minutes in
all: loop 168 (three runs of 55.3 to 56.6 minutes), dcc 159 (58 runs of 1.8 to 3.7 minutes), model 104
(six runs, 8.8 to 25.3 minutes), vco 13.5, flow 8.6, the block benches 19. The loop bench at tt, alone
(commit 33bafa1, doc/notes/loop-lean-decks.md), used 4343 s of CPU in 2356 s: 72 core-minutes a
corner. CI is bound by the machine's cores, not by one chain: at 8 cores, 460 core-minutes are 58
minutes even perfectly packed, and the runs slow by a third beside each other (a dcc run 2.0 minutes
alone, 2.7 in CI).

## Attempts

1. Decks side by side (commits 21db8e4, aa587a8, 3e65fc2; doc/notes/ci-machine-speed.md): the model
   bench's decks in parallel, the loop's locked window and step as two decks, caps by count. The
   clean-clone CI run of 5bd1492 took 42 minutes; the drawn core, the 40-cycle locked window, the
   second pass and the pull-in deck of the layout issue brought it to 65 (clean-clone CI run of
   db4771f).
2. Shorter decks (commit 4843fac; doc/notes/dcc-run-time.md, doc/notes/loop-lean-decks.md): the dcc
   window right after the search (13 % shorter decks), the pull-in at 104 cycles in place of 112.
   Clean-clone CI run of 4843fac: 65 minutes, the same figures.
3. Fewer devices and a longer step (doc/notes/loop-lean-decks.md, not kept): the loop's passes and
   pull-in without the output path ran the loop in 26.4 (tt) and 28.2 minutes (ff), but at ff the
   whole deck's locked run from the lean decks' code was not locked (late 40 of 40); a 50 ps step
   ceiling moved the ring's period by 0.5 %.

## What is left

Every deck that remains is asked for: the two passes give the secant's lock code (R21), the locked
window holds 40 cycles (R21), the pull-in's length is the ladder's own (64 equal decisions leave its
bottom, hk_integ), and the dcc bench's 58 runs are the specification's (18 of the row duty, 40 of
duty_mismatch), each as long as the search's 71 reference cycles (hk_dcd's 34 ns settling at ss,
125 °C; doc/notes/dcc-dcd-settling.md). About a third less simulation is needed. What would give it
are design changes, not trims of the benches: a duty detector that settles in 8 ns at every corner
and a search of about 40 cycles; the cause of the output path's pull on the ff lock code, so that the
loop's passes and pull-in can run without it. Both wait until the specification's open rows (the
noise issue) are built. ci-time and loop-run-time stay in signoff/pending.
