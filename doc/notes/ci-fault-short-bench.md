# The pump's planted fault on a short bench

The planted fault that doubles hk_cp's source and sink (tests/faults/cp-double.patch) was aimed at the
model's row r11_bw_c75, so the faults group reran the whole model bench six times (about 9 minutes of
CI, and the group's end; the design review of the calibrated loop names it among its lesser points).

The pfd bench already measures the pump's current at vp = vcm (i_cp_ua). The row cp_current holds it
within 10 % of architecture section 5's 80 uA at every corner, and the fault is aimed at it.

Runs at commit 640b3c4, `signoff sim signoff/haakclk.toml pfd --corner C`: i_cp_ua 79.73 (tt), 79.67 (ss),
79.92 (ff). With the patch the pump carries twice the current, outside 72 to 88.
