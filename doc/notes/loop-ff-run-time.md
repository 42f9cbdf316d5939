# loop: the bench at ff (-40 C) runs past R1's 23 minutes

- Seen: `signoff sim signoff/haakclk.toml loop --corner ff` (2026-12-22) was stopped by signoff at
  23 minutes twice: once with device bypass on (wt_ff, the loop deck started at 13 min and had used
  12.9 CPU minutes at the stop), once with bypass off (ffb0). The CI run before had stopped the same
  way. At tt and ss the bench takes 15 to 18 minutes.
- Cause: at -40 C every Newton solve of the ring takes about twice the iterations. Over 40 ns of the
  open-loop deck (scratch scr_ff): ff -40 C 20419 iterations for 1891 accepted points, 35.5 s;
  tt 27 C 8203 for 1662, 16.3 s. The VCO-only fit deck shows the same (ff -40 C 18677 iterations
  for 1822 points; ff at 27 C 7747 for 1610; tt at -40 C 15414 for 1758): it is the temperature,
  not the process, and it stays when the bias, the V-to-I or the DAC is behavioural, and when the
  filter resistor is an ideal one. Looser tolerances (vntol 1e-4, abstol 1e-9, reltol 4e-3) and gear
  integration left the count where it was. The 1.9 us run at ff would take about 30 minutes.
- Not fixed yet. The rows lock, phase_error and spur at ff stand on the pending list with this
  reason. What comes next: find the ring's devices whose solve does not converge in a few steps at
  cold (the multiplexers' keepers, whose latch gain rises at -40 C, are the first suspects), and the
  drawn core's extraction, which changes the deck anyway (milestone 3).

## Second round: where the time goes at ff, -40 C

- Measured: the whole loop deck open loop at ff (band 10, code 512, 60 ns, every leaf on
  transistors; the deck of benches/loop_decks.py's loop_deck with its step ceiling changed) took
  61 s: 3218 accepted and 278 rejected points, 37542 iterations, 11.7 an accepted point. With the
  ceiling at 10 ps: 6089 points, 25908 iterations (4.3 a point), 56 s; 15 ps: 30484 iterations;
  18 ps: 35361. At tt the 10 ps ceiling cost 49 s against 29 s at 25 ps. On the VCO-only fit deck
  at ff (70 ns): 25 ps 24083 iterations, 15.5 s; 10 ps 16860 iterations and no rejected point, 11.9 s.
- So at cold the 25 ps steps are too long for Newton's first guess (four to eleven iterations a
  point, and rejected points); shorter steps need fewer iterations each but more points, and the
  deck comes out within 10 % either way. The ceiling stays at 25 ps.
- Replacing the output path (hk_dca, hk_outbuf, hk_dcd) by behavioural blocks took the same 60 ns
  from 61 s to 52 s (17 %); hk_dcd alone, 1 %. The output path stays on transistors: it loads the
  VCO's taps and its power is part of power_mw.
- What is left: the ff run is about 1 s of machine time a simulated nanosecond, so a 1.9 us loop
  run alone is over 30 minutes.

## Third round: the bench at ff with the ladder (issue 6)

- Run: the loop bench at commit 8ec83d8 at ff with its limit raised to 50 minutes (the same
  command as `signoff sim signoff/haakclk.toml loop --corner ff`, 2026-12-22, about 8 simulations on
  the machine's 8 cores). Fit 157 s (band 8, code 640), the open-loop check 462 s (two runs of
  175 ns: 797.224 MHz at 640, 800.360 at 650; preset 648 + 218/256), then the 1.94 us loop deck,
  which had not finished when the 50 minutes ran out: more than 39 minutes, over 1.2 s a simulated
  nanosecond.
- So ff has no figure for lock, phase_error, spur, step_match or power. The specification's two
  runs (a settling run with a behavioural oscillator and dividers, then ten reference cycles on
  transistors started in lock) are not built.

## Fourth round: the specification's two runs (R16)

- Built: benches/loop_bench.py (doc/notes/loop-two-run.md), which benches/loop_decks.py's run() takes at ff.
  What it cuts against the single run: the second open-loop run and its 65 ns (one run of 110 ns at
  the fit's code), the open-loop start before the close (the ring has settled by 40 ns at ff, so
  the run closes at about 45 ns, not 150 ns), and the 1.1 us of settling before the locked window
  (the behavioural settling run takes its place); the locked window is ten reference cycles, then
  the step and 16 cycles.
- Runs: `signoff sim signoff/haakclk.toml loop --corner ff` (2026-12-23, five to seven simulations
  on the machine's 8 cores). At commit 1b675b2: fit 157 s, open-loop check 160 s, model
  measurements and the settling run 89 s, the transistor run 916 s for 0.621 us (1.47 s a simulated
  ns), the model's step run 10 s; the bench 1332 s. At commit b9b751b: fit 159 s, open-loop check
  125 s, transistor run 861 s; the bench 1244 s (20.7 minutes) against its 30. At commit 22b08d1:
  1415 s (23.6 minutes; the transistor run 974 s). With CI's 20 % more, 25 to 28 minutes: the
  margin is thin, and the transistor run is 70 % of it.

## Fifth round: the cause

- The excess iterations at cold came from unloaded dummy outputs (hk_vco_core's five dummy taps,
  hk_dca's input twin); loaded as the nodes they stand for, the 30 ns open-loop deck at ff, -40 C
  went from 18025 to 7542 iterations (note "loop: Newton iterations at ff, -40 C").

Scratch runs named here were decks and scripts outside the repository; they were not kept.
