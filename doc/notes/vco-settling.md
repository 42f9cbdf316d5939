# vco: a start read a few per cent off for tens of nanoseconds

- Seen: at ff 125 C, band 8, code 1023 the bench's starts in the unwanted order returned to the
  wanted order (B lagging A by 90 degrees) but read 1089 and 1073 MHz against 1119 MHz for the
  kick run (scratch b3_ff, mode_errors = 3 with a 1 % test). With ideal currents the kick run
  read 1102 MHz after 7 ns and 1121 MHz after 25 ns; every start ended at 1121 MHz (scratch
  core3, 100 ns).
- Cause: the gate lines pgi and ngi (the heads and feet of every inverter stage and keeper) are
  kicked through the devices' gate-drain capacitance at each edge; their diodes pull back harder
  one way than the other, so the lines settle to a shifted mean over ~20 ns, from an operating
  point that depends on the start.
- Fix: MOS capacitors on both lines (pfet W = 20, L = 10 on pgi; nfet W = 10, L = 10 on ngi):
  the kick run at ff 125 C, band 8, C = 0.8 stays within 0.3 % from 4 ns to 36 ns and the starts
  agree within 0.5 % (scratch core4). The lines carry no loop signal (ca and cb are not
  bypassed). At band 0 two starts can still read up to 4 % apart within the bench's few periods
  (ff, code 1023), so the bench's mode test allows 5 % (every wrong state seen was >= 6 % off or
  >= 11 degrees off in lag).
- Run: scratch modetest.py core3 / core4 ff 125 8 0.8; the vco bench at ff (scratch b8_ff).

Scratch runs named here were decks and scripts outside the repository; they were not kept.
