# loop: the VCO stopped after 5 ns in the loop deck

- Seen: in the whole transistor deck at tt (make lock-typ, 2026-12-22, after the VCO's second round
  added keepers to the multiplexer outputs) the prescaler tap showed six edges in the first 5 ns and
  then none; the bench stopped with "no fb edge after prop_en in the first 45 ns".
- Cause: the loop deck started the rings from a partial state (.ic on six of the twelve ring nodes,
  the first kick of the vco bench); with the multiplexers' cross-coupled keepers, the rest of the
  ring settled into a latched state from there. The vco bench had moved to a start state with all
  twelve nodes at the rails they hold in the wanted order.
- Fix: the loop bench's fit decks and loop deck take the vco bench's start state
  (benches/vco_bench.py KICK); the VCO runs from it (30 edges in the 45 ns start run, scratch b8).
- Open: a latched state exists. Whether the core always starts from its power-up (bias enable
  rising, the rings at arbitrary levels) is not shown by any bench yet; it is on signoff/pending as
  vco-startup.

Scratch runs named here were decks and scripts outside the repository; they were not kept.
