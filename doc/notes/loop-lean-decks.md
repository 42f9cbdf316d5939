# loop: decks without the output path, tried for the run time and not kept

- Seen: `signoff sim signoff/haakclk.toml loop --corner tt` at commit 33bafa1, alone on the machine
  but for one model run: 2356 s, 4343 s of CPU. Decks (s, alone): pull-in 1509 (112 cycles, 2.27 us),
  locked 778, the two passes 563 and 581, step 256, four open-loop decks 75 to 97, the shared zero 91,
  the fit's seven VCO decks 10 to 35 each. The pull-in after the two passes sets the run's end: a loop
  run cannot come under the issue's 30 minutes while the pull-in waits for the passes and runs 112
  cycles at about 665 s a simulated microsecond.
- Tried 1, the step ceiling: 150 ns of the pull-in deck at tt with a 50 ps ceiling in place of 25 ps
  ran in 52 s against 77, but the ring's period after 60 ns read 1265.3 ps against 1259.2 (0.5 %):
  the integration's own dispersion. Not kept.
- Tried 2, the output path as its input stage: hk_dca, hk_outbuf and hk_dcd replaced in the passes,
  the step, the open-loop check and the pull-in by hk_dca's two input inverters with its own 15 fF
  twin load on each, the locked deck whole from a whole open-loop run at the check's code, its code the
  secant's moved by the two decks' open-loop difference there. 150 ns of the pull-in deck: 62 s of
  analysis against 83 (6347 accepted points against 6491). The runs (this branch's bench, tt and ff
  side by side with one model run): 1583 s at tt and 1693 s at ff, under 30 minutes. The open-loop
  frequency moved with the output path by 0.111 MHz at tt (0.41 LSB) and 0.179 MHz at ff (0.55 LSB),
  and the lean deck's secant put the lean lock at 526.992 (tt) and 744.158 (ff). The whole deck's
  locked run from the moved code was locked at tt (fb - ref -15.7 ps against the zero -12.0, early 29
  and late 11 over 40 cycles) but not at ff: +14.0 ps against the zero -8.5, late 40 of 40. At ff the
  whole deck's lock code is 744.2 (the clean-clone CI run of db4771f: secant and locked deck), 0.56 LSB
  above its open-loop estimate, while the lean deck's lock sat 0.06 LSB above its own: the output
  path moves the closed loop's code at ff by more than it moves the open-loop frequency. The cause is
  not found; the passes cannot run lean while the locked deck runs whole. Not kept.
- Kept: the pull-in runs 104 cycles (it was back within 10 ps of the zero at cycles 88 to 92 in the
  clean-clone CI run of db4771f). The loop's run time stays open (pending loop-run-time).
- Next: start the pull-in beside the passes (it waits for their secant only for its start code), or
  find what moves the whole deck's closed-loop code at ff; both need the loop at every corner again.
