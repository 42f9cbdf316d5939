# vco bench: runs past their time

- Seen (1): the first vco bench (18 ns runs, 10 ps maximum step, 48 band runs in one process) ran
  past its 150 s limit on the band deck at tt (43 of 48 runs done).
- Cause (1): about 3.4 s a run for ~230 MOSFETs (bias, DAC, V2I, core).
- Fix (1): 13 ns runs (20 ns for bands 0 to 3), 15 ps maximum step, measured from 4 ns; 145 to
  147 s a temperature at tt (signoff sim signoff/haakclk.toml vco --corner tt, both temperatures).
- Seen (2): that bench ran past its time at ff -40 C, and at ss -40 C band 0 at code 0 showed too
  few crossings in its fixed 20 ns and failed as "did not oscillate" (signoff sim vco,
  2026-12-22). The first bench of this round (per-band lengths, 8 periods a run) took 192 s at tt
  -40 C and 197 s at ff -40 C (scratch b2_tt, b4_ff).
- Cause (2): one run length for every band and corner; and cold corners cost twice as much a
  simulated period: ngspice needs ~10 Newton iterations a time point at ff -40 C against ~5 at
  ff 125 C, for the core alone with ideal currents as well (scratch iters.py; reltol, vntol,
  chgtol, gear and trtol did not change it). `reset` between runs re-read every model (~1 s a run)
  and each operating point first failed a plain Newton before gmin stepping (~0.25 s).
- Fix (2): each run's length and maximum step follow its own period: bands 0 and 15 first (from
  a guess), bands 7 and 8 next, then every other band from a log-interpolation in the band's
  current between measured bands; maximum step period/50 (toolnotes). The kick sets all twelve
  ring nodes to the rails they hold just after a3p rises in the wanted order, so one period
  settles the ring; the period is measured over 1.5 periods on rising and falling crossings. A
  run with too few periods is run again 2.5x longer (twice at most), then fails the bench as "did
  not oscillate" (BenchError). Band and DAC inputs change by `alter` (no `reset`) and the decks set
  `option noopiter`. Code 512 only for bands 0, 8, 15; the mode starts get 3 periods to return.
- Run: signoff sim signoff/haakclk.toml vco --corner tt|ss|ff (scratch b10_*): 125 / 72 s (tt
  -40 / 125 C), 79 / 54 s (ss), 143 / 59 s (ff), 70 s at tt 27 C, two corners' runs side by side;
  the frequencies moved by 0.5 % or less against the 8-period runs (b7_ff against b8_ff). A core
  with band 0's base mirror cut to 1/140 (scratch fault) failed the bench: "band 0 code 0: the
  ring did not oscillate (0 MHz seen in 162 ns)", exit 1.

Scratch runs named here were decks and scripts outside the repository; they were not kept.
