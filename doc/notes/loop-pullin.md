# loop: the pull-in deck ended before its offset came back

- The deck (the design review, R21): the transistor loop started in lock from the open-loop check's
  own deck, its preset half an LSB above the lock code; the ladder must climb, the code move toward the
  lock code and fb's offset come back within 10 ps of the detectors' shared zero (pullin_ok).
- Run 1, `signoff sim signoff/haakclk.toml loop --corner tt` at commit df11c67: started at 641.688,
  half an LSB above the open-loop check's lock code and so 0.671 LSB above the corrected one (641.017),
  64 cycles beside the first pass. The offset ran from -17.6 to -65 ps by cycle 31 at the bottom
  level; 32 equal decisions raised the ladder to level 1 at cycle 32 (P 1/8, s 1/64 LSB); the code
  came down 0.438 LSB to 641.249 and the offset back to -28.0 ps over the last 4 cycles, 16.7 ps from
  the zero (-11.3 ps): pullin_ok = 0, the deck too short by some 15 cycles for a start 0.67 LSB off.
- Fix (commit c1f9f84): the pull-in deck starts half an LSB above the corrected lock code, beside the
  locked deck once the first pass has given it, and runs 76 cycles: 32 at the bottom level, about 20 at
  level 1 to take up the rest, and the proportional path's 14 cycles of lag. "Came back" is the mean
  of 4 cycles within 10 ps of the zero after the ladder has climbed (the first cycle's offset, before
  the phase has moved, no longer counts).
- Run 2, the same command at commit c1f9f84 (1071 s): started at 641.516, +0.499 LSB from the
  corrected lock code 641.017. The offset ran from -16.0 to about -36 ps by cycle 5 and held there at
  the bottom level; the ladder rose to level 1 at cycle 32; the offset came back from -36 to -20 ps by
  cycle 58 and to -10 to -14 ps from cycle 62; the reversal dropped the ladder to its bottom at cycle
  64. The 4-cycle mean came within 10 ps of the zero (-11.3 ps) at cycle 59; over the last 4 cycles
  the mean code was 641.000 (moved -0.516 LSB) and the offset -14.2 ps, 2.9 ps from the zero:
  pullin_ok = 1. Deck: 702 s for 1.552 us, beside the locked deck (473 s for 0.992 us).
