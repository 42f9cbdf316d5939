# vco: first ring latched instead of oscillating

- Seen: the first exploratory ring (scratch ring0.sp, ideal bias) sat at fixed levels at C >= 0.5
  and ran slowly below.
- Cause: the stage cell drove op from in and on from ip, a non-inverting differential stage; three
  of them make each single-ended path a six-inverter loop, which latches.
- Fix: op = not ip, on = not in in every stage (hk_vco_half, hk_vco_inv); the three-stage loop
  then inverts three times and the six-stage loop, with ring B's far input crossed, seven times.
- Run: scratch ring0.sp after the fix, oscillating at C = 0 to 1 (443 to 863 MHz at tt, ideal bias).

Scratch runs named here were decks and scripts outside the repository; they were not kept.
