# loop: fb's slow edge moved the detectors' shared zero

- Seen (the design review, R21; clean-clone CI of 5bd1492): in every locked window fb sat 24 to 38 ps
  before ref at the pins with one BBPD sign. Of that, fb's edge at the pins (hk_pcount's output, about
  100 ps 0 to 100 % against ref's 20) moved the zero that the PFD with the pump and the BBPD share to
  -16, -28 and -9 ps (tt, ss, ff); the rest was the preset's error (doc/notes/loop-preset.md).
- Cause: an input inverter answers a slow edge late. benches/balance.sp at tt (commit 4e153a8, with
  the tt header of signoff and the leaves included by hand, `ngspice -b`), fb's 0 to 100 % edge
  against ref's 20 ps, the BBPD's zero and the pump's balance in ps (fb - ref at the pins):

  | fb's edge | detectors on the pins (before) | through hk_inbuf, 3 um first stage | through hk_inbuf, 1.3 um |
  |---|---|---|---|
  | 20 ps | | -0.1 / -1.4 | -0.1 / -1.4 |
  | 40 ps | | -4.3 / -6.1 | -4.6 / -6.2 |
  | 45 ps | | -5.3 / -7.2 | |
  | 100 ps | -16.2 / -17.4 | -17.3 / -18.7 | -17.6 / -19.6 |

  The zero moves by about a fifth of fb's edge beyond ref's whatever the first stage's size: alike
  buffers alone do not take the slow edge out, they only give both detectors one input path.
- Fix: spice/hk_inbuf.spice, one copy on ref and one on fb in spice/hk_afe.spice, each loaded by the
  PFD's and the BBPD's input inverters; its first stage is minimum (1.3 um of gate), so fb's pin
  carries hk_pcount's own load and that one gate instead of 6 um of detector inputs. The loop bench
  measures fb's edge at the pin in its open-loop check and runs the balance deck with it, so the
  offset is judged against the zero for the loop's own edges (offset_vs_zero_ps).
- Run: `signoff sim signoff/haakclk.toml loop --corner tt` (commit df11c67): fb's edge at the pin
  58 ps 10 to 90 % (79 before), 72.5 ps 0 to 100 %; the shared zero for it -11.3 ps (BBPD) and
  -12.5 ps (pump).
- Left: hk_pcount's output inverter (w 1 / 2) drives its own slave keeper and F3's gate; a sharper
  fb needs that inverter larger or a buffer inside hk_pcount, which moves the divider's own timing
  (benches/divider.sp) and was not tried.
