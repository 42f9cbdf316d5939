# The tracking ladder left its bottom in lock

- Seen: the loop bench on the drawn core at ss (`signoff sim signoff/haakclk.toml loop --corner ss
  --out build/loop_ss`, commit 059bb69): the locked deck sat -0.8 ps from the detectors' shared zero
  with early 36 and late 4 over its 40-cycle window, count error 0, but 32 early decisions in a row
  raised the ladder to level 1 at the window's 25th cycle for four cycles: locked = 0. In the first
  pass of the same run, and of tt's, the ladder rose the same way. The model bench's lock windows
  failed on the same rise (doc/notes/model-lock-runs.md: a good window needs no ladder rise).
- Cause: the settled loop's own limit cycle. The proportional path corrects a phase error by about
  7 % a reference cycle on the drawn core (a time constant of some 13 cycles: K_p 146.6 MHz/V times
  R f_ref I_cp 0.0203 mV a ps is 2.98 kHz a ps, 0.074 ps a cycle at tt), and at level 0 the integral
  path moves 2/1024 LSB a cycle: a residual of 0.03 LSB, or a detector zero 2 ps away from the
  pump's, holds one sign for some 30 cycles. The model measured runs of 15 to 30 on a settled loop.
  A rise at 32 sits inside that spread, so the ladder hunted in lock.
- Fix (rtl/hk_integ.sv): tracking leaves the bottom after 64 equal decisions; 32 still raise each
  level above it. A frequency step still climbs (a 5 % supply step, R19, waits 32 cycles more at the
  bottom, against the some 370 cycles it needs at the tracking top). tb_hk_integ checks 63 and 64 at
  the bottom and 31 and 32 at level 1; tb_hk_ctrl reads LADDER at about 60 and after 64.
  `python3 rtl/tests/run.py`: failures = 0.
