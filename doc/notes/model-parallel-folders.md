# model: two ring runs wrote the same files

- Seen: the lock band's law at -40 C and at 125 C came out identical, code for code (tt).
- Cause: the model runs its ring decks two at a time, and vco_bench.run_bands names each run's
  waveform file by band and code only; both temperature decks wrote vco_w_10_*.dat in one folder.
- Fix: every parallel deck runs in its own sub-folder of $SIGNOFF_DIR (model_bench.at_temp).
- Run: `signoff sim signoff/haakclk.toml model --corner tt --at ndiv=16`: at -40 C band 10 reads
  694.6 to 1029.9 MHz, at 125 C 725.0 to 1017.7 MHz.
- Since the model runs up to three decks at once (doc/notes/model-run-time.md), each loop deck, each
  oscillator check (tf50_osc, tf75_osc, ramp_osc; the loop bench's own stays osc_check) and the noise
  budget's decks have a folder of their own; hk_osc.osdi and the Verilator build are made once a
  run, before any deck copies or loads them.
