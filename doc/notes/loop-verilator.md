# loop: the decks' logic under Verilator, and the pull-in as a bench of its own

- Seen: the project's CI of 6b6fa47 and the clean-clone CI run of b7e6811 (doc/notes/ci-machine-speed.md)
  stopped the loop bench after its 90 minutes at every corner. At tt the chain was the fit 219 s,
  the open-loop check 616 s (two rounds), the two passes 1516 s and the locked deck 2220 s, and the
  pull-in deck (104 cycles, 2.11 us) was still running beside it: about 2000 s a simulated
  microsecond under CI's load. Alone (`make lock-typ`, clean clone) the same run took 83 minutes.
- Where a deck's time goes: 150 ns of tt's locked deck from that run, alone with `ngspice -b` and
  `rusage all`:

  | hk_ctrl | analysis s | matrix load s | iterations | accepted / rejected points |
  |---|---|---|---|---|
  | Icarus (hk_ctrl_cosim.vvp), 45 outputs bridged | 161.5 | 122.9 | 30 401 | 6 410 / 168 |
  | Verilator (hk_ctrl_vl.so), the same 45 bridged | 128.2 | 96.7 | 30 418 | 6 418 / 164 |
  | none: the outputs held by sources | 91.6 | 67.3 | 23 423 | 6 207 / 40 |

  The logic and its bridges took 43 % of the deck; Icarus, called at every analog time point, a
  fifth of it. The model bench made the same change before (doc/notes/model-run-time.md).
- The dcc bench's deck (tt, 40 % in, 500 MHz, 1.6 us) took 155.3 s with hk_dcc under Icarus and
  133.9 s without it: 14 %, left as it is.
- Fix 1: every loop deck with logic (the open-loop check, the passes, the locked and step decks)
  runs hk_ctrl under Verilator, built once a run beside the fit; the boot's writes, their pause and
  the writes at the close come from hk_ctrl_init.mem (model/cosim/cosim.py, write_mem). Every output
  that the cells take stays bridged. The start from reset stays on Icarus: its writes follow rst_n.
- Fix 2: the pull-in deck leaves the loop bench. No row judges it; it is R21's run. `make pull-in`
  runs the bench pullin (the loop bench's fit, check and passes, then the pull-in deck from half an
  LSB above the secant's lock code) at every corner, outside CI. The loop bench's chain is now the fit,
  the check, the passes and the locked deck.
- Run: `signoff sim signoff/haakclk.toml loop --corner ff` at commit 03fd538's benches, beside the
  pullin bench for its first 20 minutes and a clean-clone CI run (load 18 to 24) for its last 30:
  3317 s; first pass 884 s, locked deck 1928 s, step deck 608 s. locked = 1 (early 17, late 23 over
  the 40 cycles, +1.9 ps from the detectors' shared zero −8.5 ps), phase_error 6.55 ps, spur
  −66.05 dBc, power 6.59 mW, step_match 15.78 %, lol_after_step 0. The secant's lock code 745.667
  against 745.717 under Icarus (clean-clone CI run of b7e6811): the first pass read the same
  accumulator and offset (745.078, 23.6 ps), the second pass, started 0.007 LSB higher from the
  check's code, −3.0 ps against −1.1.
