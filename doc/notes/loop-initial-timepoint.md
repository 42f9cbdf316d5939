# The open-loop check stopped at its initial timepoint once

- Seen: `signoff sim signoff/haakclk.toml loop --corner ss --out build/loop4_ss` at commit 415ecc6, run
  beside six model runs, two other loop runs, the flow and the start from reset (load about 25 on 8
  cores): the open-loop check's deck at code 915 stopped with "Timestep too small; initial timepoint:
  trouble with node bh_d7#branch", and the bench failed. Codes 911 to 914 had run.
- The same deck, run again in its folder with `ngspice -b ol.sp` (KLU, nothing changed), ran through;
  with KLU taken out of its options it ran through in 79 s. The failure did not come back, so its
  cause is not established; the co-simulation's start under that load is the likeliest, since the
  node is the hand-off of a logic output.
- Fix: benches/common.py runs a deck that stops at its initial timepoint under KLU once more on Sparse,
  prints a line that says so, and keeps the first log as NAME.klu.log. Any other failure, or a second
  one, still fails the bench.
