# The bench-time table and a configuration of deck benches

The clean-clone CI run of 32ace2e failed although every signoff verdict was PASS or OPEN: `make test`
runs tools/bench_times.py on each configuration's report, and hk_vco_core's only bench (core) is a plain
deck. Its run folders hold run.sp and run.log but no header.spice, which was the only first file the
script knew, so it found no runs and exited 1.

Fix: a run's start is its header.spice or its run.sp, whichever it has; the span runs to its newest file.
Checked on the report folders of the clean-clone CI run of 4ce96a1: hk_vco_core lists its six core runs
(0.62 to 0.78 min each) and exits 0; haakclk now lists its deck benches beside the command benches
(263.2 core-min in all).
