# dcc bench: one condition at a time

**Seen.** `signoff sim signoff/haakclk.toml dcc --corner tt --at duty_in=40,fclk_mhz=800` started the
duty row's conditions and the duty_mismatch row's 20 samples, 13 ngspice runs at once beside the other
workers' runs; it was stopped.

**Cause.** `--at NAME=VALUES` sets one name, and its commas make a sweep of that name; every row of the
bench runs, the mismatch row with its samples, and signoff uses every core it is given.

**Fix.** One name a flag, no samples, one core:

    signoff sim signoff/haakclk.toml dcc --corner tt --samples 0 --at duty_in=40 --at fclk_mhz=800 -j 1 --out build/dccsim

The bench itself stops with an error when SIGNOFF_DUTY_IN or SIGNOFF_FCLK_MHZ is unset.
